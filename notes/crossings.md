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
crossing corners: `signoff sim signoff/crossings.toml photoreceptor pr_leak --corner
ss_cold_hiv,ff_hot_lov,ss_hot,ff_cold,ss_capfast,ff_capslow --samples 0 -j 2` (out folder
build/xc of the pr worktree, at the commit that adds this section). Rows of signoff/photoreceptor.toml at
1 nA; X = vdda - vout in reset; top and bottom: the window left at 1 nA in the array's input range
(0.5 V to vdda - 0.25 V).

| corner | X mV | top / bottom mV | A1_eff | overshoot % | rise us | vfb error mV | V_off mV | tau_adapt s | power-down share nA | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hiv | 408 | 158 / 412 | 35.7 | 0.9 | 82 | 0.000 | 4.47 | 0.88 | 0.019 | pass |
| ff_hot_lov | 434 | 184 / 146 | 34.2 | 2.8 | 84 | -0.001 | -3.28 | 0.027 | 0.47 | pass |
| ss_hot | 533 | 283 / 47 | 20.6 | 0.3 | 96 | 0.000 | -2.60 | 0.69 | 0.049 | A1_eff missed |
| ff_cold | 316 | 66 / 504 | 34.8 | 1.9 | 73 | -0.003 | 2.90 | 0.050 | 0.11 | pass |
| ss_capfast | 466 | 216 / 114 | 35.1 | 1.3 | 72 | 0.000 | 1.17 | 0.75 | 0.014 | pass |
| ff_capslow | 376 | 126 / 444 | 34.9 | 1.9 | 98 | -0.002 | 1.04 | 0.032 | 0.54 | pass |

ss_hot misses pr_a1_eff (20.6 against 34): X rises with temperature (about 0.9 mV/K, from the
current densities of the level chain), so vout sits at 0.55 V at 1.08 V and 70 C, Man's drain
node must be 14 mV above vss, the sink under it enters triode and loads vout (the amplifier's gain
falls). Not mended in this cut; the levers are in the design failures note (photoreceptor, second
round). ff_cold leaves 66 mV above vout at 1 nA and none at 10 nA (vout 1.069 V against 1.07 V),
for the same slope. At 100 pA (printed) vfb is -20 mV (ff_hot_lov), -54 mV (ff_cold) and -28 mV
(ff_capslow) from its final value at the rst_pr fall: the 100 pA wake at fast MOS (1.5-1.7 ms).
ss_capfast and ff_capslow give the slow_cold and fast_hot levels: the cap corner moves C_fb and
C_in together.
