# Hunvelt: build, whole-circuit run at typical, tests and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout wire-loads wire-loads-check sim sim-fresh test unit signoff drift-mismatch drift-fullscale residual-parts carry mode-change lock clean

all: rtl

rtl: build/rtl/hv_sar.vvp

build/rtl/hv_sar.vvp: rtl/hv_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn blocks, each from its Magic script to build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/hv_*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

# Magic carries on after a Tcl error, so the size line that the script prints last is the check
build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@grep -q "^$* size" build/layout/$*.log || (tail -20 build/layout/$*.log; rm -f $@; exit 1)

# the top level reads its leaves' GDS as they were written
build/layout/hv_afe.gds: $(filter-out build/layout/hv_afe.gds,$(LAYOUTS))

# The leaf configurations load hv_afe's schematic with the wires of the drawn top level; the
# committed table must be the one that the current layout gives (layout/wire_loads.py writes it)
wire-loads: build/layout/hv_afe.gds
	$(PYTHON) layout/wire_loads.py

wire-loads-check: build/layout/hv_afe.gds
	mkdir -p build
	$(PYTHON) layout/wire_loads.py --out build/wire_loads.csv
	@cmp build/wire_loads.csv benches/wire_loads.csv || \
		(echo "benches/wire_loads.csv is not the drawn hv_afe's: run make wire-loads"; exit 1)

# whole circuit at typical: the calibration, then the 2 C step from pins
# benches/sim.toml holds the corner, cells and benches of signoff/hunvelt.toml and no row, so that
# the second sensing pair's rows, not built yet, do not fail the README's first command
sim: rtl layout
	signoff sim benches/sim.toml calib --corner tt
	signoff sim benches/sim.toml func --corner tt

# SAR testbench and reset test in Icarus, as the logic bench of signoff runs them
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# hv_sar through the stock OpenROAD flow in build/flow, then its routed slack at each corner
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# held-code drift on 16 mismatch samples, each printing its cal_steps (also a row of signoff run)
drift-mismatch: rtl layout
	signoff sim benches/sim.toml drift --corner tt --samples 16 -j 4

# held-code drift at large codes, outside CI: the drift bench plants an input offset of
# +FULLSCALE_C and then -FULLSCALE_C on xm1 of the nominal circuit, both runs in parallel
FULLSCALE_C ?= 8
FULLSCALE := build/drift-fullscale

drift-fullscale: rtl layout
	mkdir -p $(FULLSCALE)
	@status=0; \
	HUNVELT_PLANTED_OFFSET_C=+$(FULLSCALE_C) signoff sim benches/sim.toml drift --corner tt \
		--samples 0 --out $(FULLSCALE)/plus > $(FULLSCALE)/plus.log 2>&1 & plus=$$!; \
	HUNVELT_PLANTED_OFFSET_C=-$(FULLSCALE_C) signoff sim benches/sim.toml drift --corner tt \
		--samples 0 --out $(FULLSCALE)/minus > $(FULLSCALE)/minus.log 2>&1 & minus=$$!; \
	wait $$plus || status=1; wait $$minus || status=1; \
	cat $(FULLSCALE)/plus.log $(FULLSCALE)/minus.log; exit $$status

# the residual of each of the 30 calibration samples split into its parts in both output modes,
# outside CI; the samples are those of the row residual_offset_mismatch (the same fixed seeds),
# run without its rows
PARTS := build/residual-parts

residual-parts: rtl layout
	rm -rf $(PARTS) && mkdir -p $(PARTS)
	git rev-parse --short HEAD > $(PARTS)/tree.txt
	git --no-optional-locks status --short >> $(PARTS)/tree.txt
	HUNVELT_RESIDUAL_PARTS=1 signoff sim benches/sim.toml calib --corner tt --samples 30 -j 4 \
		--out $(PARTS)/run > $(PARTS)/run.log 2>&1; status=$$?; cat $(PARTS)/run.log; \
	for mode in "" _fd; do \
		worst=$$(grep -H "^residual$${mode}_c = " $(PARTS)/run/spec/calib/tt_sample_*/command.log | sort -t= -k2 -g | tail -1); \
		echo "worst sample$${mode:+ in differential mode}: $$worst"; \
		if [ -n "$$mode" ]; then grep "^part_fd_" $${worst%%:*}; else grep "^part_" $${worst%%:*} | grep -v "^part_fd_"; fi; \
	done; exit $$status

# the residual with input offsets planted to read +-7.7 and +-23.7 steps before trim, both output
# modes, at every corner and at ff_hot with 3.0 V, outside CI; one folder and log a corner in build/carry
CARRY := build/carry
CARRY_RUNS := tt ss_cold ff_hot ff_hot_3v0
CARRY_tt := --corner tt
CARRY_ss_cold := --corner ss_cold
CARRY_ff_hot := --corner ff_hot
CARRY_ff_hot_3v0 := --corner ff_hot --at vdd=3.0

