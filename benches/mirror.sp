mirror bench: gain over the iro window at 12, 16 and 24 nA, isum level, power-down
* isum is fed by an ideal sink (the antibumps' summed current: 0.75, 1 and 1.5 times
* the nominal 16 nA, the range over the stimuli and mismatch), iro is held by a
* source; gain = I(iro)/I(isum). The iro window is the readout's input level over
* its operating range and the supply: vdda - 0.8 V to vdda - 0.55 V. Power-down:
* en_b = vdda, isum pulled down through 100 Mohm (the off antibump legs' leakage),
* the mirror's own vdda current and the current its gates draw from en_b.
.param ibg=1n
.param isu=16n viro=0.675 enb=0
vdd vdda 0 {vdd}
venb en_b 0 {enb*vdd}
rleg isum 0 {1e18-enb*(1e18-1e8)}
iis isum 0 {isu}
viro iro 0 {vdd-viro}
xm isum iro en_b vdda 0 mirror
.control
* gains at 3 currents x 3 levels of iro (vdda - 0.8, - 0.675, - 0.55 V)
set glist = ( )
foreach is 12n 16n 24n
  foreach dv 0.8 0.675 0.55
    alterparam isu=$is
    alterparam viro=$dv
    reset
    op
    let gk = -i(viro)/$is
    set glist = ( $glist $&gk )
  end
end
let g = vector(9)
let k = 0
foreach gv $glist
  let g[k] = $gv
  let k = k + 1
end
let gain_err_max_pct = 100*(vecmax(g) - 1)
let gain_err_min_pct = 100*(vecmin(g) - 1)
let gain16_pct = 100*(g[4] - 1)
print gain_err_max_pct gain_err_min_pct gain16_pct
alterparam isu=16n
alterparam viro=0.675
reset
op
let isum_v = v(isum)
print isum_v
* power-down: en_b = vdda, no current into isum
alterparam enb=1
alterparam isu=0
reset
tran 1u 200u
meas tran ipdm avg i(vdd) from=100u to=200u
meas tran ipde avg i(venb) from=100u to=200u
let i_pd_na = -1e9*ipdm
let i_pd_enb_na = -1e9*ipde
let i_pd_share_na = i_pd_na + abs(i_pd_enb_na)
print i_pd_na i_pd_enb_na i_pd_share_na
.endc
.end
