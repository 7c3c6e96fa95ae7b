specring logic bench: cal_fsm's stdcell netlist on transistors with its clock input
* cal_fsm (spice/cal_fsm.spice, generated from rtl/cal_fsm.sv) behind the clock
* input (two buffers) on vddd. The host drives clk through 1 kOhm into the pin's
* load: the route (185 fF, a 1.5 mm route) or, for slower edges, the load that
* gives a 10-90 % time of tclk_edge (2.2 RC): an exponential edge as a weak
* driver makes it. A 10 ns linear ramp from the source stopped the run at an
* edge (timestep too small on clk); the RC edge of the same 10-90 % time runs.
* cmp here is stuck at 0 (a stuck comparator: the SAR ends at 8'hFF and err
* must rise, R8); benches/channel.py replaces that source with a replay of the
* comparator's decisions from its channel run. Figures: the trim code, err and
* done after done, the cycles from en to done, to the rst_pr fall and to the
* rst_ro fall, and the vddd current once done.
.param ibg=1n
.param tclk_edge=2n
vddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 15.26u 2n 2n 15.2568u 30.518u)
rclk clks clk 1k
cclk clk 0 {max(185f, tclk_edge/2.2k)}
ven en 0 pwl(0 0 0.1m 0 0.10001m {vddd})
vrstn rst_n 0 {vddd}
vcmp cmp 0 0
xclk clk clk_i vddd 0 clkin
xfsm clk_i rst_n en cmp rst_pr rst_ro clk_cmp code0 code1 code2 code3 code4 code5
+ code6 code7 done err vddd 0 cal_fsm
.include spice/specring.sp
* The stdcell netlist stalls gear at clock edges without cshunt (1 fF a node,
* far below any node's own); reltol 1e-4: at 1e-3 the cycle counter raced, and
* with the clock input buffered it stopped ("timestep too small" on the clock
* input) at 0.76 ms. KLU: the same figures
* as the default sparse solver at typ, 10 ns edges, in 22 % less time.
.option klu reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save v(vddd) v(done) v(err) v(rst_pr) v(rst_ro) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) i(vddd)
tran 1u 1.42m 0 5u
meas tran vdl find v(done) at=1.415m
meas tran vel find v(err) at=1.415m
meas tran vsup find v(vddd) at=1m
let vh = vsup/2
meas tran tdn when v(done)=$&vh rise=1
meas tran tpr when v(rst_pr)=$&vh fall=1
meas tran tro when v(rst_ro)=$&vh fall=1
* (vectors named as the nodes done and err come after every measure on the nodes)
let code = 0
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.415m
  let code = code + (bk gt vh)*(2^k)
  let k = k + 1
end
let done = vdl gt vh
let err = vel gt vh
let cycles_done = (tdn - 0.1e-3)/30.518e-6
let cycles_rst_pr = (tpr - 0.1e-3)/30.518e-6
let cycles_rst_ro = (tro - 0.1e-3)/30.518e-6
meas tran idd avg i(vddd) from=1.38m to=1.42m
let i_vddd_done_na = -idd*1e9
print code err done cycles_done cycles_rst_pr cycles_rst_ro i_vddd_done_na
.endc
.end
