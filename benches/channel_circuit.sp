* specring channel circuit for the channel and nobias benches: supplies, host
* logic, the eight photodiodes, the analog core on transistors and cal_fsm as
* its RTL (rtl/cal_fsm.sv in Icarus through ngspice's d_cosim, compiled by
* make fsm-model into build/cal_fsm.vvp). The deck that includes it sets: ibg
* (background), ibias_val (host bias current), step and tstep0 (sector 0 step
* and its time).
*
* The logic's outputs reach the core through bridges on vddd levels with
* 0.2 ns edges and 2 kOhm, about an sg13g2 _1 cell's output; its inputs are
* read at vddd/2. The stdcell netlist of the same RTL runs on transistors in
* benches/fsm.sp, which channel.py runs on the same comparator decisions.

* Supplies. vdda from {vdd}; the host sources ibias from its own rail, so the
* bias current is counted on its own and added. Both ramp up over 20 us from 0
* and the deck starts from zero (uic), the channel in power-down until en: an
* operating point of the powered-down channel failed at slow_cold (its parked
* nodes sit on pA leakage paths). No forced time points at the bias start-up
* here (benches/startup.sp): with the logic's events they stopped the run at
* en (timestep too small on vdda).
vdda vdda 0 pwl(0 0 20u {vdd})
vhost vhost 0 pwl(0 0 20u {vdd})
iibias vhost ibias {ibias_val}

* Host logic: 32.768 kHz clock with 2 ns edges, en at 0.1 ms, rst_n held high
* (en low is the power-down and reset of the FSM before 0.1 ms).
vclk clk 0 pulse(0 {vddd} 15.26u 2n 2n 15.2568u 30.518u)
ven en 0 pwl(0 0 0.1m 0 0.10001m {vddd})
vrstn rst_n 0 {vddd}

* Photodiodes: bench current {ibg} from cathode to vss with the 0.5 pF junction
* capacitance; sector 0 also steps by step*ibg at tstep0 (1 us edge).
ipd0 pd0 0 {ibg}
ipd1 pd1 0 {ibg}
ipd2 pd2 0 {ibg}
ipd3 pd3 0 {ibg}
ipd4 pd4 0 {ibg}
ipd5 pd5 0 {ibg}
ipd6 pd6 0 {ibg}
ipd7 pd7 0 {ibg}
istep0 pd0 0 pwl(0 0 {tstep0} 0 {tstep0+1u} {step*ibg})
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

* cal_fsm (RTL) and its bridges; the deck gives the model fsm_rtl (d_cosim on
* $ROOT/build/cal_fsm.vvp: a path of the project's, so not in this shared file)
.model fsm_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model fsm_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=0.2n t_fall=0.2n
ain [clk rst_n en cmp] [dclk drstn den dcmp] fsm_in
afsm [dclk drstn den dcmp] [drp drr dck dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ddone derr] fsm_rtl
aout [drp drr dck dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ddone derr]
+ [orp orr ock oc0 oc1 oc2 oc3 oc4 oc5 oc6 oc7 done err] fsm_out
rorp orp rst_pr 2k
rorr orr rst_ro 2k
rock ock clk_cmp 2k
roc0 oc0 code0 2k
roc1 oc1 code1 2k
roc2 oc2 code2 2k
roc3 oc3 code3 2k
roc4 oc4 code4 2k
roc5 oc5 code5 2k
roc6 oc6 code6 2k
roc7 oc7 code7 2k