carry: rtl layout
	@rm -rf $(CARRY) && mkdir -p $(CARRY)
	@git rev-parse --short HEAD > $(CARRY)/tree.txt
	@git --no-optional-locks status --short >> $(CARRY)/tree.txt
	@$(MAKE) --no-print-directory -j 4 $(CARRY_RUNS:%=$(CARRY)/%.status)
	@failed=0; for run in $(CARRY_RUNS); do \
		echo "carry at $$run, tree $$(head -1 $(CARRY)/tree.txt):"; \
		if grep -qx 0 $(CARRY)/$$run.status; then grep -h "^carry_\|^residual_carry" $(CARRY)/$$run/spec/carry/*/command.log; \
		else echo "FAILED, see $(CARRY)/$$run.log"; failed=1; fi; \
	done; exit $$failed

$(CARRY)/%.status: carry-force
	@signoff sim benches/crossings.toml carry $(CARRY_$*) --samples 0 -j 1 --out $(CARRY)/$* \
		> $(CARRY)/$*.log 2>&1; echo $$? > $@

.PHONY: carry-force
carry-force:

# Power-up in differential mode, then a cal_req in single-ended mode, then back: the calibration
# bench's own sequence at the corners, run alone here with the mode of each search printed.
mode-change: rtl layout
	@rm -rf build/mode-change && mkdir -p build/mode-change
	@for corner in tt ss_cold ff_hot; do \
		signoff sim benches/crossings.toml calib --corner $$corner --samples 0 -j 1 \
			--out build/mode-change/$$corner > build/mode-change/$$corner.log 2>&1 & \
	done; wait
	@failed=0; for corner in tt ss_cold ff_hot; do \
		lines=$$(grep -h "^cal_steps\|^residual.*_c\|^common_mode" build/mode-change/$$corner/spec/calib/*/command.log) \
			&& echo "$$lines" | sed "s/^/$$corner: /" || { echo "$$corner: FAILED"; failed=1; }; \
	done; exit $$failed

unit: rtl
	$(PYTHON) -m pytest -q tests

# hunvelt.toml takes most of the time, so the blocks' own configurations run beside it, one at
# a time on two cores, while hunvelt.toml keeps all eight (with one core the blocks' lane
# became the longer one); each lane's report is printed when both have ended
WHOLE := signoff/hunvelt.toml
BLOCK_CONFIGS := $(filter-out $(WHOLE),$(SIGNED))
WHOLE_CORES ?= 8
BLOCK_CORES ?= 2

# (make test puts make sim-fresh at the head of the blocks' lane, through BESIDE)
signoff: rtl layout
	@mkdir -p build
	@status=0; \
	signoff run -j $(WHOLE_CORES) $(WHOLE) > build/signoff-whole.log 2>&1 & whole=$$!; \
	{ $(if $(BESIDE),$(MAKE) --no-print-directory $(BESIDE) || status=1;) \
	  for config in $(BLOCK_CONFIGS); do signoff run -j $(BLOCK_CORES) $$config || status=1; done; \
	} > build/signoff-blocks.log 2>&1; \
	wait $$whole || status=1; \
	cat build/signoff-blocks.log build/signoff-whole.log; exit $$status

# the README's first command on a fresh copy of the sources, with no build folder
FRESH := build/fresh

sim-fresh:
	rm -rf $(FRESH) && mkdir -p $(FRESH)
	git ls-files -co --exclude-standard -z | xargs -0 cp --parents -t $(FRESH)
	$(MAKE) -C $(FRESH) --no-print-directory sim

test: unit wire-loads-check
	$(MAKE) --no-print-directory signoff BESIDE=sim-fresh

lock:
	signoff lock

clean:
	rm -rf build

# crossings of the specification's ranges, outside CI: each block's shortest bench, and the
# whole circuit where it matters; one line per run, the printed figures in build/crossings
CROSSINGS := build/crossings
CROSSING_JOBS ?= 3

CROSSING_ss_cold := --corner ss_cold
CROSSING_ss_cold_3v6 := --corner ss_cold --at vdd=3.6
CROSSING_ff_hot_3v0 := --corner ff_hot --at vdd=3.0
CROSSING_tt_cold := --corner tt --at temp=-40
CROSSING_tt_hot := --corner tt --at temp=125
CROSSING_ss_cold_rc_low := --corner ss_cold_rc_low
CROSSING_ff_hot_rc_high := --corner ff_hot_rc_high
CROSSING_ss_hot := --corner ss_cold --at temp=125
CROSSING_ff_cold := --corner ff_hot --at temp=-40

BLOCK_CROSSINGS := ss_cold ss_cold_3v6 ff_hot_3v0 tt_cold tt_hot ss_cold_rc_low ff_hot_rc_high

# longest runs first
CROSSING_RUNS := $(BLOCK_CROSSINGS:%=%.comp) \
	$(addsuffix .calib,ss_cold_3v6 ff_hot_3v0 ss_hot ff_cold) \
	$(addsuffix .startup,ss_cold_3v6 ff_hot_3v0) \
	$(addsuffix .gain,$(BLOCK_CROSSINGS) ss_hot ff_cold) \
	$(BLOCK_CROSSINGS:%=%.bias) $(BLOCK_CROSSINGS:%=%.shift)

