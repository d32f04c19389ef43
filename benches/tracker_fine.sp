tracker step check: the tracker bench's marks at its maximum step and at a quarter of it
.param max_step=100n
.include $ROOT/benches/tracker_rig.inc
.csparam vdd={vdd}
.csparam max_step={max_step}
.csparam fine_step={max_step/4}

.control
save v(arm_c) v(arm_t) v(crest) v(trough)
let half = vdd/2

* marks at the maximum step, found as in the tracker bench
tran $&max_step 1400u 0 $&max_step
meas tran armc1 when v(arm_c)=$&half rise=last from=10u to=30u
meas tran c1 when v(crest)=$&half rise=1 from=$&armc1
meas tran armc2 when v(arm_c)=$&half rise=last from=110u to=130u
meas tran c2 when v(crest)=$&half rise=1 from=$&armc2
meas tran armc3 when v(arm_c)=$&half rise=last from=230u to=250u
meas tran c3 when v(crest)=$&half rise=1 from=$&armc3
meas tran armc4 when v(arm_c)=$&half rise=last from=280u to=300u
meas tran c4 when v(crest)=$&half rise=1 from=$&armc4
meas tran armc5 when v(arm_c)=$&half rise=last from=500u to=600u
meas tran c5 when v(crest)=$&half rise=1 from=$&armc5
meas tran armt1 when v(arm_t)=$&half rise=last from=60u to=80u
meas tran r1 when v(trough)=$&half rise=1 from=$&armt1
meas tran armt2 when v(arm_t)=$&half rise=last from=160u to=180u
meas tran r2 when v(trough)=$&half rise=1 from=$&armt2
meas tran armt3 when v(arm_t)=$&half rise=last from=255u to=275u
meas tran r3 when v(trough)=$&half rise=1 from=$&armt3
meas tran armt4 when v(arm_t)=$&half rise=last from=305u to=325u
meas tran r4 when v(trough)=$&half rise=1 from=$&armt4
meas tran armt5 when v(arm_t)=$&half rise=last from=1000u to=1100u
meas tran r5 when v(trough)=$&half rise=1 from=$&armt5

* the same marks at a quarter of the step, under names of their own, so that a mark the
* fine run misses leaves its measure undefined instead of keeping the first run's value
tran $&fine_step 1400u 0 $&fine_step
meas tran farmc1 when v(arm_c)=$&half rise=last from=10u to=30u
meas tran fc1 when v(crest)=$&half rise=1 from=$&farmc1
meas tran farmc2 when v(arm_c)=$&half rise=last from=110u to=130u
meas tran fc2 when v(crest)=$&half rise=1 from=$&farmc2
meas tran farmc3 when v(arm_c)=$&half rise=last from=230u to=250u
meas tran fc3 when v(crest)=$&half rise=1 from=$&farmc3
meas tran farmc4 when v(arm_c)=$&half rise=last from=280u to=300u
meas tran fc4 when v(crest)=$&half rise=1 from=$&farmc4
meas tran farmc5 when v(arm_c)=$&half rise=last from=500u to=600u
meas tran fc5 when v(crest)=$&half rise=1 from=$&farmc5
meas tran farmt1 when v(arm_t)=$&half rise=last from=60u to=80u
meas tran fr1 when v(trough)=$&half rise=1 from=$&farmt1
meas tran farmt2 when v(arm_t)=$&half rise=last from=160u to=180u
meas tran fr2 when v(trough)=$&half rise=1 from=$&farmt2
meas tran farmt3 when v(arm_t)=$&half rise=last from=255u to=275u
meas tran fr3 when v(trough)=$&half rise=1 from=$&farmt3
meas tran farmt4 when v(arm_t)=$&half rise=last from=305u to=325u
meas tran fr4 when v(trough)=$&half rise=1 from=$&farmt4
meas tran farmt5 when v(arm_t)=$&half rise=last from=1000u to=1100u
meas tran fr5 when v(trough)=$&half rise=1 from=$&farmt5

let step_shift_us = 1e6*max(max(max(max(max(max(max(max(max(abs(fc1-tran1.c1), abs(fc2-tran1.c2)), abs(fc3-tran1.c3)), abs(fc4-tran1.c4)), abs(fc5-tran1.c5)), abs(fr1-tran1.r1)), abs(fr2-tran1.r2)), abs(fr3-tran1.r3)), abs(fr4-tran1.r4)), abs(fr5-tran1.r5))
echo "step_shift_us = $&step_shift_us"
.endc
.end
