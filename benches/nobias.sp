specring no-bias bench: the channel with ibias = 0 (R8)
* With no bias current the readout cannot follow the DAC, the SAR saturates and
* err must rise with done. Figures: err, done, code at 1.42 ms (done is due
* 42 cycles after en, at 1.38 ms).
.param ibg=1n
.param ibias_val=0
* host clock edges, driven through 1 kOhm (the clock input's stated range: 2-10 ns)
.param tclk_edge=2n
.param step=0 tstep0=30m
.param fd=0 ff=100 fph=0
.include benches/channel_circuit.sp
.include spice/specring.sp
* The stdcell FSM stalls gear at clock edges without cshunt (see benches/channel.py).
.option reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save v(done) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1u 1.45m 0 5u
meas tran dn find v(done) at=1.42m
meas tran er find v(err) at=1.42m
let done = dn gt 0.6
let err = er gt 0.6
let code = 0
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.42m
  let code = code + (bk gt 0.6)*(2^k)
  let k = k + 1
end
print err
print done
print code
.endc
.end
