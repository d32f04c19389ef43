core input-referred noise, head at rest, 100 Hz to 50 kHz

.include $ROOT/circuits/core.spice
.options sparse

.param gain_level = {gain_sel*vdd}
.param gain_level_b = {(1-gain_sel)*vdd}

* logic-level input through a kit buffer
.subckt drive y vdd level=0
vlevel source 0 {level}
xsource source a 0 sky130_fd_pr__res_high_po w=0.69 l=20.1
xbuffer a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
.ends drive

* bias stand-in, pmos mirror fed from a kit resistor
.subckt bias_standin vdd vss out
xdiode set set vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xset set vss vss sky130_fd_pr__res_high_po w=0.69 l=2650
xcopy out set vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends bias_standin

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
xref_source vref_source vref 0 sky130_fd_pr__res_high_po w=0.69 l=1.2

* head: emf, 300 Ohm and 5 mH from vref, with the channel's termination, input switch (on) and tie (off)
vemf vref emf dc 0 ac 1
rhead emf coil 300
lhead coil head 5m
xrterm head vref 0 sky130_fd_pr__res_high_po w=0.35 l=10.8
xmsn head cal_n inp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsp head cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmtn inp cal vref 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtp inp cal_n vref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* logic levels
xgain gain_sel vdd drive level={gain_level}
xgain_b gain_sel_b vdd drive level={gain_level_b}
xsleep sleep vdd drive level=0
xsign sign vdd drive level=0
xmag4 mag4 vdd drive level=0
xmag3 mag3 vdd drive level=0
xmag2 mag2 vdd drive level=0
xmag1 mag1 vdd drive level=0
xmag0 mag0 vdd drive level=0
xhalf half vdd drive level=0
xcal cal vdd drive level=0
xcal_n cal_n vdd drive level={vdd}

xibias vdd 0 ibias bias_standin
xiref vdd 0 iref bias_standin

xcore vdd 0 vref inp out gain_sel gain_sel_b sign mag4 mag3 mag2 mag1 mag0 half ibias iref sleep core

* comparator and tracker inputs with the wire to them
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* one feedback segment alone in a 10 kohm copy of Rg, to show that the kit's poly resistors make noise
itest 0 test dc 0 ac 1
xtest test 0 0 sky130_fd_pr__res_high_po w=0.69 l=20.1

.control
* closed-loop response of the amplifier alone, out over inp, on the extracted core: its peaking
* stands for the phase margin that the loop bench takes on the schematic
ac dec 20 1k 100meg
let response = db(v(out)/v(inp))
let flat_db = response[0]
let peaking_db = vecmax(response) - flat_db
meas ac bandwidth when response=flat_db-3 fall=1
let bandwidth_khz = bandwidth/1e3
echo "peaking_db = $&peaking_db"
echo "closed_loop_khz = $&bandwidth_khz"

noise v(out) vemf dec 50 100 50k 1
setplot noise2
let input_uv = inoise_total*1e6
let head_uv = inoise_total_rhead*1e6
echo "input_uvrms = $&input_uv"
echo "head_uvrms = $&head_uv"

* the segment's noise against 4kTR over the band, from its own resistance at 1 kHz and the
* temperature of the run, which the head resistor reports
ac lin 1 1k 1k
let resistance = mag(v(test))
let kelvin = 273.15 + @rhead[temp]
set resistance = "$&resistance"
set kelvin = "$&kelvin"
noise v(test) itest dec 50 100 50k 1
setplot noise4
let segment_uv = onoise_total*1e6
let thermal_uv = sqrt(4*1.380649e-23*$kelvin*$resistance*(50e3-100))*1e6
let poly_noise_ratio = segment_uv/thermal_uv
echo "segment_uvrms = $&segment_uv"
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
