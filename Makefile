# ----------------------------------------------------------------------
# Makefile  Design set, tests and sign-off of alnico-swing
# ----------------------------------------------------------------------

CONFIG     := signoff/alnico_swing.toml
BLOCKS     := pa_switch xbank drain_clamp drv_last
CORNER     ?= tt
TCLSH      ?= tclsh
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GDS        := $(BLOCKS:%=build/gds/%.gds)
MERGED     := $(BLOCKS:%=build/merged/%.spice)
WIRED      := build/wired/pa_switch.spice build/wired/xbank.spice

.PHONY: all check test signoff pa amp ask bank step stuck switch drive stop supply supply-corners \
        ask-corners design layout extracted crossings plots layout-plots clean model codestep duty vswr

all: check

# ----------------------------------------------------------------------
# Test command: tests, then the whole sign-off
# ----------------------------------------------------------------------
check: test signoff

test:
	$(TCLSH) tests/all.tcl

# Every configuration runs even when one fails, so that CI reports all
signoff: layout extracted
	status=0; \
	for config in $(CONFIG) $(BLOCKS:%=signoff/%.toml); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# One bench at one corner, while designing
# ----------------------------------------------------------------------
pa amp ask bank step stuck switch drive stop supply: extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------
# Supply bench at the corners that sign-off leaves out
# ----------------------------------------------------------------------
# Sign-off runs the supply bench at ff_cold and ss_cold alone.
SUPPLY_CORNERS := tt ss_hot

supply-corners: extracted
	status=0; \
	for corner in $(SUPPLY_CORNERS); do \
	    signoff sim $(CONFIG) supply --corner $$corner --out build/supply/$$corner || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Ask bench at the corners that sign-off leaves out
# ----------------------------------------------------------------------
# Sign-off runs the ask bench at ff_cold and ss_cold alone.
ASK_CORNERS := tt ss_hot

ask-corners: extracted
	@mkdir -p build/ask
	status=0; \
	for corner in $(ASK_CORNERS); do \
	    signoff sim $(CONFIG) ask --corner $$corner --out build/ask/$$corner \
	        > build/ask/$$corner.log 2>&1 || status=1; \
	    cat build/ask/$$corner.log; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Corner crossings, outside sign-off (make -j5 crossings)
# ----------------------------------------------------------------------
CROSSINGS := ss_cold_low ff_hot_low ff_passive_high ss_passive_low ff_cold_low_code

crossings: $(CROSSINGS:%=build/crossings/%.log)
	@cat $^ | grep -E '^(row|drive|switch|bank|pa) '

build/crossings/%.log: extracted
	@mkdir -p build/crossings
	status=0; \
	for bench in drive switch bank pa; do \
	    signoff sim bench/crossings.toml $$bench --corner $* --samples 0 \
	        --out build/crossings/$*.$$bench > $@.$$bench || status=1; \
	done; \
	cat $@.drive $@.switch $@.bank $@.pa > $@; \
	exit $$status

# ----------------------------------------------------------------------
# Operating envelope, outside sign-off
# ----------------------------------------------------------------------
# codestep runs the code steps at the corners that CI leaves out. duty
# runs the pa bench at both ends of the clock duty, and vswr the vswr
# bench on the 2:1 circle (VSWR_GAMMA=0.2 VSWR_OUT=build/vswr_1.5 gives
# 1.5:1). Each writes its logs under build/, and every run goes on when
# one fails. signoff runs no post script after an ngspice error, so a
# load whose code 0 stopped would lose its other codes as well; the
# vswr post script is run on such a folder, and still reports the code
# that stopped as failed.
ENVELOPE_CORNERS := tt ss_hot ss_cold ff_cold
DUTIES           := 0.45 0.55
VSWR_CORNERS     := ff_cold ss_cold
VSWR_GAMMA       ?= 0.333333333333
VSWR_OUT         ?= build/vswr
VSWR_ANGLES      := 0 45 90 135 180 225 270 315
comma            := ,
space            := $(subst ,, )

codestep: extracted
	@mkdir -p build/codestep
	status=0; \
	for corner in tt ss_hot; do \
	    signoff sim $(CONFIG) codestep --corner $$corner --out build/codestep/$$corner \
	        > build/codestep/$$corner.log 2>&1 || status=1; \
	    cat build/codestep/$$corner.log; \
	done; \
	exit $$status

duty: extracted
	@mkdir -p build/duty
	status=0; \
	for corner in $(ENVELOPE_CORNERS); do \
	    for duty in $(DUTIES); do \
	        signoff sim $(CONFIG) pa --corner $$corner --at duty=$$duty -j 2 \
	            --out build/duty/$$corner-$$duty > build/duty/$$corner-$$duty.log 2>&1 || status=1; \
	        tail -n 25 build/duty/$$corner-$$duty.log; \
	    done; \
	done; \
	exit $$status

