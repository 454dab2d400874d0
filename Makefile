# ----------------------------------------------------------------------
# Makefile  Design set, tests and sign-off of alnico-swing
# ----------------------------------------------------------------------

CONFIG     := signoff/alnico_swing.toml
BLOCKS     := pa_switch drv_last xbank drain_clamp
CORNER     ?= tt
TCLSH      ?= tclsh
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS     := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GDS        := $(BLOCKS:%=build/gds/%.gds)
MERGED     := $(BLOCKS:%=build/merged/%.spice)

.PHONY: all check test signoff pa bank step stuck switch drive stop supply supply-corners design \
        layout extracted crossings plots layout-plots clean model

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
pa bank step stuck switch drive stop supply: extracted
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

extracted: $(MERGED)

build/merged/%.spice: build/gds/%.gds signoff/%.toml layout/merge.tcl
	signoff extract -D merged= signoff/$*.toml $*
	@mkdir -p build/merged
	$(TCLSH) layout/merge.tcl $(DROP_$*) $(PARAM_$*) build/extracted/$*.spice $@ $(FINGERS_$*)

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
