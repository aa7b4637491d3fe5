# wurfspot-centroid

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNERS := tt ss ff

.PHONY: all models logic synth layout clean crossings plots flow

all: models logic synth layout benches/channel_spots.inc benches/core_spots.inc

# model headers for block testbenches
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: tools/models_header.py
	@mkdir -p $(@D)
	$(PYTHON) tools/models_header.py $* $@

clean:
	rm -rf build

# controller for ngspice d_cosim
logic: build/sim/sar_ctrl_cosim.vvp

build/sim/sar_ctrl_cosim.vvp: sim/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# generated bench stimulus
benches/channel_spots.inc: tools/channel_spots.py measure/centroid.py
	$(PYTHON) tools/channel_spots.py $@

benches/core_spots.inc: tools/channel_spots.py measure/centroid.py
	$(PYTHON) tools/channel_spots.py --dc $@

# controller in kit cells, for the power testbench
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

synth: build/logic/sar_ctrl_cells.spice

build/logic/tt.lib:
	@mkdir -p $(@D)
	cp $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/logic/sar_ctrl.json: logic/synth.ys rtl/sar_ctrl.sv build/logic/tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s logic/synth.ys

build/logic/sar_ctrl_cells.spice: build/logic/sar_ctrl.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice sar_ctrl $@

# controller through the kit's OpenROAD flow, into build/flow (about 5 minutes)
flow:
	$(PYTHON) benches/flow.py

# drawn blocks, redrawn on every call
DRAWN := core amp16 sar_dac

layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

doc/core_layout.png: layout/picture.py layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds $@

doc/amp16_layout.png: layout/picture.py layout
	$(PYTHON_EXE) layout/picture.py build/gds/amp16.gds $@

doc/sar_dac_layout.png: layout/picture.py layout
	$(PYTHON_EXE) layout/picture.py build/gds/sar_dac.gds $@

# datasheet plots from a finished sign-off of channel.toml
# Name the run for the plots' titles with RUN="run F".
plots:
	$(PYTHON) doc/plots.py build/signoff/channel $(if $(RUN),--run "$(RUN)")

# crossings of the ranges, outside CI
# The settle and stability testbenches run on the drawn blocks at every corner of
# signoff/crossings.toml, into build/crossings/drawn. Each block's shortest
# testbench then runs once at each crossing, with its log in build/crossings.
CROSSINGS := ff_low_supply ss_high_supply ss_hot ff_passives_high ss_passives_low
CROSSING_BENCHES := core_headroom core_diode amp_loop bias_currents mux_settle dac_convert comp_noise
CROSSING_DECKS := $(foreach b,$(CROSSING_BENCHES),benches/blocks/$(b).spice)
DRAWN_CROSSINGS := $(shell sed -n 's/^name = "\([a-z_]*_[0-9]v[0-9]*_[0-9]*c\)"$$/\1/p' signoff/crossings.toml | paste -sd, -)

crossings: benches/core_spots.inc layout
	@mkdir -p build/crossings
	signoff sim signoff/crossings.toml settle stability --corner $(DRAWN_CROSSINGS) \
	  -j $(shell nproc) --out build/crossings/drawn > build/crossings/drawn.log 2>&1 || \
	  { tail -n 5 build/crossings/drawn.log; exit 1; }
	@tail -n 4 build/crossings/drawn.log
	@for corner in $(CROSSINGS); do \
	  for deck in $(CROSSING_DECKS); do \
	    name=$$(basename $$deck .spice); \
	    echo "crossings: $$name at $$corner"; \
	    tools/run_block.sh $$deck $$corner > build/crossings/$$name.$$corner.log 2>&1 || exit 1; \
	    if grep -q "^Error\|FAIL" build/crossings/$$name.$$corner.log; then \
	      echo "crossings: $$name at $$corner reported an error or a failure"; fi; \
	  done; \
	done
