specring mc bench: the analog core on the FSM's timing, one mismatch sample a run
* The channel without cal_fsm (specring_core): en at 0.1 ms, rst_pr released
* after SYNC+WAKE (18 cycles), rst_ro after SETTLE+SAR+HOLD (39 cycles), as the
* wake-up sequence of the architecture sets them. DAC at 8'h80 (before trim):
*   +10 % on each sector in turn, -10 % on each in turn, then all eight +10 %
*   and all eight -10 %; pulses of tw = 0.4 ms (the readout's step response is
*   within 1 % of its peak 0.3 ms after the step at typ), one every tw2 = 0.75 ms.
* Then a second run from the operating point, active and in reset at 8'h80: the
* SAR as cal_fsm runs it, and the readout's release at the trimmed code.
* Figures: global_ratio (all-eight +10 % peak over the smallest single-sector
* +10 % peak), global_ratio_neg (the same for -10 %), pm_ratio (worst sector's
* smaller over larger of its +10 % and -10 % peaks), delta_rst0..7 and
* delta0..7 (vrcp_k - vavg in reset and at rest, mV), baseline_pre_mv (vout -
* vref in reset at 8'h80), code_trim, baseline_post_mv (vout - vref after the
* release at the trimmed code).
.param ibg=1n
.param stim=1
.param tcyc=30.518u
.param ten=0.1m
.param trpr={ten+18*tcyc}
.param trro={ten+39*tcyc}
.param trro_on=1
.param tp0=2.0m tw=0.4m tw2=0.75m
.param tn0={tp0+8*tw2}
.param tg0={tn0+8*tw2}
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=1
.param tck=0.8m nck=1

* supplies ramp up from 0 over 20 us and the stimulus run starts from zero
* (uic), the core in power-down until en: its powered-down operating point
* failed at slow_cold; the SAR run starts active from an operating point at
* full supply (ramp0 = 1). The host's 20 nA source drops out within about 0.1 V
* of its rail, as a transistor source does; an ideal one, which forces 20 nA at
* any voltage, stopped samples in the ramp at 7 us ("timestep too small" on ibias)
.param ramp0=0
vdda vdda 0 pwl(0 {ramp0*vdd} 20u {vdd})
vhost vhost 0 pwl(0 {ramp0*vdd} 20u {vdd})
.include benches/startup.sp
bibias vhost ibias i = 20n*(1 - exp(-max(v(vhost) - v(ibias), 0)/0.05))
* en0 = 1 starts the run active, in reset, from its operating point (the SAR run)
.param en0=0
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {vddd})
vrp rst_pr 0 pwl(0 {vddd} {trpr} {vddd} {trpr+10n} 0)
* trro_on = 1: the readout is released at trro (0 would keep it in reset).
vrr rst_ro 0 pwl(0 {vddd} {trro} {vddd} {trro+10n} {vddd*(1-trro_on)})
* nck comparator evaluations (clk_cmp high a cycle, low a cycle) from tck, through
* 2 kOhm as a flop's output drives it; the first run's one falls in WAKE and is
* not read. Bench-only time points from 0.3 us before to 1.2 us after each rising
* edge, every 0.5 us: with longer steps up to the edge Newton stalls on ibias there
* in some samples ("timestep too small"; design failures, Clock input and photoreceptor)
vck clk_s 0 pulse(0 {vddd} {tck} 5n 5n {tcyc-5n} {2*tcyc} {nck})
rck clk_s clk_cmp 2k
vpts npts 0 pulse(0 1 {tck-0.3u} 0.5u 0.5u 0.5u {2*tcyc} {nck})
rpts npts 0 1meg
vc0 code0 0 pwl(0 {c0*vddd} 1 {c0*vddd})
vc1 code1 0 pwl(0 {c1*vddd} 1 {c1*vddd})
vc2 code2 0 pwl(0 {c2*vddd} 1 {c2*vddd})
vc3 code3 0 pwl(0 {c3*vddd} 1 {c3*vddd})
vc4 code4 0 pwl(0 {c4*vddd} 1 {c4*vddd})
vc5 code5 0 pwl(0 {c5*vddd} 1 {c5*vddd})
vc6 code6 0 pwl(0 {c6*vddd} 1 {c6*vddd})
vc7 code7 0 pwl(0 {c7*vddd} 1 {c7*vddd})

