tracker slow bench: one crest and one trough of 0.15 V at 0.4 kb/s against the real arming comparator
.param max_step=1u
.include $ROOT/benches/tracker_slow_rig.inc
.csparam vdd={vdd}
.csparam max_step={max_step}

.control
save v(in) v(arm_c) v(arm_t) v(crest) v(trough)
tran $&max_step 4000u 0 $&max_step
let half = vdd/2

meas tran t_armc when v(arm_c)=$&half rise=last from=800u to=1300u
meas tran t_armt when v(arm_t)=$&half rise=last from=3300u to=3800u
* each extremum as the midpoint of the two crossings 2 mV short of it, which the time step
* cannot move as it moves the sample nearest to the top of a flat pulse
meas tran v_pk max v(in) from=1000u to=1600u
meas tran v_tr min v(in) from=3500u to=4000u
let pk_level = v_pk-2m
let tr_level = v_tr+2m
meas tran t_pk_a when v(in)=$&pk_level rise=1 from=1000u
meas tran t_pk_b when v(in)=$&pk_level fall=1 from=1000u
meas tran t_tr_a when v(in)=$&tr_level fall=1 from=3500u
meas tran t_tr_b when v(in)=$&tr_level rise=1 from=3500u
let t_pk = (t_pk_a+t_pk_b)/2
let t_tr = (t_tr_a+t_tr_b)/2
meas tran t_c when v(crest)=$&half rise=1 from=$&t_armc
meas tran t_r when v(trough)=$&half rise=1 from=$&t_armt

* each mark inside its own arming state, after its extremum and within 5% of the cell
let ok_c = (t_c lt t_armt)*(t_c gt t_pk)*(t_c lt t_pk+125u)
let ok_r = (t_r gt t_tr)*(t_r lt t_tr+125u)
let slow_marks_ok = ok_c*ok_r
let crest_slow_delay_us = 1e6*(t_c-t_pk)
let trough_slow_delay_us = 1e6*(t_r-t_tr)

echo "crest_slow_delay_us = $&crest_slow_delay_us"
echo "trough_slow_delay_us = $&trough_slow_delay_us"
echo "slow_marks_ok = $&slow_marks_ok"
.endc
.end
