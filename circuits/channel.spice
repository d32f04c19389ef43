* sar_cal_cosim is not defined here: each deck defines it as a d_cosim model with the
* path of the compiled logic/sar_cal.sv, since only the deck knows the project's root

.subckt channel vdd vss head vref clk rst_n sleep gain_sel crest trough ready

* pin buffers; clk goes straight to the logic, whose own clock tree buffers it
xbrst rst_n vss vss vdd vdd rst_n_buf sky130_fd_sc_hd__buf_2
xbslp sleep vss vss vdd vdd sleep_buf sky130_fd_sc_hd__buf_2
xbgain gain_sel vss vss vdd vdd gain_buf sky130_fd_sc_hd__buf_2
xigain gain_buf vss vss vdd vdd gain_buf_n sky130_fd_sc_hd__inv_2

* analog outputs into the logic
xbcmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
xbarmc arm_crest vss vss vdd vdd arm_crest_buf sky130_fd_sc_hd__buf_2
xbarmt arm_trough vss vss vdd vdd arm_trough_buf sky130_fd_sc_hd__buf_2

* calibration logic
aread [clk rst_n_buf sleep_buf gain_buf cmp_buf arm_crest_buf arm_trough_buf]
+ [d_clk d_rst_n d_sleep d_gain d_cmp d_crest d_trough] to_logic
aseq [d_clk d_rst_n d_sleep d_gain d_cmp d_crest d_trough]
+ [d_sign d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half d_cal d_ready d_disarm] sar_cal_cosim
adrive [d_sign d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_half d_cal d_ready d_disarm]
+ [l_sign l_mag4 l_mag3 l_mag2 l_mag1 l_mag0 l_half l_cal l_ready l_disarm] from_logic
* one threshold, because an undefined band turns every slow rising edge into two posedges in the logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* logic outputs into the analog blocks
xbsign l_sign vss vss vdd vdd sign sky130_fd_sc_hd__buf_2
xbmag4 l_mag4 vss vss vdd vdd mag4 sky130_fd_sc_hd__buf_2
xbmag3 l_mag3 vss vss vdd vdd mag3 sky130_fd_sc_hd__buf_2
xbmag2 l_mag2 vss vss vdd vdd mag2 sky130_fd_sc_hd__buf_2
xbmag1 l_mag1 vss vss vdd vdd mag1 sky130_fd_sc_hd__buf_2
xbmag0 l_mag0 vss vss vdd vdd mag0 sky130_fd_sc_hd__buf_2
xbhalf l_half vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbcal l_cal vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xical cal vss vss vdd vdd cal_n sky130_fd_sc_hd__inv_2
xbdis l_disarm vss vss vdd vdd disarm sky130_fd_sc_hd__buf_2
xbrdy l_ready vss vss vdd vdd ready_i sky130_fd_sc_hd__buf_2

* blocks
xbias vdd vss vref sleep_buf ibias_pre ibias_cmp ibias_trk iref_dac iref_cmp bias
xcore vdd vss vref inp out gain_buf gain_buf_n sign mag4 mag3 mag2 mag1 mag0 half ibias_pre iref_dac sleep_buf core
xcmp vdd vss out vref cal disarm ibias_cmp iref_cmp sleep_buf cmp arm_crest arm_trough comparator
xtrk vdd vss track_in vref arm_crest arm_trough ibias_trk sleep_buf crest_i trough_i tracker

* the tracker sees out through a pole near 50 kHz, which keeps the preamplifier's noise up to its
* 180 kHz closed-loop pole from the tracker, where noise dips move marks early on slow edges
xrflt out track_in vss sky130_fd_pr__res_high_po w=0.35 l=540 $ about 500 kohm
xcflt track_in vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ about 6.4 pF

* head termination: near 10 kohm damps the head's inductance against the pin
* capacitance, which would otherwise ring near 10 MHz with a Q of several hundred
xrterm head vref vss sky130_fd_pr__res_high_po w=0.35 l=10.8

* head switch, open during cal; lvt devices because the head sits at vref, where
* standard devices have no gate drive at ss_cold
xmsn head cal_n inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsp head cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input tie to vref during cal
xmtn inp cal vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtp inp cal_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* marks reach the pins only while calibrated
xacrest crest_i ready_i vss vss vdd vdd crest_g sky130_fd_sc_hd__and2_1
xatrough trough_i ready_i vss vss vdd vdd trough_g sky130_fd_sc_hd__and2_1
xbcrest crest_g vss vss vdd vdd crest sky130_fd_sc_hd__buf_2
xbtrough trough_g vss vss vdd vdd trough sky130_fd_sc_hd__buf_2
xbready ready_i vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

* estimated loads of the top-level wires between blocks, 3x3 um plates near 20 fF each; the
* core's own wiring, inp included, comes from its extraction
xcwout out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwout2 out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwtrack track_in vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwhead head vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwvref vref vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwpre ibias_pre vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwdac iref_dac vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcwcmp iref_cmp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends channel
