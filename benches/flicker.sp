specring flicker bench: 100 Hz lamp flicker of 10 % depth on all sectors (R7)
* The whole channel with cal_fsm on transistors, flicker on every sector from
* t = 0 (so calibration runs under flicker, released at this run's phase), no
* local step. Figures: ripple_mv (vout peak to peak over two flicker periods
* after DONE, 5-25 ms), vout_min_v and vout_max_v there (clipping shows as a
* rail), the trim code and done. The spread of the code over release phases
* needs more runs at other phases: not built yet (signoff/pending).
.param ibg=1n
.param ibias_val=20n
.param step=0 tstep0=30m
.param fd=0.1 ff=100 fph=0
.include benches/channel_circuit.sp
.include spice/specring.sp

.control
save v(vout) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 2u 25m 0 10u
meas tran vmax max v(vout) from=5m to=25m
meas tran vmin min v(vout) from=5m to=25m
meas tran dn find v(done) at=4m
let ripple_mv = (vmax - vmin)*1e3
let vout_max_v = vmax
let vout_min_v = vmin
let done = dn gt 0.6
let code = 0
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=4m
  let code = code + (bk gt 0.6)*(2^k)
  let k = k + 1
end
print ripple_mv
print vout_max_v
print vout_min_v
print done
print code
.endc
.end
