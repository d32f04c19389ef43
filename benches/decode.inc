* run and outputs shared by the decoding decks, which set the record's params and its head_emf model
.csparam stop_time={record_start+record_cells/bitrate}
.csparam max_step={0.002/bitrate}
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
