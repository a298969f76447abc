# wake_seq through the stock OpenROAD flow, and its leakage from Liberty

WAKE_SEQ_FLOW_DIR := build/flow
WAKE_SEQ_FLOW_DEF := $(WAKE_SEQ_FLOW_DIR)/orfs/results/sky130hd/wake_seq/base/6_final.def

.PHONY: flow leakage

# figures first, then the flow's area and cells, kept in runs/ for the datasheet
flow:
	mkdir -p $(WAKE_SEQ_FLOW_DIR) runs
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/wake_seq_flow.py $(WAKE_SEQ_FLOW_DIR) > $(WAKE_SEQ_FLOW_DIR)/figures.txt
	{ echo '# make flow: python3 scripts/wake_seq_flow.py $(WAKE_SEQ_FLOW_DIR)'; echo; \
	  cat $(WAKE_SEQ_FLOW_DIR)/figures.txt; echo; cat $(WAKE_SEQ_FLOW_DIR)/flow_summary.txt; } > runs/wake_seq_flow.txt
	cat runs/wake_seq_flow.txt

$(WAKE_SEQ_FLOW_DEF):
	$(MAKE) flow

leakage: $(WAKE_SEQ_FLOW_DEF)
	mkdir -p runs
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/wake_seq_leakage.py $< --output runs/wake_seq_leakage.txt