vswr: extracted
	@mkdir -p $(VSWR_OUT)
	status=0; \
	for corner in $(VSWR_CORNERS); do \
	    signoff sim bench/vswr.toml vswr --corner $$corner --at gamma=$(VSWR_GAMMA) \
	        --at theta=$(subst $(space),$(comma),$(VSWR_ANGLES)) -j 2 \
	        --out $(VSWR_OUT)/$$corner > $(VSWR_OUT)/$$corner.log 2>&1 || status=1; \
	    tail -n 3 $(VSWR_OUT)/$$corner.log; \
	    for run in $(VSWR_OUT)/$$corner/spec/vswr/*/; do \
	        test -e $$run/post.log || SIGNOFF_DIR=$$run $(TCLSH) bench/vswr_post.tcl > $$run/post.log 2>&1; \
	    done; \
	done; \
	$(TCLSH) bench/vswr_table.tcl $(VSWR_CORNERS:%=$(VSWR_OUT)/%/spec/vswr) || status=1; \
	exit $$status

# ----------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------
layout: $(GDS)

build/gds/%.gds: layout/draw.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl $* </dev/null
	@test -s $@ || { echo "layout/draw.tcl wrote no $@" >&2; exit 1; }

# Extraction with each transistor's fingers merged, for the whole circuit.
# The bank's fingers go back into its units of 33, and its wells' linear
# capacitors are left out, because spice/bank_wells.spice models the same
# junctions with their bias. The clamp diode gets back the series
# resistance that the kit's combined subcircuit leaves out.
FINGERS_xbank      := 33
DROP_xbank         := -drop dnwell:pwell,dnwell:vss
PARAM_drain_clamp  := -param sky130_fd_pr__diode_pd2nw_11v0:rs_int=600

extracted: $(MERGED) $(WIRED)

build/merged/%.spice: build/gds/%.gds signoff/%.toml layout/merge.tcl
	signoff extract -D merged= signoff/$*.toml $*
	@mkdir -p build/merged
	$(TCLSH) layout/merge.tcl $(DROP_$*) $(PARAM_$*) build/extracted/$*.spice $@ $(FINGERS_$*)

# Hand estimates of the wiring resistance, in ohm, for the block benches
# of the switch and the bank (doc/design_notes.rst section 5): the
# switch's stacked straps, buses, strips and contacts on each terminal,
# and the mean track of a bank unit of each bit, source side (sa) and
# drain side (sb).
WIRE_pa_switch := drain=0.074,vss=0.074
WIRE_xbank     := sa0=12.1,sb0=11.1,sa1=10.25,sb1=9.25,sa2=10.25,sb2=9.25,sa3=10.25,sb3=9.25

build/wired/%.spice: build/merged/%.spice layout/wire.tcl Makefile
	@mkdir -p build/wired
	$(TCLSH) layout/wire.tcl -wire $(WIRE_$*) $< $@

# ----------------------------------------------------------------------
# Real-number model under Verilator
# ----------------------------------------------------------------------
# Blocking assignments hold the integrator's working values inside its
# clocked block; the file readers' scan targets are write-only.
MODEL_DIR     ?= build/model
MODEL_SOURCES := model/alnico_swing_model_pkg.sv model/alnico_swing_model.sv model/model_main.sv
VERILATOR     ?= verilator

model: $(MODEL_DIR)/Vmodel_main

$(MODEL_DIR)/Vmodel_main: $(MODEL_SOURCES)
	$(VERILATOR) --binary --timing -Wall -Wno-BLKSEQ -Wno-UNUSEDSIGNAL -O3 -CFLAGS -O2 \
	    --top-module model_main -Mdir $(MODEL_DIR) -o Vmodel_main -j 2 $(MODEL_SOURCES) >$(MODEL_DIR).log 2>&1 \
	    || { cat $(MODEL_DIR).log >&2; exit 1; }

# ----------------------------------------------------------------------
# Ideal design set
# ----------------------------------------------------------------------
design:
	$(TCLSH) design/classe.tcl -vpa 1.5 -pout_dbm 16 -ql 3.2

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Plots from the last sign-off run
# ----------------------------------------------------------------------
plots:
	$(TCLSH) doc/plots/plots.tcl build/signoff/alnico_swing/spec/pa doc/plots
	$(TCLSH) doc/plots/runs.tcl build/signoff/alnico_swing/spec/pa build/signoff/alnico_swing/spec/step \
	    build/signoff/alnico_swing/spec/model doc/plots

layout-plots: $(GDS)
	for block in $(BLOCKS); do \
	    $(PYTHON_EXE) doc/plots/layout.py build/gds/$$block.gds $(LAYERS) doc/plots/$$block.png || exit 1; \
	done
