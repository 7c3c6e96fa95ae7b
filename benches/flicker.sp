specring flicker bench: 100 Hz lamp flicker of 10 % depth on all sectors (R7)
* The analog core (specring_core) with its resets driven on the FSM's timing
* (en at 0.1 ms, rst_pr released after 18 cycles, rst_ro after 39), the DAC at
* 8'h80, flicker on every sector from t = 0, so the releases happen under
* flicker at this run's phase. cal_fsm is left out: 25 ms of the stdcell
* netlist on transistors would take hours, and the ripple after DONE does not
* depend on how the code was found. Figures: ripple_mv (vout peak to peak over
* two flicker periods, 5-25 ms), vout_min_v and vout_max_v there (clipping
* shows as a rail). The code's spread over release phases needs the SAR under
* flicker at several phases: not built yet (signoff/pending).
.param ibg=1n
.param fd=0.1 ff=100 fph=0
.param tcyc=30.518u
.param ten=0.1m
.param trpr={ten+18*tcyc}
.param trro={ten+39*tcyc}

vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
iibias vhost ibias 20n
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

ipd0 pd0 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd1 pd1 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd2 pd2 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd3 pd3 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd4 pd4 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd5 pd5 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd6 pd6 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd7 pd7 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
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

.control
save v(vout)
tran 2u 25m 0 20u
meas tran vmax max v(vout) from=5m to=25m
meas tran vmin min v(vout) from=5m to=25m
let ripple_mv = (vmax - vmin)*1e3
let vout_max_v = vmax
let vout_min_v = vmin
print ripple_mv
print vout_max_v
print vout_min_v
.endc
.end
