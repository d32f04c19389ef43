.subckt idac vdd vss fb sign mag4 mag3 mag2 mag1 mag0 half iref sleep

* logic inverters
xinv_sleep_p sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, minimum length, twice the nfet's width
xinv_sleep_n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, minimum size
xinv_sign_p sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_sign_n sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_half_p half_b half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_half_n half_b half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_mag0_p mag0_b mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_mag0_n mag0_b mag0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_mag1_p mag1_b mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_mag1_n mag1_b mag1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_mag2_p mag2_b mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_mag2_n mag2_b mag2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_mag3_p mag3_b mag3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_mag3_n mag3_b mag3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n
xinv_mag4_p mag4_b mag4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xinv_sleep_p
xinv_mag4_n mag4_b mag4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xinv_sleep_n

* Unit sources are nfet_01v8 and pfet_01v8 of w=0.5 l=16: at iref/22 (45 nA) a unit is in
* moderate inversion (gm/ID near 13 for the nfet and 9 for the pfet), which puts the unit's
* current sigma near 1.6 % (nfet) and 1.8 % (pfet) with the kit's mismatch constants, so the
* 16-unit bit's step error stays near 0.1 LSB sigma. l=8 gave 0.61 LSB in 10 samples.
* iref diode, 22 units, so one unit carries iref/22: the step is 0.44 mV input-referred, so that the
* span keeps 12 mV at ss_cold over mismatch of the bias block's vref/R mirror (about 2 % sigma)
xref_n1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the nmos unit, about 1.6% current sigma at iref/22
xref_n2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n10 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n11 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n12 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n13 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n14 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n15 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n16 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n17 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n18 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n19 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n20 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n21 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_n22 iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos reference, 4 units each way
xref_sink1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ four nmos units, so that each pmos unit carries one unit current
xref_sink2 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_sink3 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_sink4 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_p1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the pmos unit, about 1.8% current sigma at iref/22
xref_p2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_p3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xref_p4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* mag0, 1 units a bank
xunit_p0_1 psum0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the unit of xref_p1, so that a bit's weight is a count of matched units
xunit_n0_1 nsum0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ the unit of xref_n1, so that a bit's weight is a count of matched units
xbit_p0 psum0 mag0_b pbank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ regular vt at L=1 against leakage into the bank, twice the nfet's width
xbit_n0 nsum0 mag0 nbank vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ regular vt at L=1: at L=0.15 an open switch leaked 0.1 LSB at ff_hot

* mag1, 2 units a bank
xunit_p1_1 psum1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_p0_1
xunit_p1_2 psum1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n1_1 nsum1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_n0_1
xunit_n1_2 nsum1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbit_p1 psum1 mag1_b pbank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xbit_n1 nsum1 mag1 nbank vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0

* mag2, 4 units a bank
xunit_p2_1 psum2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_p0_1
xunit_p2_2 psum2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p2_3 psum2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p2_4 psum2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n2_1 nsum2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_n0_1
xunit_n2_2 nsum2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n2_3 nsum2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n2_4 nsum2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbit_p2 psum2 mag2_b pbank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xbit_n2 nsum2 mag2 nbank vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0

* mag3, 8 units a bank
xunit_p3_1 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_p0_1
xunit_p3_2 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_3 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_4 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_5 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_6 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_7 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p3_8 psum3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_1 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_n0_1
xunit_n3_2 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_3 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_4 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_5 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_6 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_7 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n3_8 nsum3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbit_p3 psum3 mag3_b pbank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xbit_n3 nsum3 mag3 nbank vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0

* mag4, 16 units a bank
xunit_p4_1 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_p0_1
xunit_p4_2 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_3 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_4 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_5 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_6 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_7 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_8 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_9 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_10 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_11 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_12 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_13 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_14 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_15 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_p4_16 psum4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_1 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xunit_n0_1
xunit_n4_2 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_3 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_4 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_5 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_6 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_7 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_8 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_9 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_10 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_11 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_12 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_13 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_14 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_15 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xunit_n4_16 nsum4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbit_p4 psum4 mag4_b pbank vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xbit_n4 nsum4 mag4 nbank vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0

* sign switches, pmos bank sources at sign high, nmos bank sinks at sign low
xsign_p pbank sign_b fb vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ carries a whole bank, regular vt since lvt switches leaked about 5 nA into fb at tt
xsign_n nbank sign_b fb vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xsign_p, half its width for the nfet

* half unit, two units in series, opposite to sign
xhalf_p1 halfp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ two pmos units in series make half a unit
xhalf_p2 halfp2 pbias halfp1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xhalf_swp1 halfp2 half_b halfp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xhalf_swp2 halfp3 sign fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as xbit_p0
xhalf_n1 halfn1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ two nmos units in series make half a unit
xhalf_n2 halfn2 iref halfn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58
xhalf_swn1 halfn2 half halfn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0
xhalf_swn2 halfn3 sign fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xbit_n0

* sleep parking
xpark_n iref sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds a node in sleep, minimum size
xpark_p pbias sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds a node in sleep, minimum size
.ends idac
