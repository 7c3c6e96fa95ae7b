specring no-bias and slow-clock bench: ibias = 0, 10 ns clock edges
* With no bias current the SAR saturates and err must rise with done (R8); the
* host clock has 10 ns edges through 1 kOhm, the slow end of the clock input's
* range, and the wake-up sequence must still take its 41 cycles (R17). Both
* are properties of the logic's path, which ibias does not touch.
.param ibg=1n
.param ibias_val=0
.param tclk_edge=10n
.param step=0 tstep0=30m
.param fd=0 ff=100 fph=0
.include benches/channel_circuit.sp
.include spice/specring.sp
* The stdcell FSM stalls gear at clock edges without cshunt (see benches/channel.py).
.option reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save v(vddd) v(done) v(err) v(xdut.rst_pr) v(xdut.rst_ro) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1u 1.45m 0 5u
meas tran vdl find v(vddd) at=1m
let vh = vdl/2
meas tran dn find v(done) at=1.42m
meas tran er find v(err) at=1.42m
let done = dn gt vh
let err = er gt vh
let code = 0
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.42m
  let code = code + (bk gt vh)*(2^k)
  let k = k + 1
end
meas tran tdn when v(done)=$&vh rise=1
meas tran tpr when v(xdut.rst_pr)=$&vh fall=1
meas tran tro when v(xdut.rst_ro)=$&vh fall=1
let cycles_done = (tdn - 0.1e-3)/30.518e-6
let cycles_rst_pr = (tpr - 0.1e-3)/30.518e-6
let cycles_rst_ro = (tro - 0.1e-3)/30.518e-6
print err done code cycles_done cycles_rst_pr cycles_rst_ro
.endc
.end
