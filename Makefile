PYTHON ?= python3
BUILD := build
RTL := rtl/rowseq.sv

.PHONY: all deps cosim cosim-order copies logic gmid layout column crossings converge plots test clean

all: cosim copies

# SEQUENCER
$(BUILD)/rowseq_cosim.vvp: $(RTL) rtl/rowseq_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD)/rowseq_tb.vvp: $(RTL) tests/rtl/rowseq_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

cosim: $(BUILD)/rowseq_cosim.vvp

logic: $(BUILD)/rowseq_tb.vvp
	vvp -n $<

# Edge times of a few bits of the d_cosim vector, each printed beside its expected value.
cosim-order: cosim
	ngspice -b tests/rtl/cosim_order.sp | grep -E "_clocks = |misplaced_bits = "

# LOAD COPIES
# The other 319 columns and the 15 idle pixels, with m on every device (ngspice drops m on a subcircuit instance).
CELLS := $(wildcard cells/*.spice)

$(BUILD)/copy319_column.spice: $(CELLS) scripts/scaled.py
	$(PYTHON) scripts/scaled.py --top column --factor 319 --out $@ $(CELLS)

$(BUILD)/copy319_pixel3t.spice: cells/pixel3t.spice scripts/scaled.py
	$(PYTHON) scripts/scaled.py --top pixel3t --factor 319 --out $@ cells/pixel3t.spice

$(BUILD)/copy15_pixel3t.spice: cells/pixel3t.spice scripts/scaled.py
	$(PYTHON) scripts/scaled.py --top pixel3t --factor 15 --out $@ cells/pixel3t.spice

copies: $(BUILD)/copy319_column.spice $(BUILD)/copy319_pixel3t.spice $(BUILD)/copy15_pixel3t.spice

# SIZING TABLES
gmid:
	$(PYTHON) scripts/gmid.py --out $(BUILD)/gmid

# DRAWN CORE
$(BUILD)/layout/core.gds: layout/core.py cells/core.spice cells/cdsbank.spice cells/satcomp.spice
	$(PYTHON) layout/core.py $@

layout: $(BUILD)/layout/core.gds

doc/core.png: $(BUILD)/layout/core.gds scripts/corepng.py
	$(PYTHON) scripts/corepng.py $< $@

# WHOLE COLUMN AT TYPICAL
column: all layout
	signoff sim signoff/aurcol.toml column --corner tt

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Each block's shortest bench once at each crossing corner, nominal only, outside CI. doc/crossings.md records them.
CROSS_CORNERS := ss_cold_nominal_rc ff_hot_low_supply ss_cold_rc_low ff_hot_rc_high
CROSS_BENCHES := pixel swing droop gain comparator cmpoffset stability biasstab noise wake powerdown

crossings: all layout
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	  signoff sim crossings/aurcol-crossings.toml $$bench --corner $$corner --samples 0 \
	    > $(BUILD)/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E "^(row |$$bench )" $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done
	@signoff sim crossings/aurcol-crossings.toml seam --corner ff_hot_low_supply > $(BUILD)/crossings/seam.ff_hot_low_supply.log 2>&1; \
	  grep -E "^(row |seam )" $(BUILD)/crossings/seam.ff_hot_low_supply.log

# SOLVER CONVERGENCE
# The decks that compare absolute levels between runs or edges, at their worst corner, against the same decks at
# reltol 1e-4, outside CI. doc/notes.md records the result.
converge: all layout
	@mkdir -p $(BUILD)
	$(PYTHON) scripts/converge.py > $(BUILD)/converge.txt; status=$$?; cat $(BUILD)/converge.txt; exit $$status

# DATASHEET CURVES AND README RESULTS, FROM THE LAST WHOLE RUN
plots:
	PYTHONPATH=. $(PYTHON) scripts/plots.py
	$(PYTHON) scripts/results.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps all layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/aurcol.toml
	signoff run signoff/core.toml

clean:
	rm -rf $(BUILD)
