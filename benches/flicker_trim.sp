specring flicker trim bench: the wake-up's end and the SAR under 100 Hz flicker, released at several phases
* The analog core from its operating point, active with both resets closed and
* the DAC at 8'h80 (where WAKE leaves it, the receptors settled as DC log
* receptors), 10 % flicker at 100 Hz on every sector from t = 0; rst_pr falls
* after tlead, then SETTLE (4 cycles) and the SAR as cal_fsm runs it (eight bits
* of two cycles, the comparator deciding), as the mc deck's second run does it.
* The run ends at the last decision: the trim code is final there. One transient
* a release phase, the flicker's phase at the rst_pr fall (degrees of its sine:
* 90 the crest, 270 the trough). Design review R7: the trim code's spread over
* release phases at most 2 LSB (architecture, Budgets, Flicker).
* Figures: code_ph<N> (the trim code released at phase N) and flicker_sin_ph<N>
* (the flicker's sine at that release, from the source: sin(N) if the phase
* took); the spread code_spread_lsb is printed by benches/code_spread.py from
* this run's log.
.param ibg=1n
.param fd=0.1 ff=100
.param tcyc=30.518u
* the receptors' reset before the release: four cycles, over the settling of
* their reset loop, so that vfb follows the flicker as it does at WAKE's end
.param tlead={4*tcyc}
.param trpr={tlead}
* the first bit's evaluation cycle: after SETTLE (4 cycles) and the trial cycle
.param tck={trpr+5*tcyc}
* the release phase: sin(2 pi ff trpr + fph) = sin(ph) at the rst_pr fall
.param ph=90
.param fph={ph - 360*ff*trpr}

* supplies at full level and en high: the run starts from the operating point.
* The host's 20 nA source drops out near its rail (as in the mc deck)
vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
.include benches/startup.sp
* the bias start-up's time points (startup.sp) past the run's end: the run
* starts active
.param tsu=1
bibias vhost ibias i = 20n*(1 - exp(-max(v(vhost) - v(ibias), 0)/0.05))
ven en 0 {vddd}
vrp rst_pr 0 pwl(0 {vddd} {trpr} {vddd} {trpr+10n} 0)
* the readout stays in reset: the run ends with the SAR, before HOLD
vrr rst_ro 0 {vddd}
* eight comparator evaluations (clk_cmp high a cycle, low a cycle) through 2 kOhm
* as a flop's output drives it; time points 2 us to 0.5 us before each rising
* edge, as in the mc deck's SAR run (Newton stalled on ibias there without them)
vck clk_s 0 pulse(0 {vddd} {tck} 5n 5n {tcyc-5n} {2*tcyc} 8)
rck clk_s clk_cmp 2k
vpts npts 0 pulse(0 1 {tck-2u} 0.5u 0.5u 0.5u {2*tcyc} 8)
rpts npts 0 1meg
* code lines at 8'h80; the control block gives each its SAR values
vc0 code0 0 pwl(0 0 1 0)
vc1 code1 0 pwl(0 0 1 0)
vc2 code2 0 pwl(0 0 1 0)
vc3 code3 0 pwl(0 0 1 0)
vc4 code4 0 pwl(0 0 1 0)
vc5 code5 0 pwl(0 0 1 0)
vc6 code6 0 pwl(0 0 1 0)
vc7 code7 0 pwl(0 {vddd} 1 {vddd})

* photodiode k: 10 % flicker at 100 Hz on every sector, the same phase
ipd0 pd0 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd1 pd1 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd2 pd2 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd3 pd3 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd4 pd4 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd5 pd5 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd6 pd6 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
ipd7 pd7 0 sin({ibg} {fd*ibg} {ff} 0 0 {fph})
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
* the mc deck's options, whose SAR run this follows: 1 fF from every node (far
* below any node's own) and abstol 1e-14 for the nA-level branches; itl1 and itl6
* at 1000 for the operating point (the whole core's failed at slow_cold with the
* defaults)
.option cshunt=1e-15 abstol=1e-14 itl1=1000 itl6=1000

.control
* the same times as the .param lines above
let tcyc = 30.518e-6
let ff = 100
let trpr = 4*tcyc
let tck = trpr + 5*tcyc
* the run ends 0.5 us after the last decision is read, before the code lines'
* last edge (with that edge in the run, it stopped there on the DAC, "timestep
* too small")
let trun = tck + 15*tcyc - 0.5e-6
* release phases, degrees: four spread over the flicker's period
let phases = vector(4)*90
let np = length(phases)
let j = 0
repeat $&np
  let phj = phases[j]
  let fph = phj - 360*ff*trpr
  * reset re-loads the circuit: the code lines are back at 8'h80; the stops and
  * saves of the last phase are deleted first
  delete all
  alterparam fph = $&fph
  reset
  * the supply ramp's time points (startup.sp, every 0.25 us to 20 us) past the
  * run's end: the supplies do not ramp here, and the train took 480 of a
  * phase's 2100 time points
  alter @vramp[pulse] = [ 0 1 1 2.5e-7 2.5e-7 0 5e-7 40 ]
  save v(cmp) v(vdda) @ipd0[current]
  let k = 0
  repeat 8
    let tq = tck + (2*k + 1)*tcyc - 1e-6
    stop when time = $&tq
    let k = k + 1
  end
  * steps of at most 2 us (the mc deck's SAR run: at 20 us Newton stalled at a
  * clk_cmp edge)
  tran 1u $&trun 0 2u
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
  * the flicker's sine at the release, from sector 0's source: sin(ph) when
  * the phase took
  meas tran irel find @ipd0[current] at=$&trpr
  let isin = @ipd0[sin]
  let srel = (irel - isin[0])/isin[1]
  let phn = floor(phj + 0.5)
  echo "code_ph$&phn = $&code"
  echo "flicker_sin_ph$&phn = $&srel"
  * the loop's counter lives in the const plot, which destroy leaves
  destroy all
  setplot const
  let j = j + 1
end
.endc
.end
