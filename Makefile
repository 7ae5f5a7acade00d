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

.PHONY: all cosim rtl flow fixtures sizing whole sample-read sample-large whole-cut crossing seq-bench seq-reset test signoff clean

all: cosim rtl $(SEQ_TB) $(RESET_TB) layout fixtures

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

# the stock OpenROAD flow at the slow and fast corners, the routed slack and
# the sequencer's energy over one run (about 3 minutes on two cores)
flow:
	$(PYTHON) flow/flow.py

# ---------------------------------------------------------------- analog
sizing:
	$(PYTHON) sizing/sweep.py

# the benches' repeated-instance fixtures, which are committed
fixtures:
	$(PYTHON) benches/generate.py --check
	$(PYTHON) benches/make_read_timing.py --check
	$(PYTHON) benches/sample_read_generate.py --check

# Outside CI: the settled sample read through the array's read path at all
# seven temperature and supply points, two samples at SAMPLE_READ_CORNER,
# each reading READ_JOBS points at once (about 13 CPU minutes and 2 GB a
# point). Runs given one READ_SLOTS folder share READ_JOBS between them.
SAMPLE_READ_CORNER ?= tt
READ_JOBS          ?= 3
READ_SLOTS         ?=

sample-read: layout
	$(SIGNOFF) sim runs/sample_read.toml sample_read --corner $(SAMPLE_READ_CORNER) --samples 2 -j 2 \
	    -D read_jobs=$(READ_JOBS) -D read_slots=$(READ_SLOTS) --out build/sample_read/$(SAMPLE_READ_CORNER)

# Outside CI: a larger fixed-seed sample of the sample bench at tt and ss.

# Both corners run even where the first misses a row, and the target
# fails if either did.
sample-large: layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) sample --corner tt --samples 10 || status=1; \
	cp build/signoff/phekey.sim.sample/spec/values.csv build/sample-large-tt.csv || status=1; \
	$(SIGNOFF) sim $(CONFIG) sample --corner ss --samples 10 || status=1; \
	cp build/signoff/phekey.sim.sample/spec/values.csv build/sample-large-ss.csv || status=1; \
	exit $$status

# The whole bench at ss with its settle window cut to two settle periods.
# Its first sample's records, copied to tests/cases/whole_cut_window.txt,
# are the case on which the post is tested for unsettled bits.
whole-cut: cosim layout
	$(SIGNOFF) sim $(CONFIG) whole --corner ss --samples 2 -D window_periods=2 \
	    --out build/signoff/phekey.whole-cut
	{ echo '# records of make whole-cut (benches/whole.sp at ss, sample 1 of 2, window of 2 settle periods)'; \
	  cat build/signoff/phekey.whole-cut/spec/whole/ss_sample_1/records.txt; } > build/whole_cut_window.txt

# Outside CI: each block's shortest bench once at the crossings of the
# corners (phekey read path, section 6). runs/crossing.toml adds the two
# corners whose passives lie opposite the devices. Run it with -k, so that
# a crossing that fails leaves the others running.
CROSSINGS    := ss_cold_high ff_hot_low ss_low_rc ff_high_rc
CROSSING_DIR := build/crossing

.PHONY: crossing-blocks crossing-periphery crossing-readout crossing-settle crossing-passives

crossing: crossing-blocks crossing-periphery crossing-readout crossing-settle crossing-passives

crossing-blocks:
	$(PYTHON) sizing/readpath.py --figure start --figure crowbar --figure balance --figure read \
	    --figure precharge --figure resolve --figure inject --figure offset $(CROSSINGS:%=--corner %)

crossing-periphery:
	$(PYTHON) sizing/periphery.py $(CROSSINGS:%=--corner %)

crossing-readout: layout
	$(SIGNOFF) sim $(CONFIG) readout --corner ff --at vdd=1.62 --out $(CROSSING_DIR)/readout_ff_hot_low
	$(SIGNOFF) sim $(CONFIG) readout --corner ss --at vdd=1.98 --out $(CROSSING_DIR)/readout_ss_cold_high

crossing-settle: layout
	$(SIGNOFF) sim $(CONFIG) settle --corner ff --at vdd=1.62 --out $(CROSSING_DIR)/settle_ff_hot_low
	$(SIGNOFF) sim $(CONFIG) settle --corner ss --at vdd=1.98 --out $(CROSSING_DIR)/settle_ss_cold_high

