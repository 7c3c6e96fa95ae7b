* photoreceptor loop fixture (benches/pr_loop.toml): one receptor at {ibg},
* active, reset closed ({rstv} = 1) or open (0); bias lines emulated as in the
* photoreceptor bench. In normal mode an ideal 1e15 H inductor from vout to vfb
* (bench-only) gives the operating point the DC of the settled receptor (vout =
* vfb within millivolts) and is open above 1 mHz, where the adaptive element's
* 0.2-7 pS lie far below every other conductance on vfb.
.param ibg=1n rstv=1
vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vddd}
venb en_b 0 0
vrst rst 0 {rstv*vddd}
vrstb rst_b 0 {(1-rstv)*vdd}
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u mm_ok=0
ibp vbp 0 10n
xct vcas vcas cx 0 sg13_lv_nmos w=1u l=2u mm_ok=0
xck1 cx vcas ck1 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck2 ck1 vcas ck2 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck3 ck2 vcas ck3 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck4 ck3 vcas ck4 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck5 ck4 vcas ck5 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck6 ck5 vcas ck6 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck7 ck6 vcas 0 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
icb vbias vcas 10n
ipd pd 0 {ibg}
cpd pd 0 0.5p
cload vout 0 40f
lfix vout xdut.vfb 1e15
xdut pd vout rst rst_b en en_b vbp vcas vdda 0 photoreceptor
