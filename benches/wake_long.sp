specring wake_long bench: the trim after WAKE 16 and after WAKE 32 cycles
* The channel without cal_fsm (specring_core), nominal devices, from power-down
* as the channel bench starts it (supplies ramped from zero, en at 0.1 ms), run
* twice: with the wake-up sequence's WAKE of 16 cycles and with 32, the longest
* the plan allows (architecture, Revision 2, Wake and reset mode). In each run
* rst_pr falls after SYNC+WAKE, then SETTLE (4 cycles), the SAR as cal_fsm runs
* it (a cycle with the trial code, a cycle with clk_cmp high, per bit) and HOLD;
* rst_ro falls 21 cycles after rst_pr, as in the FSM. The SAR is driven as the
* mc bench's second run drives it: the run stops 1 us before each evaluation
* cycle ends, reads cmp, and gives each code line a 0.1 us edge to its next value
* (not the mc bench's 5 ns: the times reach the alter in six digits, 10 ns at
* 1-2 ms, and a 5 ns edge collapsed to a step that stopped the run).
* A vfb error e at the rst_pr fall puts A1*e on every vrcp for seconds (design
* review R4): if WAKE 16 is long enough, 16 more cycles change neither the
* trimmed code nor the offsets after the release.
* Figures (w = 16, 32): vfb_err_w<w>_mv (sector 0's vfb at the rst_pr fall
* against its operating point in reset, active, at the same background),
* code_w<w>, base_w<w>_mv (vout - vref 0.2-0.3 ms after the readout's release),
* code_diff_lsb = |code_w32 - code_w16|, base_diff_mv = base_w32 - base_w16,
* delta_diff_mv (largest change of a sector's rest offset vrcp_k - vavg over
* the same window).
.param ibg=1n
.param tcyc=30.518u
.param ten=0.1m
.param nwake=16
.param trpr={ten+(2+nwake)*tcyc}
.param trro={trpr+21*tcyc}
.param tck={trpr+5*tcyc}
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=1

* Supplies, host bias and start-up time points as in the mc bench: ramp from
* zero with uic (ramp0 = 0), or at full supply for the operating point in reset
* (ramp0 = 1, en0 = 1). The host's 20 nA source drops out near its rail, as a
* transistor source does (an ideal one stalled the ramp in the mc bench).
.param ramp0=0
vdda vdda 0 pwl(0 {ramp0*vdd} 20u {vdd})
vhost vhost 0 pwl(0 {ramp0*vdd} 20u {vdd})
.include benches/startup.sp
bibias vhost ibias i = 20n*(1 - exp(-max(v(vhost) - v(ibias), 0)/0.05))
.param en0=0
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {vddd})
vrp rst_pr 0 pwl(0 {vddd} {trpr} {vddd} {trpr+10n} 0)
vrr rst_ro 0 pwl(0 {vddd} {trro} {vddd} {trro+10n} 0)
* eight evaluation cycles from tck through 2 kOhm, as a flop drives clk_cmp, with
* the mc bench's time points 2 us before each rising edge
vck clk_s 0 pulse(0 {vddd} {tck} 5n 5n {tcyc-5n} {2*tcyc} 8)
rck clk_s clk_cmp 2k
vpts npts 0 pulse(0 1 {tck-2u} 0.5u 0.5u 0.5u {2*tcyc} 8)
rpts npts 0 1meg
vc0 code0 0 pwl(0 {c0*vddd} 1 {c0*vddd})
vc1 code1 0 pwl(0 {c1*vddd} 1 {c1*vddd})
vc2 code2 0 pwl(0 {c2*vddd} 1 {c2*vddd})
vc3 code3 0 pwl(0 {c3*vddd} 1 {c3*vddd})
vc4 code4 0 pwl(0 {c4*vddd} 1 {c4*vddd})
vc5 code5 0 pwl(0 {c5*vddd} 1 {c5*vddd})
vc6 code6 0 pwl(0 {c6*vddd} 1 {c6*vddd})
vc7 code7 0 pwl(0 {c7*vddd} 1 {c7*vddd})

* photodiodes: the background on each, with the 0.5 pF junction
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

xdut vdda 0 ibias en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vout vref rst_pr rst_ro
+ clk_cmp code0 code1 code2 code3 code4 code5 code6 code7 cmp specring_core
cout vout 0 1p

.include spice/specring.sp
* as the mc bench: 1 fF from every node and abstol 1e-14 for the bias start-up
.option cshunt=1e-15 abstol=1e-14 itl1=1000 itl6=1000

.control
let tcyc = 30.518e-6
let ten = 0.1e-3

* ---- vfb's final value in reset: the operating point active, rst_pr high
alterparam en0 = 1
alterparam ramp0 = 1
alterparam tsu = 1
reset
op
let vfbfin = v(xdut.xpr0.vfb)
set vfbfin = "$&vfbfin"
destroy all

