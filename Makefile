PYTHON ?= python3
CONFIG = signoff/promixcal.toml

.PHONY: all setup rtl layout extracted unit signoff test main plots crossings band compression transfer mismatch-100 records mismatch-codes clean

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

# The logic through the kit's OpenROAD flow, in build/flow/run, printing its
# slack, violations and power.
.PHONY: sar-flow
sar-flow:
	$(PYTHON) -m promixcal.sar_flow

# LOGIC BENCHES
# Compiled on every run, so that a patched rtl/sar.sv is never judged by an
# older build. Each fails when Icarus fails or a figure is missing from its log.
.PHONY: sar-bench sar-reset

sar-bench:
	mkdir -p build
	iverilog -g2012 -o build/sar_bench.vvp benches/sar_bench.sv rtl/sar.sv
	vvp -n build/sar_bench.vvp > build/sar_bench.log; status=$$?; cat build/sar_bench.log; \
		[ $$status -eq 0 ] && grep -q '^failures = [0-9]' build/sar_bench.log && grep -q '^cases = [0-9]' build/sar_bench.log

sar-reset:
	mkdir -p build
	iverilog -g2012 -o build/sar_reset.vvp benches/sar_reset.sv rtl/sar.sv
	vvp -n build/sar_reset.vvp > build/sar_reset.log; status=$$?; cat build/sar_reset.log; \
		[ $$status -eq 0 ] && grep -q '^unknown_outputs = [0-9]' build/sar_reset.log

# DRAWN CORE
# The GDS is drawn by script, Magic extracts it through signoff, and the benches
# simulate the reduction of that flat netlist. The extraction reads the core's
# configuration without its extracted key, whose file it is about to make.
layout: build/gds/core.gds

build/gds/core.gds: $(LAYOUT)
	mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/core.py $@

extracted: build/extracted/core.reduced.spice build/extracted/lna.reduced.spice build/extracted/lo_pads.reduced.spice

build/extracted/core.spice: build/gds/core.gds circuits/core.spice circuits/quad.spice \
		circuits/tail.spice circuits/trimdac.spice circuits/ifamp.spice circuits/comparator.spice
	grep -v '^extracted' signoff/core.toml > build/extract.toml
	signoff extract build/extract.toml core

build/extracted/core.reduced.spice: build/extracted/core.spice promixcal/reduce.py
	$(PYTHON) -m promixcal.reduce build/extracted/core.spice $@

unit:
	$(PYTHON) -m pytest -q tests

# One run a core, each ngspice on one thread. Eight LO transients at once on
# eight cores took 250 to 260 s a simulated microsecond, against 200 to 245 s
# with one to three runs beside them (ramp_cal and cal, 2026-12-21).
JOBS ?= $(shell nproc)

signoff: rtl extracted lef
	signoff run signoff/core.toml -j $(JOBS)
	signoff run signoff/lna.toml -j $(JOBS)
	signoff run signoff/lo_pads.toml -j $(JOBS)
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
# folder, tabled in doc/crossings.md. signoff sim judges every row of
# signoff/crossings.toml at each corner that it runs, also a row that CI holds
# at one crossing, and exits non-zero when one fails there (at ss_hot_low it
# refuses cal's 0.012 mV as seeming not to be in mV). Its status is therefore
# not the record's: the table fails on any run that is missing or gave no
# figures.
CROSSING_BENCHES = lna_sp lna_noise trim conv cal startup comparator
CROSSING_CORNERS = ss_cold_low ss_hot_low ff_cold_high ff_hot_low ff_hot_high fs_hot_low fs_cold_high \
	sf_hot_low sf_cold_high
# ramp_cal gets the deck's own plant, -45 uA, over signoff/crossings.toml's
# -64.06 uA at ff_hot_low, which would run out of trim range at the cold
# crossings with high passives.
STARTS = 100n,112.5n,125n,137.5n
comma = ,
space = $(empty) $(empty)

crossings: rtl extracted
	rm -rf build/crossings
	mkdir -p build/crossings
	-for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P $(JOBS) -L 1 sh -c 'ramps=""; [ $$0 = startup ] && ramps="--at ramp=1u,100u"; \
		signoff sim signoff/crossings.toml $$0 --corner $$1 $$ramps --out build/crossings/$$0_$$1 \
		> build/crossings/$$0_$$1.log 2>&1'
	-signoff sim signoff/crossings.toml ramp_cal --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
		--at start=$(STARTS) --at plant=-45u -j $(JOBS) --out build/crossings/ramp_cal > build/crossings/ramp_cal.log 2>&1
	$(PYTHON) -m promixcal.crossings --root build/crossings > doc/crossings.md

# Gain over the band at every corner, with S11 and the noise figure beside it
BAND = 2.40e9,2.425e9,2.45e9,2.475e9,2.50e9

band: rtl extracted
	rm -rf build/records/band build/records/lna_sp build/records/lna_noise
	signoff sim $(CONFIG) conv --at rf_hz=$(BAND) -j $(JOBS) --out build/records/band
	signoff sim $(CONFIG) lna_sp -j $(JOBS) --out build/records/lna_sp
	signoff sim $(CONFIG) lna_noise -j $(JOBS) --out build/records/lna_noise

