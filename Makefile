# ============================================================================
# Makefile : build, march at typical, and the whole sign-off
# ============================================================================

SHELL    := /bin/bash
PYTHON   ?= python3
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS  ?= build/records
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# first line of each record: when and on which tree it ran
STAMP = echo "\# run $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short HEAD)$$( \
            git diff --quiet HEAD -- benches spice rtl signoff layout model || echo ' with local changes')"

.PHONY: all build rtl netlists layout unit test column-codes energy-groups corner-crossings reset-near-edge power-up \
        bit-swap bench-accuracy guard-directed input-load write-path setup-hold devices access-sweep snm-curves plots \
        model-codes model-drift clean

# A missed row still leaves a march that ran, so it ends make with 0 and is
# printed again below; make test gives the verdict. A run that gave no value
# fails make.
all: build
	@log=build/march_$(CORNER).log; \
	signoff sim signoff/sram32x8.toml march --corner $(CORNER) 2>&1 | tee $$log; \
	status=$${PIPESTATUS[0]}; \
	[ $$status -eq 0 ] && exit 0; \
	if grep -q '^row .*, not measured' $$log || ! grep -q '^row .*, \(met\|missed\)' $$log; then \
	    echo "make: the march gave no figures at $(CORNER) (exit $$status)"; exit $$status; \
	fi; \
	echo "make: the march ran at $(CORNER); rows not met:"; \
	grep '^row .*, missed' $$log | sed 's/^/    /'; \
	echo "make: only SIGNOFF PASS from make test is signed off"

build: rtl netlists layout

# ----------------------------------------------------------------------------
# Controller, compiled for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/sram_cal.vvp

build/rtl/sram_cal.vvp: rtl/sram_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Generated netlists and stimulus
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) spice/gen_replica_column.py
	$(PYTHON) spice/levels/gen_array.py
	$(PYTHON) spice/levels/gen_core.py
	$(PYTHON) benches/plan.py

# ----------------------------------------------------------------------------
# Drawn leaves
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/cells.py --out build/layout

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# The unit tests run beside the sign-off and their log follows it. The
# first configuration that fails ends the loop, and either failure fails
# make test.
test: build
	@$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "wall time $$config: $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || break; \
	done; \
	wait $$unit; unit_status=$$?; \
	echo "---- unit tests ----"; cat build/unit.log; \
	[ $$unit_status -eq 0 ] || { echo "make test: unit tests failed"; exit $$unit_status; }; \
	exit $$status

# Split against every forced code at tt, nominal devices; recorded, not in CI
column-codes: build
	@mkdir -p $(RECORDS)
	@{ $(STAMP); signoff sim records/column_codes.toml codes --samples 0 -j 4 \
	      --out $(RECORDS)/column_codes 2>&1; \
	  echo $$? > $(RECORDS)/column_codes.status; } | $(PYTHON) records/codes_table.py \
	  | tee records/column_codes.txt; \
	status=$${PIPESTATUS[1]}; [ $$(cat $(RECORDS)/column_codes.status) -eq 0 ] && [ $$status -eq 0 ]

# Data and margin amplifier input loads at five corners; recorded, not in CI
input-load: build
	@mkdir -p $(RECORDS)
	@{ $(STAMP); signoff sim records/input_load.toml input_load --samples 0 -j 2 \
	      --out $(RECORDS)/input_load 2>&1; \
	  echo $$? > $(RECORDS)/input_load.status; } | tee records/input_load.txt; \
	exit $$(cat $(RECORDS)/input_load.status)

# Shortest bench of each block at the crossings of the ranges; recorded, not in CI
# The pipe through tee would hide a miss, so the exit status is kept in a file.
corner-crossings: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ $(STAMP); signoff sim records/corner_crossings.toml \
	      precharge_restore replica_trip sae_delay sa_offset snm column \
	      --samples 0 -j 2 --out $(RECORDS)/corner_crossings 2>&1; \
	  echo $$? > $(RECORDS)/corner_crossings.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/corner_crossings.txt; \
	exit $$(cat $(RECORDS)/corner_crossings.status)

