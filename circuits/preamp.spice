.subckt preamp vdd vss vref inp fb out gain_sel gain_sel_b ibias sleep
xamp vdd vss inp fb out ibias sleep preamp_amp
xfeedback vdd vss out fb vref gain_sel gain_sel_b preamp_feedback
.ends preamp

* the amplifier and its feedback network are separate cells so that the loop bench can break the loop at fb
.subckt preamp_amp vdd vss inp inn out ibias sleep

* sleep inverter
xsleep_p sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, minimum length, twice the nfet's width
xsleep_n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, minimum size

* bias diode, terminates ibias
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ the nmos current unit (0.5 uA/um) that the tail and the sink copy

* tail, 10 units
xtail1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 units of xbias for the 10 uA tail
xtail2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail9 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, four fingers a side for a common-centroid layout
xinp1 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ weak inversion (gm/ID near 22, 110 uS at 5 uA), 80 um wide where gm needs 49, for 1/f noise, L=2 for a pair gain near 170
xinp2 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinp3 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinp4 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn1 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches xinp1
xinn2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn3 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xinn4 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* load mirror, diode on the inn side so that inp to out is non-inverting
xload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ lvt at gm/ID near 12 (vsg 0.55 V at tt, 0.77 V at ss_cold), 30 um for 5 uA
xload2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
xload3 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ matches xload1
xload4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58

* output stage, same current density as the load mirror
xdrive1 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ the load's current density at 12 uA, 72 um as four fingers
xdrive2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58
xdrive3 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58
xdrive4 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58
xsink1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 12 units of xbias for the 12 uA output stage
xsink2 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink3 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink4 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink5 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink6 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink7 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink8 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink9 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink10 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink11 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink12 out ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* miller compensation with nulling resistor
xcomp stage1 zero sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, under the 2.2 pF that keeps the gain-bandwidth above 8 MHz at 110 uS
xnull zero out vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 7.1 kOhm, near 1/gm of the output stage (6.9 kOhm), against the right-half-plane zero

* sleep parking
xpark_bias ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds a node in sleep, minimum size
xpark_mirror mirror sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds a node in sleep, minimum size
xpark_stage1 stage1 sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds a node in sleep, minimum size
.ends preamp_amp

* Rf of 78 and Rg of one matched 10 kOhm segment; the gain switch shorts the upper 54
.subckt preamp_feedback vdd vss out fb vref gain_sel gain_sel_b

* upper Rf, 543 kOhm
xupper1 out upper1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ the 10 kOhm unit of Rf and Rg, so that the gain is a count of segments
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper10 upper9 upper10 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper11 upper10 upper11 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper12 upper11 upper12 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper13 upper12 upper13 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper14 upper13 upper14 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper15 upper14 upper15 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper16 upper15 upper16 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper17 upper16 upper17 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper18 upper17 upper18 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper19 upper18 upper19 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper20 upper19 upper20 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper21 upper20 upper21 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper22 upper21 upper22 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper23 upper22 upper23 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper24 upper23 upper24 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper25 upper24 upper25 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper26 upper25 upper26 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper27 upper26 upper27 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper28 upper27 upper28 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper29 upper28 upper29 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper30 upper29 upper30 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper31 upper30 upper31 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper32 upper31 upper32 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper33 upper32 upper33 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper34 upper33 upper34 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper35 upper34 upper35 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper36 upper35 upper36 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper37 upper36 upper37 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper38 upper37 upper38 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper39 upper38 upper39 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper40 upper39 upper40 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper41 upper40 upper41 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper42 upper41 upper42 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper43 upper42 upper43 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper44 upper43 upper44 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper45 upper44 upper45 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper46 upper45 upper46 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper47 upper46 upper47 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper48 upper47 upper48 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper49 upper48 upper49 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper50 upper49 upper50 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper51 upper50 upper51 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper52 upper51 upper52 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper53 upper52 upper53 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xupper54 upper53 tap vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* lower Rf, 241 kOhm
xlower1 tap lower1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ same unit as xupper1
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower8 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower9 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower10 lower9 lower10 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower11 lower10 lower11 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower12 lower11 lower12 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower13 lower12 lower13 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower14 lower13 lower14 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower15 lower14 lower15 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower16 lower15 lower16 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower17 lower16 lower17 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower18 lower17 lower18 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower19 lower18 lower19 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower20 lower19 lower20 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower21 lower20 lower21 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower22 lower21 lower22 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower23 lower22 lower23 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xlower24 lower23 fb vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* Rg
xground fb vref vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ same unit as xupper1

* gain switch, on at gain_sel low
xswitch_n out gain_sel_b tap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt at minimum length for a low on-resistance near vref, against the 543 kOhm that it shorts
xswitch_p out gain_sel tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt at its minimum length, twice the nfet's width
.ends preamp_feedback
