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
