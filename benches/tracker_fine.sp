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

* the same marks at a quarter of the step
tran $&fine_step 1400u 0 $&fine_step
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

let step_shift_us = 1e6*max(max(max(max(max(max(max(max(max(abs(c1-tran1.c1), abs(c2-tran1.c2)), abs(c3-tran1.c3)), abs(c4-tran1.c4)), abs(c5-tran1.c5)), abs(r1-tran1.r1)), abs(r2-tran1.r2)), abs(r3-tran1.r3)), abs(r4-tran1.r4)), abs(r5-tran1.r5))
echo "step_shift_us = $&step_shift_us"
.endc
.end
