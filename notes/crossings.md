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
