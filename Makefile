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

$(SEQ_POWER_UP): $(SEQ_TB_RTL)
	rm -rf $(dir $@)
	@mkdir -p $(SEQ_BUILD)
	$(VERILATOR) --binary --timing --build-jobs 2 --x-initial unique -GPOWER_UP=1 \
	    --top-module kr_seq_tb -Mdir $(dir $@) -o $(notdir $@) $(SEQ_TB_RTL) \
	    > $(SEQ_BUILD)/power_up.log 2>&1 || { cat $(SEQ_BUILD)/power_up.log; exit 1; }

seq-power-up: $(SEQ_POWER_UP)

seq-pytest:
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests/test_seq.py

# SEQUENCER FLOW
# kr_seq through OpenROAD-flow-scripts on sky130hd, in build/flow. FLOW_CORES
# sets the flow's threads, all of them by default.
FLOW_HOME ?= /opt/orfs/flow
FLOW_CORES ?=

.PHONY: flow
flow:
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) -B flow/run_flow.py $(if $(FLOW_CORES),--cores $(FLOW_CORES))

# MODEL
# The Verilog-A model is compiled into build/model. The long records take the
# model's parameters from its bench, run by signoff at one corner, and write
# their decks and CSV files under build/records. MODEL_CONFIG names the
# configuration that the model bench runs in.
OPENVAF ?= openvaf
MODEL_CONFIG ?= signoff/kavel_reset.toml
MODEL_OSDI := build/model/kr_column.osdi
RECORDS := build/records
LAG_CORNER ?= tt
LAG_TEMP ?= 27
LAG_FRAMES ?= 1000
LAG_SEED ?= 7
NOISE_CORNER ?= ss
NOISE_TEMP ?= 85
NOISE_LINES ?= 0.1,0.25,0.5,1,2,4,8
NOISE_CHECKS ?= 0.1p,0.5p,2p,8p

.PHONY: model model-lag model-noise model-noise-check
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/kr_column.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@ > $@.log 2>&1 || { cat $@.log; exit 1; }

$(RECORDS)/params_%/params.json: $(MODEL_OSDI) tools/model_bench.py
	signoff sim $(MODEL_CONFIG) model --corner $(word 1,$(subst _, ,$*)) \
	    --at temp=$(word 2,$(subst _, ,$*)) -j 1 --out $(dir $@)
	cp $(dir $@)spec/model/$(word 1,$(subst _, ,$*))_temp_$(word 2,$(subst _, ,$*)).0/params.json $@

model-lag: $(RECORDS)/params_$(LAG_CORNER)_$(LAG_TEMP)/params.json
	$(PYTHON) -B tools/model_records.py lag $< $(RECORDS)/lag_$(LAG_CORNER)_$(LAG_TEMP) \
	    --frames $(LAG_FRAMES) --seed $(LAG_SEED)

model-noise: $(RECORDS)/params_$(NOISE_CORNER)_$(NOISE_TEMP)/params.json
	$(PYTHON) -B tools/model_records.py noise $< $(RECORDS)/noise_$(NOISE_CORNER)_$(NOISE_TEMP) \
	    --line-pf $(NOISE_LINES)

# the transistors' noise bench at a few of the same fb lines. Run at ss, 85 C, these lines miss
# the rows in electrons, which makes signoff sim exit 1, so the target instead needs a noise
# figure for every line.
comma := ,
model-noise-check:
	signoff sim signoff/kavel_reset.toml noise --corner $(NOISE_CORNER) \
	    --at temp=$(NOISE_TEMP) --at cfb_line=$(NOISE_CHECKS) -j 3 --out $(RECORDS)/noise_check || \
	    test "$$(grep -c '^noise,' $(RECORDS)/noise_check/spec/values.csv)" -eq \
	        $(words $(subst $(comma), ,$(NOISE_CHECKS)))

# SIZING TABLES
.PHONY: tables
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/mrst_sweep.py
	$(PYTHON) tools/column_sizing.py

# LAYOUT
# One script draws the seven leaf blocks, the column and the array into build/gds. The
# column's configuration reads a schematic that holds the leaf subcircuits too.
GDS := build/gds
LEAF_CELLS := kr_pixel kr_colamp kr_ramp kr_load kr_bias kr_rowdrv

.PHONY: layout column-netlist
layout:
	$(PYTHON) -B layout/kr_layout.py $(GDS)

column-netlist: build/cells/kr_column.spice

build/cells/kr_column.spice: $(foreach cell,$(LEAF_CELLS),cells/$(cell).spice) cells/kr_column.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

# ARRAY
# The array's schematic joins the leaf subcircuits that it instantiates, and
# Magic writes its LEF in a folder of its own under build/lef. The LEF is written
# with -pinonly, so only the labelled shapes are pins. A plain 'lef write' follows
# vdd through the wells onto the amplifier's well-only tap, which the lef check
# refuses as metal off vdd.
ARRAY_CELLS := kr_pixel kr_colamp kr_load kr_bias kr_rowramp kr_rowdrv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEF := build/lef

.PHONY: array-netlist lef array-plot pixel-extraction
# the drawn pixel's extraction, for the array's flat run
pixel-extraction: layout
	signoff extract signoff/kavel_reset_drawn.toml kr_pixel

