tracker bench: marks, preset, delays, droop and supply against the real arming comparator
.param max_step=100n
.include $ROOT/benches/tracker_rig.inc
.csparam vdd={vdd}
.csparam max_step={max_step}

.control
save v(in) v(arm_c) v(arm_t) v(crest) v(trough) v(xdut.crest_hold) v(xdut.trough_hold) v(xdut.crest_top)
+ v(xdut.trough_top) v(xdut.crest_ref) v(xdut.trough_ref) i(vddt)
tran $&max_step 1420u 0 $&max_step
let half = vdd/2

* events are found in windows before the extrema of in, so that a bounce of the arming
* comparator at its own threshold does not shift them; each arming edge is the last one
* before its extremum
meas tran t_armc1 when v(arm_c)=$&half rise=last from=10u to=30u
meas tran t_armc2 when v(arm_c)=$&half rise=last from=110u to=130u
meas tran t_armc3 when v(arm_c)=$&half rise=last from=230u to=250u
meas tran t_armc4 when v(arm_c)=$&half rise=last from=280u to=300u
meas tran t_armc5 when v(arm_c)=$&half rise=last from=500u to=600u
meas tran t_armt1 when v(arm_t)=$&half rise=last from=60u to=80u
meas tran t_armt2 when v(arm_t)=$&half rise=last from=160u to=180u
meas tran t_armt3 when v(arm_t)=$&half rise=last from=255u to=275u
meas tran t_armt4 when v(arm_t)=$&half rise=last from=305u to=325u
meas tran t_armt5 when v(arm_t)=$&half rise=last from=1000u to=1100u

* true extrema of in
meas tran t_pk1 max_at v(in) from=15u to=55u
meas tran t_pk2 max_at v(in) from=105u to=155u
meas tran t_pk3 max_at v(in) from=235u to=262.5u
meas tran t_pk4 max_at v(in) from=287.5u to=312.5u
meas tran t_pk5 max_at v(in) from=400u to=900u
meas tran t_tr1 min_at v(in) from=55u to=105u
meas tran t_tr2 min_at v(in) from=155u to=205u
meas tran t_tr3 min_at v(in) from=262.5u to=287.5u
meas tran t_tr4 min_at v(in) from=312.5u to=340u
meas tran t_tr5 min_at v(in) from=900u to=1400u

* first mark after each arming
meas tran t_c1 when v(crest)=$&half rise=1 from=$&t_armc1
meas tran t_c2 when v(crest)=$&half rise=1 from=$&t_armc2
meas tran t_c3 when v(crest)=$&half rise=1 from=$&t_armc3
meas tran t_c4 when v(crest)=$&half rise=1 from=$&t_armc4
meas tran t_c5 when v(crest)=$&half rise=1 from=$&t_armc5
meas tran t_r1 when v(trough)=$&half rise=1 from=$&t_armt1
meas tran t_r2 when v(trough)=$&half rise=1 from=$&t_armt2
meas tran t_r3 when v(trough)=$&half rise=1 from=$&t_armt3
meas tran t_r4 when v(trough)=$&half rise=1 from=$&t_armt4
meas tran t_r5 when v(trough)=$&half rise=1 from=$&t_armt5

* take-over: the active loop has brought its image of hold within 10 mV of in, which
* leaves room for its tracking lag and offset
let crest_gap = v(in) - v(xdut.crest_top)
let trough_gap = v(xdut.trough_hold) - v(xdut.trough_top)
meas tran t_takec1 when crest_gap=10m fall=1 from=$&t_armc1
meas tran t_taket1 when trough_gap=10m fall=1 from=$&t_armt1
meas tran t_takec2 when crest_gap=10m fall=1 from=$&t_armc2
meas tran t_taket2 when trough_gap=10m fall=1 from=$&t_armt2
meas tran t_takec5 when crest_gap=10m fall=1 from=$&t_armc5
meas tran t_taket5 when trough_gap=10m fall=1 from=$&t_armt5
let preset_us = 1e6*max(t_takec1-t_armc1, t_taket1-t_armt1)
let window_us = 1e6*(t_pk1-t_armc1)