.PHONY: crossings crossing-runs crossing-force

crossings: rtl layout
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	@git rev-parse --short HEAD > $(CROSSINGS)/tree.txt
	@git --no-optional-locks status --short >> $(CROSSINGS)/tree.txt
	@$(MAKE) --no-print-directory -j $(CROSSING_JOBS) crossing-runs
	@failed=0; for run in $(CROSSING_RUNS); do \
		grep -qx 0 $(CROSSINGS)/$$run.status 2>/dev/null || failed=$$((failed + 1)); \
	done; \
	echo "crossings: $(words $(CROSSING_RUNS)) runs, $$failed failed"; test $$failed -eq 0

crossing-runs: $(CROSSING_RUNS:%=$(CROSSINGS)/%.status)

# Each run gets its own --out folder, because signoff sim empties its folder first and two
# runs of one bench would otherwise share build/signoff/crossings.sim.BENCH.
$(CROSSINGS)/%.status: crossing-force
	@signoff sim benches/crossings.toml $(subst .,,$(suffix $*)) $(CROSSING_$(basename $*)) \
		--samples 0 -j 1 --out $(CROSSINGS)/$* > $(CROSSINGS)/$*.log 2>&1; \
	status=$$?; echo $$status > $@; \
	if [ $$status -eq 0 ]; then echo "ran     $*"; \
	else echo "FAILED  $* (signoff sim exit $$status, $(CROSSINGS)/$*.log)"; fi

crossing-force:

# model records, outside CI: one run of the model bench at MODEL_CORNER, then the model's output over
# +-8 C, its residual over 2001 untrimmed offsets and the noise spectrum, all in build/model/CORNER
MODEL_CORNER ?= tt
MODEL_RECORDS := build/model/$(MODEL_CORNER)

.PHONY: model-records model-records-corners

model-records: layout
	@rm -rf $(MODEL_RECORDS) && mkdir -p $(MODEL_RECORDS)
	@git rev-parse --short HEAD > $(MODEL_RECORDS)/tree.txt
	@git --no-optional-locks status --short >> $(MODEL_RECORDS)/tree.txt
	@signoff sim signoff/hunvelt.toml model --corner $(MODEL_CORNER) --samples 0 -j 1 \
		--out $(MODEL_RECORDS)/run > $(MODEL_RECORDS)/run.log 2>&1; status=$$?; \
	cat $(MODEL_RECORDS)/run.log; \
	if [ $$status -ne 0 ]; then echo "model-records: the model bench failed at $(MODEL_CORNER)"; exit $$status; fi
	$(PYTHON) model/records.py $(MODEL_RECORDS)/run/spec/model/$(MODEL_CORNER)/model_parameters.json \
		$(MODEL_RECORDS) --tree $(MODEL_RECORDS)/tree.txt

model-records-corners:
	@status=0; for corner in tt ss_cold ff_hot; do \
		$(MAKE) --no-print-directory model-records MODEL_CORNER=$$corner || status=1; \
	done; exit $$status

# the model against the whole circuit, outside CI: the whole circuit calibrates with input offsets
# planted across the DAC range, and the model calibrates for the same offsets, at tt and at ff_hot
# with 3.0 V, both runs at once; one line per offset and a summary, all in build/model-vs-circuit
MODEL_CHECK := build/model-vs-circuit
MODEL_CHECK_RUNS := tt ff_hot_3v0
MODEL_CHECK_tt := --corner tt
MODEL_CHECK_ff_hot_3v0 := --corner ff_hot --at vdd=3.0

.PHONY: model-vs-circuit model-check-runs model-check-force

model-vs-circuit: rtl layout
	@rm -rf $(MODEL_CHECK) && mkdir -p $(MODEL_CHECK)
	@git rev-parse --short HEAD > $(MODEL_CHECK)/tree.txt
	@git --no-optional-locks status --short >> $(MODEL_CHECK)/tree.txt
	@$(MAKE) --no-print-directory -j 2 model-check-runs
	@failed=0; for run in $(MODEL_CHECK_RUNS); do \
		echo "model against the whole circuit at $$run, tree $$(head -1 $(MODEL_CHECK)/tree.txt)"; \
		if grep -qx 0 $(MODEL_CHECK)/$$run.status; then cat $(MODEL_CHECK)/$$run.txt; \
		else echo "FAILED, see $(MODEL_CHECK)/$$run.log"; failed=1; fi; \
	done; exit $$failed

model-check-runs: $(MODEL_CHECK_RUNS:%=$(MODEL_CHECK)/%.status)

$(MODEL_CHECK)/%.status: model-check-force
	@signoff sim benches/crossings.toml model_check $(MODEL_CHECK_$*) --samples 0 -j 1 \
		--out $(MODEL_CHECK)/$* > $(MODEL_CHECK)/$*.log 2>&1; status=$$?; \
	table=$$(find $(MODEL_CHECK)/$* -name model_check.txt | head -1); \
	if [ $$status -eq 0 ] && [ -n "$$table" ]; then cp $$table $(MODEL_CHECK)/$*.txt; else status=1; fi; \
	echo $$status > $@

model-check-force:
