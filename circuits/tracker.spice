.subckt tracker_filter vdd vss in out
* passes in about 30 ns late; shorter pulses die in the rc
xbin in vss vss vdd vdd driven sky130_fd_sc_hd__buf_1 $ squares the arm edge ahead of the rc
xres driven slow vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kOhm, with 0.45 pF a 30 ns rc
xcap slow vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xbout slow vss vss vdd vdd out sky130_fd_sc_hd__buf_1 $ squares it again after the rc
.ends

.subckt tracker_ramp vdd vss arm pbias out side=10 width=8
* out rises about 0.2 us after arm with the defaults, and falls at once with arm; the
* delay goes with the capacitor's area over the source width
xinv arm vss vss vdd vdd arm_n sky130_fd_sc_hd__inv_1 $ drives the switch pair from arm
xsrc feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w={width} l=4 as={0.29*width} ad={0.29*width} ps={2*width+0.58} pd={2*width+0.58} $ same length as the pbias diode
xsw ramp arm_n feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum switch
xclr ramp arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum switch
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ sets the delay
xbuf ramp vss vss vdd vdd out sky130_fd_sc_hd__buf_1 $ switches where the ramp passes its threshold
.ends

.subckt tracker_comparator vdd vss plus minus nbias sleep sleep_n out
* out is high when plus is above minus; inputs from 0.9 to 1.45 V
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 uA, twice the ibias diode
xinm diode minus tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 64 um2 for offset, weak inversion
xinp first plus tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matches xinm
xload diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=9 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ lvt, W/L 4/3: at 4/12 its vsg reached 0.98 V at ss, -30 C, 1.62 V and put the pair in triode; 108 um2 for offset
xloadp first diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=9 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ matches xload

* second stage at the load's W/L; its gate is most of the capacitance on first
xgain out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.75 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ smallest gate at that W/L: at W=4 L=3 the comparator took 0.26 us to switch
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.5 uA

* sleep parking
xpfirst first sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ park, low leakage
xpdiode diode sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ park, low leakage
xpout out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ park, low leakage
.ends

.subckt tracker vdd vss in vref arm_crest arm_trough ibias sleep crest trough

* bias, 1 uA in
xisl sleep vss vss vdd vdd sleep_n sky130_fd_sc_hd__inv_1 $ sleep_n for the pfet clamps and parking
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit diode for the 1 uA
xnbs ibias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sleep clamp
xnpb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about half of ibias
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide, so its copies need little headroom
xpbs pbias sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sleep clamp

* bias decoupling: the comparator outputs kick both nodes through their sinks
xcnb ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* hold capacitors, one a side
xchc crest_hold vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF: droop, and loop slow against its mirrors
xcht trough_hold vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ as xchc

* crest buffer: hold shifted up by a pfet_01v8_lvt follower in its own well; the
* loop sets crest_top to in, the mark comparator sees crest_ref, one margin lower
xcbs crest_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pbias copy, 0.24 V headroom at ss_cold
xcrm crest_top crest_ref vss sky130_fd_pr__res_high_po w=0.69 l=17 $ margin, about 5 mV at tt
xcsf vss crest_hold crest_ref crest_ref sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt, well on source: shift near 0.5 V

* crest loop: the ota output current charges hold through the follower and its twin
xctail crest_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 uA: catch-up within the window
xcinp crest_diode in crest_tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ area for offset, small drain
xcinm crest_gate crest_top crest_tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xcinp
xcld crest_diode crest_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=9 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ area for offset; W/L 8/9, since at 4/12 the 0.48 V crest was marked 2.08 us late at ss, 80 C, 1.62 V; its pole is split off by the direct path
xclo crest_gate crest_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=9 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xcld
xcfol vdd crest_gate crest_drive vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ small gate capacitance
xctwin crest_gate crest_gate crest_drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the follower: carries two thirds of the loop current, which keeps the gate node fast against its wiring

* trough shifter: in shifted up by a pfet_01v8_lvt follower in its own well; the loop
* sets hold to trough_top, the mark comparator sees trough_ref, one margin lower
xtbs trough_top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pbias copy
xtrm trough_top trough_ref vss sky130_fd_pr__res_high_po w=0.69 l=17 $ as xcrm
xtsf vss in trough_ref trough_ref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ weak inversion keeps the shift small

* replica of the shifter at vref, where the trough hold waits
xrbs ceiling pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as xtbs
xrrm ceiling ceiling_ref vss sky130_fd_pr__res_high_po w=0.69 l=17 $ as xtrm
xrsf vss vref ceiling_ref ceiling_ref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as xtsf

* replica of the crest buffer: the level of the crest hold that puts crest_top at vref,
* where the crest hold waits. It draws its current from vref
xfrm vref floor_src vss sky130_fd_pr__res_high_po w=0.69 l=17 $ as xcrm
xfsf floor_src floor floor floor_src sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as xcsf
xfsk floor pfloor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sinks the shifter current
xfsd pfloor pfloor vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ diode for xfsk
xfsp pfloor pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pbias copy, as xcbs

