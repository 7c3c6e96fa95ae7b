# Crossings

Each block's shortest bench, run once at the crossing corners of signoff/crossings.toml
(outside CI), with its figures and whether its rows pass there.

## fa_ab_array

Bench benches/array.sp on the extracted array (build/layout/fa_ab_array.gds from
`make layout` at commit c31be94), run once at the six crossing corners through a
configuration that includes signoff/fa_ab_array.toml and adds the six [[corner]] tables of
signoff/crossings.toml unchanged (kept outside the repository):
`signoff sim CONFIG array --corner ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow --samples 0 -j 2`.
Row: array_cm_share, I_sum change for a 100 mV common-mode step, within +-0.3 %. Printed
beside it: tau_vavg_us (the plan's budget of 1.5 us, row fa_tau_vavg of the channel's
configuration), vos_mean_mv (vavg - vin at 0.75 V) and isum_na.

| corner | dcm_pct | tau_vavg_us | vos_mean_mv | isum_na | array_cm_share |
|---|---|---|---|---|---|
| ss_cold_hiv | -0.037 | 1.034 | 0.141 | 17.21 | pass |
| ff_hot_lov | 0.288 | 1.004 | 0.114 | 18.38 | pass |
| ss_hot | 0.037 | 1.200 | -0.067 | 17.68 | pass |
| ff_cold | 0.083 | 0.949 | 0.115 | 14.93 | pass |
| ss_capfast | -0.206 | 1.039 | -0.094 | 17.18 | pass |
| ff_capslow | 0.233 | 0.999 | 0.371 | 18.23 | pass |

ss_capfast and ff_capslow give the slow_cold and fast_hot figures exactly: the array has no
cap_cmim or resistor, and the extraction's wiring capacitance does not follow the cap corner.
tau_vavg stays under 1.5 us at every crossing (largest 1.20 us at ss_hot; 0.96 us there on
the schematic). ff_hot_lov comes closest to the common-mode limit (0.288 %). The centroid row
reads drawn positions and has no corner.

## strongarm and fa_ota loop (lead)

Run: `signoff sim signoff/crossings.toml strongarm fa_ota_loop --corner
ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow --samples 0` on commit
79c18c3 (the drawn array extracted), nominal devices. Every case passes.

| corner | sa t_decide (ns, <= 1000) | sa precharged current (nA) | fa loop PM mid/low/high (deg, >= 45) | fa loop GM mid/low/high (dB, >= 10) |
|---|---|---|---|---|
| ss_cold_hiv | 104.2 | 0.06 | 60.8 / 62.6 / 60.3 | 22.6 / 24.5 / 22.0 |
| ff_hot_lov | 49.6 | 4.22 | 61.4 / 62.1 / 60.9 | 21.7 / 22.0 / 21.3 |
| ss_hot | 73.6 | 0.20 | 62.4 / 63.1 / 62.1 | 23.6 / 24.2 / 22.7 |
| ff_cold | 54.5 | 0.57 | 60.1 / 61.7 / 59.6 | 21.7 / 23.1 / 21.3 |
| ss_capfast | 91.6 | 0.04 | 62.0 / 62.6 / 61.4 | 23.7 / 24.5 / 22.9 |
| ff_capslow | 53.4 | 4.59 | 60.2 / 62.1 / 59.8 | 21.1 / 22.0 / 20.7 |

The comparator's offset on nominal devices stays within 0.03 mV everywhere; its spread is a
typ-only row (20 samples).

## photoreceptor

Benches benches/photoreceptor.sp and benches/pr_leak.sp (schematic), run once at the six
crossing corners and the three sign-off corners on the receptor of issue 14: `signoff sim
CONFIG photoreceptor pr_leak --corner ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow,typ,slow_cold,fast_hot
--at ibg=1e-9 --samples 0 -j 8` on 2026-12-23, where CONFIG includes signoff/crossings.toml
(kept outside the repository). Rows of signoff/photoreceptor.toml at 1 nA; X = vdda - vout in
reset; top and bottom: the window left at 1 nA in the array's input range (0.5 V to
vdda - 0.25 V).

