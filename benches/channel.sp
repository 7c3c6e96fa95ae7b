* specring channel bench: the whole channel with cal_fsm on transistors.
* Run by benches/channel.py, which puts the kit header, the cells and
* spice/specring.sp in front of this body, then takes the settled baseline
* from benches/channel_op.sp at the final trim code.
* Timeline: en rises at 0.1 ms; calibration (41 cycles of 30.5 us, done near
* 1.35 ms); +10 % on sector 0 at 2.0 ms; stop at 2.9 ms. The plan's timeline
* (step at 3.0 ms, stop at 4.0 ms) is shortened by 1.1 ms for run time (R10):
* cal_time's settled baseline comes from the operating point, not from a
* window after done, so 0.65 ms after done shows whether vout stays within
* 5 mV of it, and the readout's response to the step has settled 0.9 ms on.
.param ibg=1n
.param ibias_val=20n
* host clock edges, driven through 1 kOhm (the clock input's stated range: 2-10 ns)
.param tclk_edge=2n
.param step=0.1 tstep0=2.0m
.param fd=0 ff=100 fph=0
.include benches/channel_circuit.sp

.control
save v(vout) v(xdut.vref) v(done) v(err) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) i(vdda) i(vddd) i(vhost)
tran 1u 2.9m 0 5u
* Figures for channel.py; the waveforms it needs go to channel.dat.
wrdata channel.dat v(vout) v(done) v(xdut.vref)
meas tran t_done when v(done)=0.6 rise=1
meas tran vdone_end find v(done) at=1.9m
meas tran verr_end find v(err) at=1.9m
meas tran b0 find v(code0) at=1.9m
meas tran b1 find v(code1) at=1.9m
meas tran b2 find v(code2) at=1.9m
meas tran b3 find v(code3) at=1.9m
meas tran b4 find v(code4) at=1.9m
meas tran b5 find v(code5) at=1.9m
meas tran b6 find v(code6) at=1.9m
meas tran b7 find v(code7) at=1.9m
meas tran vbase avg v(vout) from=1.9m to=2.0m
meas tran vrefbase avg v(xdut.vref) from=1.9m to=2.0m
meas tran vpeak max v(vout) from=2.0m to=2.9m
meas tran ia avg i(vdda) from=1.6m to=2.0m
meas tran id avg i(vddd) from=1.6m to=2.0m
meas tran ih avg i(vhost) from=1.6m to=2.0m
echo "raw_t_done = $&t_done"
echo "raw_done = $&vdone_end"
echo "raw_err = $&verr_end"
echo "raw_bits = $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7"
echo "raw_vbase = $&vbase"
echo "raw_vrefbase = $&vrefbase"
echo "raw_vpeak = $&vpeak"
echo "raw_currents = $&ia $&id $&ih"
.endc