# The chain at tt from -50 to -25 dBm, and the model beside it. rf_oc is the
# source's open-circuit peak, 2 mV at -50 dBm. Past -25 dBm the pad swings its
# lower diode into forward bias, where ngspice-45's diode stops the transient.
LEVELS = 2.000e-3,6.325e-3,11.25e-3,20.00e-3,25.18e-3,31.70e-3,35.57e-3

compression: rtl extracted
	rm -rf build/records/compression build/records/model
	signoff sim $(CONFIG) conv --corner tt --at rf_oc=$(LEVELS) -j $(JOBS) --out build/records/compression
	signoff sim $(CONFIG) model --corner tt --out build/records/model

# trim at every corner, for the transfer plot
transfer: rtl extracted
	rm -rf build/records/trim
	signoff sim $(CONFIG) trim -j $(JOBS) --out build/records/trim

# model_offset over 100 seeds
mismatch-100: rtl extracted
	rm -rf build/records/mismatch
	signoff sim $(CONFIG) model_offset --corner tt --samples 100 -j $(JOBS) --out build/records/mismatch

# cal at tt with the clock stopped after done, against the same deck with the
# clock running on
.PHONY: clock-stop whole-corners ramps

clock-stop: rtl extracted
	rm -rf build/records/clock_stop
	signoff sim $(CONFIG) clock_stop --corner tt --at stopped=0,1 -j $(JOBS) --out build/records/clock_stop

# whole at every corner, which CI runs at tt only
whole-corners: rtl extracted
	rm -rf build/records/whole
	signoff sim $(CONFIG) whole_corners --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/records/whole

# startup at every corner and crossing over supply ramps from 10 ns to 100 us.
# signoff sim also judges bias_ready_supply at each ramp, where only the 100 us
# ramp is its condition, and so exits non-zero; the table fails on any run that
# gave no figures.
RAMPS = 1e-8,1e-7,1e-6,1e-5,1e-4

ramps: rtl extracted
	rm -rf build/records/ramps build/records/ramps_crossed
	-signoff sim $(CONFIG) startup --at ramp=$(RAMPS) -j $(JOBS) --out build/records/ramps
	-signoff sim signoff/crossings.toml startup --at ramp=$(RAMPS) -j $(JOBS) --out build/records/ramps_crossed

records: band compression transfer mismatch-100 clock-stop whole-corners ramps
	$(PYTHON) -m promixcal.records > doc/records.md

# The code that cal keeps on five mismatch dies against the model's, in doc/mismatch_codes.md.
mismatch-codes: rtl extracted
	signoff sim $(CONFIG) cal_die --corner tt --samples 5 -j $(JOBS)
	signoff sim $(CONFIG) model_offset --corner tt --samples 5 -j $(JOBS)
	$(PYTHON) -m promixcal.compare_codes > doc/mismatch_codes.md

# The datasheet's curves (needs matplotlib): calibration and stability from the last
# signoff run, the others from the records, and the layouts' pictures from the GDS
plots: layout lna-picture lo-pads-picture
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-plots.txt
	$(PYTHON) -m promixcal.plots
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/core.gds doc/core_layout.png

# DRAWN LNA AND LEF ABSTRACTS
# The LNA is drawn, extracted and reduced as the core is, and signoff/lna.toml
# signs it off. Magic writes a LEF abstract of each drawn block from its GDS.
.PHONY: lna-layout lna-extracted lef lna-picture lo-pads-layout lo-pads-extracted lo-pads-picture

LNA_LAYOUT = layout/lna.py layout/devices.py layout/quad.py
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lna-layout: build/gds/lna.gds

build/gds/lna.gds: $(LNA_LAYOUT)
	mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/lna.py $@

lna-extracted: build/extracted/lna.reduced.spice

build/extracted/lna.spice: build/gds/lna.gds circuits/lna.spice
	grep -v '^extracted' signoff/lna.toml > build/extract_lna.toml
	signoff extract build/extract_lna.toml lna

build/extracted/lna.reduced.spice: build/extracted/lna.spice promixcal/reduce.py
	$(PYTHON) -m promixcal.reduce build/extracted/lna.spice $@

# The LO pads' diodes are a cell of their own, which no bench of the front end
# simulates. signoff/lo_pads.toml signs them off with their loading of the LO.
LO_PADS_LAYOUT = layout/lo_pads.py layout/devices.py

lo-pads-layout: build/gds/lo_pads.gds

build/gds/lo_pads.gds: $(LO_PADS_LAYOUT)
	mkdir -p build/gds
	$(PYTHON_KLAYOUT) layout/lo_pads.py $@

lo-pads-extracted: build/extracted/lo_pads.reduced.spice

build/extracted/lo_pads.spice: build/gds/lo_pads.gds circuits/lo_pads.spice
	grep -v '^extracted' signoff/lo_pads.toml > build/extract_lo_pads.toml
	signoff extract build/extract_lo_pads.toml lo_pads

build/extracted/lo_pads.reduced.spice: build/extracted/lo_pads.spice promixcal/reduce.py
	$(PYTHON) -m promixcal.reduce build/extracted/lo_pads.spice $@

lef: build/lef/core.lef build/lef/lna.lef build/lef/lo_pads.lef

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	CELL=$* GDS=$< LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1

lna-picture: build/gds/lna.gds
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/lna.gds doc/lna_layout.png

lo-pads-picture: build/gds/lo_pads.gds
	$(PYTHON_KLAYOUT) layout/picture.py build/gds/lo_pads.gds doc/lo_pads_layout.png
