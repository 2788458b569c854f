# ----------------------------------------------------------------------------
# Makefile  Build and test targets for DENRO
# ----------------------------------------------------------------------------

PYTHON    ?= python3
NGSPICE   ?= ngspice

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
TRIM_RTL  := rtl/denro_trim_cosim.sv rtl/denro_trim.sv

CORNERS   := tt ss_cold ff_hot

.PHONY: all build cosim test logic flow plots signoff sweep-isum sweep-headroom ptat-mismatch jitter model-mismatch leaf-mismatch drift-mismatch curvature-mismatch corner-mismatch slope-drift slope-search crossings supply-blocks supply-off cases clean

# ----------------------------------------------------------------------------
# Oscillator at tt
# ----------------------------------------------------------------------------

all: build
	signoff sim signoff/denro.toml osc --corner tt --samples 0

build: cosim layout

# ----------------------------------------------------------------------------
# Trim logic for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its library after a .v source and leaves a bare .so for .sv
# sources, so each library is built in a folder of its own and renamed.
# Decks load them as simulation="$ROOT/build/cosim/NAME.so". ngspice lowers
# the case of an unquoted path, so the quotes are needed for a clone whose
# path holds capitals, and the sources are given by relative paths.
#
#   denro_trim_cosim.so      clk_ref from a pin (a 128 MHz source in the deck)
#   denro_trim_cosim_ref.so  clk_ref generated inside the model
cosim: $(COSIM_DIR)/denro_trim_cosim.so $(COSIM_DIR)/denro_trim_cosim_ref.so

# Both libraries are built from a copy of ngspice's Verilator shim that
# shifts a 64-bit one to reach each bit of a vector, because the stock
# shim's int shift reads the output bits from 31 up (count_found) wrong.
# vlnggen takes the shim from its working folder first.
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)

$(COSIM_DIR)/denro_trim_cosim.so: $(TRIM_RTL)
	rm -rf $(COSIM_DIR)/pin
	mkdir -p $(COSIM_DIR)/pin
	cp -r $(NGSPICE_SRC)/verilator_shim.cpp $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice $(COSIM_DIR)/pin/
	sed -i -e 's/(1 << /((uint64_t)1 << /g' $(COSIM_DIR)/pin/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_DIR)/pin/verilator_shim.cpp
	cd $(COSIM_DIR)/pin && $(NGSPICE) vlnggen -- --no-timing --timescale 1ns/1fs \
		--top-module denro_trim_cosim $(addprefix ../../../,$(TRIM_RTL)) > vlnggen.log 2>&1
	mv $(COSIM_DIR)/pin/.so $@

# ngspice's Verilator shim keeps its simulation context in a smart pointer
# that is freed when set-up returns, and with --timing every step reads that
# context again. The library with its own reference is therefore built from
# a copy of the shim, made in a temporary folder outside the project, whose
# context lives as long as the model. vlnggen takes the shim from its working
# folder first. An earlier library is removed first, so that a failed build
# leaves none behind for the final test to find.

$(COSIM_DIR)/denro_trim_cosim_ref.so: $(TRIM_RTL)
	rm -f $@
	rm -rf $(COSIM_DIR)/ref
	mkdir -p $(COSIM_DIR)/ref
	work=$$(mktemp -d) && \
	cp -r $(NGSPICE_SRC)/verilator_shim.cpp $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice $$work/ && \
	sed -i -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
		-e 's/(1 << /((uint64_t)1 << /g' $$work/verilator_shim.cpp && \
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $$work/verilator_shim.cpp && \
	grep -q 'new Vlng{contextp}' $$work/verilator_shim.cpp && \
	! grep -q '(1 << ' $$work/verilator_shim.cpp && \
	sources=$$(for file in $(TRIM_RTL); do realpath --relative-to=$$work $$file; done) && \
	(cd $$work && $(NGSPICE) vlnggen -- --timing --timescale 1ns/1fs \
		--top-module denro_trim_cosim_ref $$sources > vlnggen.log 2>&1) ; \
	status=$$?; cp $$work/vlnggen.log $(COSIM_DIR)/ref/; \
	if [ $$status -eq 0 ] && [ -f $$work/.so ]; then mv $$work/.so $@; fi; \
	rm -rf $$work; test -f $@

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

