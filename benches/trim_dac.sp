* trim_dac bench: iro held at 0.45 V by an ideal source, DAC on the bias block's lines.
* Static codes by alterparam: code 0, each bit alone, 128 and 255. The DAC's sinks are
* independent branches into a held node, so the current at any code is I(0) plus the sum
* of its bits' increments: all 256 codes follow, and from them I_LSB (endpoint), the worst
* DNL and INL; then the output-resistance effect (V(iro) 0.3 -> 0.6 V at codes 0 and 255).

.param ibg=1n
.param viro=0.45
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0
vdd vdda 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 {vddd}
xb ibias en en_b vbn_fa vbn_ab vbn_ro vcasn vbp_pr vbp_ro vbn_dac vbp_dac vdda 0 bias
viro iro 0 {viro}
* code sources: static levels b_k (0 or 1) times vddd
vc0 code0 0 {b0*vddd}
vc1 code1 0 {b1*vddd}
vc2 code2 0 {b2*vddd}
vc3 code3 0 {b3*vddd}
vc4 code4 0 {b4*vddd}
vc5 code5 0 {b5*vddd}
vc6 code6 0 {b6*vddd}
vc7 code7 0 {b7*vddd}
xd iro code0 code1 code2 code3 code4 code5 code6 code7 vbn_dac vbp_dac en en_b vdda 0 trim_dac

.save i(viro)
.control
* i(viro) < 0 when the DAC sinks from iro: net sink = -i(viro)
tran 1u 20u
meas tran i_c0 find i(viro) at=19u
set s_c0 = $&i_c0
alterparam b0=1
reset
tran 1u 20u
meas tran i_b0 find i(viro) at=19u
set s_b0 = $&i_b0
alterparam b0=0
alterparam b1=1
reset
tran 1u 20u
meas tran i_b1 find i(viro) at=19u
set s_b1 = $&i_b1
alterparam b1=0
alterparam b2=1
reset
tran 1u 20u
meas tran i_b2 find i(viro) at=19u
set s_b2 = $&i_b2
alterparam b2=0
alterparam b3=1
reset
tran 1u 20u
meas tran i_b3 find i(viro) at=19u
set s_b3 = $&i_b3
alterparam b3=0
alterparam b4=1
reset
tran 1u 20u
meas tran i_b4 find i(viro) at=19u
set s_b4 = $&i_b4
alterparam b4=0
alterparam b5=1
reset
tran 1u 20u
meas tran i_b5 find i(viro) at=19u
set s_b5 = $&i_b5
alterparam b5=0
alterparam b6=1
reset
tran 1u 20u
meas tran i_b6 find i(viro) at=19u
set s_b6 = $&i_b6
alterparam b6=0
alterparam b7=1
reset
tran 1u 20u
meas tran i_b7 find i(viro) at=19u
set s_b7 = $&i_b7
alterparam b7=0
* each run's results sit in its own plot: gather them in the last one
let i_c0 = $s_c0
let ibit = vector(8)
let ibit[0] = i_c0 - $s_b0
let ibit[1] = i_c0 - $s_b1
let ibit[2] = i_c0 - $s_b2
let ibit[3] = i_c0 - $s_b3
let ibit[4] = i_c0 - $s_b4
let ibit[5] = i_c0 - $s_b5
let ibit[6] = i_c0 - $s_b6
let ibit[7] = i_c0 - $s_b7
let isink = vector(256)
let c = 0
while c < 256
  let acc = -i_c0
  let r = c
  let k = 0
  while k < 8
    if r % 2 = 1
      let acc = acc + ibit[k]
    end
    let r = floor(r/2)
    let k = k + 1
  end
  let isink[c] = acc
  let c = c + 1
end
let i_lsb = (isink[255] - isink[0])/255
set s_lsb = $&i_lsb
let i_lsb_pa = i_lsb*1e12
let i_code0_na = isink[0]*1e9
let i_code128_na = isink[128]*1e9
let i_code255_na = isink[255]*1e9
let dnl = (isink[1,255] - isink[0,254])/i_lsb - 1
let inl = (isink - isink[0])/i_lsb - vector(256)
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_min_lsb = vecmin(dnl)
let inl_max_lsb = vecmax(abs(inl))
let bit7_lsb = ibit[7]/i_lsb
let bit0_lsb = ibit[0]/i_lsb
print i_lsb_pa i_code0_na i_code128_na i_code255_na dnl_max_lsb dnl_min_lsb inl_max_lsb bit7_lsb bit0_lsb
* --- output resistance: net-current change for V(iro) 0.3 -> 0.6 V, in LSB
alterparam viro=0.3
reset
tran 1u 20u
meas tran i0a find i(viro) at=19u
set s_0a = $&i0a
alterparam viro=0.6
reset
tran 1u 20u
meas tran i0b find i(viro) at=19u
set s_0b = $&i0b
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
alterparam b7=1
reset
tran 1u 20u
meas tran i255b find i(viro) at=19u
set s_255b = $&i255b
alterparam viro=0.3
reset
tran 1u 20u
meas tran i255a find i(viro) at=19u
let ro_code255_lsb = (i255a - $s_255b)/$s_lsb
let ro_code0_lsb = ($s_0a - $s_0b)/$s_lsb
print ro_code255_lsb ro_code0_lsb
.endc
.end