* take-over overshoot at the 2 kb/s arming, where in moves least: how far the image of hold
* passes in within 3 us of the take-over, beyond the gap at which the loop then tracks (5 to
* 15 us after it), so that the loop's own offset is left out
let oc5 = t_takec5+3u
let ot5 = t_taket5+3u
let sc5a = t_takec5+5u
let sc5b = t_takec5+15u
let st5a = t_taket5+5u
let st5b = t_taket5+15u
meas tran crest_over min crest_gap from=$&t_takec5 to=$&oc5
meas tran trough_over min trough_gap from=$&t_taket5 to=$&ot5
meas tran crest_settled avg crest_gap from=$&sc5a to=$&sc5b
meas tran trough_settled avg trough_gap from=$&st5a to=$&st5b
let crest_overshoot_mv = 1e3*(crest_settled-crest_over)
let trough_overshoot_mv = 1e3*(trough_settled-trough_over)

* margins, and the loops' own errors while they follow the 2 kb/s pulses 15 us before
* their extrema; a negative error leaves hold short of in and adds to the margin
let crest_drop = v(xdut.crest_top) - v(xdut.crest_ref)
let trough_drop = v(xdut.trough_top) - v(xdut.trough_ref)
meas tran crest_m find crest_drop at=585u
meas tran trough_m find trough_drop at=1085u
meas tran crest_e find crest_gap at=585u
meas tran trough_e find trough_gap at=1085u
let crest_margin_mv = 1e3*crest_m
let trough_margin_mv = 1e3*trough_m
let crest_loop_mv = -1e3*crest_e
let trough_loop_mv = -1e3*trough_e
* a loop that stops short of its tracking gap has no overshoot, and scores 0
let crest_overshoot_share = max(0, crest_overshoot_mv)/crest_margin_mv
let trough_overshoot_share = max(0, trough_overshoot_mv)/trough_margin_mv
let overshoot_share = max(crest_overshoot_share, trough_overshoot_share)

* delays after the extrema of in
let crest_delay_us = 1e6*(t_c1-t_pk1)
let trough_delay_us = 1e6*(t_r1-t_tr1)
let crest_big_delay_us = 1e6*(t_c2-t_pk2)
let trough_big_delay_us = 1e6*(t_r2-t_tr2)
let crest_ones_delay_us = 1e6*max(t_c3-t_pk3, t_c4-t_pk4)
let trough_ones_delay_us = 1e6*max(t_r3-t_tr3, t_r4-t_tr4)
let crest_2k_delay_us = 1e6*(t_c5-t_pk5)
let trough_2k_delay_us = 1e6*(t_r5-t_tr5)
let asymmetry_us = trough_delay_us - crest_delay_us
let delay_max_us = max(max(crest_delay_us, trough_delay_us), max(crest_big_delay_us, trough_big_delay_us))

