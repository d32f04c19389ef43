model parameters: preamplifier gain, bandwidth, offset, DAC step and input noise with the head in front, and the tracker filter

.param gain_level = {gain_sel*vdd}
.param gain_level_b = {(1-gain_sel)*vdd}

* logic-level input through a kit buffer
.subckt drive source y vdd
xsource source a 0 sky130_fd_pr__res_high_po w=0.69 l=20.1
xbuffer a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
.ends drive

* supplies and reference
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
xref_source vref_source vref 0 sky130_fd_pr__res_high_po w=0.69 l=1.2

* head: emf, 300 ohm and 5 mH from vref, with the channel's termination, input switch (on) and tie (off)
vemf emf vref dc 0 ac 1
rhead emf coil 300
lhead coil head 5m
xrterm head vref 0 sky130_fd_pr__res_high_po w=0.35 l=10.8
xmsn head cal_n inp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsp head cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmtn inp cal vref 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtp inp cal_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcwhead head 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* logic levels
vgain gain_level 0 {gain_level}
vgain_b gain_level_b 0 {gain_level_b}
vzero zero_level 0 0
vhigh high_level 0 {vdd}
vsign sign_level 0 0
vmag4 mag4_level 0 0
vmag3 mag3_level 0 0
vmag2 mag2_level 0 0
vmag1 mag1_level 0 0
vmag0 mag0_level 0 0
xgain gain_level gain_sel vdd drive
xgain_b gain_level_b gain_sel_b vdd drive
xsleep zero_level sleep vdd drive
xsign sign_level sign vdd drive
xmag4 mag4_level mag4 vdd drive
xmag3 mag3_level mag3 vdd drive
xmag2 mag2_level mag2 vdd drive
xmag1 mag1_level mag1 vdd drive
xmag0 mag0_level mag0 vdd drive
xhalf zero_level half vdd drive
xcal zero_level cal vdd drive
xcal_n high_level cal_n vdd drive

* the bias block as in the channel, its comparator and tracker outputs into diodes
xbias vdd 0 vref sleep ibias iref_cmp_unused ibias_trk iref iref_cmp bias
xld_cmp iref_cmp_unused iref_cmp_unused 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld_trk ibias_trk ibias_trk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld_icmp iref_cmp iref_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

xcore vdd 0 vref inp out gain_sel gain_sel_b sign mag4 mag3 mag2 mag1 mag0 half ibias iref sleep core

* comparator input and wire, and the channel's filter ahead of the tracker
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrflt out track_in 0 sky130_fd_pr__res_high_po w=0.35 l=540
xcflt track_in 0 sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcwtrack track_in 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set high = "$&supply"
let zero = v(out) - v(vref)
set out_zero = "$&zero"
let offset = 1e3*zero
set offset_mv = "$&offset"

* closed-loop gain from a 2 mV step of the head emf
alter vemf dc = 0.001
op
let out_up = v(out)
set out_up = "$&out_up"
alter vemf dc = -0.001
op
let dc_gain = ($out_up - v(out))/0.002
set dc_gain = "$&dc_gain"

* full scale of each sign, met by a head emf of the opposite sign so that out stays in its
* swing; the shift is taken at the input
alter vmag4 dc = $high
alter vmag3 dc = $high
alter vmag2 dc = $high
alter vmag1 dc = $high
alter vmag0 dc = $high
alter vemf dc = -0.0124
op
let shift_plus = (v(out) - v(vref) - $out_zero)/$dc_gain + 0.0124
set shift_plus = "$&shift_plus"
alter vsign dc = $high
alter vemf dc = 0.0124
op
let shift_minus = (v(out) - v(vref) - $out_zero)/$dc_gain - 0.0124
let dac_step_mv = 1e3*($shift_plus - shift_minus)/62
echo "offset_mv = $offset_mv"
echo "dc_gain = $dc_gain"
echo "dac_step_mv = $&dac_step_mv"
alter vsign dc = 0
alter vmag4 dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
alter vemf dc = 0

* response from the head emf to inp and to out
ac dec 20 100 20meg
let head_re = real(v(inp) - v(vref))
let head_im = imag(v(inp) - v(vref))
let out_re = real(v(out) - v(vref))
let out_im = imag(v(out) - v(vref))
let track_re = real(v(track_in) - v(vref))
let track_im = imag(v(track_in) - v(vref))
wrdata response.txt head_re head_im out_re out_im track_re track_im

* input noise density at the head emf
noise v(out) vemf dec 20 10 1meg
setplot previous
wrdata noise.txt inoise_spectrum
echo "model_deck_done = 1"
.endc
.end
