specring array power-down bench: the drawn array's vdda current in power-down
* fa_ab_array as the channel holds it with en = 0: every vrcp parked at vss by
* its receptor, the bias lines at vss, isum on the mirror's diode with its
* source cut (the mirror in power-down); vdda current from a transient.
.param ibg=0
vdd vdda 0 {vdd}
venb en_b 0 {vdd}
xarr 0 0 0 0 0 0 0 0 vavg isum 0 0 0 vdda 0 fa_ab_array
xmir isum iro en_b vdda 0 mirror
viro iro 0 0
.control
save i(vdd)
tran 1u 200u 0 10u
meas tran ia avg i(vdd) from=100u to=200u
let i_pd_na = -ia*1e9
print i_pd_na
.endc
.end
