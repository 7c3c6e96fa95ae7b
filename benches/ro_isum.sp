ro_isum bench: I_sum of the real array over I_T of the readout, on one bias block (R16)
* The fa_ab_array with all eight inputs at one level (vdda - 0.41 V, the receptors'
* rest level) sinks I_sum from isum, which the real mirror's diode holds; an ammeter
* between them reads I_sum. I_T is the readout's own: the input current at which
* vout = vref in reset (what the SAR trims to, the comparator aside), found by a DC
* sweep of an ideal sink on the readout's input.
.param ibg=1n
.param vcm={vdd-0.41}
vdd vdda 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 {vddd}
vrstb rst_b 0 0
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
vin vin 0 {vcm}
xarr vin vin vin vin vin vin vin vin vavg isa vbn_fa vbn_ab vcasn vdda 0 fa_ab_array
vsum isa isum 0
vmo mo 0 {vdd-0.675}
xmir isum mo en_b vdda 0 mirror
ix iro 0 16n
xdut iro vout vref rst_b en_b vcasn vbn_ab vdda 0 readout
.control
op
let isn = -1e9*i(vsum)
set s_isum = $&isn
dc ix 8n 32n 0.1n
let d = v(vout) - v(vref)
meas dc ixt when d=0 cross=1
let i_t_na = ixt*1e9
let i_sum_na = $s_isum
let isum_over_it = i_sum_na/i_t_na
print i_sum_na i_t_na isum_over_it
.endc
.end
