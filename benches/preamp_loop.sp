preamp loop gain, Tian's method with the loop broken at the amplifier output

.param gain_level = {gain_sel*vdd}
.param gain_level_b = {(1-gain_sel)*vdd}

* the loop is opened inside the preamplifier, so its two halves and the DAC on fb are taken from
* their cell files: this bench runs on the core's schematic, not on its extraction
.include $ROOT/circuits/preamp.spice
.include $ROOT/circuits/idac.spice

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

* supplies, the amplifier on its own source for its current
vdd vdd 0 {vdd}
vamp vdd_amp 0 {vdd}
vref_source vref_source 0 {vref}
xref_source vref_source vref 0 sky130_fd_pr__res_high_po w=0.69 l=1.2

* head at rest
rhead vref head 300
lhead head inp 5m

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

xibias vdd 0 ibias bias_standin
xiref vdd 0 iref bias_standin
xibias_cmp vdd 0 ibias_cmp bias_standin
xiref_cmp vdd 0 iref_cmp bias_standin
xibias_trk vdd 0 ibias_trk bias_standin

* core with the loop opened between the output stage and everything it drives.
* The break is taken there, and not at the inverting gate, because vref has a source
* impedance: Rf and Rg also feed back through vref and the head to inp.
xamp vdd_amp 0 inp fb drive ibias sleep preamp_amp
vprobe out drive dc 0 ac 1
iprobe 0 out dc 0 ac 0
xfeedback vdd 0 out fb vref gain_sel gain_sel_b preamp_feedback
xidac vdd 0 fb sign mag4 mag3 mag2 mag1 mag0 half iref sleep idac

* real load: comparator and tracker, each logic output into a kit buffer, and the wire on out
xcal cal vdd drive level=0
xdisarm disarm vdd drive level=0
xcomparator vdd 0 out vref cal disarm ibias_cmp iref_cmp sleep cmp arm_crest arm_trough comparator
xtracker vdd 0 out vref arm_crest arm_trough ibias_trk sleep crest trough tracker
xcmp_load cmp 0 0 vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2
xcrest_load crest 0 0 vdd vdd crest_buffered sky130_fd_sc_hd__buf_2
xtrough_load trough 0 0 vdd vdd trough_buffered sky130_fd_sc_hd__buf_2
xwire out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
save v(out) v(fb) v(drive) v(inp) i(vamp) i(vprobe)
op
let amp_ua = -i(vamp)*1e6
echo "preamp_ua = $&amp_ua"

ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g

let tv = -ac1.v(drive)/ac1.v(out)
let id = -i(vprobe)
let ti = -id/(1+id)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
let beta = mag((ac1.v(fb) - ac1.v(inp))/ac1.v(out))
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_deg at=crossover
meas ac beta_dc find beta at=100
meas ac loop_dc find loop_mag at=100
let phase_margin = 180 + phase_at_crossover
let gbw = crossover/beta_dc/1e6
let crossover_khz = crossover/1e3
let loop_db = 20*log10(loop_dc)
echo "phase_margin_deg = $&phase_margin"
echo "gbw_mhz = $&gbw"
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_db = $&loop_db"
.endc
.end
