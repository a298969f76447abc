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

.PHONY: all netlists characterise test signoff pytest pending i0-range spread300 headroom budget range-sweep crossings thd-budget record datasheet-plots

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

# least V_DS - V_dsat at both ends of the range and at each corner's own nominal I0, slow and hot corners included
headroom: netlists
	mkdir -p runs
	echo '# make headroom: signoff sim signoff/caiman_phase.toml headroom --schematic --corner typical,slow_cold,fast_hot --at temp=-40,85' > runs/headroom.txt
	signoff sim signoff/caiman_phase.toml headroom --schematic --corner typical,slow_cold,fast_hot --at temp=-40,85 \
	  --out build/headroom -j $(JOBS) | tee -a runs/headroom.txt
	for log in build/headroom/spec/headroom/*/command.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -h '^least headroom\|^no headroom' $$log | tr '\n' ' ')"; \
	done | tee -a runs/headroom.txt

# voltage budget of the cells at the top of the range, slow and hot, and at the bottom, fast and cold
BUDGET_TOP := build/budget/top/spec/budget/slow_cold_temp_85.0/budget.json
BUDGET_BOTTOM := build/budget/bottom/spec/budget/fast_hot_temp_-40.0/budget.json
budget: netlists
	mkdir -p runs
	signoff sim signoff/caiman_phase.toml budget --schematic --corner slow_cold --at temp=85 --out build/budget/top
	signoff sim signoff/caiman_phase.toml budget --schematic --corner fast_hot --at temp=-40 --out build/budget/bottom
	{ echo '# make budget: signoff sim signoff/caiman_phase.toml budget --schematic --corner slow_cold --at temp=85,' \
	    'then --corner fast_hot --at temp=-40, then $(PYTHON) benches/budget.py report $(BUDGET_TOP) $(BUDGET_BOTTOM)'; \
	  echo; $(PYTHON) benches/budget.py report $(BUDGET_TOP) $(BUDGET_BOTTOM); } > build/budget/voltage_budget.txt
	mv build/budget/voltage_budget.txt runs/voltage_budget.txt

# crossing and ripple at 12 points across the declared range, each reached by continuation in I0
range-sweep: netlists layout
	mkdir -p runs
	echo '# make range-sweep: signoff sim signoff/caiman_phase.toml range_sweep --corner typical,slow_cold,fast_hot --at temp=-40,85' > runs/range_sweep.txt
	signoff sim signoff/caiman_phase.toml range_sweep --corner typical,slow_cold,fast_hot --at temp=-40,85 \
	  --out build/range_sweep -j $(JOBS) > build/range_sweep.log
	for log in build/range_sweep/spec/range_sweep/*_temp_*/command.log; do \
	  sed "s/^/$$(basename $$(dirname $$log)): /" $$log; \
	done | tee -a runs/range_sweep.txt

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
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/caiman_phase --label "$(RUN)" --out doc