# Self-checking testbench around the model, and the reset test, in Icarus
logic:
	signoff sim signoff/denro.toml logic reset --corner tt --out $(BUILD)/sim/logic

# denro_trim through OpenROAD-flow-scripts into build/flow/work
flow:
	bash flow/run_flow.sh

# ----------------------------------------------------------------------------
# Sign-off and recorded sweeps
# ----------------------------------------------------------------------------

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# I_SUM/VTH from -40 C to 125 C, and I_SUM against the ramp voltage at
# code 63, at each corner. Each run leaves its table in its run folder.
sweep-isum:
	for corner in $(CORNERS); do \
		signoff sim sweeps/sweeps.toml sweep_isum --corner $$corner --samples 0 \
			--out $(BUILD)/sweeps/isum_$$corner || exit 1; \
	done

sweep-headroom:
	for corner in $(CORNERS); do \
		signoff sim sweeps/sweeps.toml sweep_headroom --corner $$corner --samples 0 \
			--out $(BUILD)/sweeps/headroom_$$corner || exit 1; \
	done

# Period jitter estimated from .noise of I_SUM, VTH and the comparator
jitter:
	for corner in $(CORNERS); do \
		signoff sim sweeps/sweeps.toml jitter --corner $$corner --samples 0 \
			--out $(BUILD)/sweeps/jitter_$$corner || exit 1; \
	done

# The bandgap's I_PTAT from -40 C to 125 C in 30 seeded mismatch samples at
# each corner, on the extracted leaves and on their schematics. The spread
# of its hot-to-cold ratio is the slope error that the amplifier's offset
# leaves.
ptat-mismatch: layout
	for corner in $(CORNERS); do \
		signoff sim sweeps/sweeps.toml sweep_ptat --corner $$corner --samples 30 -j 2 \
			--out $(BUILD)/sweeps/ptat_mismatch_$$corner || exit 1; \
		signoff sim sweeps/sweeps.toml sweep_ptat --corner $$corner --samples 30 -j 2 --schematic \
			--out $(BUILD)/sweeps/ptat_mismatch_schematic_$$corner || exit 1; \
	done

# The model bench on three seeded mismatch samples at the two extreme
# corners, where the model is fitted to each sample's own blocks and compared
# with the same sample's whole circuit.
model-mismatch: build
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/denro.toml model --corner $$corner --samples 3 -j 3 \
			--out $(BUILD)/sweeps/model_mismatch_$$corner || exit 1; \
	done

# Each drawn leaf's own bench with 30 seeded mismatch samples at the two
# extreme corners, which its rows, run at tt or without samples, do not
# reach
LEAF_BENCHES := bandgap_amp:amp_offset bandgap_core:core_vth ctat_ota:ota_offset ctat_core:r3_segments curvature:knees