| corner | X mV | top / bottom mV | A1_eff | overshoot % | rise us | vfb error mV | V_off mV | tau_adapt s | power-down share nA | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hiv | 388 | 138 / 432 | 35.4 | 1.0 | 80 | -0.000 | 4.90 | 1.01 | 0.019 | pass |
| ff_hot_lov | 414 | 164 / 166 | 34.2 | 2.9 | 83 | -0.000 | -3.19 | 0.027 | 0.52 | pass |
| ss_hot | 511 | 261 / 69 | 25.4 | 0.6 | 104 | 0.000 | -1.22 | 0.58 | 0.052 | A1_eff missed |
| ff_cold | 299 | 49 / 521 | 34.4 | 2.0 | 71 | -0.004 | 2.87 | 0.051 | 0.11 | pass |
| ss_capfast | 446 | 196 / 134 | 35.1 | 1.4 | 70 | -0.000 | 0.06 | 0.79 | 0.014 | pass |
| ff_capslow | 355 | 105 / 465 | 34.7 | 2.0 | 97 | 0.000 | 0.91 | 0.032 | 0.58 | pass |
| typ | 404 | 154 / 296 | 35.4 | 1.3 | 83 | 0.000 | 1.43 | 0.17 | 0.078 | pass |
| slow_cold | 446 | 196 / 134 | 35.4 | 0.9 | 82 | -0.000 | -0.77 | 0.98 | 0.014 | pass |
| fast_hot | 355 | 105 / 465 | 34.3 | 2.9 | 83 | -0.000 | 0.98 | 0.027 | 0.58 | pass |

