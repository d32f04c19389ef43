calibrate: preamplifier output offset at code zero and after the search, head quiet
.param gain_sel=1 head_mvpp=0 bitrate=20000 polarity=1 record_start=1
.param ramp_us=10 reset_rise=30u sleep_start=1 sleep_end=2
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/harness.inc
.model sar_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"]
.model head_emf filesource (file="$ROOT/benches/stimuli/short.pwl" amploffset=[0]
+ amplscale=[0] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.control
save v(xchannel.out) v(vref) v(ready) v(xchannel.mag4) v(xchannel.mag3) v(xchannel.mag2) v(xchannel.mag1) v(xchannel.mag0)

* code zero while the sign is still open, input tied to vref; trimmed with the head
* connected and quiet, one step after ready
tran 0.2u 330u 0 0.2u
let offset = v(xchannel.out) - v(vref)
meas tran untrimmed avg offset from=80u to=88u
meas tran trimmed avg offset from=300u to=330u
meas tran ready_time when v(ready)=0.9 rise=1
meas tran m4 find v(xchannel.mag4) at=320u
meas tran m3 find v(xchannel.mag3) at=320u
meas tran m2 find v(xchannel.mag2) at=320u
meas tran m1 find v(xchannel.mag1) at=320u
meas tran m0 find v(xchannel.mag0) at=320u
let trim_code = 16*(m4 gt 0.9) + 8*(m3 gt 0.9) + 4*(m2 gt 0.9) + 2*(m1 gt 0.9) + (m0 gt 0.9)
let code_headroom = 31 - trim_code
let offset_untrimmed_mv = abs(untrimmed)*1e3
let offset_trimmed_mv = abs(trimmed)*1e3
let ready_us = ready_time*1e6
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "ready_us = $&ready_us"
echo "trim_code = $&trim_code"
echo "code_headroom = $&code_headroom"
.endc
.end
