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

# ---------------------------------------------------------------- checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
