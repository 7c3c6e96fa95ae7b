specring clock-input bench: the wake-up sequence with 10 ns clock edges
* The channel with cal_fsm on transistors, clk driven through 1 kOhm with
* 10 ns edges (the slow end of the clock input's range); the sequence must
* still take the 41 cycles of 30.518 us from en to done (design review R17).
.param ibg=1n
.param ibias_val=20n
.param tclk_edge=10n
.param step=0 tstep0=30m
.param fd=0 ff=100 fph=0
.include benches/channel_circuit.sp
.include spice/specring.sp
* The stdcell FSM stalls gear at clock edges without cshunt (see benches/channel.py).
.option reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save v(vddd) v(done) v(err) v(xdut.rst_pr) v(xdut.rst_ro)
tran 1u 1.45m 0 5u
meas tran vdl find v(vddd) at=1m
let vh = vdl/2
meas tran tdn when v(done)=$&vh rise=1
meas tran tpr when v(xdut.rst_pr)=$&vh fall=1
meas tran tro when v(xdut.rst_ro)=$&vh fall=1
let t_done_ms = (tdn - 0.1e-3)*1e3
let cycles_done = (tdn - 0.1e-3)/30.518e-6
let cycles_rst_pr = (tpr - 0.1e-3)/30.518e-6
let cycles_rst_ro = (tro - 0.1e-3)/30.518e-6
print t_done_ms cycles_done cycles_rst_pr cycles_rst_ro
.endc
.end
