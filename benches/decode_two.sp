decode_two: two 00000001101000001 cards after one calibration, the second opening on the polarity that closed the first
.param gain_sel=1 head_mvpp=7 bitrate=20000 polarity=1
.param record_start=300u record_cells=79
.param ramp_us=10 reset_rise=30u sleep_start=1 sleep_end=2
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/harness.inc
.model sar_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"]
.model head_emf filesource (file="$ROOT/benches/stimuli/two.pwl" amploffset=[0]
+ amplscale=[{polarity*head_mvpp*1e-3}] timeoffset={record_start} timescale={1/bitrate}
+ timerelative=false amplstep=false)
.include $ROOT/benches/decode.inc
.end