* one mark per extremum, inside its own arming state, after the take-over and the
* extremum, and within 5% of a bit cell of the extremum
let ok_c1 = (t_c1 gt t_takec1)*(t_c1 lt t_armt1)*(t_c1 gt t_pk1)*(t_c1 lt t_pk1+2.5u)
let ok_r1 = (t_r1 gt t_taket1)*(t_r1 lt t_armc2)*(t_r1 gt t_tr1)*(t_r1 lt t_tr1+2.5u)
let ok_c2 = (t_c2 gt t_takec2)*(t_c2 lt t_armt2)*(t_c2 gt t_pk2)*(t_c2 lt t_pk2+2.5u)
let ok_r2 = (t_r2 gt t_taket2)*(t_r2 lt t_armc3)*(t_r2 gt t_tr2)*(t_r2 lt t_tr2+2.5u)
let ok_c3 = (t_c3 lt t_armt3)*(t_c3 gt t_pk3)*(t_c3 lt t_pk3+2.5u)
let ok_r3 = (t_r3 lt t_armc4)*(t_r3 gt t_tr3)*(t_r3 lt t_tr3+2.5u)
let ok_c4 = (t_c4 lt t_armt4)*(t_c4 gt t_pk4)*(t_c4 lt t_pk4+2.5u)
let ok_r4 = (t_r4 lt t_armc5)*(t_r4 gt t_tr4)*(t_r4 lt t_tr4+2.5u)
let ok_c5 = (t_c5 gt t_takec5)*(t_c5 lt t_armt5)*(t_c5 gt t_pk5)*(t_c5 lt t_pk5+25u)
let ok_r5 = (t_r5 gt t_taket5)*(t_r5 lt 1400u)*(t_r5 gt t_tr5)*(t_r5 lt t_tr5+25u)
let marks_ok = ok_c1*ok_r1*ok_c2*ok_r2*ok_c3*ok_r3*ok_c4*ok_r4*ok_c5*ok_r5

* droop where each hold holds: after its 2 kb/s mark, until the next arming or sleep
let tc_a = t_c5+20u
let tc_b = t_c5+300u
let tr_a = t_r5+20u
meas tran hc_a find v(xdut.crest_hold) at=$&tc_a
meas tran hc_b find v(xdut.crest_hold) at=$&tc_b
meas tran hr_a find v(xdut.trough_hold) at=$&tr_a
meas tran hr_b find v(xdut.trough_hold) at=1395u
let crest_droop = 1e-3*abs(hc_b-hc_a)/(tc_b-tc_a)
let trough_droop = 1e-3*abs(hr_b-hr_a)/(1395u-tr_a)
let droop_mv_per_us = max(crest_droop, trough_droop)

* supply: idle after calibration, over the 20 kb/s pulses, and asleep
meas tran i_idle avg i(vddt) from=12u to=18u
meas tran i_record avg i(vddt) from=20u to=400u
meas tran i_sleep avg i(vddt) from=1410u to=1420u
let tracker_ua = -1e6*i_idle
let tracker_record_ua = -1e6*i_record
let tracker_sleep_na = -1e9*i_sleep

echo "preset_us = $&preset_us"
echo "window_us = $&window_us"
echo "crest_overshoot_mv = $&crest_overshoot_mv"
echo "trough_overshoot_mv = $&trough_overshoot_mv"
echo "overshoot_share = $&overshoot_share"
echo "crest_margin_mv = $&crest_margin_mv"
echo "trough_margin_mv = $&trough_margin_mv"
echo "crest_loop_mv = $&crest_loop_mv"
echo "trough_loop_mv = $&trough_loop_mv"
echo "crest_delay_us = $&crest_delay_us"
echo "trough_delay_us = $&trough_delay_us"
echo "crest_big_delay_us = $&crest_big_delay_us"
echo "trough_big_delay_us = $&trough_big_delay_us"
echo "crest_ones_delay_us = $&crest_ones_delay_us"
echo "trough_ones_delay_us = $&trough_ones_delay_us"
echo "crest_2k_delay_us = $&crest_2k_delay_us"
echo "trough_2k_delay_us = $&trough_2k_delay_us"
echo "delay_max_us = $&delay_max_us"
echo "asymmetry_us = $&asymmetry_us"
echo "marks_ok = $&marks_ok"
echo "crest_droop_mv_per_us = $&crest_droop"
echo "trough_droop_mv_per_us = $&trough_droop"
echo "droop_mv_per_us = $&droop_mv_per_us"
echo "tracker_ua = $&tracker_ua"
echo "tracker_record_ua = $&tracker_record_ua"
echo "tracker_sleep_na = $&tracker_sleep_na"
.endc
.end
