# caiman_phase build, characterisation and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := gm_cell input_mirror sum_mirror replica_bias precharge
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := all

include mk/wake_seq.mk
include mk/layout.mk
include mk/wake_seq_flow.mk

.PHONY: all netlists characterise test signoff pytest pending i0-range spread300 headroom crossings thd-budget record datasheet-plots

all: netlists wake_seq layout characterise

netlists: $(NETLISTS)

# xschem wants its own folder under HOME; several netlisters at once need the memory undo
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

# main job: crossing, I0 and ripple at the typical corner
characterise: netlists wake_seq layout
	signoff sim signoff/caiman_phase.toml trim --corner typical

test: netlists wake_seq layout pytest signoff pending

pytest:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# recorded sweeps, kept out of CI
i0-range: netlists
	$(PYTHON) scripts/i0_range.py

spread300: netlists
	mkdir -p runs
	echo '# make spread300: signoff sim signoff/caiman_phase.toml fixed --corner typical --samples 300' > runs/fixed_300.txt
	signoff sim signoff/caiman_phase.toml fixed --corner typical --samples 300 | tee -a runs/fixed_300.txt

# least V_DS - V_dsat at both ends of the range, slow and hot corners included
headroom: netlists
	mkdir -p runs
	echo '# make headroom: signoff sim signoff/caiman_phase.toml headroom --schematic --corner typical,slow_cold,fast_hot --at temp=-40,85' > runs/headroom.txt
	signoff sim signoff/caiman_phase.toml headroom --schematic --corner typical,slow_cold,fast_hot --at temp=-40,85 --out build/headroom | tee -a runs/headroom.txt
	for log in build/headroom/spec/headroom/*/run.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -h '^least headroom' $$log | tr '\n' ' ')"; \
	done | tee -a runs/headroom.txt

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI
crossings: netlists wake_seq layout
	mkdir -p runs
	echo '# make crossings: signoff sim runs/crossings.toml cell copy trim wake --corner ss_cold_low_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives' > runs/crossings.txt
	signoff sim runs/crossings.toml cell copy trim wake --corner ss_cold_low_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives \
	  --out build/crossings -j $(JOBS) | tee -a runs/crossings.txt

# second harmonic of each path referred to the output, at each corner, outside CI
thd-budget: netlists wake_seq layout
	mkdir -p runs
	$(PYTHON) scripts/thd_budget.py

# the whole sign-off of every configuration, with each table kept in runs/ for the docs
record: netlists wake_seq layout
	mkdir -p runs
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(JOBS) $$config > build/record_$$name.log 2>&1; \
	  { echo "# make record: signoff run -j $(JOBS) $$config, on commit $$(git rev-parse --short HEAD)"; \
	    echo "# verdict: $$(tail -n 1 build/record_$$name.log)"; echo; \
	    cat build/signoff/$$name/spec/table.md; } > runs/signoff_$$name.md; \
	  tail -n 1 build/record_$$name.log; \
	done

# datasheet plots from the last signoff run of caiman_phase; RUN names that run on each plot
datasheet-plots:
	@test -n "$(RUN)" || { echo "set RUN to the run that made build/signoff/caiman_phase" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/caiman_phase --label "$(RUN)" --out doc