* Photodiode k: +10 % pulse at tp0+k*tw2, -10 % at tn0+k*tw2, all-eight +10 % at
* tg0 and -10 % at tg0+tw2; stim = 0 removes every pulse. Edges of 1 us; the
* all-eight pulses rise and fall in tr8 (R3: 20, 50 and 100 us as well).
.param a={0.1*stim}
.param tr8=1u
ipd0 pd0 0 pwl(0 {ibg} {tp0+0*tw2} {ibg} {tp0+0*tw2+1u} {ibg*(1+a)} {tp0+0*tw2+tw} {ibg*(1+a)} {tp0+0*tw2+tw+1u} {ibg}
+ {tn0+0*tw2} {ibg} {tn0+0*tw2+1u} {ibg*(1-a)} {tn0+0*tw2+tw} {ibg*(1-a)} {tn0+0*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd1 pd1 0 pwl(0 {ibg} {tp0+1*tw2} {ibg} {tp0+1*tw2+1u} {ibg*(1+a)} {tp0+1*tw2+tw} {ibg*(1+a)} {tp0+1*tw2+tw+1u} {ibg}
+ {tn0+1*tw2} {ibg} {tn0+1*tw2+1u} {ibg*(1-a)} {tn0+1*tw2+tw} {ibg*(1-a)} {tn0+1*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd2 pd2 0 pwl(0 {ibg} {tp0+2*tw2} {ibg} {tp0+2*tw2+1u} {ibg*(1+a)} {tp0+2*tw2+tw} {ibg*(1+a)} {tp0+2*tw2+tw+1u} {ibg}
+ {tn0+2*tw2} {ibg} {tn0+2*tw2+1u} {ibg*(1-a)} {tn0+2*tw2+tw} {ibg*(1-a)} {tn0+2*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd3 pd3 0 pwl(0 {ibg} {tp0+3*tw2} {ibg} {tp0+3*tw2+1u} {ibg*(1+a)} {tp0+3*tw2+tw} {ibg*(1+a)} {tp0+3*tw2+tw+1u} {ibg}
+ {tn0+3*tw2} {ibg} {tn0+3*tw2+1u} {ibg*(1-a)} {tn0+3*tw2+tw} {ibg*(1-a)} {tn0+3*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd4 pd4 0 pwl(0 {ibg} {tp0+4*tw2} {ibg} {tp0+4*tw2+1u} {ibg*(1+a)} {tp0+4*tw2+tw} {ibg*(1+a)} {tp0+4*tw2+tw+1u} {ibg}
+ {tn0+4*tw2} {ibg} {tn0+4*tw2+1u} {ibg*(1-a)} {tn0+4*tw2+tw} {ibg*(1-a)} {tn0+4*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd5 pd5 0 pwl(0 {ibg} {tp0+5*tw2} {ibg} {tp0+5*tw2+1u} {ibg*(1+a)} {tp0+5*tw2+tw} {ibg*(1+a)} {tp0+5*tw2+tw+1u} {ibg}
+ {tn0+5*tw2} {ibg} {tn0+5*tw2+1u} {ibg*(1-a)} {tn0+5*tw2+tw} {ibg*(1-a)} {tn0+5*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd6 pd6 0 pwl(0 {ibg} {tp0+6*tw2} {ibg} {tp0+6*tw2+1u} {ibg*(1+a)} {tp0+6*tw2+tw} {ibg*(1+a)} {tp0+6*tw2+tw+1u} {ibg}
+ {tn0+6*tw2} {ibg} {tn0+6*tw2+1u} {ibg*(1-a)} {tn0+6*tw2+tw} {ibg*(1-a)} {tn0+6*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
ipd7 pd7 0 pwl(0 {ibg} {tp0+7*tw2} {ibg} {tp0+7*tw2+1u} {ibg*(1+a)} {tp0+7*tw2+tw} {ibg*(1+a)} {tp0+7*tw2+tw+1u} {ibg}
+ {tn0+7*tw2} {ibg} {tn0+7*tw2+1u} {ibg*(1-a)} {tn0+7*tw2+tw} {ibg*(1-a)} {tn0+7*tw2+tw+1u} {ibg}
+ {tg0} {ibg} {tg0+tr8} {ibg*(1+a)} {tg0+tw} {ibg*(1+a)} {tg0+tw+tr8} {ibg}
+ {tg0+tw2} {ibg} {tg0+tw2+tr8} {ibg*(1-a)} {tg0+tw2+tw} {ibg*(1-a)} {tg0+tw2+tw+tr8} {ibg})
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
* 1 fF from every node (far below any node's own) and abstol 1e-14: without them
* Newton stalls in the bias block's start-up after en ("timestep too small" on ibias).
* The default sparse solver, not KLU: with KLU some samples stop ("timestep too small"
* on ibias) that run with the default solver (design failures, photoreceptor).
.option cshunt=1e-15 abstol=1e-14 itl1=1000 itl6=1000

.control
* the same times as the .param lines above
let tcyc = 30.518e-6
let ten = 0.1e-3
let trro = ten + 39*tcyc
let tp0 = 2.0e-3
let tw = 0.4e-3
let tw2 = 0.75e-3
let tn0 = tp0 + 8*tw2
let tg0 = tn0 + 8*tw2
let tend = tg0 + 2*tw2
let tck = 0.8e-3

* ---- 1. before trim, DAC at 8'h80: the stimulus run
* (20 us at most a step: the figures moved by under 3 % of their margins
* against 5 us on the nominal sample at typ, in 70 % of the time)
save v(vout) v(vref) v(xdut.vavg) v(xdut.vrcp0) v(xdut.vrcp1) v(xdut.vrcp2)
+ v(xdut.vrcp3) v(xdut.vrcp4) v(xdut.vrcp5) v(xdut.vrcp6) v(xdut.vrcp7)
tran 1u $&tend 0 20u uic

let tq1 = tp0 - 0.1e-3
let tq2 = tp0
meas tran bpre avg v(vout) from=$&tq1 to=$&tq2
let tb1 = trro - 60e-6
let tb2 = trro - 10e-6
meas tran vo_rst avg v(vout) from=$&tb1 to=$&tb2
meas tran vr_rst avg v(vref) from=$&tb1 to=$&tb2
let baseline_pre_mv = (vo_rst - vr_rst)*1e3

* sector offsets against the mean
* in reset (just before the rst_pr fall) and at rest before the stimulus
let trpr = ten + 18*tcyc
let tr1 = trpr - 60e-6
let tr2 = trpr - 10e-6
let k = 0
dowhile k < 8
  meas tran dr avg v(xdut.vrcp$&k) from=$&tr1 to=$&tr2
  meas tran da avg v(xdut.vavg) from=$&tr1 to=$&tr2
  let dmv = (dr - da)*1e3
  echo "delta_rst$&k = $&dmv"
  meas tran dr avg v(xdut.vrcp$&k) from=$&tq1 to=$&tq2
  meas tran da avg v(xdut.vavg) from=$&tq1 to=$&tq2
  let dmv = (dr - da)*1e3
  echo "delta$&k = $&dmv"
  let k = k + 1
end

* single-sector peaks, both signs, and the rise for either sign
let pmin_pos = 1e9
let pmin_neg = 1e9
let pm_ratio = 1e9
let k = 0
dowhile k < 8
  let t1 = tp0 + k*tw2
  let t2 = t1 + tw
  meas tran b find v(vout) at=$&t1
  meas tran m max v(vout) from=$&t1 to=$&t2
  let pp = m - b
  let t1 = tn0 + k*tw2
  let t2 = t1 + tw
  meas tran b find v(vout) at=$&t1
  meas tran m max v(vout) from=$&t1 to=$&t2
  let pn = m - b
  let ppmv = pp*1e3
  let pnmv = pn*1e3
  echo "peak_pos$&k = $&ppmv"
  echo "peak_neg$&k = $&pnmv"
  if pp < pmin_pos
    let pmin_pos = pp
  end
  if pn < pmin_neg
    let pmin_neg = pn
  end
  let r = pp/pn
  if pn < pp
    let r = pn/pp
  end
  if r < pm_ratio
    let pm_ratio = r
  end
  let k = k + 1
end

* all-eight steps: the largest excursion of either sign
let t1 = tg0
let t2 = t1 + tw
meas tran b find v(vout) at=$&t1
meas tran m max v(vout) from=$&t1 to=$&t2
meas tran n min v(vout) from=$&t1 to=$&t2
let gp = m - b
if (b - n) > gp
  let gp = b - n
end
let t1 = tg0 + tw2
let t2 = t1 + tw
meas tran b find v(vout) at=$&t1
meas tran m max v(vout) from=$&t1 to=$&t2
meas tran n min v(vout) from=$&t1 to=$&t2
let gn = m - b
if (b - n) > gn
  let gn = b - n
end
let global_ratio = gp/pmin_pos
let global_ratio_neg = gn/pmin_neg
let peak_min_mv = pmin_pos*1e3
print global_ratio
print global_ratio_neg
print pm_ratio
print peak_min_mv
print baseline_pre_mv

* ---- 2. the SAR and the release, in one run as cal_fsm times them
* From the operating point, active and in reset at 8'h80: rst_pr falls at 10 us;
* after SETTLE (4 cycles) each bit takes a cycle with its trial code and a cycle
* with clk_cmp high; rst_ro falls after SAR and HOLD (17 cycles). The run stops
* 1 us before each evaluation cycle ends, reads cmp, and gives each code line a
* 5 ns edge to its next value at that cycle's end, as cal_fsm does.
destroy all
alterparam stim = 0
alterparam en0 = 1
alterparam ramp0 = 1
alterparam tsu = 1
alterparam tsr = 1
alterparam trpr = 10e-6
let ts = 10e-6 + 4*tcyc
let tck = ts + tcyc
alterparam tck = $&tck
alterparam nck = 8
let trro = ts + 17*tcyc
alterparam trro = $&trro
alterparam trro_on = 1
let j = 0
repeat 7
  alterparam c$&j = 0
  let j = j + 1
end
alterparam c7 = 1
reset
save v(cmp) v(vout) v(vref) v(vdda)
let k = 0
repeat 8
  let tq = tck + (2*k + 1)*tcyc - 1e-6
  stop when time = $&tq
  let k = k + 1
end
let trun = trro + 0.3e-3
* steps of at most 20 us, with the bench-only time points before each clk_cmp
* rise (vpts); without those points Newton stalled at a clk_cmp edge in sample 2
tran 1u $&trun 0 20u
let code = 128
let bit = 128
* the logic levels: vddd = vdd in every corner's header, and vdda is at vdd here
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
  let te2 = te + 5e-9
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
let code_trim = code
print code_trim
let tb1 = trro + 0.2e-3
let tb2 = trro + 0.3e-3
meas tran vo_post avg v(vout) from=$&tb1 to=$&tb2
meas tran vr_post avg v(vref) from=$&tb1 to=$&tb2
let baseline_post_mv = (vo_post - vr_post)*1e3
print baseline_post_mv
.endc
.end
