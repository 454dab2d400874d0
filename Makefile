# ----------------------------------------------------------------------
# Makefile  Design set, tests and sign-off of alnico-swing
# ----------------------------------------------------------------------

CONFIG  := signoff/alnico_swing.toml
CORNER  ?= tt
TCLSH   ?= tclsh

.PHONY: all check test signoff pa bank step stuck design layout netlists plots clean

all: check

# ----------------------------------------------------------------------
# Test command: tests, then the whole sign-off
# ----------------------------------------------------------------------
check: test signoff

test:
	$(TCLSH) tests/all.tcl

signoff: layout netlists
	signoff run $(CONFIG)

# ----------------------------------------------------------------------
# One bench at one corner, while designing
# ----------------------------------------------------------------------
pa bank step stuck:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------
# Ideal design set
# ----------------------------------------------------------------------
design:
	$(TCLSH) design/classe.tcl -vpa 1.5 -pout_dbm 16 -ql 3.2

# ----------------------------------------------------------------------
# Drawn cores, GDS in build/gds
# ----------------------------------------------------------------------
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl

# Extracted bank with its switch fingers merged into units
netlists: layout
	signoff extract signoff/xbank.toml xbank
	$(TCLSH) layout/merge.tcl build/extracted/xbank.spice build/extracted/xbank_merged.spice

clean:
	rm -rf build

# ----------------------------------------------------------------------
# Plots from the last sign-off run
# ----------------------------------------------------------------------
plots:
	$(TCLSH) doc/plots/plots.tcl build/signoff/alnico_swing/spec/pa doc/plots
