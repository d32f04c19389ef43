* the tracker between the sources and loads of the tracker bench, with in carrying one crest
* and one trough of 0.15 V at 0.4 kb/s

.param hw=312.5u

* supply, reference and the bias block with the channel's receiving loads on its other outputs
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vsrc vref_src 0 {vref}
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.69 l=2.1
xbias vdd 0 vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp bias
xlpre ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcwt ibias_trk 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* logic inputs through kit buffers
vcal cal_src 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
vzero zero_src 0 0
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbdis zero_src 0 0 vdd vdd disarm sky130_fd_sc_hd__buf_2
xbslp zero_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* a track-2 swipe at 0.15 m/s: a 2.5 ms cell, Lorentzian pulses whose half-width is an eighth
* of the cell as in the tracker bench; in crosses the arming thresholds about 330 us before
* each extremum, while it still moves by about 0.2 mV/us
bin in_src 0 v={vref + 0.15/(1+(time-1300u)*(time-1300u)/(hw*hw)) - 0.15/(1+(time-3800u)*(time-3800u)/(hw*hw))}
xrin in_src in 0 sky130_fd_pr__res_high_po w=0.69 l=21

* the comparator arms the tracker through the channel's kit buffers
xcmp vdd 0 in vref cal disarm ibias_cmp iref_cmp sleep cmp arm_crest arm_trough comparator
xlcmp cmp 0 0 vdd vdd ncmp sky130_fd_sc_hd__buf_2
xbac arm_crest 0 0 vdd vdd arm_c sky130_fd_sc_hd__buf_2
xbat arm_trough 0 0 vdd vdd arm_t sky130_fd_sc_hd__buf_2

xdut vddt 0 in vref arm_c arm_t ibias_trk sleep crest trough tracker
xlc crest 0 0 vdd vdd ncrest sky130_fd_sc_hd__buf_2
xlt trough 0 0 vdd vdd ntrough sky130_fd_sc_hd__buf_2

.option num_threads=1 method=gear chgtol=1e-16 klu
