PYTHON ?= python3
CONFIG = signoff/promixcal.toml

.PHONY: all setup rtl layout extracted unit signoff test main plots crossings compression mismatch-codes clean

PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT = layout/core.py layout/devices.py layout/quad.py layout/tail.py layout/trimdac.py \
	layout/ifamp.py layout/comparator.py

all: rtl extracted

setup: build/.setup

build/.setup: .ci/install requirements.txt
	bash .ci/install

rtl: build/sar.vvp

build/sar.vvp: rtl/sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# DRAWN CORE
# The GDS is drawn by script, Magic extracts it through signoff, and the benches
# simulate the reduction of that flat netlist. The extraction reads the core's
# configuration without its extracted key, whose file it is about to make.
layout: build/gds/core.gds

build/gds/core.gds: $(LAYOUT)
	mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/core.py $@

extracted: build/extracted/core.reduced.spice

build/extracted/core.reduced.spice: build/gds/core.gds circuits/core.spice circuits/quad.spice \
		circuits/tail.spice circuits/trimdac.spice circuits/ifamp.spice circuits/comparator.spice \
		promixcal/reduce.py
	grep -v '^extracted' signoff/core.toml > build/extract.toml
	signoff extract build/extract.toml core
	$(PYTHON) -m promixcal.reduce build/extracted/core.spice $@

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# README's test command: the project's own tests, then sign-off, whole
test: setup unit signoff

# whole circuit at the typical corner, printing its figures
main: setup rtl extracted
	signoff sim $(CONFIG) whole --corner tt

clean:
	rm -rf build

# LONGER RECORDS
# Outside CI. Every bench once at each crossed corner, tabled in doc/crossings.md.
CROSSING_BENCHES = lna_sp lna_noise trim conv cal startup comparator

crossings: rtl extracted
	for bench in $(CROSSING_BENCHES); do signoff sim signoff/crossings.toml $$bench || exit 1; done
	$(PYTHON) -m promixcal.crossings > doc/crossings.md

# Gain at -50 and -30 dBm at the four corners, for the compression it prints.
compression: rtl extracted
	signoff sim $(CONFIG) compression

# The code that cal keeps on five mismatch dies against the model's, in doc/mismatch_codes.md.
mismatch-codes: rtl extracted
	signoff sim $(CONFIG) cal_die --corner tt --samples 5
	signoff sim $(CONFIG) model_offset --corner tt --samples 5
	$(PYTHON) -m promixcal.compare_codes > doc/mismatch_codes.md

# doc/calibration.png and doc/trim.png from the last signoff run (needs matplotlib),
# and doc/core_layout.png from the drawn core
plots: layout
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-plots.txt
	$(PYTHON) -m promixcal.plots
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/core.gds doc/core_layout.png
