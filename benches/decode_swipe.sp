decode_swipe: a swipe slowing from full speed to 80% and back within one record, through the whole channel after calibration
.param gain_sel=1 head_mvpp=4 bitrate=20000 polarity=1
.param record_start=300u record_cells=33.33
.param ramp_us=10 reset_rise=30u sleep_start=1 sleep_end=2
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/harness.inc
.model sar_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"]
* bitrate is the full speed; head_mvpp is the span of the slowest stretch, and the head's EMF grows with speed
.model head_emf filesource (file="$ROOT/benches/stimuli/swipe.pwl" amploffset=[0]
+ amplscale=[{polarity*head_mvpp*1e-3}] timeoffset={record_start} timescale={1/bitrate}
+ timerelative=false amplstep=false)
.include $ROOT/benches/decode.inc
.end
