# specring: make typ | corners | mc | blocks | layout | logic-tb | cal_fsm | tests | test
# The benches run through signoff (signoff sim prints every figure a bench
# prints; signoff run is the sign-off). The model, the logic flow and the
# datasheet are not built yet: signoff/pending lists them.

SHELL   := /bin/bash
CONFIG  := signoff/specring.toml
JOBS    ?= $(shell nproc)
BLOCKS  := photoreceptor pr_leak pr_loop pr_groups readout_loop ro_vfb2 ro_isum ro_loop \
           mirror trim_dac bias fa_ota fa_ota_loop antibump strongarm pd_array fsm
SIM      = signoff sim $(CONFIG)

.PHONY: typ corners mc blocks logic-tb cal_fsm tests test pending clean layout fsm-model

# The whole channel on transistors at the typical corner (cal_fsm calibrating).
typ: fsm-model
	$(SIM) channel --corner typ -j $(JOBS)

# Every corner: the channel, power-down, flicker and each block deck.
corners: fsm-model
	$(SIM) channel pd flicker $(BLOCKS) --corner typ,slow_cold,fast_hot -j $(JOBS)

# Fixed-seed mismatch, 50 samples at the typical corner (offsets before and
# after trim, global rejection, polarity symmetry).
mc:
	$(SIM) mc --samples 50 -j $(JOBS)

blocks:
	$(SIM) $(BLOCKS) --corner typ -j $(JOBS)

# Icarus test of the calibration FSM (sequence, HOLD/RELEASE, err, en/rst_n).
logic-tb:
	bash tb/run.sh

# cal_fsm's RTL compiled for the channel benches' d_cosim (Icarus):
# build/cal_fsm.vvp.
fsm-model: build/cal_fsm.vvp

build/cal_fsm.vvp: rtl/cal_fsm.sv benches/cal_fsm_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s cal_fsm_cosim rtl/cal_fsm.sv benches/cal_fsm_cosim.sv

# Regenerate spice/cal_fsm.spice from rtl/cal_fsm.sv (Yosys, sg13g2_stdcell).
cal_fsm:
	bash scripts/synth_cal_fsm.sh

# Tests of the benches' own measurement code (channel, loop gain, run times).
tests:
	python3 -m unittest discover -s tests -p "test_*.py" -v

# The sign-off of the drawn array and of the channel, then the list of what is
# not met or not built yet and the run times; ends with the two verdict lines,
# the channel's last.
test: logic-tb tests layout fsm-model
	@mkdir -p build
	@set -o pipefail; rc=0; \
	signoff run signoff/fa_ab_array.toml -j $(JOBS) 2>&1 | tee build/signoff_array.out || rc=1; \
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.out || rc=1; \
	$(MAKE) --no-print-directory pending; \
	python3 scripts/run_times.py build/signoff/fa_ab_array/report.json build/signoff/specring/report.json || rc=1; \
	tail -n 1 build/signoff_array.out; tail -n 1 build/signoff.out; exit $$rc

pending:
	@echo "== signoff/pending: unmet rows and what is not built yet =="
	@cat signoff/pending

# The drawn fa_ab_array (KLayout, the kit's PCells): build/layout/fa_ab_array.gds and
# its picture doc/fa_ab_array.png.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fa_ab_array.py

clean:
	rm -rf build