leaf-mismatch: layout
	for corner in ss_cold ff_hot; do \
		for pair in $(LEAF_BENCHES); do \
			cell=$${pair%%:*}; bench=$${pair##*:}; \
			signoff sim signoff/$$cell.toml $$bench --corner $$corner --samples 30 -j 2 \
				--out $(BUILD)/sweeps/leaf_$${bench}_$$corner || exit 1; \
		done; \
	done

# Drift with ten seeded mismatch samples at the two extreme corners, which
# the locked mismatch rows do not reach.
drift-mismatch: build
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/denro.toml drift --corner $$corner --samples 10 -j 4 \
			--out $(BUILD)/sweeps/drift_mismatch_$$corner || exit 1; \
	done

# The curvature bench with ten seeded mismatch samples at the two extreme
# corners: the spread of the knees and of the hinge currents.
curvature-mismatch: build
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/denro.toml curvature --corner $$corner --samples 10 -j 4 \
			--out $(BUILD)/sweeps/curvature_mismatch_$$corner || exit 1; \
	done

# The oscillator and the DAC with ten seeded mismatch samples at the two
# extreme corners, which the locked duty and DAC-step mismatch rows, run at
# tt only, do not reach (sweeps/mismatch.toml, rows at the same limits)
corner-mismatch: build
	signoff sim sweeps/mismatch.toml osc_mismatch dac_mismatch --samples 10 -j 4 \
		--out $(BUILD)/sweeps/corner_mismatch

# Drift after both production trims, the 25 C trim and the slope search at
# 125 C, with ten seeded mismatch samples at the two extreme corners. Each
# sample runs its own search.
slope-drift: build
	for corner in ss_cold ff_hot; do \
		signoff sim sweeps/slope.toml slope_drift --corner $$corner --samples 10 -j 4 \
			--out $(BUILD)/sweeps/slope_drift_$$corner || exit 1; \
	done

# Both searches of the trim logic in d_cosim around the whole circuit at tt,
# the 25 C trim and the slope search at 125 C, then drift at the codes found
slope-search: build
	signoff sim sweeps/slope.toml slope_search --corner tt --samples 0 \
		--out $(BUILD)/sweeps/slope_search_tt

# Each block's shortest bench at the crossings of the specification's ranges,
# with drift and trim reach where the passives cross the transistors.
CROSSINGS        := ss_cold_typ_rc ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := osc dac bg_loop ctat_loop bg_start curvature

crossings: build
	for corner in $(CROSSINGS); do \
		signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 4 \
			--out $(BUILD)/crossings/$$corner || exit 1; \
	done
	for corner in ss_cold_low_rc ff_hot_high_rc; do \
		signoff sim sweeps/crossings.toml drift --corner $$corner --samples 0 \
			--out $(BUILD)/crossings/drift_$$corner || exit 1; \
	done

# Mean VDDA current of each block while oscillating at tt, code 32, on the
# extracted core of sweeps/supply.toml
supply-blocks: layout
	signoff sim sweeps/supply.toml supply_blocks --corner tt --samples 0 \
		--out $(BUILD)/sweeps/supply_blocks_tt

# Mean VDDA current of each block with EN low, at each corner
supply-off: layout
	for corner in $(CORNERS); do \
		signoff sim sweeps/supply.toml supply_off --corner $$corner --samples 0 \
			--out $(BUILD)/sweeps/supply_off_$$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Measurement scripts
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf $(COSIM_DIR) $(BUILD)/sweeps

# ----------------------------------------------------------------------------
# Drawn leaf cells
# ----------------------------------------------------------------------------
# One target draws every leaf, extracts it through layout/extract.toml
# (Magic, capacitance only, checked against its schematic) and merges the
# parallel units back into m = mult = N, so that the netlist the benches
# simulate is always made from the GDS just drawn. A leaf whose extraction
# fails gets no merged netlist, and its sign-off then fails on the missing
# file; the target itself goes on, so that a planted layout fault still
# builds.

.PHONY: layout layout-png

LEAVES    := relax_core bandgap_amp bandgap_core ctat_ota ctat_core curvature
DRAW      := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout:
	mkdir -p $(BUILD)/layout $(BUILD)/merged
	for cell in $(LEAVES); do \
		$(DRAW) layout/$$cell.py $(BUILD)/layout/$$cell.gds || exit 1; \
	done
	for cell in $(LEAVES); do \
		rm -f $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice; \
		if signoff extract layout/extract.toml $$cell > $(BUILD)/layout/$$cell.extract.log 2>&1; then \
			$(PYTHON) scripts/merge_extracted.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
		else \
			echo "extraction of $$cell failed, no merged netlist; see $(BUILD)/layout/$$cell.extract.log"; \
		fi; \
	done

# Datasheet curves from the last sign-off run of signoff/denro.toml
plots:
	$(PYTHON) scripts/plot_datasheet.py $(BUILD)/signoff/denro doc

# Pictures of the drawn leaf cells
layout-png: layout
	for cell in $(LEAVES); do \
		$(DRAW) layout/plot_layout.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done
