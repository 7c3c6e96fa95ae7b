.subckt specring_core vdda vss ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ vout vref rst_pr rst_ro clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp
* The analog channel without the calibration FSM: its resets, comparator
* clock and trim code are pins (the mc bench drives them on the FSM's timing).
* Not a signoff cell: the decks include this file, and signoff supplies the leaf
* blocks from their own files.

* Bias: every bias line from the ibias pin (20 nA); en = 0 parks every line.
xbias ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda vss bias

* Reset complements for the transmission-gate switches, on vdda. Minimum
* inverters: they drive only switch gates (a few fF); delay is irrelevant at
* the FSM's 30.5 us cycle.
xirp_p rst_pr_b rst_pr vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xirp_n rst_pr_b rst_pr vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xirr_p rst_ro_b rst_ro vdda vdda sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xirr_n rst_ro_b rst_ro vss  vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Eight adaptive log photoreceptors, one per sector.
xpr0 pd0 vrcp0 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr1 pd1 vrcp1 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr2 pd2 vrcp2 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr3 pd3 vrcp3 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr4 pd4 vrcp4 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr5 pd5 vrcp5 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr6 pd6 vrcp6 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor
xpr7 pd7 vrcp7 rst_pr rst_pr_b en en_b vbp_pr vcasn vdda vss photoreceptor

* Follower-aggregator and antibump array: vavg is the mean, isum the summed
* antibump outer-leg current.
xarr vrcp0 vrcp1 vrcp2 vrcp3 vrcp4 vrcp5 vrcp6 vrcp7 vavg isum vbn_fa vbn_ab vcasn
+ vdda vss fa_ab_array

* Mirror: isum (sunk by the antibumps) copied into a sink on the readout input.
xmir isum iro en_b vdda vss mirror

* Trim DAC: net (code-128)*I_LSB sunk from the readout input.
xdac iro code0 code1 code2 code3 code4 code5 code6 code7 vbn_dac vbp_dac vcasn en_b
+ vdda vss trim_dac

* Adaptive log readout with its DC replica vref.
xro iro vout vref rst_ro_b en_b vcasn vbn_ab vdda vss readout

* Comparator (preamplifier and StrongARM): cmp = 1 when vout > vref; its
* preamplifier (two NUs on vbn_fa) runs only in SETTLE, SAR and HOLD.
xcmp vout vref clk_cmp rst_ro rst_pr_b vbn_fa cmp cmpn vdda vss strongarm
.ends specring_core


.subckt specring vdda vss vddd ibias clk en rst_n pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ vout done err code0 code1 code2 code3 code4 code5 code6 code7
* specring: the channel with its calibration FSM on vddd, pins as the README's
* pin table.
xcore vdda vss ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vout vref rst_pr rst_ro
+ clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp specring_core
* Clock input: two buffers on vddd (subckt clkin, below).
xclk clk clk_i vddd vss clkin
xfsm clk_i rst_n en cmp rst_pr rst_ro clk_cmp code0 code1 code2 code3 code4 code5
+ code6 code7 done err vddd vss cal_fsm
.ends specring

.subckt clkin clk clk_i vddd vss
* Clock input of cal_fsm (stdcells on vddd): the host's clk may have slow edges
* (the datasheet's clock input: 2-10 ns); the FSM's flops need sharp ones (a
* 5 ns edge exceeds the library's maximum transition), so an input buffer and a
* buffer for the 25 clock pins.
xclkin clk_b clk vddd vss sg13g2_buf_2
xclkbuf clk_i clk_b vddd vss sg13g2_buf_4
* wire load on the clock input: about 150 um from the pin at 0.1 fF/um, an estimate
cwclk clk vss 15f
.ends clkin
