* arming comparator: thresholds at vref +/- iref*r, three-state latch, cmp at vref

.subckt comparator_stage vdd vss inp inn nb sleep sleep_b out
* nfet_01v8_lvt pair for common mode down to 0.83 V at ss_cold; out is high when inn > inp
xtail tail nb off vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail_on off sleep_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinp d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlo o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage at the load's density, twice its width, 0.5 uA
xcs out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsk out nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sleep parking
xpo1 o1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd1 d1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpout out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends

.subckt comparator vdd vss in vref cal disarm ibias iref sleep cmp arm_crest arm_trough

* sleep polarity
xsinv sleep vss vss vdd vdd sleep_b sky130_fd_sc_hd__inv_1

* ibias termination and tail bias, unit devices so narrow-width effects cancel
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbs ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* iref termination, 0.5 uA threshold ladder
xnr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnr2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnrs iref sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnlow vlow iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnpd pd iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xppd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xppds pd sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphigh vhigh pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* the ladder current is a resistor ratio times vref/R of the bias block, so the
* 70 mV holds over corners; source and sink are matched, so vref carries no net current
xrhigh vhigh vref vss sky130_fd_pr__res_high_po w=0.69 l=294
xrlow vref vlow vss sky130_fd_pr__res_high_po w=0.69 l=294
xcth vhigh vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xctl vlow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* comparators: hi when in > vhigh, lo when in < vlow, cmp when in > vref
xchi vdd vss vhigh in ibias sleep sleep_b hi comparator_stage
xclo vdd vss in vlow ibias sleep sleep_b lo comparator_stage
xccm vdd vss vref in ibias zero_off zero_on zero comparator_stage

* wire loads
xcwin in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcwref vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* the search comparator runs only in cal: outside it the residual leaves in at its trip
* point, where its output would sit at mid-rail and the kit buffers behind it conduct
xcali cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1
xzon sleep cal_b vss vss vdd vdd zero_on sky130_fd_sc_hd__nor2_1
xzoff zero_on vss vss vdd vdd zero_off sky130_fd_sc_hd__inv_1

* clear on cal, disarm or sleep
xclr1 cal disarm sleep vss vss vdd vdd clear_b sky130_fd_sc_hd__nor3_1
xclr2 clear_b vss vss vdd vdd clear sky130_fd_sc_hd__inv_1

* three-state latch; each set waits for the other state to reset, so crest and
* trough are never high together
xhib hi vss vss vdd vdd hi_b sky130_fd_sc_hd__inv_1
xlob lo vss vss vdd vdd lo_b sky130_fd_sc_hd__inv_1
xsetc hi_b state_t clear vss vss vdd vdd set_c sky130_fd_sc_hd__nor3_1
xrstc lo clear vss vss vdd vdd rst_c sky130_fd_sc_hd__or2_1
xsett lo_b state_c clear vss vss vdd vdd set_t sky130_fd_sc_hd__nor3_1
xrstt hi clear vss vss vdd vdd rst_t sky130_fd_sc_hd__or2_1
xlc1 rst_c state_c_b vss vss vdd vdd state_c sky130_fd_sc_hd__nor2_1
xlc2 set_c state_c vss vss vdd vdd state_c_b sky130_fd_sc_hd__nor2_1
xlt1 rst_t state_t_b vss vss vdd vdd state_t sky130_fd_sc_hd__nor2_1
xlt2 set_t state_t vss vss vdd vdd state_t_b sky130_fd_sc_hd__nor2_1

* outputs
xoc state_c vss vss vdd vdd arm_crest sky130_fd_sc_hd__buf_1
xot state_t vss vss vdd vdd arm_trough sky130_fd_sc_hd__buf_1
xom zero vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1
.ends
