specring flicker bench: 100 Hz lamp flicker, release at its crest or trough, global steps
* The analog core on the FSM's timing (en at 0.1 ms, rst_pr released after 18
* cycles, rst_ro after 39), DAC at 8'h80, 10 % flicker on every sector from t = 0
* with its phase set so that the rst_pr release falls on the flicker's crest
* (rel = 1) or trough (rel = -1): the release freezes that phase on every vfb
* (design review R7, R28). Then, over the flicker: ripple over one period; a
* +10 % and a -10 % step on all eight sectors (each 4 ms, within the adaptation
* time constants); a +10 % step on sector 0 alone, the reference.
.param ibg=1n
.param rel=1
.param fd=0.1 ff=100
.param tcyc=30.518u
.param ten=0.1m
.param trpr={ten+18*tcyc}
.param trro={ten+39*tcyc}
* phase in degrees: sin(2 pi ff trpr + fph) = rel at the release
.param fph={90*rel - 360*ff*trpr}
.param tg1=16m tg2=22m ts1=28m tw=4m

* supplies ramp up from 0 over 20 us and the run starts from zero (uic), the
* core in power-down until en: its powered-down operating point failed at
* slow_cold. The host's 20 nA source drops out near its rail (as in the mc deck)
vdda vdda 0 pwl(0 0 20u {vdd})
vhost vhost 0 pwl(0 0 20u {vdd})
.include benches/startup.sp
bibias vhost ibias i = 20n*(1 - exp(-max(v(vhost) - v(ibias), 0)/0.05))
ven en 0 pwl(0 0 {ten} 0 {ten+10n} {vddd})
vrp rst_pr 0 pwl(0 {vddd} {trpr} {vddd} {trpr+10n} 0)
vrr rst_ro 0 pwl(0 {vddd} {trro} {vddd} {trro+10n} 0)
vck clk_cmp 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 {vddd}

* photodiode k: flicker, plus the global steps (all sectors) and, on sector 0,
* the single-sector step; steps have 1 us edges
.param gs={0.1*ibg}
ipd0 pd0 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd1 pd1 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd2 pd2 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd3 pd3 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd4 pd4 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd5 pd5 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd6 pd6 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd7 pd7 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
igs0 pd0 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0 {ts1} 0 {ts1+1u} {gs} {ts1+tw} {gs} {ts1+tw+1u} 0)
igs1 pd1 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs2 pd2 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs3 pd3 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs4 pd4 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs5 pd5 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs6 pd6 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
igs7 pd7 0 pwl(0 0 {tg1} 0 {tg1+1u} {gs} {tg1+tw} {gs} {tg1+tw+1u} 0 {tg2} 0 {tg2+1u} {-gs} {tg2+tw} {-gs} {tg2+tw+1u} 0)
cpd0 pd0 0 0.5p
cpd1 pd1 0 0.5p
cpd2 pd2 0 0.5p
cpd3 pd3 0 0.5p
cpd4 pd4 0 0.5p
cpd5 pd5 0 0.5p
cpd6 pd6 0 0.5p
cpd7 pd7 0 0.5p

xdut vdda 0 ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vout vref rst_pr rst_ro
+ clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp specring_core
cout vout 0 1p

.include spice/specring.sp
* 1 fF from every node (far below any node's own) and abstol 1e-14: without them
* Newton stalls in the bias block's start-up after en ("timestep too small" on ibias)
.option cshunt=1e-15 abstol=1e-14 itl1=1000 itl6=1000

.control
save v(vdda) v(vout) v(xdut.vrcp0) v(xdut.vrcp1) v(xdut.vavg)
tran 2u 32m 0 20u uic

* ripple, one flicker period before the steps
meas tran vmax max v(vout) from=6m to=16m
meas tran vmin min v(vout) from=6m to=16m
meas tran vbase avg v(vout) from=6m to=16m
let ripple_mv = (vmax - vmin)*1e3

* global steps: the largest excursion from the flicker's mean; the single-sector
* step: its peak over the same mean
meas tran gpmax max v(vout) from=16m to=20m
meas tran gpmin min v(vout) from=16m to=20m
meas tran gnmax max v(vout) from=22m to=26m
meas tran gnmin min v(vout) from=22m to=26m
meas tran spmax max v(vout) from=28m to=32m
let gp = gpmax - vbase
if (vbase - gpmin) > gp
  let gp = vbase - gpmin
end
let gn = gnmax - vbase
if (vbase - gnmin) > gn
  let gn = vbase - gnmin
end
let single_peak_mv = (spmax - vbase)*1e3
let global_pos_mv = gp*1e3
let global_neg_mv = gn*1e3
let global_ratio = gp/(spmax - vbase)
if gn > gp
  let global_ratio = gn/(spmax - vbase)
end

* the array's input window after the release (0.5 V to vdda - 0.25 V)
meas tran vsup find v(vdda) at=1m
meas tran r0min min v(xdut.vrcp0) from=1m to=32m
meas tran r0max max v(xdut.vrcp0) from=1m to=32m
meas tran r1min min v(xdut.vrcp1) from=1m to=32m
meas tran r1max max v(xdut.vrcp1) from=1m to=32m
let rmin = r0min
if r1min < rmin
  let rmin = r1min
end
let rmax = r0max
if r1max > rmax
  let rmax = r1max
end
let window_lo_mv = (rmin - 0.5)*1e3
let window_hi_mv = (vsup - 0.25 - rmax)*1e3
meas tran vomin min v(vout) from=6m to=32m
meas tran vomax max v(vout) from=6m to=32m
let vout_min_v = vomin
let vout_max_v = vomax
print ripple_mv single_peak_mv global_pos_mv global_neg_mv global_ratio
print window_lo_mv window_hi_mv vout_min_v vout_max_v
.endc
.end