# Reset 1.0, 0.5 and 0 ns ahead of a write edge, then recalibration; recorded, not in CI
reset-near-edge: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ $(STAMP); signoff sim records/reset_near_edge.toml reset_edge --corner tt -j 2 \
	      --out $(RECORDS)/reset_near_edge 2>&1; \
	  echo $$? > $(RECORDS)/reset_near_edge.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/reset_near_edge.txt; \
	exit $$(cat $(RECORDS)/reset_near_edge.status)

# Supply ramp with reset held, two mismatch samples, no initial state; recorded, not in CI
power-up: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ $(STAMP); signoff sim records/power_up.toml power_up --corner tt --samples 2 -j 2 \
	      --out $(RECORDS)/power_up 2>&1; \
	  echo $$? > $(RECORDS)/power_up.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/power_up.txt; \
	exit $$(cat $(RECORDS)/power_up.status)

# Planted bit swap in a copy of the tree; recorded, not in CI
bit-swap:
	@mkdir -p $(RECORDS)
	@here=$$(pwd); copy=$$(mktemp -d); \
	rsync -a --exclude build --exclude .git ./ $$copy/ && \
	cd $$copy && patch -p1 < tests/patches/bit_swap.patch && \
	$(MAKE) --no-print-directory build > /dev/null && \
	signoff sim signoff/sram32x8.toml march --corner $(CORNER) --out $$here/$(RECORDS)/bit_swap \
	    2>&1 | grep -E '^march |^row (checkerboard|distinct)' | tee $$here/records/bit_swap.txt; \
	cd $$here; rm -rf $$copy; \
	grep -Eq 'unique_ok=[0-5](\.0)?,|words_ok=([0-9]|[12][0-9]|3[01])(\.0)?,' records/bit_swap.txt \
	    && echo "bit swap caught: words_ok or unique_ok reduced" | tee -a records/bit_swap.txt \
	    || { echo "bit swap not caught" | tee -a records/bit_swap.txt; exit 1; }

# Read energy of each block group at the code of the tt calibration; recorded, not in CI
energy-groups: build
	@mkdir -p $(RECORDS)
	@{ $(STAMP); signoff sim records/energy_groups.toml groups --corner tt --out $(RECORDS)/energy_groups 2>&1; \
	  echo $$? > $(RECORDS)/energy_groups.status; } | tee records/energy_groups.txt; \
	exit $$(cat $(RECORDS)/energy_groups.status)

# Crossing trimmed onto the margin threshold, then one guard step: five corners
# with nominal devices and 30 samples at tt; recorded, not in CI
guard-directed: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ signoff sim records/guard_directed.toml guard --samples 0 -j 5 \
	      --out $(RECORDS)/guard_directed 2>&1; nominal=$$?; \
	  signoff sim records/guard_directed.toml guard --corner tt --samples 30 -j 6 \
	      --out $(RECORDS)/guard_directed_samples 2>&1; samples=$$?; \
	  echo $$(( nominal || samples )) > $(RECORDS)/guard_directed.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/guard_directed.txt; \
	exit $$(cat $(RECORDS)/guard_directed.status)

# Word-line rise to cell flip of one column at five corners; recorded, not in CI
write-path: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ signoff sim records/write_path.toml write_path --samples 0 -j 3 \
	      --out $(RECORDS)/write_path 2>&1; \
	  echo $$? > $(RECORDS)/write_path.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/write_path.txt; \
	exit $$(cat $(RECORDS)/write_path.status)

# Setup and hold of an input register against the clock pin, five corners; recorded, not in CI
setup-hold: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ signoff sim records/setup_hold.toml setup_hold --samples 0 --at rising=0,1 --at hold=0,1 -j 2 \
	      --out $(RECORDS)/setup_hold 2>&1; \
	  echo $$? > $(RECORDS)/setup_hold.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/setup_hold.txt; \
	exit $$(cat $(RECORDS)/setup_hold.status)

