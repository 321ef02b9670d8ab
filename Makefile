SIGNOFF_CONFIG := signoff/dercol.toml
CORNER ?= tt

.PHONY: all rtl cosim test convert sim signoff plots clean

all: rtl

# DECIMATOR RTL
PDK_ROOT ?= /opt/pdk
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_SOURCES := rtl/coefficient_generator.sv rtl/column_accumulator.sv rtl/decimator.sv
KIT_CELLS := build/rtl/sg13g2_lgcp_1.v $(CELL_VERILOG)/sg13g2_udp.v
COSIM_OSR := 128 64

# Icarus 12 and older leave the delayed signals of the kit's clock gate undriven, so its gated clock never runs.
ICARUS_13 = iverilog -V 2>/dev/null | grep -Eq '^Icarus Verilog version (1[3-9]|[2-9][0-9])' || { echo 'Icarus Verilog 13 or later is needed' >&2; exit 1; }

rtl: build/rtl/decimator.vvp cosim

# d_cosim images for the function (128) and startup (64) decks
cosim: $(foreach osr,$(COSIM_OSR),build/rtl/decimator_cosim_$(osr).vvp)

# Icarus stops on specify paths elsewhere in the kit's cell file, so the clock gate is cut out of it.
build/rtl/sg13g2_lgcp_1.v: $(CELL_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(@D)
	awk '/^module sg13g2_lgcp_1 /{print "`timescale 1ns/10ps"; print "`celldefine"; keep=1} keep{print} keep && /^endmodule/{print "`endcelldefine"; exit}' $< > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

build/rtl/decimator.vvp: $(RTL_SOURCES) $(KIT_CELLS)
	@$(ICARUS_13)
	iverilog -g2012 -Wall -s decimator -o $@ $^

build/rtl/decimator_cosim_%.vvp: benches/decimator_cosim.sv $(RTL_SOURCES) $(KIT_CELLS)
	@$(ICARUS_13)
	iverilog -g2012 -s decimator_cosim -Pdecimator_cosim.OSR=$* -o $@ $^

# DECIMATOR THROUGH THE STOCK FLOW
# Runs in build/flow, at the slow and fast corners.
.PHONY: flow
flow:
	python3 flow/run.py

# CONVERSIONS AT ONE CORNER
convert: rtl
	signoff sim $(SIGNOFF_CONFIG) function --corner $(CORNER)

sim: rtl
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: rtl
	python3 -m pytest -q tests

# SIGN-OFF
signoff: rtl
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

# DATASHEET PLOTS
# From the last full sign-off run in build/signoff/dercol.
plots:
	python3 python/plots.py build/signoff/dercol

# DRAWN CORE
PYTHON_EXE ?= python3
.PHONY: layout layout-plot

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/core_layout.png

# RESULTS TABLE
# The README table between its markers, from the last full sign-off run in build/signoff/dercol.
.PHONY: results
results:
	python3 python/results_table.py build/signoff/dercol

# REFERRAL CHECK
# The patch puts the source into the core's schematic, so the check runs on the schematic core.
# The integrator must step by Cs/Ci times 2 mV a cycle with the chop phases held, and drift less than a tenth of
# that over each pair of cycles while they toggle. The first two cycles after rst are both straight, so the pairs
# start from the second cycle, where both ends of a pair hold the same chop state.
REFERRAL_OUT ?= build/referral/out
REFERRAL_JOBS ?= 2
REFERRAL_STEP_MV := 1.0

.PHONY: referral

referral:
	rm -rf build/referral/base build/referral/offset $(REFERRAL_OUT)
	for copy in base offset; do \
	  mkdir -p build/referral/$$copy && \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/referral/$$copy && \
	  printf 'include = "signoff/dercol.toml"\n\n[[bench]]\nname = "referral"\ndeck = "benches/referral.sp"\n' \
	    > build/referral/$$copy/signoff/referral.toml || exit 1; \
	done
	cd build/referral/offset && patch -p1 < tests/cases/referral_offset.patch
	for copy in base offset; do for toggle in 0 1; do \
	  (cd build/referral/$$copy && signoff sim signoff/referral.toml referral --corner tt --at toggle=$$toggle --schematic \
	    --out $(abspath $(REFERRAL_OUT))/$$copy-$$toggle -j $(REFERRAL_JOBS)) || exit 1; \
	done; done
	for toggle in 0 1; do \
	  base=$$(find $(REFERRAL_OUT)/base-$$toggle -name referral_states.txt); \
	  offset=$$(find $(REFERRAL_OUT)/offset-$$toggle -name referral_states.txt); \
	  test -s "$$base" && test -s "$$offset" || { echo "referral: no states for toggle=$$toggle" >&2; exit 1; }; \
	  paste "$$base" "$$offset" | awk -v toggle=$$toggle -v step=$(REFERRAL_STEP_MV) '\
	    NF != 18 { print "referral: expected 9 states in each run" > "/dev/stderr"; exit 1 } \
	    { fail = 0; line = ""; \
	      for (i = 1; i <= 9; i++) difference[i] = $$(i + 9) - $$i; \
	      if (toggle == 0) { \
	        for (i = 1; i < 9; i++) { d = difference[i + 1] - difference[i]; line = line sprintf(" %.3f", d); \
	          if (d < 0) d = -d; if (d < 0.9 * step || d > 1.1 * step) fail = 1 } \
	        print "held chop phases, step of the difference per cycle (mV):" line " against " step " +- 10%" } \
	      else { \
	        for (i = 2; i + 2 <= 9; i++) { d = difference[i + 2] - difference[i]; line = line sprintf(" %.3f", d); \
	          if (d < 0) d = -d; if (d >= 0.1 * step) fail = 1 } \
	        print "toggling chop phases, drift of the difference per pair of cycles (mV):" line " against " 0.1 * step } \
	      if (fail) { print "referral: FAIL" > "/dev/stderr"; exit 1 } }' || exit 1; \
	done
	@echo "referral: pass"

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI. Every bench runs at
# the corner's own temperature.
CROSSINGS := ss_hot:85 ff_low_hot:85 ff_cold:-20 ss_passives_fast:-20 ff_passives_slow:85
CROSSING_BENCHES := gain stability settle noise clkgen comparator power
CROSSINGS_JOBS ?= 4

.PHONY: crossings
# signoff sim exits non-zero on a missed row or a failed run. That crossing is reported, the others still run, and
# the target then exits non-zero.
crossings: rtl layout
	mkdir -p build/crossings
	status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --at temp=$$temp \
	    --out build/crossings/$$corner -j $(CROSSINGS_JOBS) > build/crossings/$$corner.log 2>&1 || status=1; \
	  grep -E '^row |^[a-z]+ [a-z_]+ temp=' build/crossings/$$corner.log; \
	done; exit $$status
