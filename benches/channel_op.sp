* specring channel, settled baseline: an operating point of the analog core at
* the final trim code, with every adaptive element conducting (rst_pr = rst_ro
* = 0), en = 1 and the photodiodes at {ibg}. Gate leakage on vfb and vfb2 is in
* the kit's models, so this is where vout ends once adaptation has finished.
* Run by benches/channel.py, which sets the code parameters from the transient.
.param ibg=1n
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=1

vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
iibias vhost ibias 20n
ven en 0 {vddd}
vrp rst_pr 0 0
vrr rst_ro 0 0
vck clk_cmp 0 0
vc0 code0 0 {c0*vddd}
vc1 code1 0 {c1*vddd}
vc2 code2 0 {c2*vddd}
vc3 code3 0 {c3*vddd}
vc4 code4 0 {c4*vddd}
vc5 code5 0 {c5*vddd}
vc6 code6 0 {c6*vddd}
vc7 code7 0 {c7*vddd}
ipd0 pd0 0 {ibg}
ipd1 pd1 0 {ibg}
ipd2 pd2 0 {ibg}
ipd3 pd3 0 {ibg}
ipd4 pd4 0 {ibg}
ipd5 pd5 0 {ibg}
ipd6 pd6 0 {ibg}
ipd7 pd7 0 {ibg}

xcore vdda 0 ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vout vref rst_pr rst_ro
+ clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp specring_core

.control
op
let vs = v(vout)
let vr = v(vref)
echo "raw_vsettled = $&vs"
echo "raw_vref_op = $&vr"
.endc
