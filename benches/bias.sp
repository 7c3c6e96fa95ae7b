* bias bench: each line loaded by one unit device at V_DS 0.3 V, the vcasn margin,
* the block's own supply current, start-up, and power-down leakage

.param ibg=1n
vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
* vddl: supply of the pFET unit loads, so that the vdda figure is the block's own
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
* host's 20 nA, from its own supply node
ven en 0 pwl(0 0 20u 0 20.1u {vddd} 300u {vddd} 300.1u 0)
* en: off, on at 20 us, power-down at 300 us

xb ibias en en_b vbn_fa vbn_ab vbn_ro vcasn vbp_pr vbp_ro vbn_dac vbp_dac vdda 0 bias

* unit loads, V_DS 0.3 V, each from its own ideal source (current read there)
vnfa dfa 0 0.3
xlfa dfa vbn_fa 0 0 sg13_lv_nmos w=1u l=2u
vnab dab 0 0.3
xlab dab vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
vnro dro 0 0.3
xlro dro vbn_ro 0 0 sg13_lv_nmos w=1u l=2u
vppr dpr 0 {vdd-0.3}
xlpr dpr vbp_pr vddl vddl sg13_lv_pmos w=1u l=2u
vpro dpo 0 {vdd-0.3}
xlpo dpo vbp_ro vddl vddl sg13_lv_pmos w=1u l=2u
vpdc dpd 0 {vdd-0.3}
xlpd dpd vbp_dac vddl vddl sg13_lv_pmos w=1u l=2u
* one DAC unit cell (two series 0.3/10) on vbn_dac at V_DS 0.45 V (the DAC's V(iro)): 1 nA by design
vndc ddc 0 0.45
xldc1 ddc vbn_dac ldc 0 sg13_lv_nmos w=0.3u l=10u
xldc2 ldc vbn_dac 0 0 sg13_lv_nmos w=0.3u l=10u
* vcasn margin: an NU cascode on vcasn over an NU sink on vbn_fa, drain at 0.6 V
vcs dcs 0 0.6
xlc1 dcs vcasn lcm 0 sg13_lv_nmos w=1u l=2u
xlc2 lcm vbn_fa 0 0 sg13_lv_nmos w=1u l=2u

.save v(vdda) v(vbn_fa) v(vbn_dac) i(vdd) i(vnfa) i(vnab) i(vnro) i(vppr) i(vpro) i(vpdc) i(vndc) i(vcs) v(lcm) v(vcasn) v(vbp_pr)
.control
tran 0.2u 500u
meas tran vdd_v find v(vdda) at=100u
meas tran ifa avg i(vnfa) from=200u to=300u
meas tran iab avg i(vnab) from=200u to=300u
meas tran iro avg i(vnro) from=200u to=300u
meas tran ipr avg i(vppr) from=200u to=300u
meas tran ipo avg i(vpro) from=200u to=300u
meas tran ipd avg i(vpdc) from=200u to=300u
meas tran idc avg i(vndc) from=200u to=300u
meas tran icas avg i(vcs) from=200u to=300u
meas tran vds avg v(lcm) from=200u to=300u
meas tran vcn avg v(vcasn) from=200u to=300u
meas tran idd avg i(vdd) from=200u to=300u
meas tran ipdn avg i(vdd) from=450u to=500u
* power-down line levels (each nFET line is pulled to vss by its own diode)
meas tran vfa_pd find v(vbn_fa) at=500u
meas tran vcn_pd find v(vcasn) at=500u
meas tran vdc_pd find v(vbn_dac) at=500u
meas tran vpr_pd find v(vbp_pr) at=500u
* start-up: the vbn_fa unit within 2 % of its settled current after en rises
let ifa_rel = i(vnfa)/ifa
meas tran t98 when ifa_rel=0.98 rise=1 from=20u
let i_fa_na = -ifa*1e9
let i_ab_na = -iab*1e9
let i_ro_na = -iro*1e9
let i_pr_na = ipr*1e9
let i_pro_na = ipo*1e9
let i_pdac_na = ipd*1e9
let i_dacunit_na = -idc*1e9
let i_cascode_na = -icas*1e9
let vcasn_mv = vcn*1e3
let vds_sink_mv = vds*1e3
let i_vdda_na = -idd*1e9
let i_pd_na = -ipdn*1e9
let vbn_fa_pd_mv = vfa_pd*1e3
let vcasn_pd_mv = vcn_pd*1e3
let vbn_dac_pd_mv = vdc_pd*1e3
let vbp_pr_pd_mv = (vdd_v - vpr_pd)*1e3
let t_start_us = (t98-20u)*1e6
print i_fa_na i_ab_na i_ro_na i_pr_na i_pro_na i_pdac_na i_dacunit_na
print i_cascode_na vcasn_mv vds_sink_mv i_vdda_na i_pd_na t_start_us
print vbn_fa_pd_mv vcasn_pd_mv vbn_dac_pd_mv vbp_pr_pd_mv
.endc
.end
