.subckt bias vdd vss vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp
xcore vdd vss vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp vr vr bias_core
.ends bias

* the loop bench opens the vref/R loop between sense and vr, so the core keeps them apart
.subckt bias_core vdd vss vref sleep ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp sense vr

* sleep inverter
xmsi_p sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=1: at L=0.15 the off pfet leaked 43 nA at ff_hot
xmsi_n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xmsi_p

* beta multiplier, 0.5 uA a branch, ratio 4 as matched units
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ near weak inversion (gm/ID near 22), so that n UT ln4 over xrs sets the current
xmn2a p1 n1 src vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units of xmn1 make the ratio of 4
xmn2b p1 n1 src vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2c p1 n1 src vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2d p1 n1 src vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrs src vss vss sky130_fd_pr__res_high_po w=0.35 l=108 $ about 96 kOhm for 0.5 uA from n UT ln4 (48 mV), set to 108 um by simulation
xmp3 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt for headroom at ss_cold, L=4 for output resistance
xmp4 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xmp3

* start-up: cst lifts st at power-up and the sleep switch presets it, xmkick pulls p1 until n1 turns xmclear on
xcst vdd st sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ couples st to the supply ramp and holds the sleep preset at wake-up, large against the gate of xmkick and the junctions on st
xmpre st sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5 against leakage, as every sleep switch
xmclear st n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a quarter of xmn1, which clears st once the core runs
xmkick p1 st kick vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ pulls p1 until st is cleared, then off
xmkick_en kick sleep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xmpre

* power-down
xmoff_p1 p1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xmpre
xmoff_n1 n1 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xmpre
xmoff_g g sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as xmpre

* beta multiplier outputs, two units each
xmo_pre_a ibias_pre p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units of xmp3 for a 1 uA output
xmo_pre_b ibias_pre p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_cmp_a ibias_cmp p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmo_pre_a
xmo_cmp_b ibias_cmp p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_trk_a ibias_trk p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmo_pre_a
xmo_trk_b ibias_trk p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* vref/R amplifier, 0.25 uA tail, miller compensated with a nulling resistor
xmtail tail n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half of xmn1 for a 0.25 uA tail
xmin_p d1 sense tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak inversion at the 0.9 V input, lvt so that the tail keeps 0.3 V
xmin_n g vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xmin_p
xmld_a d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt, so that d1 keeps the pair saturated at ss_cold (vsg 0.66 V)
xmld_b g d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xmld_a
xcc g cz sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.46 pF for a loop unity gain near 1 MHz at 3 uS
xrz cz vr vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 93 kOhm, near 1/gm of xmr_a and xmr_b: 70.7 deg at ff_hot against 57.6 without it

* vref across the resistor, 1 uA
xmr_a vr g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the unit of the outputs that it feeds
xmr_b vr g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrr1 vr r1 vss sky130_fd_pr__res_high_po w=0.35 l=113 $ 900 kOhm in eight segments for 1 uA at vref, set to 113 um each by simulation
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=113
xrr8 r7 vss vss sky130_fd_pr__res_high_po w=0.35 l=113

* vref/R outputs
xmo_dac_a iref_dac g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two units of the master for 1 uA, L=4 since L=8 cut the loop margin at ff_hot to 56 deg
xmo_dac_b iref_dac g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmo_icmp_a iref_cmp g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xmo_dac_a
xmo_icmp_b iref_cmp g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends bias_core
