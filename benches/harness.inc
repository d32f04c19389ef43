* the channel between its bench sources and loads: supply, reference, clock,
* reset, sleep and range pins through real source impedances, the head as a
* lumped R-L behind its EMF (model head_emf, defined by the deck), and the
* decoder's kit-cell inputs on crest, trough and ready
* the deck sets gain_sel, ramp_us, reset_rise, sleep_start and sleep_end

* XSPICE cuts trtol to 1 for its A devices, which triples the points around every
* clock edge; the default of 7 is restored for the analog side. Trapezoidal
* integration rings on the tracker's nanoampere sense nodes at 0.1 us steps and
* fakes marks, so gear is used. KLU solves the channel's matrix about a fifth faster than the
* default sparse solver, with the same marks
.options xtrtol=7 method=gear klu

* supply ramp through the package resistance
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 0.5

* reference through a kit resistor near 230 ohm
vvref vref_source 0 {vref}
xrvref vref_source vref 0 sky130_fd_pr__res_high_po w=5.73 l=2

* logic pins from 1 kohm drivers with 20 ns edges. The clock is a square wave
* with edges of about 20 ns written as the tanh of a sine, so that it sets no
* breakpoints: a pulse source cut the step at each of its corners, 13 points an edge
bclk clk_source 0 v={0.5*vdd}*(1+tanh(64*sin(1.5707963e6*(time-3u))))
rclk clk_source clk 1k
vreset reset_source 0 pwl(0 0 {reset_rise} 0 {reset_rise+20n} {vdd})
rreset reset_source rst_n 1k
vsleep sleep_source 0 pwl(0 0 {sleep_start} 0 {sleep_start+20n} {vdd} {sleep_end} {vdd} {sleep_end+20n} 0)
rsleep sleep_source sleep 1k
vgain gain_source 0 {gain_sel*vdd}
rgain gain_source gain_sel 1k

* head: 300 ohm and 5 mH in series with its EMF, returned to vref
ahead %vd([emf vref]) head_emf
rhead emf head_coil 300
lhead head_coil head 5m

xchannel vdd 0 head vref clk rst_n sleep gain_sel crest trough ready channel

* decoder inputs
xloadc crest 0 0 vdd vdd crest_load sky130_fd_sc_hd__buf_2
xloadt trough 0 0 vdd vdd trough_load sky130_fd_sc_hd__buf_2
xloadr ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__buf_2
