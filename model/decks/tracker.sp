model parameters: tracker marks with a seeded noise at in (none when noise_sigma is 0), for the mark margin, lag, bandwidth and droop
.param max_step=100n

* white gaussian noise, a new value every 0.5 us, through one pole; noise_sigma and noise_pole
* are set from the preamplifier's parameters and the channel's filter ahead of the tracker
vnoise noise_raw 0 dc 0 trrandom(2 0.5u 0 {noise_sigma})
rnoise noise_raw in_noise 1k
cnoise in_noise 0 {1/(6.2831853*1k*noise_pole)}

* the tracker bench's rig, whose in source also carries the noise
.include rig_noisy.inc
.csparam max_step={max_step}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(vref) v(in_noise) v(arm_c) v(arm_t) v(crest) v(trough) v(xdut.crest_hold) v(xdut.trough_hold)
tran $&max_step 1400u 0 $&max_step
meas tran noise_rms rms v(in_noise) from=20u to=1400u
let noise_mv = 1e3*noise_rms
echo "noise_mv = $&noise_mv"
wrdata tracker.txt v(in) v(vref) v(arm_c) v(arm_t) v(crest) v(trough) v(xdut.crest_hold) v(xdut.trough_hold)
echo "model_deck_done = 1"
.endc
.end
