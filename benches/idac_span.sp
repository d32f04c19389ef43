idac span, step and nonlinearity through the closed loop

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/bias.spice

.param gain_level = {gain_sel*vdd}
.param gain_level_b = {(1-gain_sel)*vdd}

* logic-level input through a kit buffer
.subckt drive source y vdd
xsource source a 0 sky130_fd_pr__res_high_po w=0.69 l=20.1
xbuffer a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
.ends drive

* supplies, the core on its own source
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vref_source vref_source 0 {vref}
xref_source vref_source vref 0 sky130_fd_pr__res_high_po w=0.69 l=1.2

* head, emf stepped for the closed-loop gain
vemf emf vref dc 0
rhead emf head 300
lhead head inp 5m

* logic levels
vgain gain_level 0 {gain_level}
vgain_b gain_level_b 0 {gain_level_b}
vsleep sleep_level 0 0
vsign sign_level 0 0
vmag4 mag4_level 0 0
vmag3 mag3_level 0 0
vmag2 mag2_level 0 0
vmag1 mag1_level 0 0
vmag0 mag0_level 0 0
vhalf half_level 0 0
xgain gain_level gain_sel vdd drive
xgain_b gain_level_b gain_sel_b vdd drive
xsleep sleep_level sleep vdd drive
xsign sign_level sign vdd drive
xmag4 mag4_level mag4 vdd drive
xmag3 mag3_level mag3 vdd drive
xmag2 mag2_level mag2 vdd drive
xmag1 mag1_level mag1 vdd drive
xmag0 mag0_level mag0 vdd drive
xhalf half_level half vdd drive

* the bias block supplies ibias and iref as in the channel, so the span carries the mismatch of
* its mirrors; its comparator and tracker outputs end in diodes in place of those blocks' inputs
xbias vdd 0 vref sleep ibias ibias_cmp ibias_trk iref iref_cmp bias
xld_cmp ibias_cmp ibias_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld_trk ibias_trk ibias_trk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xld_icmp iref_cmp iref_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

xcore vdd_core 0 vref inp out gain_sel gain_sel_b sign mag4 mag3 mag2 mag1 mag0 half ibias iref sleep core

* comparator, tracker and wire, until their cells exist
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
save v(out) v(vdd) i(vcore) v(xcore.fb) v(inp) v(iref) v(ibias)
op
let supply = v(vdd)
let level = supply
set high = "$&level"
let zero = v(out)
set out_zero = "$&zero"
let core_zero = -i(vcore)*1e6
set core_zero = "$&core_zero"

* closed-loop gain from a 2 mV step of the head emf
alter vemf dc = 0.001
op
let out_up = v(out)
set out_up = "$&out_up"
alter vemf dc = -0.001
op
let gain = ($out_up - v(out))/0.002
set gain = "$&gain"
alter vemf dc = 0

* codes -31 to +31: sign high and magnitude 31 down to 1, then sign low and 0 up to 31.
* Full scale in the 38 dB range would take out about 1 V from vref, beyond its swing, so each
* code is met by a head emf of the opposite sign near its nominal value (0.4 mV a step), and
* the shift is taken at the input: the emf plus the output's residual over the gain.
set code = -31
set step_max = -1
set step_min = 1
let c = $code
while c < 32
  let magnitude = abs(c)
  if c < 0
    alter vsign dc = $high
  else
    alter vsign dc = 0
  end
  let level = (floor(magnitude/16) % 2)*$high
  alter vmag4 dc = $&level
  let level = (floor(magnitude/8) % 2)*$high
  alter vmag3 dc = $&level
  let level = (floor(magnitude/4) % 2)*$high
  alter vmag2 dc = $&level
  let level = (floor(magnitude/2) % 2)*$high
  alter vmag1 dc = $&level
  let level = (magnitude % 2)*$high
  alter vmag0 dc = $&level
  let emf = -0.0004*c
  alter vemf dc = $&emf
  set emf = "$&emf"
  op
  let value = (v(out) - $out_zero)/$gain - $emf
  if $code > -31
    let step = value - $previous
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  else
    set out_low = "$&value"
    let current = -i(vcore)*1e6
    set core_low = "$&current"
  end
  if $code = 0
    let current = -i(vcore)*1e6
    set core_zero = "$&current"
  end
  if $code = 31
    set out_high = "$&value"
    let current = -i(vcore)*1e6
    set core_high = "$&current"
  end
  set previous = "$&value"
  let c = $code + 1
  set code = "$&c"
end

* half unit at code zero, sign low, so the pmos half source lowers the output
alter vemf dc = 0
alter vsign dc = 0
alter vmag4 dc = 0
alter vmag3 dc = 0
alter vmag2 dc = 0
alter vmag1 dc = 0
alter vmag0 dc = 0
alter vhalf dc = $high
op
let half_shift = ($out_zero - v(out))/$gain

let step = ($out_high - $out_low)/62
let step_mv = step*1e3
let span_source = -$out_low*1e3
let span_sink = $out_high*1e3
let span_mv = span_source
if span_sink < span_source
  let span_mv = span_sink
end
let dnl_high = $step_max/step - 1
let dnl_low = 1 - $step_min/step
let dnl_lsb = dnl_high
if dnl_low > dnl_high
  let dnl_lsb = dnl_low
end
let half_lsb = half_shift/step
let closed_gain = $gain
let core_zero_ua = $core_zero
let core_source_ua = $core_low
let core_sink_ua = $core_high
echo "span_mv = $&span_mv"
echo "span_source_mv = $&span_source"
echo "span_sink_mv = $&span_sink"
echo "step_mv = $&step_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "half_lsb = $&half_lsb"
echo "closed_loop_gain = $&closed_gain"
echo "core_zero_ua = $&core_zero_ua"
echo "core_source_ua = $&core_source_ua"
echo "core_sink_ua = $&core_sink_ua"
.endc
.end
