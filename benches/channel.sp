* specring channel bench: the analog core on transistors with cal_fsm's RTL
* (assembled and run by benches/channel.py). en rises at 0.1 ms; done comes 41
* cycles later (about 1.36 ms); +10 % on sector 0 at 2.0 ms; stop at 2.9 ms.
.param ibg=1n
.param ibias_val=20n
.param step=0.1 tstep0=2.0m
.include benches/channel_circuit.sp
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]

.control
save v(vout) v(vref) v(done) v(err) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(cmp) v(clk_cmp) v(rst_pr) i(vdda) i(vhost)
+ v(xdut.vrcp0) v(xdut.vrcp1) v(xdut.vrcp2) v(xdut.vrcp3) v(xdut.vrcp4) v(xdut.vrcp5)
+ v(xdut.vrcp6) v(xdut.vrcp7) v(xdut.xpr0.vfb) v(xdut.xpr1.vfb) v(xdut.xpr2.vfb) v(xdut.xpr3.vfb)
+ v(xdut.xpr4.vfb) v(xdut.xpr5.vfb) v(xdut.xpr6.vfb) v(xdut.xpr7.vfb) v(vout) v(xdut.xro.vfb2)
tran 1u 2.9m 0 5u uic
wrdata channel.dat v(vout) v(done) v(vref)
* each receptor's vfb with rst_pr, for its error at the rst_pr fall (channel.py)
wrdata channel_vfb.dat v(rst_pr) v(xdut.xpr0.vfb) v(xdut.xpr1.vfb) v(xdut.xpr2.vfb)
+ v(xdut.xpr3.vfb) v(xdut.xpr4.vfb) v(xdut.xpr5.vfb) v(xdut.xpr6.vfb) v(xdut.xpr7.vfb)
meas tran t_done when v(done)=0.6 rise=1
meas tran vdone_end find v(done) at=1.9m
meas tran verr_end find v(err) at=1.9m
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.9m
  echo "raw_bit$&k = $&bk"
  let k = k + 1
end
* the comparator's decision in each of the eight evaluation cycles, read 1 us
* before clk_cmp falls, with the cycle's times (for the stdcell FSM's replay)
let k = 1
repeat 8
  meas tran tr when v(clk_cmp)=0.6 rise=$&k
  meas tran tf when v(clk_cmp)=0.6 fall=$&k
  let tq = tf - 1u
  meas tran cq find v(cmp) at=$&tq
  echo "raw_cmp$&k = $&tr $&tf $&cq"
  let k = k + 1
end
meas tran vbase avg v(vout) from=1.9m to=2.0m
meas tran vrefbase avg v(vref) from=1.9m to=2.0m
meas tran vpeak max v(vout) from=2.0m to=2.9m
meas tran ia avg i(vdda) from=1.6m to=2.0m
meas tran ih avg i(vhost) from=1.6m to=2.0m
* the adaptive nodes at 1.9 ms, the operating point's starting guess
meas tran st0 find v(xdut.vrcp0) at=1.9m
echo "raw_xdut_vrcp0 = $&st0"
meas tran st1 find v(xdut.vrcp1) at=1.9m
echo "raw_xdut_vrcp1 = $&st1"
meas tran st2 find v(xdut.vrcp2) at=1.9m
echo "raw_xdut_vrcp2 = $&st2"
meas tran st3 find v(xdut.vrcp3) at=1.9m
echo "raw_xdut_vrcp3 = $&st3"
meas tran st4 find v(xdut.vrcp4) at=1.9m
echo "raw_xdut_vrcp4 = $&st4"
meas tran st5 find v(xdut.vrcp5) at=1.9m
echo "raw_xdut_vrcp5 = $&st5"
meas tran st6 find v(xdut.vrcp6) at=1.9m
echo "raw_xdut_vrcp6 = $&st6"
meas tran st7 find v(xdut.vrcp7) at=1.9m
echo "raw_xdut_vrcp7 = $&st7"
meas tran st8 find v(xdut.xpr0.vfb) at=1.9m
echo "raw_xdut_xpr0_vfb = $&st8"
meas tran st9 find v(xdut.xpr1.vfb) at=1.9m
echo "raw_xdut_xpr1_vfb = $&st9"
meas tran st10 find v(xdut.xpr2.vfb) at=1.9m
echo "raw_xdut_xpr2_vfb = $&st10"
meas tran st11 find v(xdut.xpr3.vfb) at=1.9m
echo "raw_xdut_xpr3_vfb = $&st11"
meas tran st12 find v(xdut.xpr4.vfb) at=1.9m
echo "raw_xdut_xpr4_vfb = $&st12"
meas tran st13 find v(xdut.xpr5.vfb) at=1.9m
echo "raw_xdut_xpr5_vfb = $&st13"
meas tran st14 find v(xdut.xpr6.vfb) at=1.9m
echo "raw_xdut_xpr6_vfb = $&st14"
meas tran st15 find v(xdut.xpr7.vfb) at=1.9m
echo "raw_xdut_xpr7_vfb = $&st15"
meas tran st16 find v(vout) at=1.9m
echo "raw_vout = $&st16"
meas tran st17 find v(xdut.xro.vfb2) at=1.9m
echo "raw_xdut_xro_vfb2 = $&st17"
echo "raw_t_done = $&t_done"
echo "raw_done = $&vdone_end"
echo "raw_err = $&verr_end"
echo "raw_vbase = $&vbase"
echo "raw_vrefbase = $&vrefbase"
echo "raw_vpeak = $&vpeak"
echo "raw_currents = $&ia $&ih"
.endc
