# ----------------------------------------------------------------------
# clamp_deck.test  Drain capacitance of the clamp deck
# ----------------------------------------------------------------------
# bench/clamp.sp runs in ngspice around stand-in clamps whose drain
# capacitance is known.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary clamp_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# The deck less its title line, which the stand-in deck replaces
proc deck_body {} {
    set channel [open [file join $::root bench clamp.sp]]
    set text [read $channel]
    close $channel
    return [string range $text [expr {[string first \n $text] + 1}] end]
}

# ----------------------------------------------------------------------
# Stand-in clamps
# ----------------------------------------------------------------------
# A capacitor on the drain, and the reservoir on its bleed
proc capacitive {capacitance} {
    return [join [list \
        ".subckt drain_clamp drain vcode vss" \
        "cdrain drain vss $capacitance" \
        "rbleed reservoir vcode 100k" \
        ".ends"] \n]
}

# A drain that looks inductive at 915 MHz: 10 nH behind 100 pF
proc inductive {} {
    return [join [list \
        ".subckt drain_clamp drain vcode vss" \
        "cblock drain tap 100p" \
        "lshunt tap vss 10n" \
        "rbleed reservoir vcode 100k" \
        ".ends"] \n]
}

# A diode that conducts, drawn as a resistor to the reservoir
proc conducting {} {
    return [join [list \
        ".subckt drain_clamp drain vcode vss" \
        "rdiode drain reservoir 100" \
        "cdrain drain vss 0.1p" \
        "rbleed reservoir vcode 100k" \
        ".ends"] \n]
}

proc run_deck {name stand_in} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel "clamp deck measurement check"
    puts $channel ".param vcode = 3.3"
    puts $channel $stand_in
    puts $channel [deck_body]
    close $channel
    catch {exec ngspice -b run.sp >& run.log}
    set channel [open run.log]
    set log [read $channel]
    close $channel
    cd $here
    return $log
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)" $log -> value]} {
        return $value
    }
    return none
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

set small     [run_deck small     [capacitive 0.12p]]
set large     [run_deck large     [capacitive 0.3p]]
set coil      [run_deck coil      [inductive]]
set conducts  [run_deck conducts  [conducting]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test clamp-deck-1 {drain capacitance in pF, two clamps} -body {
    list [near [figure $small cclamp_pf] 0.12 0.0005] [near [figure $large cclamp_pf] 0.3 0.0005]
} -result {ok ok}

test clamp-deck-2 {an inductive drain prints no capacitance} -body {
    list [figure $coil cclamp_pf] [regexp {Error: no clamp capacitance} $coil]
} -result {none 1}

test clamp-deck-3 {a diode that conducts prints no capacitance} -body {
    list [figure $conducts cclamp_pf] [regexp {Error: no clamp capacitance} $conducts]
} -result {none 1}

file delete -force $scratch
cleanupTests
