* specring channel bench: the whole channel with cal_fsm on transistors.
* Run by benches/channel.py, which puts the kit header, the cells and
* spice/specring.sp in front of this body, then takes the settled baseline
* from benches/channel_op.sp at the final trim code.
* Timeline (architecture, Benches table): en rises at 0.1 ms; calibration
* (41 cycles of 30.5 us); +10 % on sector 0 at 3.0 ms; stop at 4.0 ms.
.param ibg=1n
.param tstep0=3.0m

* Supplies. vdda from {vdd}, vddd from {vddd}; the host sources ibias (20 nA)
* from its own rail, so the bias current is counted on its own and added.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhost vhost 0 {vdd}
iibias vhost ibias 20n

* Host logic: 32.768 kHz clock, en at 0.1 ms, rst_n held high (en low is the
* power-down and reset of the FSM before 0.1 ms).
vclk clk 0 pulse(0 {vddd} 15.26u 5n 5n 15.254u 30.518u)
ven en 0 pwl(0 0 0.1m 0 0.1m+10n {vddd})
vrstn rst_n 0 {vddd}

* Photodiodes: bench current {ibg}*(1+c_k(t)) from cathode to vss, with the
* 0.5 pF junction capacitance. Sector 0 steps +10 % at 3.0 ms (1 us edge).
ipd0 pd0 0 pwl(0 {ibg} {tstep0} {ibg} {tstep0+1u} {1.1*ibg})
ipd1 pd1 0 {ibg}
ipd2 pd2 0 {ibg}
ipd3 pd3 0 {ibg}
ipd4 pd4 0 {ibg}
ipd5 pd5 0 {ibg}
ipd6 pd6 0 {ibg}
ipd7 pd7 0 {ibg}
cpd0 pd0 0 0.5p
cpd1 pd1 0 0.5p
cpd2 pd2 0 0.5p
cpd3 pd3 0 0.5p
cpd4 pd4 0 0.5p
cpd5 pd5 0 0.5p
cpd6 pd6 0 0.5p
cpd7 pd7 0 0.5p

xdut vdda 0 vddd ibias clk en rst_n pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ vout done err code0 code1 code2 code3 code4 code5 code6 code7 specring
cout vout 0 1p

.control
save v(vout) v(xdut.xcore.vref) v(done) v(err) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) i(vdda) i(vddd) i(vhost)
tran 1u 4m 0 5u
* Figures for channel.py; the waveforms it needs go to channel.dat.
wrdata channel.dat v(vout) v(done) v(xdut.xcore.vref)
meas tran t_done when v(done)=0.6 rise=1
meas tran vdone_end find v(done) at=2.9m
meas tran verr_end find v(err) at=2.9m
meas tran b0 find v(code0) at=2.9m
meas tran b1 find v(code1) at=2.9m
meas tran b2 find v(code2) at=2.9m
meas tran b3 find v(code3) at=2.9m
meas tran b4 find v(code4) at=2.9m
meas tran b5 find v(code5) at=2.9m
meas tran b6 find v(code6) at=2.9m
meas tran b7 find v(code7) at=2.9m
meas tran vbase avg v(vout) from=2.9m to=3.0m
meas tran vrefbase avg v(xdut.xcore.vref) from=2.9m to=3.0m
meas tran vpeak max v(vout) from=3.0m to=4.0m
meas tran ia avg i(vdda) from=2.5m to=3.0m
meas tran id avg i(vddd) from=2.5m to=3.0m
meas tran ih avg i(vhost) from=2.5m to=3.0m
echo "raw_t_done = $&t_done"
echo "raw_done = $&vdone_end"
echo "raw_err = $&verr_end"
echo "raw_bits = $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7"
echo "raw_vbase = $&vbase"
echo "raw_vrefbase = $&vrefbase"
echo "raw_vpeak = $&vpeak"
echo "raw_currents = $&ia $&id $&ih"
.endc
