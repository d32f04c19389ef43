* arming comparator: thresholds at vref +/- iref*r, three-state latch, cmp at vref

.subckt comparator_stage vdd vss inp inn nb sleep sleep_b out
* out is high when inn > inp
xtail1 tail nb off vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two ibias units, 1 uA: the pair's gm sets the delay at the ramp
xtail2 tail nb off vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xtail1
xtail_on off sleep_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as wide as the two units
xinp1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ lvt for common mode down to 0.83 V at ss_cold; four 5/2 fingers a side, weak inversion
xinp2 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinp3 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinp4 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinn1 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinn2 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinn3 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xinn4 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ finger
xld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two 2/16 fingers a side, strong inversion, so its gm and its share of the offset stay small
xld2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finger
xlo1 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finger
xlo2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finger

* second stage
xcs out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the mirror's W/L at the same current, so o1 trips at d1; a small gate, since o1 slews down from vdd at every crossing
xsk out nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one ibias unit, 0.5 uA

* sleep parking
xpo1 o1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum switch
xpd1 d1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum switch
xpout out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum switch
.ends

.subckt comparator vdd vss in vref cal disarm ibias iref sleep cmp arm_crest arm_trough

* sleep polarity
xsinv sleep vss vss vdd vdd sleep_b sky130_fd_sc_hd__inv_1

* ibias termination and stage bias
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit devices, so narrow-width effects cancel
xnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 uA a unit
xnbs ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ sleep clamp

* iref termination and the 0.5 uA ladder source and sink
xnr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2/16 units deep in strong inversion, for the match of the ladder current
xnr2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit
xnrs iref sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ sleep clamp
xnlow vlow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ladder sink, one unit
xnpd pd iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the source diode, one unit
xppd1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt, since a pfet_01v8 2/16 diode took 1.4 V at ss_cold and left xnpd in triode
xppd2 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finger
xppds pd sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ sleep clamp
xphigh1 vhigh pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ ladder source, the diode's size
xphigh2 vhigh pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ finger

* the ladder current is a resistor ratio times vref/R of the bias block, so the threshold
* holds over corners. Source and sink are matched, so vref carries no net current. Each side
* is twelve equal segments for interleaving. The taps sit near 66.5 mV, since the drawn stages
* trip about 3.5 mV beyond them at the 5 mV/us ramp of the comparator bench
xrh1 vhigh rh1 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh2 rh1 rh2 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh3 rh2 rh3 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh4 rh3 rh4 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh5 rh4 rh5 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh6 rh5 rh6 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh7 rh6 rh7 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh8 rh7 rh8 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh9 rh8 rh9 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh10 rh9 rh10 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh11 rh10 rh11 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrh12 rh11 vref vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl1 vref rl1 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl5 rl4 rl5 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl6 rl5 rl6 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl7 rl6 rl7 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl8 rl7 rl8 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl9 rl8 rl9 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl10 rl9 rl10 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl11 rl10 rl11 vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xrl12 rl11 vlow vss sky130_fd_pr__res_high_po w=0.69 l=22.19
xcth vhigh vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds vhigh against the pair's kickback
xctl vlow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as xcth

* comparators: hi when in > vhigh, lo when in < vlow, cmp when in > vref
xchi vdd vss vhigh in ibias sleep sleep_b hi comparator_stage
xclo vdd vss in vlow ibias sleep sleep_b lo comparator_stage
xccm vdd vss vref in ibias zero_off zero_on zero comparator_stage

* the search comparator runs only in cal: outside it the residual leaves in at its trip
* point, where its output would sit at mid-rail and the kit buffers behind it conduct
xcali cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1
xzon sleep cal_b vss vss vdd vdd zero_on sky130_fd_sc_hd__nor2_1
xzoff zero_on vss vss vdd vdd zero_off sky130_fd_sc_hd__inv_1

* clear on cal, disarm or sleep
xclr1 cal disarm sleep vss vss vdd vdd clear_b sky130_fd_sc_hd__nor3_1
xclr2 clear_b vss vss vdd vdd clear sky130_fd_sc_hd__inv_1

* the stage outputs reach the latch through buffers: their own edges take up to 1 us, and
* on such an edge ngspice flipped the latch into the other state within one time step
xhis hi vss vss vdd vdd his sky130_fd_sc_hd__buf_1
xlos lo vss vss vdd vdd los sky130_fd_sc_hd__buf_1

* three-state latch; each set waits for the other state to reset, so crest and
* trough are never high together
xhib his vss vss vdd vdd hi_b sky130_fd_sc_hd__inv_1
xlob los vss vss vdd vdd lo_b sky130_fd_sc_hd__inv_1
xsetc hi_b state_t clear vss vss vdd vdd set_c sky130_fd_sc_hd__nor3_1
xrstc los clear vss vss vdd vdd rst_c sky130_fd_sc_hd__or2_1
xsett lo_b state_c clear vss vss vdd vdd set_t sky130_fd_sc_hd__nor3_1
xrstt his clear vss vss vdd vdd rst_t sky130_fd_sc_hd__or2_1
xlc1 rst_c state_c_b vss vss vdd vdd state_c sky130_fd_sc_hd__nor2_1
xlc2 set_c state_c vss vss vdd vdd state_c_b sky130_fd_sc_hd__nor2_1
xlt1 rst_t state_t_b vss vss vdd vdd state_t sky130_fd_sc_hd__nor2_1
xlt2 set_t state_t vss vss vdd vdd state_t_b sky130_fd_sc_hd__nor2_1

* outputs
xoc state_c vss vss vdd vdd arm_crest sky130_fd_sc_hd__buf_1
xot state_t vss vss vdd vdd arm_trough sky130_fd_sc_hd__buf_1
xom zero vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1
.ends
