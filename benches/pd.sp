specring power-down bench: supply currents with en = 0, photocurrents off
* The whole channel held in power-down with the host clock running: vdda (the
* specification's row), vddd, and ibias (sourced by the host from its own rail)
* apart; means over 0.2-0.4 ms of a transient (a failed operating point would
* leave latches metastable).
.param ibg=0
* host clock edges, driven through 1 kOhm (the clock input's stated range: 2-10 ns)
.param tclk_edge=2n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhost vhost 0 {vdd}
iibias vhost ibias 20n
vclk clks 0 pulse(0 {vddd} 15.26u {tclk_edge} {tclk_edge} {15.2588u-tclk_edge} 30.518u)
rclk clks clk 1k
* the host's route to the clock pin, about 1.5 mm at 0.12 fF/um (an estimate)
cclk clk 0 185f
ven en 0 0
vrstn rst_n 0 {vddd}

ipd0 pd0 0 {ibg}
ipd1 pd1 0 {ibg}
ipd2 pd2 0 {ibg}
ipd3 pd3 0 {ibg}
ipd4 pd4 0 {ibg}
ipd5 pd5 0 {ibg}
ipd6 pd6 0 {ibg}
ipd7 pd7 0 {ibg}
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

.include spice/specring.sp
* The stdcell FSM stalls gear at clock edges without cshunt; KLU for speed (see
* benches/channel.py).
.option klu reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save i(vdda) i(vddd) i(vhost)
tran 1u 0.4m 0 10u
meas tran ia avg i(vdda) from=0.2m to=0.4m
meas tran id avg i(vddd) from=0.2m to=0.4m
meas tran ih avg i(vhost) from=0.2m to=0.4m
let i_pd_na = -ia*1e9
let i_pd_vddd_na = -id*1e9
let i_pd_ibias_na = -ih*1e9
print i_pd_na
print i_pd_vddd_na
print i_pd_ibias_na
.endc
.end
