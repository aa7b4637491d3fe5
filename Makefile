# wurfspot-centroid

PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: all models logic test signoff clean

all: models logic benches/channel_spots.inc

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