ss_hot misses pr_a1_eff (25.4 against 34): X rises with temperature (about 0.9 mV/K, from the
level chain's densities), so vout sits at 0.57 V at 1.08 V and 70 C, Man's drain vll would have
to sit at 13 mV, and the sink under it, at 51 mV, is out of saturation and loads vout (the
amplifier's gain falls). The binding single-sector row holds there for +10 % and not for -10 %:
the calibrating channel at ss, 1.08 V, 70 C peaks at 74.8 mV for +10 % (row
single_sector_peak_slow_hot, at least 60; bench run of 2026-12-23) and 49.6 mV for -10 % (row
single_sector_peak_neg_slow_hot, pending; design failures, -10 % single-sector step at ss,
1.08 V, 70 C), and its settle error of 7.7 mV, from the readout's V_off at that crossing, keeps
calibration_time from holding (pending). Attempts and their figures: design failures,
photoreceptor, single-sector peak at ss, 1.08 V, 70 C. ss_cold_hiv's V_off of 4.90 mV is 0.1 mV
inside its limit. ff_cold leaves 49 mV above vout at 1 nA and none at 10 nA, for the same slope.
ss_capfast and ff_capslow give the slow_cold and fast_hot levels: the cap corner moves C_fb and
C_in together. pr_loop at typ, slow_cold, fast_hot and ss_hot: phase margin at least 72.3 deg,
gain margin at least 51.7 dB (same day).
## readout, mirror, trim DAC and bias

Run: `signoff sim signoff/crossings.toml readout_loop ro_vfb2 ro_isum ro_loop mirror trim_dac
bias --corner ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow --samples 0 -j 1`
on the readout of commit "Readout: I_T = 15 nA ..." (branch ro), schematic blocks, the array
extracted from `make layout`, nominal devices (out folder build/cx4, not kept). Every bench of
these blocks was run (each takes under 30 s a corner). Rows as in signoff/readout.toml.

| corner | settle_rst us (<= 25) | V_off mV (+-2) | tau ms (>= 20) | A2_eff | I_sum/I_T | loop PM reset/normal deg | mirror gain % | DNL max/min LSB | DAC range | pd share ro/mir/dac/bias nA |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hiv | **95.7** | -1.31 | 1027 | 17.7 | **1.207** | 71.8 / 107 | -0.9..-0.3 | 0.55 / -0.03 | -0.90 / 0.89 | 0.05 / 0.00 / 0.00 / 0.10 |
| ff_hot_lov | 20.2 | 0.90 | **11.7** | 16.2 | 0.974 | 98.1 / 110 | -1.4..0.5 | 0.25 / -0.22 | -0.86 / 0.80 | 0.73 / 0.64 / 0.91 / 3.11 |
| ss_hot | 23.4 | **8.43** | 586 | 16.8 | 1.086 | 99.0 / 112 | -2.0..-0.3 | 0.47 / -0.03 | -0.90 / 0.89 | 0.04 / 0.39 / 0.03 / 0.14 |
| ff_cold | 4.3 | -1.12 | 50.1 | 16.7 | 1.005 | 93.0 / 108 | -1.2..-0.4 | 0.23 / -0.20 | -0.85 / 0.86 | 0.07 / 0.01 / 0.05 / 1.31 |
| ss_capfast | 20.2 | -1.02 | 836 | 17.4 | 1.116 | 89.8 / 109 | -1.6..-0.6 | 0.48 / -0.02 | -0.89 / 0.88 | 0.04 / 0.06 / 0.00 / 0.03 |
| ff_capslow | 23.1 | 1.86 | 27.9 | 16.6 | 0.972 | 98.5 / 109 | -0.7..1.5 | 0.26 / -0.15 | -0.87 / 0.81 | 0.78 / 0.74 / 0.95 / 4.45 |

Loop gain margins are 34-53 dB everywhere; overshoot <= 3 %, release step 0.18-0.28 mV, bias
tail current 9.76-10.01 nA. Misses (bold), not mended in this cut:
- ss_cold_hiv, reset-mode settling 95.7 us and I_sum/I_T 1.21. vout tracks vdda (vdda - 0.53 V,
  0.79 V here), and the nFET reset switch, gate at vdda, then has 0.53 V of V_GS at 0.79 V of
  source-bulk voltage at slow, cold: tens of Mohm, so C_in2 charges through it and the step
  rings (the small-signal loop is fine: PM 72 deg). The ratio: I_T (the input at which vout =
  vref in reset) falls there while I_sum rises (slow antibump devices). Mend to try: a reset
  level that tracks vss rather than vdda, or a stronger switch drive.
- ss_hot, V_off 8.4 mV: the reset switch's junction (-3.7 fA at 70 C, nearly process-free)
  against the pFET oxide element of the slow process (0.64 pS).
- ff_hot_lov, tau 11.7 ms: at 1.08 V vfb2 sits at 0.53 V, the switch's body effect is smaller and
  its off conductance (gate at soff) doubles g to 24 pS.
The pd shares are within their budgets (4, 1, 2, 5 nA) at every crossing.

### mirror after its start-up change (lead, 2026-12-22)

Run: `signoff sim signoff/crossings.toml mirror --corner ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow --samples 0 -j 2`
on the mirror with its start-up device (notes/failures.md, mirror start-up), nominal devices.
Every mirror row passes at every crossing.

| corner | gain % (min..max) | start-up gain 50 / 150 us after en_b, % | pd share nA |
|---|---|---|---|
| ss_cold_hiv | -0.72..-0.19 | -8.9 / -0.37 | 0.001 |
| ff_hot_lov | -1.14..0.67 | -0.26 / -0.25 | 0.65 |
| ss_hot | -1.78..-0.19 | 0.30 / -0.50 | 0.40 |
| ff_cold | -0.96..-0.24 | -0.50 / -0.54 | 0.009 |
| ss_capfast | -1.33..-0.47 | -53.1 / -0.70 | 0.0005 |
| ff_capslow | -0.44..1.70 | 0.46 / 0.54 | 0.75 |
