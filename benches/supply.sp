supply: channel supply current, calibrated and quiet, then asleep
.param gain_sel=1 head_mvpp=0 bitrate=20000 polarity=1 record_start=1
.param ramp_us=10 reset_rise=30u sleep_start=340u sleep_end=1
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/harness.inc
.model sar_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cal.vvp"]
* sar_cal runs in d_cosim and draws nothing here, so its share comes from the kit's Liberty (logic/power.py)
.include $ROOT/build/logic/sar_cal_power.inc

.model head_emf filesource (file="$ROOT/benches/stimuli/short.pwl" amploffset=[0]
+ amplscale=[0] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.csparam logic_sleep_ua={logic_sleep_ua}
.csparam logic_active_ua={logic_active_ua}
.control
save i(vsupply) v(ready)

* the averages span whole clock periods, so the clock's own buffers count once each
tran 0.2u 600u 0 0.5u
meas tran active avg i(vsupply) from=280u to=336u
meas tran asleep avg i(vsupply) from=560u to=600u
let analog_active_ua = -active*1e6
let analog_sleep_ua = -asleep*1e6
let active_ua = analog_active_ua + logic_active_ua
let sleep_ua = analog_sleep_ua + logic_sleep_ua
echo "analog_active_ua = $&analog_active_ua"
echo "analog_sleep_ua = $&analog_sleep_ua"
echo "active_ua = $&active_ua"
echo "sleep_ua = $&sleep_ua"
.endc
.end
