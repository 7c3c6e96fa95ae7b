# Design failures

Each design attempt that failed, with its cause and its fix, newest last within
each block. Figures name the run that made them.

## Channel and benches (lead)

## photoreceptor and readout

- nFET-input amplifier (first cut): vout sat at 0.10-0.24 V at fast_hot (sg13_lv nFET V_GS at
  10 nA is 0.13 V at tt, 0.20 V at ss and 0.035 V at ff 70 C), the cascode had under 100 mV, the
  nFET reset switch sat at V_GS = -0.15 V and leaked hundreds of pS across the adaptive element:
  A1_eff -4.6 and A2_eff 1.0 at fast_hot. Fix: pFET input device on pd, so that pd and vout sit
  at vdda - V_SG and track the supply (vout about vdda - 0.41 V at 1 nA at every corner).
- Mfb drain straight at vdda: the gate-drain overlap pushed about 110 fA into vfb at fast_hot
  and vout ran off by 0.77 V. A drain shield helped at 1 nA but put Mfb in triode; the second
  cut takes the drain through an enable pFET and sizes Mfb 0.3u/4u (gate current follows the
  channel charge and overlap: 1u/1u leaked 4x more).
- A transient started from a failed operating point kept 1 pS gmin shunts on every node, which
  looked like a 345 fA leak on vfb. Fix: the block transients start with uic from power-down.
- C_in all to vss: reset-mode ringing of 300 % at 1 nA and 1200 % at 100 pA (R13). All of C_in
  to pd killed the ringing but made the wake 483 us; a split (part to pd) gives overshoot <= 8 %.
- The adaptive pFET alone as the reset switch: tens of Mohm on-resistance kicked vout 100-300 %
  above vfb in reset. Fix: a switch in parallel; lengthening it to 1 um grew the release step to
  13 mV and was reverted; a complementary pair brought the release step from 5.7 to 0.3 mV.
- A diode under the input nFET to lift the output: typ 0.90 V, slow_cold at the rail, fast_hot
  still 0.31 V (two thresholds stack their spread). Reverted in favour of the pFET input.
- pFET input at l = 40 um: vout at 10 nA was vdda - 0.24 V; l = 120 um gave wake 386-400 us and
  A1_eff 24.9 at fast_hot; l = 80 um kept.
- Antiparallel pseudo-resistors as the adaptive element: with the well on vout tau was 7 ms at
  typ (A1_eff 17.7); with the well at vdda A1_eff fell to 1.7 at fast_hot (subthreshold current
  spreads about 100x over corners). The second cut uses a small pFET's gate-oxide current as the
  conductance (spread about 6x).
- R11 still unmet after these attempts: Mfb's gate current (about 7 fA at typ, 90 fA at
  fast_hot) flows on vfb, and any element gives |vout - vfb| / tau = I_leak / C_fb, so 10 mV with
  tau >= 0.2 s needs I_leak <= 3 fA at fast_hot with C_fb = 61 fF. Open, with its best figures
  in signoff/pending.
- Readout replica sink as a bare NU at V_DS 0.6-0.9 V sank about 20 % too much (vref 7-17 mV
  above vout). Fix: an NU cascode on vcas over the sink.

## fa_ota, antibump, mirror

- Antibump outer devices 1u x 10u against middle 3.2u x 2u: alpha 1.7-2.2 (the lv nFET's current
  per square depends strongly on W and L); 0.3u x 30u against 1.6u x 4u drifted 2.6-3.3 over
  corners. Fix: outer devices from one 0.5u/5u unit and the middle from 5 um-long fingers; middle
  fingers of 0.30-0.35 um gave alpha 3.8-6.0 (narrow width), 0.4 um kept.
- A single middle stack (v1 below, v2 on top) put the bump centre 5 mV off: only the top device
  gains current by DIBL. Fix: two crossed stacks in parallel.
- Outer devices as 4 units in series: a 100 mV common-mode step moved I_sum +0.40 % (typ) and
  +0.50 % (fast_hot); 2 units gave -0.44 to -0.90 %. Fix: 3 units, -0.19 to +0.24 %.
- A single-finger pFET over 20 um wide needed more V_SG than a 20 um one (0.303 against 0.222 V
  at typ). Fix: 20 um fingers.
- Plain 5-transistor fa_ota: systematic offset 1.85 mV (typ), 5.0 mV (fast_hot), 7.4 mV at vin
  0.55 V (fast_hot), from the lv devices' output conductance. Fix: self-cascoded devices,
  <= 0.72 mV over the input window.
- fa_ota at 0.5u/24u nFET and 1u/12u pFET: per-follower sigma about 1.5 mV; nFET to 0.75u/36u;
  a 1.5u/18u pFET then slowed the mirror pole (tau_vavg 1.1 us); 1.25u/15u kept.
