model parameters: arming thresholds and cmp trip point, on a triangle of +/-0.3 V so that a threshold far from 70 mV is still found

.param vdd={vdd} vref={vref}
.param slope=5e3

.include $ROOT/benches/comparator_rig.inc

* in: cmp ramp with cal high, then the triangle at the comparator bench's slope
vin in_src 0 pwl(0 {vref} 5u {vref-0.01} 25u {vref+0.01} 30u {vref}
+ {30u+0.3/slope} {vref+0.3} {30u+0.9/slope} {vref-0.3} {30u+1.2/slope} {vref})

* gear, since with trap ngspice flipped the arming latch within one time step on a slow stage
* edge, which left both states high
.option num_threads=1 method=gear
.tran 20n 280u
.save v(in) v(vref) v(in_src) v(vref_src) v(cmp) v(arm_crest) v(arm_trough)

* levels are read on the sources, since a stage kicks in and vref by up to 3 mV as it switches
.meas tran cmp_rise find par('v(in_src)-v(vref_src)') when v(cmp)={vdd/2} rise=1 td=4u
.meas tran cmp_offset_mv param='1000*cmp_rise'
.meas tran crest_at find par('v(in_src)-v(vref_src)') when v(arm_crest)={vdd/2} rise=1
.meas tran arm_crest_mv param='1000*crest_at'
.meas tran trough_at find par('v(in_src)-v(vref_src)') when v(arm_trough)={vdd/2} rise=1
.meas tran arm_trough_mv param='-1000*trough_at'
.end
