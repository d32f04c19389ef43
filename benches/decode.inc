* run and outputs shared by the decoding decks, which set the record's params and its head_emf model
.csparam stop_time={record_start+record_cells/bitrate}
.param step_cells=0.005
* maximum step: half a percent of a bit cell (0.25 us at 20 kb/s), and at most a quarter of the
* logic clock's 4 us period (1 us at 2 kb/s), so every half period of the clock holds points
.csparam max_step={min(step_cells/bitrate, 1u)}
.csparam record_start={record_start}
.csparam bitrate={bitrate}
.csparam vdd={vdd}
.csparam polarity={polarity}
.control
save v(crest) v(trough) v(ready) v(xchannel.out)
tran $&max_step $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata marks.txt v(crest) v(trough) v(ready) v(xchannel.out)
print record_start bitrate vdd polarity > record.txt
.endc
