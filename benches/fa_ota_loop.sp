* fa_ota follower loop fixture (benches/fa_ota_loop.toml): the eight followers
* of the array with their outputs tied at vavg, all inputs at {vin}; bias lines
* emulated as the bias block makes them (10 nA NU diodes, a cascode line from
* 10 nA into an NU under a w=1u l=8u diode), isum held where the mirror's pFET
* diode holds it (about vdda - 0.3 V at 16 nA)
.param vin={vdd-0.41}
vdd vdda 0 {vdd}
vi vrcp 0 {vin}
visum isum 0 {vdd-0.3}
ifa vdda vbn_fa 10n
xnfa vbn_fa vbn_fa 0 0 sg13_lv_nmos w=1u l=2u
iab vdda vbn_ab 10n
xnab vbn_ab vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
icas vdda vcas 10n
xcb1 vcas vcas vc1 0 sg13_lv_nmos w=1u l=8u
xcb2 vc1 vc1 0 0 sg13_lv_nmos w=1u l=2u
xdut vrcp vrcp vrcp vrcp vrcp vrcp vrcp vrcp vavg isum vbn_fa vbn_ab vcas vdda 0 fa_ab_array
