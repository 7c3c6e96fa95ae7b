* readout loop fixture (benches/ro_loop.toml): the readout on the real bias block,
* input I_T (1.5 x a tail stack's current, as in the readout_loop bench), vout with
* the channel's 1 pF; rst_b = {rstb} x vdda (0: reset, 1: normal mode)
.param ibg=1n
.param rstb=0
vdd vdda 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 {vddd}
vrstb rst_b 0 {rstb*vdd}
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
vmeas im 0 0.5
xic1 im vcasn ic1 0 sg13_lv_nmos w=1u l=2u
xic2 ic1 vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
fin iro 0 vmeas -1.5
cload vout 0 1p
xdut iro vout vref rst_b en_b vcasn vbn_ab vdda 0 readout
