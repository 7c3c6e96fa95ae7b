specring no-bias bench: the channel with ibias = 0
* With no bias current the readout cannot follow the DAC, the SAR saturates and
* err must rise with done (R8). The analog core on transistors with cal_fsm's
* RTL (benches/channel_circuit.sp). Figures: err, done and the code at 1.42 ms
* (done is due 41 cycles after en, at 1.36 ms).
.param ibg=1n
.param ibias_val=0
.param step=0 tstep0=30m
.include benches/channel_circuit.sp
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]
.include spice/specring.sp
* solver settings as in benches/channel.py (KLU for speed)
.option klu reltol=1e-4 abstol=1e-14 cshunt=1e-15 itl1=1000 itl6=1000

.control
save v(done) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1u 1.45m 0 5u uic
meas tran dn find v(done) at=1.42m
meas tran er find v(err) at=1.42m
let done = dn gt 0.5
let err = er gt 0.5
let code = 0
let k = 0
repeat 8
  meas tran bk find v(code$&k) at=1.42m
  let code = code + (bk gt 0.5)*(2^k)
  let k = k + 1
end
print err done code
.endc
.end
