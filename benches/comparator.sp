comparator bench: arming thresholds on a slow triangle, cmp trip point with cal high

.param vdd={vdd} vref={vref}
.param slope=5e3

.include $ROOT/benches/comparator_rig.inc

* in: cmp ramp with cal high, then the triangle
vin in_src 0 pwl(0 {vref} 5u {vref-0.01} 25u {vref+0.01} 30u {vref}
+ {30u+0.12/slope} {vref+0.12} {30u+0.36/slope} {vref-0.12} {30u+0.48/slope} {vref})

* gear, since with trap ngspice flipped the arming latch within one time step on a slow stage
* edge, which left both states high
.option num_threads=1 method=gear
.tran 20n 130u
.save i(vddc) v(xdut.vhigh) v(xdut.vlow) v(xbias.x) v(in) v(vref) v(in_src) v(vref_src) v(cmp) v(arm_crest) v(arm_trough) v(cal)

* levels are read on the sources, since a stage kicks in and vref by up to 3 mV as it switches
.meas tran cmp_rise find par('v(in_src)-v(vref_src)') when v(cmp)={vdd/2} rise=1 td=4u
.meas tran cmp_offset_mv param='1000*cmp_rise'
.meas tran crest_at find par('v(in_src)-v(vref_src)') when v(arm_crest)={vdd/2} rise=1
.meas tran arm_crest_mv param='1000*crest_at'
.meas tran trough_at find par('v(in_src)-v(vref_src)') when v(arm_trough)={vdd/2} rise=1
.meas tran arm_trough_mv param='-1000*trough_at'
.meas tran crest_fall_at find par('v(in_src)-v(vref_src)') when v(arm_crest)={vdd/2} fall=1
.meas tran crest_clear_mv param='-1000*crest_fall_at'
.meas tran both_high max par('min(v(arm_crest),v(arm_trough))') from=30u to=130u
.meas tran ladder_high find par('v(xdut.vhigh)-v(vref)') at=29u
.meas tran ladder_low find par('v(vref)-v(xdut.vlow)') at=29u
.meas tran vx find v(xbias.x) at=29u
.meas tran i_cmp avg i(vddc) from=60u to=70u
.meas tran comparator_ua param='-1e6*i_cmp'
.end
