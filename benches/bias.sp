bias bench: each line on its own kind of load, start-up, supply and power-down current
* Loads, each from its own ideal source (the current is read there): a tail's stack
* (NU under NU cascode, drain 0.6 V) on vbn_ab and vcasn; a bare NU at 0.4 V on vbn_fa
* (the followers' tails); a PU at V_SD 0.5 V on vbp_pr; one DAC cell under its cascode
* (drain 0.55 V) on vbn_dac; the DAC's offset source (1.35 PU) at 0.55 V on vbp_dac.
* en rises at 20 us and falls at 300 us. The host's 20 nA comes from its own supply, so
* i_vdda is the block's own current; ibias is printed apart (R24).
.param ibg=1n
vdd vdda 0 {vdd}
vddl vddl 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 pwl(0 0 20u 0 20.1u {vddd} 300u {vddd} 300.1u 0)
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
vnab dab 0 0.6
xlabc dab vcasn lab 0 sg13_lv_nmos w=1u l=2u
xlab lab vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
vnfa dfa 0 0.4
xlfa dfa vbn_fa 0 0 sg13_lv_nmos w=1u l=2u
vppr dpr 0 {vdd-0.5}
xlpr dpr vbp_pr vddl vddl sg13_lv_pmos w=1u l=2u
vndc ddc 0 0.55
xldcc ddc vcasn ldm 0 sg13_lv_nmos w=0.15u l=2u
xldc1 ldm vbn_dac ldc 0 sg13_lv_nmos w=0.3u l=10u
xldc2 ldc vbn_dac 0 0 sg13_lv_nmos w=0.3u l=10u
vpdc dpd 0 0.55
xlpd dpd vbp_dac vddl vddl sg13_lv_pmos w=1.35u l=2u
.save v(vdda) v(vbn_ab) v(vbn_fa) v(vbn_dac) v(vcasn) v(vbp_pr) v(vbp_dac) v(ibias) v(lab) i(vdd)
+ i(vnab) i(vnfa) i(vppr) i(vndc) i(vpdc) i(vhost)
.control
tran 0.2u 500u
meas tran iab avg i(vnab) from=200u to=300u
meas tran ifa avg i(vnfa) from=200u to=300u
meas tran ipr avg i(vppr) from=200u to=300u
meas tran idc avg i(vndc) from=200u to=300u
meas tran ipd avg i(vpdc) from=200u to=300u
meas tran vcn avg v(vcasn) from=200u to=300u
meas tran vds avg v(lab) from=200u to=300u
meas tran vib avg v(ibias) from=200u to=300u
meas tran idd avg i(vdd) from=200u to=300u
meas tran ipdn avg i(vdd) from=450u to=500u
meas tran iibp avg i(vhost) from=450u to=500u
meas tran vab_pd find v(vbn_ab) at=500u
meas tran vfa_pd find v(vbn_fa) at=500u
meas tran vdc_pd find v(vbn_dac) at=500u
meas tran vpr_pd find v(vbp_pr) at=500u
meas tran vhb_pd find v(vbp_dac) at=500u
let iabn = i(vnab)/iab
meas tran t98 when iabn=0.98 rise=1 from=20u
let i_ab_na = -iab*1e9
let i_fa_na = -ifa*1e9
let i_pr_na = ipr*1e9
let i_dacunit_na = -idc*1e9
let i_offset_na = ipd*1e9
let offset_over_bit7 = i_offset_na/(8*i_dacunit_na)
let vcasn_mv = vcn*1e3
let vds_tail_mv = vds*1e3
let ibias_v = vib
let i_vdda_na = -idd*1e9
let i_pd_na = -ipdn*1e9
let i_ibias_pd_na = -iibp*1e9
let t_start_us = (t98-20u)*1e6
let vbn_ab_pd_mv = vab_pd*1e3
let vbn_fa_pd_mv = vfa_pd*1e3
let vbn_dac_pd_mv = vdc_pd*1e3
meas tran vdd_v find v(vdda) at=500u
let vbp_pr_pd_mv = 1e3*(vdd_v - vpr_pd)
print i_ab_na i_fa_na i_pr_na i_dacunit_na i_offset_na offset_over_bit7
print vcasn_mv vds_tail_mv ibias_v i_vdda_na i_pd_na i_ibias_pd_na t_start_us
print vbn_ab_pd_mv vbn_fa_pd_mv vbn_dac_pd_mv vbp_pr_pd_mv
.endc
.end
