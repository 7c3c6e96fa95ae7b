* specring channel circuit for the channel, flicker and nobias benches:
* supplies, host logic, the eight photodiodes and the channel with cal_fsm.
* The deck that includes it sets: ibg (background), ibias_val (host bias
* current), step and tstep0 (sector 0 step and its time), fd, ff, fph (flicker
* depth, frequency and phase in degrees, all sectors).

* Supplies. vdda from {vdd}, vddd from {vddd}; the host sources ibias from its
* own rail, so the bias current is counted on its own and added.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhost vhost 0 {vdd}
iibias vhost ibias {ibias_val}

* Host logic: 32.768 kHz clock, en at 0.1 ms, rst_n held high (en low is the
* power-down and reset of the FSM before 0.1 ms).
vclk clks 0 pulse(0 {vddd} 15.26u {tclk_edge} {tclk_edge} {15.2588u-tclk_edge} 30.518u)
rclk clks clk 1k
* the host's route to the clock pin, about 1.5 mm at 0.12 fF/um (an estimate)
cclk clk 0 185f
ven en 0 pwl(0 0 0.1m 0 0.10001m {vddd})
vrstn rst_n 0 {vddd}

* Photodiodes: bench current {ibg}*(1 + fd*sin(2 pi ff t + fph)) from cathode to
* vss, with the 0.5 pF junction capacitance; sector 0 also steps by step*ibg
* at tstep0 (1 us edge).
ipd0 pd0 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd1 pd1 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd2 pd2 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd3 pd3 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd4 pd4 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd5 pd5 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd6 pd6 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd7 pd7 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
istep0 pd0 0 pwl(0 0 {tstep0} 0 {tstep0+1u} {step*ibg})
cpd0 pd0 0 0.5p
cpd1 pd1 0 0.5p
cpd2 pd2 0 0.5p
cpd3 pd3 0 0.5p
cpd4 pd4 0 0.5p
cpd5 pd5 0 0.5p
cpd6 pd6 0 0.5p
cpd7 pd7 0 0.5p

xdut vdda 0 vddd ibias clk en rst_n pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ vout done err code0 code1 code2 code3 code4 code5 code6 code7 specring
cout vout 0 1p
