# SEQUENCER
NGSPICE ?= ngspice
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

SEQ_BUILD := build/seq
SEQ_RTL := rtl/kr_seq.sv
SEQ_COSIM_RTL := rtl/kr_seq_cosim.sv $(SEQ_RTL)
SEQ_TB_RTL := rtl/kr_seq_tb.sv $(SEQ_RTL)
SEQ_SHORT_INTEGRATE ?= 20
SEQ_LIBS := $(SEQ_BUILD)/kr_seq_cosim.so \
            $(foreach cycles,$(SEQ_SHORT_INTEGRATE),$(SEQ_BUILD)/kr_seq_cosim_i$(cycles).so)
SEQ_POWER_UP := $(SEQ_BUILD)/power_up/kr_seq_power_up

.PHONY: seq seq-test seq-power-up seq-pytest

seq: $(SEQ_LIBS)

# vlnggen names the library after its first *.v argument, so our *.sv sources
# give a bare ".so". Each library is built in its own folder and renamed, and
# a missing ".so" is the only sign of failure because the script exits with 0.
define seq_vlnggen
	rm -rf $@ $(basename $@).obj
	mkdir -p $(basename $@).obj
	cd $(basename $@).obj && $(NGSPICE) vlnggen -- --top-module kr_seq_cosim $(1) \
	    $(abspath $(SEQ_COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 || true
	@test -f $(basename $@).obj/.so || { cat $(basename $@).obj/vlnggen.log; \
	    echo "vlnggen made no library for $@"; exit 1; }
	mv $(basename $@).obj/.so $@
endef

$(SEQ_BUILD)/kr_seq_cosim.so: $(SEQ_COSIM_RTL)
	$(call seq_vlnggen,)

$(SEQ_BUILD)/kr_seq_cosim_i%.so: $(SEQ_COSIM_RTL)
	$(call seq_vlnggen,-GINTEGRATE_CYCLES=$*)

$(SEQ_BUILD)/kr_seq_tb.vvp: $(SEQ_TB_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s kr_seq_tb -o $@ $(SEQ_TB_RTL)

seq-test: $(SEQ_BUILD)/kr_seq_tb.vvp
	@$(VVP) -n $< > $(SEQ_BUILD)/kr_seq_tb.log 2>&1 || true
	@grep '^FAIL' $(SEQ_BUILD)/kr_seq_tb.log || true
	@grep -x 'failures = [0-9]*' $(SEQ_BUILD)/kr_seq_tb.log || \
	    { echo "no failures line in $(SEQ_BUILD)/kr_seq_tb.log"; exit 1; }
	@grep -qx 'failures = 0' $(SEQ_BUILD)/kr_seq_tb.log

$(SEQ_POWER_UP): $(SEQ_TB_RTL)
	rm -rf $(dir $@)
	@mkdir -p $(SEQ_BUILD)
	$(VERILATOR) --binary --timing --build-jobs 2 --x-initial unique -GPOWER_UP=1 \
	    --top-module kr_seq_tb -Mdir $(dir $@) -o $(notdir $@) $(SEQ_TB_RTL) \
	    > $(SEQ_BUILD)/power_up.log 2>&1 || { cat $(SEQ_BUILD)/power_up.log; exit 1; }

seq-power-up: $(SEQ_POWER_UP)

seq-pytest:
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests/test_seq.py

# SIZING TABLES
.PHONY: tables
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/mrst_sweep.py
	$(PYTHON) tools/column_sizing.py

# LAYOUT
# One script draws the five leaf blocks and the column into build/gds. The
# column's configuration reads a schematic that holds the leaf subcircuits too.
GDS := build/gds
LEAF_CELLS := kr_pixel kr_colamp kr_ramp kr_load kr_bias
PYTHON_EXE ?= python3

.PHONY: layout column-netlist layout-plot
layout:
	$(PYTHON) -B layout/kr_layout.py $(GDS)

column-netlist: build/cells/kr_column.spice

build/cells/kr_column.spice: $(foreach cell,$(LEAF_CELLS),cells/$(cell).spice) cells/kr_column.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

layout-plot: layout
	$(PYTHON_EXE) -B layout/plot.py $(GDS)/kr_column.gds doc/kr_column_layout.png

# COLUMN
.PHONY: setup frame test signoff check
setup:
	bash tools/setup.sh
	$(MAKE) seq

frame: seq
	signoff sim signoff/kavel_reset.toml frame --corner tt

test: seq
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/ is run whole. SIGNOFF OPEN exits 0 and
# prints the pending list; FAIL and ERROR stop the build.
signoff: seq layout column-netlist
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; done
	cat signoff/pending

check: test signoff