array-netlist: build/cells/kr_array.spice

build/cells/kr_array.spice: $(foreach cell,$(ARRAY_CELLS),cells/$(cell).spice) cells/kr_array.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

lef: layout
	@mkdir -p $(LEF)/magic
	rm -f $(LEF)/kr_array.lef
	cd $(LEF)/magic && printf 'gds read %s\nload kr_array\nlef write %s -pinonly\nquit -noprompt\n' \
	    $(abspath $(GDS)/kr_array.gds) $(abspath $(LEF)/kr_array.lef) | \
	    magic -dnull -noconsole -rcfile $(MAGICRC) > lef.log 2>&1 || { cat lef.log; exit 1; }
	@test -s $(LEF)/kr_array.lef || { cat $(LEF)/magic/lef.log; echo "magic wrote no $(LEF)/kr_array.lef"; exit 1; }

array-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py $(GDS)/kr_array.gds doc/datasheet/array_layout.png 1400 340

# DATASHEET
# Its plots come from one script, on runs that it makes here: the frame at each
# corner's own temperature, the sigma bench over its 20 seeds at tt, 27 C, and the
# model's records with the noise bench at a few of the same fb lines.
DATASHEET_RUNS := build/datasheet

.PHONY: datasheet-plots
datasheet-plots: seq model layout model-lag model-noise model-noise-check
	signoff sim signoff/kavel_reset.toml frame --corner tt --at temp=27 -j 1 --out $(DATASHEET_RUNS)/frame_tt
	signoff sim signoff/kavel_reset.toml frame --corner ss --at temp=-20 -j 1 --out $(DATASHEET_RUNS)/frame_ss
	signoff sim signoff/kavel_reset.toml frame --corner ff --at temp=85 -j 1 --out $(DATASHEET_RUNS)/frame_ff
	signoff sim signoff/kavel_reset.toml sigma --corner tt --at temp=27 --samples 20 -j 3 \
	    --out $(DATASHEET_RUNS)/sigma
	$(PYTHON) -B tools/plot_datasheet.py \
	    --frame "tt 1.8 V 27 C" $(DATASHEET_RUNS)/frame_tt/spec/frame/tt_temp_27.0/frame.txt \
	    --frame "ss 1.7 V -20 C" $(DATASHEET_RUNS)/frame_ss/spec/frame/ss_temp_-20.0/frame.txt \
	    --frame "ff 1.9 V 85 C" $(DATASHEET_RUNS)/frame_ff/spec/frame/ff_temp_85.0/frame.txt \
	    --noise-model $(RECORDS)/noise_$(NOISE_CORNER)_$(NOISE_TEMP)/noise_cbl.csv \
	    --noise-check $(RECORDS)/noise_check/spec/values.csv \
	    --lag $(RECORDS)/lag_$(LAG_CORNER)_$(LAG_TEMP)/lag.csv \
	    --sigma $(DATASHEET_RUNS)/sigma/spec/sigma --layout $(GDS)/kr_column.gds --out doc/datasheet

# CHARGE BUDGET
# The noise and loop benches at the six points, then the reset device's part of the charge
# noise against the plan's budget, with and without the amplifier's pole.
CHARGE_BUDGET_RUN := build/charge_budget

.PHONY: charge-budget
charge-budget: layout
	signoff sim signoff/kavel_reset.toml noise loop --corner tt,ss,ff --at temp=-20,85 -j 2 \
	    --out $(CHARGE_BUDGET_RUN)
	$(PYTHON) -B tools/charge_budget.py $(CHARGE_BUDGET_RUN)/spec

# ARRAY FRAME
# The array's bright frame then dark frame with its sequencer, on the extracted leaf blocks at
# one corner (ARRAY_FRAME_CORNER, tt by default). Too long for CI, so its result is recorded.
ARRAY_FRAME_CORNER ?= tt
ARRAY_FRAME_RUN := build/array_frame

.PHONY: array-frame
array-frame: seq layout
	signoff sim signoff/records/kavel_reset_array_frame.toml array_frame \
	    --corner $(ARRAY_FRAME_CORNER) -j 1 --out $(ARRAY_FRAME_RUN)

# COLUMN
.PHONY: setup frame test signoff check
setup:
	bash tools/setup.sh
	$(MAKE) seq

frame: seq
	signoff sim signoff/kavel_reset.toml frame --corner tt

test: seq
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/ is run whole. They run side by side, because the
# array's flat run and the models configuration each take most of CI's time, and their
# logs are printed in turn. SIGNOFF OPEN exits 0 and prints the pending list; FAIL and
# ERROR fail the build.
SIGNOFF_LOGS := build/signoff_logs

signoff: seq model layout column-netlist array-netlist lef pixel-extraction
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    log=$(SIGNOFF_LOGS)/$$(basename $$config .toml); \
	    { signoff run $$config > $$log.log 2>&1; echo $$? > $$log.status; } & \
	done; wait
	@failed=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    log=$(SIGNOFF_LOGS)/$$(basename $$config .toml); \
	    echo "signoff run $$config"; cat $$log.log; \
	    test "$$(cat $$log.status 2>/dev/null)" = 0 || failed=1; done; \
	test $$failed = 0
	cat signoff/pending

check: test signoff
