# ------------------------------------------------------------------ #
# Makefile  build, sweeps, benches and sign-off of phekey             #
# ------------------------------------------------------------------ #

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/phekey.toml

RTL      := rtl/phekey_seq.sv
COSIM    := build/cosim/phekey_seq_cosim.vvp
SEQ_TB   := build/tb/phekey_seq_tb.vvp
RESET_TB := build/tb/phekey_seq_reset_tb.vvp

.PHONY: all cosim rtl sizing whole seq-bench seq-reset test signoff clean

all: cosim rtl $(SEQ_TB) $(RESET_TB)

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

$(COSIM): $(RTL) rtl/phekey_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s phekey_seq_cosim -o $@ $^

rtl: build/rtl/phekey_seq.json

build/rtl/phekey_seq.json: $(RTL)
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL); synth -top phekey_seq; write_json $@"

$(SEQ_TB): $(RTL) tb/array_model.sv tb/phekey_seq_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(RESET_TB): $(RTL) tb/phekey_seq_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

seq-bench: $(SEQ_TB)
	vvp -n $(SEQ_TB)

seq-reset: $(RESET_TB)
	vvp -n $(RESET_TB)

# ---------------------------------------------------------------- analog
sizing:
	$(PYTHON) sizing/sweep.py

# the whole circuit at typical, printing the column's word and its figures
whole: cosim
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# ---------------------------------------------------------------- layout
# GDS of the drawn leaves and the column, and the netlists that LVS reads
LAYOUT_NETLISTS := puc_cell ref_cell precharge sense_amp column
JUNCTIONS       := island_pw2dn|parasitic__diode_ps2dn

.PHONY: layout layout-picture

layout: build/gds/column.gds $(LAYOUT_NETLISTS:%=build/layout/%.spice)

build/gds/column.gds: layout/column.py
	$(PYTHON) layout/column.py build/gds

# The well junctions of the island are no drawn devices, so they are left
# out of the netlist that the layout is matched with (doc/layout.md, 3).
build/layout/%.spice: design/%.spice
	mkdir -p $(dir $@)
	awk '/^\+/ { if (skip) next } { skip = 0 } /$(JUNCTIONS)/ { skip = 1; next } { print }' $< > $@

build/layout/column.spice: $(LAYOUT_NETLISTS:%=design/%.spice)
	mkdir -p $(dir $@)
	awk '/^\+/ { if (skip) next } { skip = 0 } /$(JUNCTIONS)/ { skip = 1; next } { print }' $^ > $@

layout-picture: build/gds/column.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/gds/column.gds doc/column.png

# ---------------------------------------------------------------- checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
