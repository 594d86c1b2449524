# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of the flash TDC
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/tdc.toml

.PHONY: all setup rtl layout test pytest encoder-test flow signoff ramp-tt clean

all: rtl

# encoder, compiled for co-simulation in ngspice
rtl: build/rtl/tdc_encoder_cosim.vvp

build/rtl/tdc_encoder_cosim.vvp: rtl/tdc_encoder.sv rtl/tdc_encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tdc_encoder_cosim -o $@ $^

# drawn core: the GDS for sign-off and the picture in doc/
KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/gds/tdc_delayline.gds build/gds/tdc_sampler.gds doc/tdc_delayline_layout.png

build/gds/tdc_delayline.gds: layout/tdc_delayline.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

build/gds/tdc_sampler.gds: layout/tdc_sampler.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

doc/tdc_delayline_layout.png: layout/tdc_delayline.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd png=$@

# encoder through the stock OpenROAD flow, timed at both corners
flow:
	bash flow/flow.sh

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

signoff: setup rtl layout
	$(SIGNOFF) run -j 2 signoff/tdc_delayline.toml > build/signoff-tdc_delayline.log 2>&1 & \
	line=$$!; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG); tdc=$$?; \
	wait $$line; core=$$?; \
	echo; cat build/signoff-tdc_delayline.log; \
	exit $$((tdc > core ? tdc : core))

# One fine-range ramp at 250 MS/s at tt, about 15 minutes. The overrides give
# every ramp row the same conditions, so the early-STOP and 500 MS/s variants
# collapse into this one run.
DTLO := $(shell sed -n 's/^\.param dtlo=//p' benches/ramp.sp)
DTHI := $(shell sed -n 's/^\.param dthi=//p' benches/ramp.sp)

ramp-tt: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --at fs_mhz=250 --at rngv=0 --at step=2p --at dtlo=$(DTLO) --at dthi=$(DTHI)

clean:
	rm -rf build
