trim_dac bench: DNL, I_LSB and range on the bias block's lines, iro held by a source
* Static codes by alterparam (operating points): code 0, each bit alone. The bits are
* independent branches into a held node, so every code's current is I(0) plus its
* bits' increments: all 256 codes follow, and from them I_LSB (endpoint fit), DNL,
* INL and the range in units of I_T (16 nA). Then the output-resistance check: the
* net current at codes 0 and 255 with iro 0.1 V lower and higher. Last, power-down
* (en = 0, code 8'h80 as the FSM holds it in OFF): the DAC's own vdda current (its
* supply is apart from the bias block's) and the current its gates draw from en_b.
* The range is given in units of the readout's I_T = 1.5 tail currents (a tail stack
* on vbn_ab is read alongside).
.param ibg=1n
.param viro={vdd-0.7}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 enp=1
vdd vdda 0 {vdd}
vddx vddx 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 {enp*vddd}
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
viro iro 0 {viro}
vc0 code0 0 {b0*vddd}
vc1 code1 0 {b1*vddd}
vc2 code2 0 {b2*vddd}
vc3 code3 0 {b3*vddd}
vc4 code4 0 {b4*vddd}
vc5 code5 0 {b5*vddd}
vc6 code6 0 {b6*vddd}
vc7 code7 0 {b7*vddd}
venbx enbx 0 {(1-enp)*vdd}
xd iro code0 code1 code2 code3 code4 code5 code6 code7 vbn_dac vbp_dac vcasn enbx vddx 0 trim_dac
* a tail stack for I_T
vit it 0 0.5
xit1 it vcasn it1 0 sg13_lv_nmos w=1u l=2u
xit2 it1 vbn_ab 0 0 sg13_lv_nmos w=1u l=2u

.control
* i(viro) < 0 when the DAC sinks from iro: net sink = -i(viro)
op
let i_c0 = -i(viro)
set s_c0 = $&i_c0
let itn = -1.5*i(vit)
set s_it = $&itn
foreach k 0 1 2 3 4 5 6 7
  alterparam b$k=1
  reset
  op
  let ik = -i(viro)
  set s_b$k = $&ik
  alterparam b$k=0
end
let ibit = vector(8)
let ibit[0] = $s_b0 - $s_c0
let ibit[1] = $s_b1 - $s_c0
let ibit[2] = $s_b2 - $s_c0
let ibit[3] = $s_b3 - $s_c0
let ibit[4] = $s_b4 - $s_c0
let ibit[5] = $s_b5 - $s_c0
let ibit[6] = $s_b6 - $s_c0
let ibit[7] = $s_b7 - $s_c0
let isink = vector(256)
let c = 0
while c < 256
  let acc = $s_c0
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
let dnl = (isink[1,255] - isink[0,254])/i_lsb - 1
let inl = (isink - isink[0])/i_lsb - vector(256)
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let inl_max_lsb = vecmax(abs(inl))
let bit7_lsb = ibit[7]/i_lsb
let bit0_lsb = ibit[0]/i_lsb
let code128_lsb = isink[128]/i_lsb
* range in units of I_T: the DAC reaches from isink[0] (most negative) to isink[255]
let i_t_na = $s_it*1e9
let range_lo = isink[0]/$s_it
let range_hi = isink[255]/$s_it
print i_t_na i_lsb_pa dnl_max_lsb dnl_min_lsb inl_max_lsb bit7_lsb bit0_lsb code128_lsb range_lo range_hi
* output resistance: net-current change over V(iro) +-0.1 V at codes 0 and 255, in LSB
alterparam viro={vdd-0.8}
reset
op
let i0a = -i(viro)
set s_0a = $&i0a
alterparam viro={vdd-0.6}
reset
op
let i0b = -i(viro)
set s_0b = $&i0b
foreach k 0 1 2 3 4 5 6 7
  alterparam b$k=1
end
reset
op
let i255b = -i(viro)
set s_255b = $&i255b
alterparam viro={vdd-0.8}
reset
op
let i255a = -i(viro)
let ro_code255_lsb = ($s_255b - i255a)/$s_lsb
let ro_code0_lsb = ($s_0b - $s_0a)/$s_lsb
print ro_code255_lsb ro_code0_lsb
* power-down: en = 0, code 8'h80
foreach k 0 1 2 3 4 5 6
  alterparam b$k=0
end
alterparam enp=0
alterparam viro={vdd-0.7}
reset
tran 1u 100u
meas tran ipdx avg i(vddx) from=50u to=100u
meas tran ipde avg i(venbx) from=50u to=100u
let i_pd_na = -1e9*ipdx
let i_pd_enb_na = -1e9*ipde
let i_pd_share_na = i_pd_na + abs(i_pd_enb_na)
print i_pd_na i_pd_enb_na i_pd_share_na
.endc
.end
