specring gate-current density bench: thin-oxide gate current per um2
* The power-down table (R24) counts each gate with over 0.5 V across it at the
* kit's gate-current density at fast_hot. One 10 x 10 um nFET with its gate at
* vdda and source, drain and bulk at vss, one pFET with its gate at vss and the
* rest at vdda (the parked states); each gate's current over its area.
.param ibg=0
vgn gn 0 {vdd}
xn 0 gn 0 0 sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
vsp sp 0 {vdd}
vgp gp 0 0
xp sp gp sp sp sg13_lv_pmos w=10u l=10u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.control
op
let jg_n_na_um2 = -1e9*i(vgn)/100
let jg_p_na_um2 = 1e9*i(vgp)/100
print jg_n_na_um2 jg_p_na_um2
.endc
.end
