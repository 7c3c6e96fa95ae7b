# Yosys script for scripts/synth_cal_fsm.sh (environment: LIB, STUB, OUT)
yosys -import
set lib $::env(LIB)
read_verilog -sv rtl/cal_fsm.sv
synth -top cal_fsm -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
stat -liberty $lib
# swap the Liberty-derived cell modules for the SPICE-ordered stubs
read_verilog -lib -overwrite $::env(STUB)
write_spice -neg vss -pos vddd $::env(OUT)
