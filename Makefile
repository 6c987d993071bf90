# heron-trim

CONFIG := signoff/heron_trim.toml
PYTHON_EXE ?= python3
TRIM_NT := 68
TRIM_NB := 465
TC_NF := 8

.PHONY: all rtl netlists layout plot plots trim core ctrl_bench ctrl_reset flow test unit signoff crossings mismatch clean

all: rtl netlists layout

# Controller for ngspice co-simulation
rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv rtl/trim_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_ctrl_cosim -o $@ rtl/trim_ctrl_cosim.sv rtl/trim_ctrl.sv

# Generated trim array netlist
netlists: spice/trim_array.spice spice/tc_trim.spice

spice/trim_array.spice: scripts/gen_trim_array.py Makefile
	python3 scripts/gen_trim_array.py --nt $(TRIM_NT) --nb $(TRIM_NB) -o $@

spice/tc_trim.spice: scripts/gen_tc_trim.py scripts/gen_trim_array.py Makefile
	python3 scripts/gen_tc_trim.py --nf $(TC_NF) -o $@

# Trim array layout, drawn for the same unit counts
layout: build/gds/trim_array.gds

build/gds/trim_array.gds: layout/trim_array.py layout/kit.py Makefile
	mkdir -p build/gds
	$(PYTHON_EXE) layout/trim_array.py --nt $(TRIM_NT) --nb $(TRIM_NB) -o $@

# Picture of the layout for the documents
plot: build/gds/trim_array.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/trim_array.gds doc/trim_array_layout.png

# Datasheet plots from the last sign-off run
PLOT_DIR ?= doc/plots

plots:
	python3 scripts/plot_datasheet.py --runs build/signoff/heron_trim/spec $(PLOT_DIR)

# Whole macro trimmed at typical
trim: all
	signoff sim $(CONFIG) trim --corner tt

# Core over temperature
core: all
	signoff sim $(CONFIG) core --corner tt

# Controller bench and reset test in Icarus
ctrl_bench ctrl_reset:
	SIGNOFF_DIR=build/ctrl bash benches/ctrl.sh $@

# Controller through the stock OpenROAD flow
flow:
	SIGNOFF_DIR=build/flow scripts/flow.sh

# Unit tests, then the whole sign-off
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

# Both configurations run even when the first fails
signoff: all
	status=0; \
	signoff run signoff/trim_array.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Records outside CI, written to doc/
JOBS ?= 4

crossings: all
	python3 scripts/records.py crossings --jobs $(JOBS)

mismatch: all
	python3 scripts/records.py mismatch --jobs $(JOBS) --samples 30 --corner-samples 10

clean:
	rm -rf build
