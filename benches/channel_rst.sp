* specring channel bench, part 4: the receptors' final vfb in reset
* (assembled and run by benches/channel.py). The analog core as the channel
* holds it through WAKE: supplies up, host bias 20 nA, en high, rst_pr and
* rst_ro high, code 8'h80, clk_cmp low, every photodiode at the background.
* Its operating point is the value that each vfb approaches in WAKE, against
* which channel.py reads the vfb error at the rst_pr fall (architecture,
* Wake-up sequence: within 0.1 mV of final at 1 nA).
.param ibg=1n
vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
iibias vhost ibias 20n
ven en 0 {vddd}
vrp rst_pr 0 {vddd}
vrr rst_ro 0 {vddd}
vck clk_cmp 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 {vddd}
ipd0 pd0 0 {ibg}
ipd1 pd1 0 {ibg}
ipd2 pd2 0 {ibg}
ipd3 pd3 0 {ibg}
ipd4 pd4 0 {ibg}
ipd5 pd5 0 {ibg}
ipd6 pd6 0 {ibg}
ipd7 pd7 0 {ibg}
xdut vdda 0 ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vout vref rst_pr rst_ro
+ clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp specring_core

.control
op
* twelve digits: echo's six would leave 1 uV steps against a 0.1 mV limit
set numdgt = 12
let raw_vfb_final0 = v(xdut.xpr0.vfb)
let raw_vfb_final1 = v(xdut.xpr1.vfb)
let raw_vfb_final2 = v(xdut.xpr2.vfb)
let raw_vfb_final3 = v(xdut.xpr3.vfb)
let raw_vfb_final4 = v(xdut.xpr4.vfb)
let raw_vfb_final5 = v(xdut.xpr5.vfb)
let raw_vfb_final6 = v(xdut.xpr6.vfb)
let raw_vfb_final7 = v(xdut.xpr7.vfb)
print raw_vfb_final0 raw_vfb_final1 raw_vfb_final2 raw_vfb_final3
print raw_vfb_final4 raw_vfb_final5 raw_vfb_final6 raw_vfb_final7
.endc
