# ----------------------------------------------------------------------------
# Makefile: netlists, simulations and checks of the recording channel
# ----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# The channel's leaves, then the tile's.
CHANNEL_CELLS := lna_core stage2 bias buffer
TILE_CELLS    := stim colbuf tbias por ls lsh
CELLS    := $(CHANNEL_CELLS) $(TILE_CELLS)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
SIM_RUN  := build/sim
COSIM_VVP := build/cosim/tile_ctrl.vvp
# The Icarus beside ngspice: ngspice's co-simulation runtime (ivlng) was built
# against it, and an object from another Icarus version does not load (this
# machine's /usr/bin has Icarus 12, /usr/local Icarus 13 with ngspice).
NGSPICE_BIN := $(dir $(shell command -v ngspice))
IVERILOG  := $(or $(wildcard $(NGSPICE_BIN)iverilog),iverilog) -g2012 -Wall -Wno-timescale
JOBS     ?= 2

# Python: a virtual environment under build/ holds the packages the project
# imports, and comes first on PATH in every recipe, so that signoff's
# python3 post scripts and command benches use it too. A stock python refuses
# pip into itself (externally managed).
VENV        := build/venv
PY_PACKAGES := numpy pytest matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON      := python3

.PHONY: all netlist logic_smoke logic_synth layout venv sim plots tile_blocks check test signoff mismatch crossings settle_op settle trim records datasheet clean

all: netlist

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
netlist: $(NETLISTS) benches/settle_op.inc $(COSIM_VVP)

# xschem runs inside xschem/ so that the sub-schematics' symbols there are found.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The tile logic for ngspice's d_cosim: rtl/tile_ctrl.sv in its wrapper
# (spice/tile_ctrl_cosim.sv, which comes first for its timescale), compiled by
# Icarus. spice/tile_ctrl.spice loads it as $ROOT/build/cosim/tile_ctrl.vvp.
$(COSIM_VVP): spice/tile_ctrl_cosim.sv rtl/tile_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# A quick Icarus check of the logic, run by hand (not the locked logic bench).
logic_smoke: tests/cases/tile_ctrl/tile_ctrl_smoke_tb.sv rtl/tile_ctrl.sv
	@mkdir -p build/cosim
	$(IVERILOG) -o build/cosim/smoke.vvp $^
	vvp -n build/cosim/smoke.vvp

# Yosys on the kit's typical 1.2 V cells: fails on any latch, and writes the
# cell counts (generic and mapped) in build/cosim/. Not the flow. read_slang
# turns an always_comb that misses an assignment into a logic loop, not a
# latch cell: check -assert fails on the loop.
STDCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic_synth: rtl/tile_ctrl.sv
	@mkdir -p build/cosim
	yosys -q -l build/cosim/yosys.log -p "read_slang $<; synth -top tile_ctrl; check -assert; \
	    select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/cosim/generic.txt stat; \
	    dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; \
	    tee -o build/cosim/mapped.txt stat -liberty $(STDCELL_LIB)"
	@grep -E '^ +[0-9]+ .*cells$$' build/cosim/generic.txt build/cosim/mapped.txt

venv: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)
	@$(VENV)/bin/python -c 'import numpy, pytest, matplotlib'
	touch $@

# ----------------------------------------------------------------------------
# Layout of the drawn first stage (the kit's PCells, placed by a KLayout script)
# ----------------------------------------------------------------------------
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r $<

benches/electrode.inc: benches/electrode_fit.py | venv
	$(PYTHON) $< $@

# ----------------------------------------------------------------------------
# The channel at typical: table of figures and the frequency response
# ----------------------------------------------------------------------------
# Each bench once at tt, no mismatch samples.
sim: netlist layout venv
	signoff sim signoff/channel.toml ac noise thd function power startup --corner tt --samples 0 \
	    -j $(JOBS) --out $(SIM_RUN)
	$(MAKE) plots

plots: venv
	$(PYTHON) doc/plot_response.py $(SIM_RUN)/spec/ac/tt/response.txt doc/response.png

# The tile's bias, power-on reset and level shifters at typical, and their plots
tile_blocks: netlist venv
	signoff sim signoff/tile.toml tbias_startup tbias_out ls por_ls por_trip --corner tt \
	    -j $(JOBS) --out build/sim_tile_tt
	$(PYTHON) doc/plot_tile_bias.py build/sim_tile_tt/spec/por_ls/tt/por_ls.txt \
	    build/sim_tile_tt/spec/tbias_startup/tt_tramp_1e-05/tbias_startup.txt doc

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------
check: netlist test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: netlist layout venv
	@echo "Open items, signoff/pending:"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# ----------------------------------------------------------------------------
# Outside CI: spread under mismatch, and the corner crossings
# ----------------------------------------------------------------------------
MISMATCH_SAMPLES := 100
MISMATCH_SEEDS   := 1 7
# The lower corner's worst crossing (cold, passives bcs: fl goes as 1/(R C T)),
# a corner of benches/crossings.toml.
MISMATCH_WORST   := ss_cold_bcs

# A sample that misses a row is a result: every run finishes, the summary is
# written, and the target fails at the end.
mismatch: netlist layout venv
	@status=0; folders=; \
	for seed in $(MISMATCH_SEEDS); do for corner in tt ff_hot; do \
	    signoff sim signoff/channel.toml ac --corner $$corner --samples $(MISMATCH_SAMPLES) \
	        --seed $$seed -j $(JOBS) --out build/mismatch/$$corner.$$seed || status=1; \
	    folders="$$folders build/mismatch/$$corner.$$seed/spec/ac"; \
	done; done; \
	signoff sim benches/crossings.toml ac --corner $(MISMATCH_WORST) --samples $(MISMATCH_SAMPLES) \
	    --seed 7 -j $(JOBS) --out build/mismatch/$(MISMATCH_WORST).7 || status=1; \
	folders="$$folders build/mismatch/$(MISMATCH_WORST).7/spec/ac"; \
	$(PYTHON) benches/mismatch_summary.py --samples $(MISMATCH_SAMPLES) $$folders \
	    > build/mismatch/summary.md || status=1; \
	cat build/mismatch/summary.md; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges
