# wake_seq: synthesis, SPICE netlist, logic bench and tests

PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

WAKE_SEQ_BUILD := build/wake_seq
WAKE_SEQ_RTL := rtl/wake_clock_gate.sv rtl/wake_seq.sv

.PHONY: wake_seq wake_seq-test logic

wake_seq: $(WAKE_SEQ_BUILD)/wake_seq.spice

# abc can hang with a long TMPDIR, so yosys runs with /tmp
$(WAKE_SEQ_BUILD)/wake_seq.v: $(WAKE_SEQ_RTL) scripts/wake_seq_synth.tcl
	mkdir -p $(WAKE_SEQ_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(WAKE_SEQ_BUILD)/synth.log -c scripts/wake_seq_synth.tcl

$(WAKE_SEQ_BUILD)/wake_seq.spice: $(WAKE_SEQ_BUILD)/wake_seq.v scripts/wake_seq_spice.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/wake_seq_spice.py $< -o $@

wake_seq-test: wake_seq
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest tests/test_wake_seq_spice.py tests/test_wake_seq_rtl.py tests/test_logic.py

# the sign-off's logic bench, by hand: RTL and gate level in Icarus, logs in build/logic
logic: $(WAKE_SEQ_BUILD)/wake_seq.v
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/logic.py --out build/logic
