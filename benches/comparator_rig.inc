* the comparator between its bench sources and loads: supply, reference, a vref/R bias stand-in,
* the logic inputs through kit buffers, and in through a 10 kOhm kit resistor from in_src, which
* the deck drives; cal falls at 28 us

* supply and reference through a 1 kOhm kit resistor
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vsrc vref_src 0 {vref}
xrref vref_src vref 0 sky130_fd_pr__res_high_po w=0.69 l=2.1

* bias stand-in: vref/R from a kit resistor, forced by a five-transistor loop and mirrored
.subckt vr_source vdd vss vref iout1 iout2
xtr nt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrt vdd nt vss sky130_fd_pr__res_high_po w=0.69 l=1000
xtail tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinp g vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinn dd x tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xld dd dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlo g dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcg g vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xp1 x g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb x vss vss sky130_fd_pr__res_high_po w=0.69 l=1890
xp2 iout1 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp3 iout2 g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
xbias vdd 0 vref ibias iref vr_source

* logic inputs through kit buffers
vcal cal_src 0 pwl(0 {vdd} 28u {vdd} 28.01u 0)
vdis dis_src 0 0
vslp slp_src 0 0
xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbdis dis_src 0 0 vdd vdd disarm sky130_fd_sc_hd__buf_2
xbslp slp_src 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

xrin in_src in 0 sky130_fd_pr__res_high_po w=0.69 l=21

xdut vddc 0 in vref cal disarm ibias iref sleep cmp arm_crest arm_trough comparator

* next stages
xlcmp cmp 0 0 vdd vdd ncmp sky130_fd_sc_hd__buf_2
xlc arm_crest 0 0 vdd vdd narm_crest sky130_fd_sc_hd__buf_2
xlt arm_trough 0 0 vdd vdd narm_trough sky130_fd_sc_hd__buf_2

