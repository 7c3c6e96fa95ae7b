* fsm bench: the synthesised cal_fsm (spice/cal_fsm.spice, sg13g2_stdcell) on transistors.
* clk 32.768 kHz, rst_n high, en rising at 0.1 ms; cmp from an ideal comparator model of
* the readout with a target code of 90 (cmp = 1 for a trial code above it), so the SAR
* must end at 90. Prints the time from en to done, the final code, err and the vddd
* current while idle in DONE (clock still running).

.param ibg=1n
.param tclk=30.517578u
vddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vrst rst_n 0 {vddd}
ven en 0 pwl(0 0 0.1m 0 {0.1m+1n} {vddd})
* cmp: the decisions of a comparator whose readout sits at code 90 (0101_1010): for the
* trial codes 128, 64, 96, 80, 88, 92, 90, 91 it answers 1 0 1 0 0 1 0 1 (1: trial above
* 90). Each answer is set half a cycle before the edge that ends its clk_cmp cycle, as
* the StrongARM's SR latch would hold it. e1: the first clock edge after en (0.1 ms).
.param e1={tclk/2+3*tclk}
vcmp cmp 0 pwl(0 0 {e1+23.5*tclk} {0} {e1+23.5*tclk+1n} {vddd} {e1+25.5*tclk} {vddd} {e1+25.5*tclk+1n} {0} {e1+27.5*tclk} {0} {e1+27.5*tclk+1n} {vddd} {e1+29.5*tclk} {vddd} {e1+29.5*tclk+1n} {0} {e1+31.5*tclk} {0} {e1+31.5*tclk+1n} {0} {e1+33.5*tclk} {0} {e1+33.5*tclk+1n} {vddd} {e1+35.5*tclk} {vddd} {e1+35.5*tclk+1n} {0} {e1+37.5*tclk} {0} {e1+37.5*tclk+1n} {vddd})
xf clk rst_n en cmp rst_pr rst_ro clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 done err vddd 0 cal_fsm

.save v(vddd) v(done) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vddd)
.control
tran 5u 1.56m
meas tran vsup find v(vddd) at=0.05m
let vh = vsup/2
meas tran tdone when v(done)=$&vh rise=1
let done_time_ms = (tdone - 0.1m)*1e3
let done_cycles = (tdone - 0.1m)/30.517578u
meas tran ve find v(err) at=1.55m
meas tran c0 find v(code0) at=1.55m
meas tran c1 find v(code1) at=1.55m
meas tran c2 find v(code2) at=1.55m
meas tran c3 find v(code3) at=1.55m
meas tran c4 find v(code4) at=1.55m
meas tran c5 find v(code5) at=1.55m
meas tran c6 find v(code6) at=1.55m
meas tran c7 find v(code7) at=1.55m
let code_final = (c0 gt vh) + 2*(c1 gt vh) + 4*(c2 gt vh) + 8*(c3 gt vh) + 16*(c4 gt vh) + 32*(c5 gt vh) + 64*(c6 gt vh) + 128*(c7 gt vh)
let err_final = ve gt vh
* vddd current while idle: in DONE (about 5 clock cycles), and before en (OFF, 0..0.1 ms)
meas tran idone avg i(vddd) from=1.4m to=1.55m
meas tran ioff avg i(vddd) from=0.01m to=0.0916m
let i_vddd_done_na = -idone*1e9
let i_vddd_off_na = -ioff*1e9
print done_time_ms done_cycles code_final err_final i_vddd_done_na i_vddd_off_na
.endc
.end
