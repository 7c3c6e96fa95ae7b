* specring channel bench, after calibration: the analog core from the hand-over
* (assembled and run by benches/channel.py). Time 0 here is 1.42 ms of the
* channel's timeline: cal_fsm's outputs are held at their final levels (its
* clock is gated after done, so they are static), the adaptive nodes start at
* the calibration run's voltages (.ic lines written by channel.py), and the
* rest of the core starts from its operating point with them held. +10 % on
* sector 0 at 2.0 ms of the timeline (0.58 ms here); stop at 2.9 ms (1.48 ms).
.param ibg=1n
.param ibias_val=20n
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=1
.param step=0.1 tstep0=0.58m

vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
iibias vhost ibias {ibias_val}
ven en 0 {vddd}
vrp rst_pr 0 0
vrr rst_ro 0 0
vck clk_cmp 0 0
vc0 code0 0 {c0*vddd}
vc1 code1 0 {c1*vddd}
vc2 code2 0 {c2*vddd}
vc3 code3 0 {c3*vddd}
vc4 code4 0 {c4*vddd}
vc5 code5 0 {c5*vddd}
vc6 code6 0 {c6*vddd}
vc7 code7 0 {c7*vddd}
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

.control
save v(vout) v(vref) i(vdda) i(vhost)
tran 1u 1.48m 0 5u
wrdata channel_post.dat v(vout)
meas tran vbase avg v(vout) from=0.48m to=0.58m
meas tran vrefbase avg v(vref) from=0.48m to=0.58m
meas tran vpeak max v(vout) from=0.58m to=1.48m
meas tran ia avg i(vdda) from=0.18m to=0.58m
meas tran ih avg i(vhost) from=0.18m to=0.58m
echo "raw_vbase = $&vbase"
echo "raw_vrefbase = $&vrefbase"
echo "raw_vpeak = $&vpeak"
echo "raw_ivdda = $&ia"
echo "raw_ibias = $&ih"
.endc