# (benches/crossings.toml adds those corners to the sign-off configuration), and
# the overload steps at tt. The results are recorded in doc/crossings.rst.
CROSSINGS := ss_cold_bcs,ff_hot_3v0,ff_hot_wcs,$(shell sed -n 's/^name = "\([sf][sf]_3v[06]_[a-z]*_[bw]cs\)"/\1/p' \
             benches/crossings.toml | paste -sd, -)

crossings: netlist layout venv
	@status=0; \
	signoff sim benches/crossings.toml loop_lna loop_stage2 loop_buffer startup ac --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim benches/crossings.toml overload --corner tt --at step=0.01,1 -j $(JOBS) \
	    --out build/crossings/overload || status=1; \
	exit $$status

# The datasheet's records and plots: supply rejection, noise density, the
# output's mean under a 50 kHz tone, and the ac bench at every trim code.
# TRIM_CODES are the codes that the trim bench chose at 27 C and 3.3 V in the
# last CI run; the plots mark them.
DATASHEET  := build/datasheet
TRIM_CODES := tt=12 ss_cold=26 ff_hot=2
ALL_CODES  := $(shell seq -s, 0 31)

datasheet: netlist layout venv
	rm -rf $(DATASHEET)
	signoff sim benches/datasheet.toml psrr noise_density --corner tt,ss_cold,ff_hot --samples 0 \
	    -j $(JOBS) --out $(DATASHEET)/records
	signoff sim benches/datasheet.toml tone_drift --corner tt --samples 0 --at amp=0.3m,0.5m \
	    -j $(JOBS) --out $(DATASHEET)/tone
	signoff sim signoff/channel.toml ac --corner tt,ss_cold,ff_hot --samples 0 --at code=$(ALL_CODES) \
	    -j $(JOBS) --out $(DATASHEET)/codes
	$(PYTHON) doc/plot_corners.py $(DATASHEET)/codes/spec/ac doc/response_corners.png $(TRIM_CODES)
	$(PYTHON) doc/plot_trim.py $(DATASHEET)/codes/spec/ac doc/trim_codes.png $(TRIM_CODES)
	$(PYTHON) doc/plot_noise.py $(DATASHEET)/records/spec/noise_density doc/noise_density.png tt ss_cold ff_hot

# The model's long records at the three sign-off corners (upper corner at every
# trim code, noise spectrum, THD against amplitude) in doc/model_records.rst and
# doc/model_fh_code.png. A corner or a run that fails is written down as
# failed, and the target fails at the end.
RECORDS_DIR   ?= build/records
RECORDS_BENCH := signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot --samples 0 \
                 -j $(JOBS) --out $(RECORDS_DIR)/model

records: netlist layout venv
	@status=0; \
	$(RECORDS_BENCH) || status=1; \
	rm -rf $(RECORDS_DIR)/runs; \
	$(PYTHON) model/records.py $(RECORDS_DIR)/model --work $(RECORDS_DIR)/runs -j $(JOBS) \
	    --bench-command '$(RECORDS_BENCH)' || status=1; \
	exit $$status

# The trim procedure's waits: power-up at the three process corners at 27 C and
# 3.3 V, and a code change at tt, with the tone and without it (the output's
# return to rest). Recorded in the datasheet, failures too.
settle: netlist layout venv
	@status=0; \
	signoff sim benches/settle.toml settle_power --corner tt,ss_trim,ff_trim --samples 0 -j $(JOBS) \
	    --out build/settle/power || status=1; \
	signoff sim benches/settle.toml settle_code --corner tt --at to=2,25 --samples 0 -j $(JOBS) \
	    --out build/settle/code || status=1; \
	signoff sim benches/settle.toml settle_code --corner tt --at to=2,25 --at amp=0 --at tstop=300m \
	    --at tmax=100u --samples 0 -j $(JOBS) --out build/settle/code_quiet || status=1; \
	exit $$status

# One part's trim from the sweeps that a tester recorded:
# make trim PART=tests/cases/trim/typical writes build/trim/typical.json
PART ?= tests/cases/trim/typical

trim: venv
	rm -f build/trim/$(notdir $(PART)).json
	$(PYTHON) -m trim --replay $(PART) --records build/trim

# The settle-mode operating point's include (benches/settle_op.inc), from the
# netlists that the benches simulate: the node list depends on them alone, not
# on the corner. make netlist writes it again after a change to any cell, and
# the file is committed. The drawn first stage is simulated from its
# extraction, whose nets below the cell are flat (x1/n is x1_n), so its node
# names come from signoff extract.
SETTLE_NETLISTS := spice/lna.spice spice/channel.spice build/extracted/lna_core.spice \
                   $(patsubst %,build/netlist/%.spice,$(filter-out lna_core,$(CHANNEL_CELLS)))

settle_op: benches/settle_op.inc

benches/settle_op.inc: benches/settle_op.py $(SETTLE_NETLISTS) | venv
	$(PYTHON) benches/settle_op.py $@ $(SETTLE_NETLISTS)

build/extracted/lna_core.spice: build/layout/lna_core.gds build/netlist/lna_core.spice
	signoff extract signoff/channel.toml lna_core

clean:
	rm -rf build
