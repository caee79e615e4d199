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

# At most four runs at once: on this machine's eight cores every run slowed by
# about two when all eight ran, which took the whole-circuit run past its limit.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

signoff: rtl extracted
	signoff run signoff/core.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/crossings.toml -j $(JOBS)

# README's test command: the project's own tests, then sign-off, whole
test: setup unit signoff

# whole circuit at the typical corner, printing its figures
main: setup rtl extracted
	signoff sim $(CONFIG) whole --corner tt

clean:
	rm -rf build

# LONGER RECORDS
# Outside CI. Every bench once at each crossed corner, each run in its own
# folder, tabled in doc/crossings.md.
CROSSING_BENCHES = lna_sp lna_noise trim conv cal startup comparator
CROSSING_CORNERS = ss_cold_low ss_hot_low ff_cold_high ff_hot_low ff_hot_high fs_hot_low fs_cold_high \
	sf_hot_low sf_cold_high

crossings: rtl extracted
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P $(JOBS) -L 1 sh -c 'ramps=""; [ $$0 = startup ] && ramps="--at ramp=1u,100u"; \
		signoff sim signoff/crossings.toml $$0 --corner $$1 $$ramps --out build/crossings/$$0_$$1 \
		> build/crossings/$$0_$$1.log 2>&1'
	$(PYTHON) -m promixcal.crossings --root build/crossings > doc/crossings.md

# Gain at -50 and -30 dBm at the four corners, for the compression it prints.
compression: rtl extracted
	signoff sim $(CONFIG) compression -j $(JOBS)

# The code that cal keeps on five mismatch dies against the model's, in doc/mismatch_codes.md.
mismatch-codes: rtl extracted
	signoff sim $(CONFIG) cal_die --corner tt --samples 5 -j $(JOBS)
	signoff sim $(CONFIG) model_offset --corner tt --samples 5 -j $(JOBS)
	$(PYTHON) -m promixcal.compare_codes > doc/mismatch_codes.md

# doc/calibration.png and doc/trim.png from the last signoff run (needs matplotlib),
# and doc/core_layout.png from the drawn core
plots: layout
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-plots.txt
	$(PYTHON) -m promixcal.plots
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/core.gds doc/core_layout.png
