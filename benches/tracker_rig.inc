* the tracker between its bench sources and loads: supply, reference, the bias block,
* the arming comparator behind the channel's kit buffers, and in from a 10 kOhm source.
* in carries crest and trough pulses at 20 kb/s (0.15 V, 0.14 V, then 0.48 V), alternating
* 0.3 V pulses half a cell apart as in a run of '1' bits (about 0.27 V after their
* neighbours), then one crest and one trough of 0.15 V at 2 kb/s; the channel sleeps at 1400 us

.param hw20=6.25u hw2=62.5u

vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vsrc vref_src 0 {vref}
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.69 l=2.1

* bias block with the channel's receiving loads on its other outputs
xbias vdd 0 vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp bias
xlpre ibias_pre ibias_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xldac iref_dac iref_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcwt ibias_trk 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* logic inputs through kit buffers
vcal cal_src 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
vzero zero_src 0 0
vsleep sleep_src 0 pwl(0 0 1400u 0 1400.02u {vdd})
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbdis zero_src 0 0 vdd vdd disarm sky130_fd_sc_hd__buf_2
xbslp sleep_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

bin in_src 0 v={vref + 0.15/(1+(time-30u)*(time-30u)/(hw20*hw20)) - 0.14/(1+(time-80u)*(time-80u)/(hw20*hw20))
+ + 0.48/(1+(time-130u)*(time-130u)/(hw20*hw20)) - 0.48/(1+(time-180u)*(time-180u)/(hw20*hw20))
+ + 0.3/(1+(time-250u)*(time-250u)/(hw20*hw20)) - 0.3/(1+(time-275u)*(time-275u)/(hw20*hw20))
+ + 0.3/(1+(time-300u)*(time-300u)/(hw20*hw20)) - 0.3/(1+(time-325u)*(time-325u)/(hw20*hw20))
+ + 0.15/(1+(time-600u)*(time-600u)/(hw2*hw2)) - 0.15/(1+(time-1100u)*(time-1100u)/(hw2*hw2))}
xrin in_src in 0 sky130_fd_pr__res_high_po w=0.69 l=21

* the comparator arms the tracker through the channel's kit buffers
xcmp vdd 0 in vref cal disarm ibias_cmp iref_cmp sleep cmp arm_crest arm_trough comparator
xlcmp cmp 0 0 vdd vdd ncmp sky130_fd_sc_hd__buf_2
xbac arm_crest 0 0 vdd vdd arm_c sky130_fd_sc_hd__buf_2
xbat arm_trough 0 0 vdd vdd arm_t sky130_fd_sc_hd__buf_2

xdut vddt 0 in vref arm_c arm_t ibias_trk sleep crest trough tracker
xlc crest 0 0 vdd vdd ncrest sky130_fd_sc_hd__buf_2
xlt trough 0 0 vdd vdd ntrough sky130_fd_sc_hd__buf_2

* KLU solves the matrix about a tenth faster than the default sparse solver, with the same marks
.option num_threads=1 method=gear chgtol=1e-16 klu