crossing-passives: layout
	$(SIGNOFF) sim runs/crossing.toml readout settle --corner ss_low_rc,ff_high_rc -j 2 --out $(CROSSING_DIR)/passives

# the model's bench at typical: block characterisation, the modelled dies
# and the settle comparison with the 256-cell transient (about 2 CPU
# minutes a sample)
.PHONY: model

model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/signoff/phekey.model

# the whole circuit at typical, printing the column's word and its figures
whole: cosim layout
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# ---------------------------------------------------------------- layout
# GDS of the drawn blocks, the netlists that LVS matches them with, and the
# island's well junctions that go beside the drawn cores (phekey column
# layout, section 3)
LAYOUT_NETLISTS := precharge sense_amp column puc_core ref_core
JUNCTIONS       := island_pw2dn|well_ps2dn
DROP_JUNCTIONS  := awk '/^\+/ { if (skip) next } { skip = 0 } /$(JUNCTIONS)/ { skip = 1; next } { print }'
KEEP_JUNCTIONS  := awk '/^\+/ { if (keep) print; next } { keep = 0 } /$(JUNCTIONS)/ { keep = 1; print }'
DROP_WIRES      := awk '/^\+/ { if (skip) next } { skip = 0 } /^[cC]/ { skip = 1; next } { print }'
NODE_puc        := X
NODE_ref        := XR

.PHONY: layout layout-picture

layout: build/gds/column.gds $(LAYOUT_NETLISTS:%=build/layout/%.spice) \
        build/layout/puc_cell_junctions.spice build/layout/ref_cell_junctions.spice

build/gds/column.gds: layout/column.py
	$(PYTHON) layout/column.py build/gds

build/layout/%.spice: design/%.spice
	mkdir -p $(dir $@)
	$(DROP_JUNCTIONS) $< > $@

# the column less its junctions, which Magic does not extract, and less the
# wire estimates, whose place the extracted wiring takes
build/layout/column.spice: $(addprefix design/,puc_cell.spice ref_cell.spice precharge.spice sense_amp.spice column.spice)
	mkdir -p $(dir $@)
	$(DROP_JUNCTIONS) $^ | $(DROP_WIRES) > $@

# drawn core: the cell less its junctions and wire estimates, with the
# island node as a port
build/layout/%_core.spice: design/%_cell.spice
	mkdir -p $(dir $@)
	$(DROP_JUNCTIONS) $< | $(DROP_WIRES) | sed -e 's/^\.subckt $*_cell \(.*\)$$/.subckt $*_core \1 $(NODE_$*)/' \
	    -e 's/^\.ends $*_cell/.ends $*_core/' > $@

# the cell again: its core and, beside it, the junctions of design/
build/layout/%_cell_junctions.spice: design/%_cell.spice
	mkdir -p $(dir $@)
	{ grep '^\.subckt $*_cell ' $<; \
	  grep '^\.subckt $*_cell ' $< | sed -e 's/^\.subckt $*_cell /xcore /' -e 's/$$/ $(NODE_$*) $*_core/'; \
	  $(KEEP_JUNCTIONS) $<; echo '.ends $*_cell'; } > $@

# The datasheet's curves from runs made before it: the settle bench at tt
# and ss (build/plots/settle), the extracted column's readout at every
# corner (build/signoff/column, from CI) and make sample-read.
PLOT_SETTLE  ?= build/plots/settle/spec/settle
PLOT_READOUT ?= build/signoff/column/spec/readout
PLOT_SAMPLES ?= build/sample_read

.PHONY: plots

plots:
	$(PYTHON) benches/datasheet_plots.py --out doc \
	    $(foreach run,tt_sample_1 ss_sample_1,--settle "$(subst _sample_, sample ,$(run))=$(PLOT_SETTLE)/$(run)/records.txt") \
	    $(foreach run,$(notdir $(wildcard $(PLOT_READOUT)/*_sample_*)),--readout "$(subst _sample_, ,$(run))=$(PLOT_READOUT)/$(run)/run.log") \
	    $(foreach records,$(wildcard $(PLOT_SAMPLES)/*/spec/sample_read/*_sample_*/records.txt),--stability "$(subst _sample_, ,$(notdir $(patsubst %/,%,$(dir $(records)))))=$(records)")

layout-picture: build/gds/column.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/gds/column.gds doc/column.png

# ---------------------------------------------------------------- checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
