# wurfspot-centroid

PYTHON ?= python3
CORNERS := tt ss ff

.PHONY: all models logic test signoff clean

all: models logic

# model headers for block testbenches
models: $(foreach c,$(CORNERS),build/models/$(c).spice)

build/models/%.spice: tools/models_header.py
	@mkdir -p $(@D)
	$(PYTHON) tools/models_header.py $* $@

clean:
	rm -rf build
