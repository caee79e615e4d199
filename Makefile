PYTHON ?= python3
CONFIG = signoff/promixcal.toml

.PHONY: all setup rtl unit signoff test main plots clean

all: rtl

setup: build/.setup

build/.setup: .ci/install requirements.txt
	bash .ci/install

rtl: build/sar.vvp

build/sar.vvp: rtl/sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# README's test command: the project's own tests, then sign-off, whole
test: setup unit signoff

# whole circuit at the typical corner, printing its figures
main: setup rtl
	signoff sim $(CONFIG) whole --corner tt

clean:
	rm -rf build

# doc/calibration.png and doc/trim.png from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-plots.txt
	$(PYTHON) -m promixcal.plots
