# ----------------------------------------------------------------------
# wire.test  Estimated wiring resistance in merged netlists
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary wire_[pid]]
file delete -force $scratch
file mkdir $scratch

proc wire {name text wires} {
    set input [file join $::scratch $name.spice]
    set output [file join $::scratch $name.wired.spice]
    set channel [open $input w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh [file join $::root layout wire.tcl] -wire $wires $input $output 2>@1} message]
    if {$status} {
        return [list error $message]
    }
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
# Two bank units on unequal tracks, a dummy on the well, a capacitor
set bank {.subckt bank sa3 sb3 g3 pwell
X0 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33
X1 sa3 g3 sb3 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33
X2 pwell pwell pwell pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33
Cw0 sa3 pwell 1e-14
.ends bank
}

# A switch whose body shares the source net
set switch {.subckt sw drain gate vss
X0 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2800 l=0.5 nf=280
.ends sw
}

# ----------------------------------------------------------------------
# Placement of the resistors
# ----------------------------------------------------------------------
test wire-1.1 {each unit gets its own resistor on each side} {
    set lines [wire bank1 $bank sa3=10.25,sb3=9.25]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] \
        [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} [list \
    "X0 sa3_wire1 g3 sb3_wire2 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33" \
    "Rwire_estimate_1 sa3 sa3_wire1 10.25" \
    "Rwire_estimate_2 sb3 sb3_wire2 9.25" \
    "X1 sa3_wire3 g3 sb3_wire4 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33" \
    "Rwire_estimate_3 sa3 sa3_wire3 10.25" \
    "Rwire_estimate_4 sb3 sb3_wire4 9.25"]

test wire-1.2 {the source side alone, the drain side untouched} {
    set lines [wire bank2 $bank sb3=9.25]
    list [lindex $lines 1] [lindex $lines 2]
} [list \
    "X0 sa3 g3 sb3_wire1 pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33" \
    "Rwire_estimate_1 sb3 sb3_wire1 9.25"]

test wire-1.3 {the body on the source net keeps its net} {
    set lines [wire switch1 $switch drain=0.074,vss=0.08]
    lrange $lines 1 3
} [list \
    "X0 drain_wire1 gate vss_wire2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2800 l=0.5 nf=280" \
    "Rwire_estimate_1 drain drain_wire1 0.074" \
    "Rwire_estimate_2 vss vss_wire2 0.08"]

test wire-1.4 {other lines pass unchanged} {
    set lines [wire bank3 $bank sa3=1]
    list [lindex $lines 0] [lindex $lines 5] [lindex $lines 6] [lindex $lines end]
} [list ".subckt bank sa3 sb3 g3 pwell" \
    "X2 pwell pwell pwell pwell sky130_fd_pr__nfet_g5v0d10v5 w=330 l=0.5 nf=33" \
    "Cw0 sa3 pwell 1e-14" ".ends bank"]

# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
test wire-2.1 {a net on no drain or source fails} {
    lindex [wire bad1 $bank g3=5] 0
} error

test wire-2.2 {a garbled resistance fails} {
    lindex [wire bad2 $bank sa3=ten] 0
} error

test wire-2.3 {a zero resistance fails} {
    lindex [wire bad3 $bank sa3=0] 0
} error

test wire-2.4 {a missing netlist fails} {
    catch {exec tclsh [file join $root layout wire.tcl] -wire sa3=1 \
        [file join $scratch none.spice] [file join $scratch none.wired.spice] 2>@1}
} 1

test wire-2.5 {a missing option fails} {
    catch {exec tclsh [file join $root layout wire.tcl] \
        [file join $scratch bank1.spice] [file join $scratch x.spice] 2>@1}
} 1

file delete -force $scratch
cleanupTests
