# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the flash TDC
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tdc.toml

.PHONY: all setup rtl layout encoder test pytest encoder-test flow signoff ramp-tt clean

all: rtl

# encoder, compiled for the replay of the whole-converter runs
rtl: build/rtl/tb_encoder_replay.vvp

build/rtl/tb_encoder_replay.vvp: rtl/tdc_encoder.sv benches/tb_encoder_replay.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_encoder_replay -o $@ $^

# drawn core: the GDS for sign-off and the picture in doc/
KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_SRC    := layout/tdc_core.py layout/tdc_delayline.py layout/tdc_sampler.py

layout: build/gds/tdc_core.gds doc/tdc_core_layout.png

build/gds/tdc_core.gds: $(CORE_SRC)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

doc/tdc_core_layout.png: $(CORE_SRC)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd png=$@

# encoder through the stock OpenROAD flow, timed at both corners
flow:
	bash flow/flow.sh

# The routed encoder as the kit's cells (CDL) with its wiring (SPEF), whose
# supply power the ramp bench measures beside the analog top's
ROUTED   := build/flow/orfs/results/ihp-sg13g2/tdc_encoder/base
FLOW_SRC := rtl/tdc_encoder.sv $(wildcard flow/*)

encoder: $(ROUTED)/6_final.cdl

$(ROUTED)/6_final.cdl: $(FLOW_SRC)
	mkdir -p build
	bash flow/flow.sh > build/flow.txt

# Python packages that the measurement code, the layout script and the tests
# import
PACKAGES := numpy scipy pytest matplotlib klayout

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

# tests
test: setup pytest encoder-test

pytest:
	$(PYTHON) -m pytest -q tests

encoder-test:
	bash tests/encoder/run_encoder_test.sh

# Sign-off, every check of both configurations. The drawn core's run is
# short and goes alongside. Each ramp run starts four ngspice processes and
# takes one slot, so four slots keep eight cores busy while the short benches
# still find room.
JOBS ?= 4

signoff: setup rtl layout encoder
	$(SIGNOFF) run -j 2 signoff/tdc_core.toml > build/signoff-tdc_core.log 2>&1 & \
	drawn=$$!; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG); tdc=$$?; \
	wait $$drawn; core=$$?; \
	echo; cat build/signoff-tdc_core.log; \
	exit $$((tdc > core ? tdc : core))

# One fine-range ramp at 250 MS/s at tt, about 15 minutes, in a configuration
# of its own that holds that run alone. SIMFLAGS=--schematic runs it before
# the core is drawn.
SIMFLAGS ?=

ramp-tt: setup rtl layout encoder
	$(SIGNOFF) sim benches/ramp_tt.toml ramp --corner tt $(SIMFLAGS)

clean:
	rm -rf build