* trough loop: symmetric ota, its output sinks current from hold through the follower and twin
xttail trough_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 uA, as the crest loop
xtinp trough_up trough_top trough_tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 64 um2 for offset
xtinm trough_down trough_hold trough_tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matches xtinp
xtlu trough_up trough_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast enough for the loop
xtou trough_gate trough_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xtlu
xtld trough_down trough_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xtlu
xtod trough_sink trough_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xtld
xtns trough_sink trough_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ area for offset; nfet, so its pole stays high
xtos trough_gate trough_sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xtns
xtfol vss trough_gate trough_drive vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ slews hold at ff_hot despite body bias
xttwin trough_gate trough_gate trough_drive vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the follower, as xctwin; its leakage sets the trough droop at ff_hot

* mark comparators
xmc vdd vss crest_ref in ibias sleep sleep_n crest_far tracker_comparator $ high once in is one margin below crest_top
xmt vdd vss trough_ref trough_hold ibias sleep sleep_n trough_far tracker_comparator $ high once in is one margin above the held trough

* parking: outside its own state each hold waits at its replica level and is cut off from
* its follower and twin. Arming only swaps the switches, so no simulator step can skip a
* preset. The follower gates are left free, because a gate clamped to a rail turned its
* ota's input pair into a 6 uA path through the clamp
xcpn crest_hold arm_crest_n floor vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ moves 8 pF within the other state, pA off
xcpp crest_hold arm_crest_f floor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ passes the floor at ff_hot
xcdsw crest_drive arm_crest_f crest_hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt passes the highest crest hold at ss_cold
xtpn trough_hold arm_trough_n ceiling vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes the ceiling at ff_hot
xtpp trough_hold arm_trough_f ceiling vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ passes it near vdd, pA off
xtdsn trough_drive arm_trough_f trough_hold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ passes the lowest trough hold
xtdsp trough_drive arm_trough_n trough_hold vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ passes the ceiling

* arm inputs, short pulses removed
xfac vdd vss arm_crest arm_crest_f tracker_filter $ the arming comparator bounces at its threshold
xfat vdd vss arm_trough arm_trough_f tracker_filter $ as xfac
xiac arm_crest_f vss vss vdd vdd arm_crest_n sky130_fd_sc_hd__inv_1 $ for the parking gates and the state clears
xiat arm_trough_f vss vss vdd vdd arm_trough_n sky130_fd_sc_hd__inv_1 $ as xiac

* take-over timing
xrcr vdd vss arm_crest_f pbias crest_ready tracker_ramp side=17 width=2 $ about 1.8 us, after the slowest catch-up
xrtr vdd vss arm_trough_f pbias trough_ready tracker_ramp side=17 width=2 $ as xrcr

* comparator levels
xbfc crest_far vss vss vdd vdd crest_past sky130_fd_sc_hd__buf_1 $ one clean edge for both gates
xbft trough_far vss vss vdd vdd trough_past sky130_fd_sc_hd__buf_1 $ as xbfc
xinc crest_past vss vss vdd vdd crest_near sky130_fd_sc_hd__inv_1 $ in on the near side of the held level
xint trough_past vss vss vdd vdd trough_near sky130_fd_sc_hd__inv_1 $ as xinc

* taken over: once the catch-up after the preset is over, the comparator has seen in on
* the near side of the held level. A catch-up that ends beyond in then only postpones
* the take-over until in has passed the held level. Nothing here feeds back into the
* presets or the loops
xstc crest_ready crest_near vss vss vdd vdd crest_take_n sky130_fd_sc_hd__nand2_1 $ take-over once ready with in near
xstt trough_ready trough_near vss vss vdd vdd trough_take_n sky130_fd_sc_hd__nand2_1 $ as xstc

* taken-over and mark states are held on capacitors, set through a pfet and cleared while
* the arm input is low. A cross-coupled latch here was found settled in its set state by
* the simulator in the step of an arming edge, with its set input low
xtcs crest_held crest_take_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xtcr crest_held arm_crest_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xtcc crest_held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds for ms
xtcb crest_held vss vss vdd vdd crest_taken sky130_fd_sc_hd__buf_1 $ reads the 50 fF node
xtts trough_held trough_take_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xttr trough_held arm_trough_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xttc trough_held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds for ms
xttb trough_held vss vss vdd vdd trough_taken sky130_fd_sc_hd__buf_1 $ as xtcb

* marks, held until the state is left
xsmc crest_taken crest_past vss vss vdd vdd crest_set_n sky130_fd_sc_hd__nand2_1 $ mark once taken with in past
xsmt trough_taken trough_past vss vss vdd vdd trough_set_n sky130_fd_sc_hd__nand2_1 $ as xsmc
xmcs crest_mark crest_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xmcr crest_mark arm_crest_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xmcc crest_mark vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds for ms
xmts trough_mark trough_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xmtr trough_mark arm_trough_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low leakage
xmtc trough_mark vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds for ms
xoc crest_mark vss vss vdd vdd crest sky130_fd_sc_hd__buf_1 $ drives the output from the 50 fF node
xot trough_mark vss vss vdd vdd trough sky130_fd_sc_hd__buf_1 $ as xoc

.ends tracker
