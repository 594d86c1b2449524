# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the flash TDC
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tdc.toml

.PHONY: all rtl layout test pytest encoder-test signoff ramp-tt clean

all: rtl

# encoder, compiled for co-simulation in ngspice
rtl: build/rtl/tdc_encoder_cosim.vvp

build/rtl/tdc_encoder_cosim.vvp: rtl/tdc_encoder.sv rtl/tdc_encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tdc_encoder_cosim -o $@ $^

# drawn core: the GDS for sign-off and the picture in doc/
KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/tdc_delayline.gds doc/tdc_delayline_layout.png

build/gds/tdc_delayline.gds: layout/tdc_delayline.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

doc/tdc_delayline_layout.png: layout/tdc_delayline.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd png=$@

# tests
test: pytest encoder-test

pytest:
	$(PYTHON) -m pytest -q tests

encoder-test:
	bash tests/encoder/run_encoder_test.sh

# Sign-off, every check of every configuration. Each ramp run starts four
# ngspice processes, so two benches at a time fill eight cores; more only
# share the cores and cost CPU time.
JOBS ?= 2

signoff: rtl
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# the whole converter at the typical corner
ramp-tt: rtl
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

clean:
	rm -rf build