* ---- the two wake-ups, each followed by the SAR and the release; each run's
* scalars are kept as variables, its offsets in its own plot
alterparam en0 = 0
alterparam ramp0 = 0
alterparam tsu = 0.1m
foreach nw 16 32
  alterparam nwake = $nw
  reset
  delete all
  setplot const
  let trpr = ten + (2 + $nw)*tcyc
  let tck = trpr + 5*tcyc
  let trro = trpr + 21*tcyc
  save v(cmp) v(vout) v(vref) v(vdda) v(xdut.xpr0.vfb) v(xdut.vavg)
  + v(xdut.vrcp0) v(xdut.vrcp1) v(xdut.vrcp2) v(xdut.vrcp3) v(xdut.vrcp4)
  + v(xdut.vrcp5) v(xdut.vrcp6) v(xdut.vrcp7)
  let k = 0
  repeat 8
    let tq = tck + (2*k + 1)*tcyc - 1e-6
    stop when time = $&tq
    let k = k + 1
  end
  let trun = trro + 0.3e-3
  * 5 us at most a step (2 us cost 7 CPU-minutes here; the time points before
  * each clk_cmp rise, vpts, are the mc bench's)
  tran 1u $&trun 0 5u uic
  let code = 128
  let bit = 128
  let vsup = v(vdda)[length(v(vdda)) - 1]
  let vh = vsup/2
  let k = 0
  repeat 8
    let vc = v(cmp)[length(v(cmp)) - 1]
    let old = code
    if vc > vh
      let code = code - bit
    end
    let bit = floor(bit/2)
    let code = code + bit
    let te = tck + (2*k + 1)*tcyc
    let te2 = te + 0.1e-6
    let vo = (floor(old/1) - 2*floor(old/2))*vsup
    let vn = (floor(code/1) - 2*floor(code/2))*vsup
    alter @vc0[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/2) - 2*floor(old/4))*vsup
    let vn = (floor(code/2) - 2*floor(code/4))*vsup
    alter @vc1[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/4) - 2*floor(old/8))*vsup
    let vn = (floor(code/4) - 2*floor(code/8))*vsup
    alter @vc2[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/8) - 2*floor(old/16))*vsup
    let vn = (floor(code/8) - 2*floor(code/16))*vsup
    alter @vc3[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/16) - 2*floor(old/32))*vsup
    let vn = (floor(code/16) - 2*floor(code/32))*vsup
    alter @vc4[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/32) - 2*floor(old/64))*vsup
    let vn = (floor(code/32) - 2*floor(code/64))*vsup
    alter @vc5[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/64) - 2*floor(old/128))*vsup
    let vn = (floor(code/64) - 2*floor(code/128))*vsup
    alter @vc6[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let vo = (floor(old/128) - 2*floor(old/256))*vsup
    let vn = (floor(code/128) - 2*floor(code/256))*vsup
    alter @vc7[pwl] = [ 0 $&vo $&te $&vo $&te2 $&vn ]
    let k = k + 1
    resume
  end
  set code_w$nw = "$&code"
  meas tran vfbr find v(xdut.xpr0.vfb) at=$&trpr
  let e = (vfbr - $vfbfin)*1e3
  set vfberr_w$nw = "$&e"
  let tb1 = trro + 0.2e-3
  let tb2 = trro + 0.3e-3
  meas tran vo_post avg v(vout) from=$&tb1 to=$&tb2
  meas tran vr_post avg v(vref) from=$&tb1 to=$&tb2
  let b = (vo_post - vr_post)*1e3
  set base_w$nw = "$&b"
  meas tran da avg v(xdut.vavg) from=$&tb1 to=$&tb2
  let delta_w$nw = vector(8)
  let k = 0
  repeat 8
    meas tran dr avg v(xdut.vrcp$&k) from=$&tb1 to=$&tb2
    let delta_w$nw[$&k] = (dr - da)*1e3
    let k = k + 1
  end
  set plot_w$nw = $curplot
end

let code_diff_lsb = abs($code_w32 - $code_w16)
let base_diff_mv = $base_w32 - $base_w16
let delta_diff_mv = vecmax(abs(delta_w32 - {$plot_w16}.delta_w16))
echo "vfb_err_w16_mv = $vfberr_w16"
echo "vfb_err_w32_mv = $vfberr_w32"
echo "code_w16 = $code_w16"
echo "code_w32 = $code_w32"
echo "code_diff_lsb = $&code_diff_lsb"
echo "base_w16_mv = $base_w16"
echo "base_w32_mv = $base_w32"
echo "base_diff_mv = $&base_diff_mv"
echo "delta_diff_mv = $&delta_diff_mv"
.endc
.end
