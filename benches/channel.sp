* specring channel bench, calibration: the whole channel with cal_fsm on transistors
* (assembled and run by benches/channel.py). en rises at 0.1 ms; done comes 41
* cycles later (about 1.36 ms); the run stops at 1.42 ms, where cal_fsm's
* clock is gated and its outputs are static, and hands the adaptive nodes'
* voltages to benches/channel_post.sp.
.param ibg=1n
.param ibias_val=20n
* host clock edges, driven through 1 kOhm (the clock input's stated range: 2-10 ns)
.param tclk_edge=2n
.param step=0 tstep0=30m
.param fd=0 ff=100 fph=0
.include benches/channel_circuit.sp

.control
save v(vout) v(xdut.vref) v(done) v(err) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) i(vddd)
+ v(xdut.xcore.vrcp0) v(xdut.xcore.vrcp1) v(xdut.xcore.vrcp2) v(xdut.xcore.vrcp3)
+ v(xdut.xcore.vrcp4) v(xdut.xcore.vrcp5) v(xdut.xcore.vrcp6) v(xdut.xcore.vrcp7)
+ v(xdut.xcore.xpr0.vfb) v(xdut.xcore.xpr1.vfb) v(xdut.xcore.xpr2.vfb) v(xdut.xcore.xpr3.vfb)
+ v(xdut.xcore.xpr4.vfb) v(xdut.xcore.xpr5.vfb) v(xdut.xcore.xpr6.vfb) v(xdut.xcore.xpr7.vfb)
+ v(xdut.xcore.xro.vfb2)
tran 1u 1.42m 0 5u
wrdata channel.dat v(vout) v(done) v(xdut.vref)
meas tran t_done when v(done)=0.6 rise=1
meas tran vdone_end find v(done) at=1.415m
meas tran verr_end find v(err) at=1.415m
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.415m
  echo "raw_bit$&k = $&bk"
  let k = k + 1
end
meas tran id avg i(vddd) from=1.38m to=1.42m
* the adaptive nodes at the hand-over: vrcp_k and vfb_k, then vout and vfb2
meas tran s_r0 find v(xdut.xcore.vrcp0) at=1.42m
meas tran s_f0 find v(xdut.xcore.xpr0.vfb) at=1.42m
echo "raw_vrcp0 = $&s_r0"
echo "raw_vfb0 = $&s_f0"
meas tran s_r1 find v(xdut.xcore.vrcp1) at=1.42m
meas tran s_f1 find v(xdut.xcore.xpr1.vfb) at=1.42m
echo "raw_vrcp1 = $&s_r1"
echo "raw_vfb1 = $&s_f1"
meas tran s_r2 find v(xdut.xcore.vrcp2) at=1.42m
meas tran s_f2 find v(xdut.xcore.xpr2.vfb) at=1.42m
echo "raw_vrcp2 = $&s_r2"
echo "raw_vfb2 = $&s_f2"
meas tran s_r3 find v(xdut.xcore.vrcp3) at=1.42m
meas tran s_f3 find v(xdut.xcore.xpr3.vfb) at=1.42m
echo "raw_vrcp3 = $&s_r3"
echo "raw_vfb3 = $&s_f3"
meas tran s_r4 find v(xdut.xcore.vrcp4) at=1.42m
meas tran s_f4 find v(xdut.xcore.xpr4.vfb) at=1.42m
echo "raw_vrcp4 = $&s_r4"
echo "raw_vfb4 = $&s_f4"
meas tran s_r5 find v(xdut.xcore.vrcp5) at=1.42m
meas tran s_f5 find v(xdut.xcore.xpr5.vfb) at=1.42m
echo "raw_vrcp5 = $&s_r5"
echo "raw_vfb5 = $&s_f5"
meas tran s_r6 find v(xdut.xcore.vrcp6) at=1.42m
meas tran s_f6 find v(xdut.xcore.xpr6.vfb) at=1.42m
echo "raw_vrcp6 = $&s_r6"
echo "raw_vfb6 = $&s_f6"
meas tran s_r7 find v(xdut.xcore.vrcp7) at=1.42m
meas tran s_f7 find v(xdut.xcore.xpr7.vfb) at=1.42m
echo "raw_vrcp7 = $&s_r7"
echo "raw_vfb7 = $&s_f7"
meas tran s_o find v(vout) at=1.42m
meas tran s_b find v(xdut.xcore.xro.vfb2) at=1.42m
echo "raw_vout = $&s_o"
echo "raw_ro_vfb2 = $&s_b"
echo "raw_t_done = $&t_done"
echo "raw_done = $&vdone_end"
echo "raw_err = $&verr_end"
echo "raw_ivddd = $&id"
.endc
