tracker loop bench: steps of in while each side is armed and tracking a slow ramp
.param max_step=25n
.param slope=0.5e3 step_small=2m step_big=30m

* supply, reference and the bias block with the channel's receiving loads on its other outputs
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vsrc vref_src 0 {vref}
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.69 l=2.1
xbias vdd 0 vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp bias
xlpre ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlcmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlref iref_cmp iref_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcwt ibias_trk 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* arming states and sleep through kit buffers, as the comparator and the logic drive them:
* crest from 20 to 120 us, trough from 140 to 240 us
vac arm_c_src 0 pwl(0 0 20u 0 20.02u {vdd} 120u {vdd} 120.02u 0)
vat arm_t_src 0 pwl(0 0 140u 0 140.02u {vdd} 240u {vdd} 240.02u 0)
vzero zero_src 0 0
xbac arm_c_src 0 0 vdd vdd arm_c sky130_fd_sc_hd__buf_2
xbat arm_t_src 0 0 vdd vdd arm_t sky130_fd_sc_hd__buf_2
xbslp zero_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* in from the channel's 10 kOhm source: 0.1 V beyond vref at each arming, then a ramp of
* 0.5 mV/us away from vref, which keeps the loop conducting, with a small step (linear) and
* a large one (slewing) on it, each with a 20 ns edge
bin in_src 0 v={vref + (time < 130u ? 0.1 + slope*max(0, min(time, 118u)-30u)
+ + step_small*min(1, max(0, (time-60u)/20n)) + step_big*min(1, max(0, (time-90u)/20n))
+ : -0.1 - slope*max(0, min(time, 238u)-150u)
+ - step_small*min(1, max(0, (time-180u)/20n)) - step_big*min(1, max(0, (time-210u)/20n)))}
xrin in_src in 0 sky130_fd_pr__res_high_po w=0.69 l=21

xdut vddt 0 in vref arm_c arm_t ibias_trk sleep crest trough tracker
xlc crest 0 0 vdd vdd ncrest sky130_fd_sc_hd__buf_2
xlt trough 0 0 vdd vdd ntrough sky130_fd_sc_hd__buf_2

.option num_threads=1 method=gear chgtol=1e-16 klu
.csparam max_step={max_step}

.control
save v(in) v(xdut.crest_top) v(xdut.crest_ref) v(xdut.trough_hold) v(xdut.trough_top) v(xdut.trough_ref)
tran $&max_step 240u 0 $&max_step

* gap of each loop, positive while the image of hold is short of in
let crest_gap = v(in) - v(xdut.crest_top)
let trough_gap = v(xdut.trough_hold) - v(xdut.trough_top)

* the gap at which each loop tracks the ramp, just before each step
meas tran c_small_before avg crest_gap from=55u to=60u
meas tran c_big_before avg crest_gap from=85u to=90u
meas tran t_small_before avg trough_gap from=175u to=180u
meas tran t_big_before avg trough_gap from=205u to=210u

* how far the image passes beyond that gap within 10 us of each step
meas tran c_small_min min crest_gap from=60u to=70u
meas tran c_big_min min crest_gap from=90u to=100u
meas tran t_small_min min trough_gap from=180u to=190u
meas tran t_big_min min trough_gap from=210u to=220u
let crest_step_small_mv = 1e3*(c_small_before-c_small_min)
let crest_step_big_mv = 1e3*(c_big_before-c_big_min)
let trough_step_small_mv = 1e3*(t_small_before-t_small_min)
let trough_step_big_mv = 1e3*(t_big_before-t_big_min)

* settling: the step's gap has fallen to within 0.5 mV of the tracking gap
let c_small_level = c_small_before+0.5m
let c_big_level = c_big_before+0.5m
let t_small_level = t_small_before+0.5m
let t_big_level = t_big_before+0.5m
meas tran c_small_settled when crest_gap=$&c_small_level fall=1 from=60u
meas tran c_big_settled when crest_gap=$&c_big_level fall=1 from=90u
meas tran t_small_settled when trough_gap=$&t_small_level fall=1 from=180u
meas tran t_big_settled when trough_gap=$&t_big_level fall=1 from=210u
let crest_settle_small_us = 1e6*(c_small_settled-60u)
let crest_settle_big_us = 1e6*(c_big_settled-90u)
let trough_settle_small_us = 1e6*(t_small_settled-180u)
let trough_settle_big_us = 1e6*(t_big_settled-210u)

* each side's overshoot as a share of its own mark margin
let crest_drop = v(xdut.crest_top) - v(xdut.crest_ref)
let trough_drop = v(xdut.trough_top) - v(xdut.trough_ref)
meas tran crest_m find crest_drop at=100u
meas tran trough_m find trough_drop at=220u
let crest_share = max(0, max(crest_step_small_mv, crest_step_big_mv))/(1e3*crest_m)
let trough_share = max(0, max(trough_step_small_mv, trough_step_big_mv))/(1e3*trough_m)
let step_overshoot_share = max(crest_share, trough_share)

echo "crest_step_small_mv = $&crest_step_small_mv"
echo "crest_step_big_mv = $&crest_step_big_mv"
echo "trough_step_small_mv = $&trough_step_small_mv"
echo "trough_step_big_mv = $&trough_step_big_mv"
echo "crest_settle_small_us = $&crest_settle_small_us"
echo "crest_settle_big_us = $&crest_settle_big_us"
echo "trough_settle_small_us = $&trough_settle_small_us"
echo "trough_settle_big_us = $&trough_settle_big_us"
echo "step_overshoot_share = $&step_overshoot_share"
.endc
.end
