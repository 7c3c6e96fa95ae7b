mirror bench: gain over the iro window at 12, 16 and 24 nA, isum level, power-down
* isum is fed by an ideal sink (the antibumps' summed current: 0.75, 1 and 1.5 times
* the nominal 16 nA, the range over the stimuli and mismatch), iro is held by a
* source; gain = I(iro)/I(isum). The iro window is the readout's input level over
* its operating range and the supply: vdda - 0.8 V to vdda - 0.55 V. Power-down:
* en_b = vdda, isum pulled down through 100 Mohm (the off antibump legs' leakage),
* the mirror's own vdda current and the current its gates draw from en_b.
* Start-up: en_b falls at 10 us with the tails' line and the isum sink coming up
* with it, from the powered-down state; the gain 50 us and 150 us later.
.param ibg=1n
.param isu=16n viro=0.675 en0=0 en1=0 rlk=1e18
vdd vdda 0 {vdd}
* en_b goes from en0 to en1 at 10 us; the isum sink (the antibump tails) is on
* while en_b is low
venb en_b 0 pwl(0 {en0*vdd} 10u {en0*vdd} 11u {en1*vdd})
iis isum 0 pwl(0 {(1-en0)*isu} 10u {(1-en0)*isu} 11u {(1-en1)*isu})
rleg isum 0 {rlk}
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
* start-up from power-down at 16 nA, iro at its middle level
alterparam en0=1
reset
tran 1u 160u 0 1u
meas tran i50 find i(viro) at=60u
meas tran i150 find i(viro) at=160u
let gain_start50_pct = 100*(-i50/16n - 1)
let gain_start150_pct = 100*(-i150/16n - 1)
print gain_start50_pct gain_start150_pct
* power-down: en_b = vdda, no current into isum
alterparam en1=1
alterparam isu=0
alterparam rlk=1e8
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
