model agreement: F2F record 00000001101000001 through the whole channel after calibration, 38 dB range, 4 mVpp, 20 kb/s
.param gain_sel=1 head_mvpp=4 bitrate=20000 polarity=1
.param record_start=300u record_cells=22
.param ramp_us=10 reset_rise=30u sleep_start=1 sleep_end=2
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/harness.inc
.model sar_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"]
.model head_emf filesource (file="$ROOT/benches/stimuli/long.pwl" amploffset=[0]
+ amplscale=[{polarity*head_mvpp*1e-3}] timeoffset={record_start} timescale={1/bitrate}
+ timerelative=false amplstep=false)
.include $ROOT/benches/decode.inc
.end