# March, fixed and column at a halved step and a looser tolerance; recorded, not in CI
# ONLY=variant reruns one variant and reads the others from their last logs.
bench-accuracy: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ $(STAMP); $(PYTHON) records/accuracy.py --out $(RECORDS)/accuracy $(if $(ONLY),--only $(ONLY)) 2>&1; \
	  echo $$? > $(RECORDS)/accuracy.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/accuracy.txt; \
	exit $$(cat $(RECORDS)/accuracy.status)

# ----------------------------------------------------------------------------
# Controller logic
# ----------------------------------------------------------------------------

.PHONY: logic logic-cases flow

# Logic bench around the model and reset test, both in Icarus
logic:
	$(PYTHON) benches/logic/logic_run.py

# Parameter files of the logic bench cases, from the model's nominal values
logic-cases:
	$(PYTHON) benches/logic/cases.py

# Stock sky130hd flow of sram_cal, then slow and fast timing after route
flow:
	flow/run.sh

# Short read at the tt process over supply and temperature; recorded, not in CI
access-sweep: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ echo "# access_sweep.txt : generated by make access-sweep from the short read bench"; \
	  $(STAMP); \
	  signoff sim signoff/sram32x8.toml short_read --corner tt \
	      --at vdd=1.62,1.80,1.98 --at temp=-40,27,125 -j 2 \
	      --out $(RECORDS)/access_sweep 2>&1; \
	  echo $$? > $(RECORDS)/access_sweep.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/access_sweep.txt; \
	exit $$(cat $(RECORDS)/access_sweep.status)

# Read butterfly of the bitcell at five corners, nominal devices, not in CI
# The curves are sweep output, so they stay under build and only their plot
# is committed.
snm-curves: build
	@mkdir -p $(RECORDS)
	signoff sim signoff/sram32x8.toml snm --samples 0 -j 2 --out $(RECORDS)/snm_curves
	$(PYTHON) records/snm_curves.py $(RECORDS)/snm_curves/spec/snm --out $(RECORDS)/snm_curves.txt

# Datasheet figures from the committed records and the butterfly curves, and
# the drawn cells' pictures
plots: layout snm-curves
	$(PYTHON) doc/plots.py
	@[ -n "$(KLAYOUT_PYTHON)" ] || { echo "plots: PYTHON_EXE with the klayout module is not set"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot_cell.py

# Calibrated code of the model over 1000 mismatch draws at five corners, its
# parameters from the block decks at each corner and its spreads from 30
# samples of the slope and offset benches at tt; recorded, not in CI
model-codes: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ $(STAMP); signoff sim records/model_codes.toml params --samples 0 -j 2 \
	      --out $(RECORDS)/model_codes 2>&1; corners=$$?; \
	  signoff sim records/model_codes.toml slope sa_offset --corner tt --samples 30 -j 2 \
	      --out $(RECORDS)/model_codes_samples 2>&1; samples=$$?; \
	  $(PYTHON) records/model_records.py codes --params $(RECORDS)/model_codes \
	      --samples $(RECORDS)/model_codes_samples 2>&1; draws=$$?; \
	  echo $$(( corners || samples || draws )) > $(RECORDS)/model_codes.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/model_codes.txt; \
	exit $$(cat $(RECORDS)/model_codes.status)

# Model calibrated at one end of supply and temperature and run at the other,
# both ways; recorded, not in CI
model-drift: build
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); \
	{ signoff sim records/model_drift.toml params --samples 0 -j 2 \
	      --out $(RECORDS)/model_drift 2>&1; corners=$$?; \
	  $(PYTHON) records/model_records.py drift --params $(RECORDS)/model_drift 2>&1; drift=$$?; \
	  echo $$(( corners || drift )) > $(RECORDS)/model_drift.status; \
	  echo "wall time: $$(( $$(date +%s) - start )) s"; } | tee records/model_drift.txt; \
	exit $$(cat $(RECORDS)/model_drift.status)

# Transistors of the macro from its schematic netlists
devices:
	$(PYTHON) spice/levels/count_devices.py

clean:
	rm -rf build
