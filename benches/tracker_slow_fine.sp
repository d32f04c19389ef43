tracker slow step check: the slow bench's mark delays at its maximum step and at a quarter of it
.param max_step=1u
.include $ROOT/benches/tracker_slow_rig.inc
.csparam vdd={vdd}
.csparam max_step={max_step}
.csparam fine_step={max_step/4}

.control
save v(in) v(arm_c) v(arm_t) v(crest) v(trough)
let half = vdd/2

* delays at the maximum step, found as in the slow bench
tran $&max_step 4000u 0 $&max_step
meas tran v_pk max v(in) from=1000u to=1600u
meas tran v_tr min v(in) from=3500u to=4000u
let pk_level = v_pk-2m
let tr_level = v_tr+2m
meas tran pk_a when v(in)=$&pk_level rise=1 from=1000u
meas tran pk_b when v(in)=$&pk_level fall=1 from=1000u
meas tran tr_a when v(in)=$&tr_level fall=1 from=3500u
meas tran tr_b when v(in)=$&tr_level rise=1 from=3500u
meas tran armc when v(arm_c)=$&half rise=last from=800u to=1300u
meas tran armt when v(arm_t)=$&half rise=last from=3300u to=3800u
meas tran c when v(crest)=$&half rise=1 from=$&armc
meas tran r when v(trough)=$&half rise=1 from=$&armt
let crest_us = 1e6*(c-(pk_a+pk_b)/2)
let trough_us = 1e6*(r-(tr_a+tr_b)/2)

* the same at a quarter of the step, under names of their own, so that a mark the fine run
* misses leaves its measure undefined instead of keeping the first run's value
tran $&fine_step 4000u 0 $&fine_step
meas tran fv_pk max v(in) from=1000u to=1600u
meas tran fv_tr min v(in) from=3500u to=4000u
let fpk_level = fv_pk-2m
let ftr_level = fv_tr+2m
meas tran fpk_a when v(in)=$&fpk_level rise=1 from=1000u
meas tran fpk_b when v(in)=$&fpk_level fall=1 from=1000u
meas tran ftr_a when v(in)=$&ftr_level fall=1 from=3500u
meas tran ftr_b when v(in)=$&ftr_level rise=1 from=3500u
meas tran farmc when v(arm_c)=$&half rise=last from=800u to=1300u
meas tran farmt when v(arm_t)=$&half rise=last from=3300u to=3800u
meas tran fc when v(crest)=$&half rise=1 from=$&farmc
meas tran fr when v(trough)=$&half rise=1 from=$&farmt
let fine_crest_us = 1e6*(fc-(fpk_a+fpk_b)/2)
let fine_trough_us = 1e6*(fr-(ftr_a+ftr_b)/2)

let slow_step_shift_us = max(abs(fine_crest_us-tran1.crest_us), abs(fine_trough_us-tran1.trough_us))
echo "slow_step_shift_us = $&slow_step_shift_us"
.endc
.end
