# ----------------------------------------------------------------------
# switch_deck.test  On-resistance and drain capacitance of the switch deck
# ----------------------------------------------------------------------
# bench/switch.sp runs in ngspice around stand-in switches whose
# resistance and capacitance are known.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary switch_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# The deck less its title line, which the stand-in deck replaces
proc deck_body {} {
    set channel [open [file join $::root bench switch.sp]]
    set text [read $channel]
    close $channel
    return [string range $text [expr {[string first \n $text] + 1}] end]
}

# ----------------------------------------------------------------------
# Stand-in switches
# ----------------------------------------------------------------------
# A gate-controlled switch of a given on-resistance beside a capacitor,
# in four slices that give it only with every gate driven
proc gated {resistance capacitance} {
    set slice [expr {4.0 * $resistance}]
    return [join [list \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "sswitch0 drain vss gate0 vss gate_switch" \
        "sswitch1 drain vss gate1 vss gate_switch" \
        "sswitch2 drain vss gate2 vss gate_switch" \
        "sswitch3 drain vss gate3 vss gate_switch" \
        ".model gate_switch sw vt=0.9 vh=0 ron=$slice roff=1e12" \
        "cdrain drain vss $capacitance" \
        ".ends"] \n]
}

# A switch that never turns off
proc stuck_on {resistance} {
    return [join [list \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "rdrain drain vss $resistance" \
        ".ends"] \n]
}

# A switch that never turns on
proc open_switch {capacitance} {
    return [join [list \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "cdrain drain vss $capacitance" \
        ".ends"] \n]
}

proc run_deck {name stand_in} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel "switch deck measurement check"
    puts $channel ".param vdd = 1.8"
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

set figures {ron_ohm cdrain_0v_pf cdrain_1v5_pf cdrain_5v_pf}
set small [run_deck small [gated 1.5 1.4p]]
set large [run_deck large [gated 3.0 2.2p]]
set on    [run_deck on    [stuck_on 2.0]]
set open  [run_deck open  [open_switch 1.4p]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test switch-deck-1 {on-resistance in ohm, two switches} -body {
    list [near [figure $small ron_ohm] 1.5 0.01] [near [figure $large ron_ohm] 3.0 0.01]
} -result {ok ok}

test switch-deck-2 {drain capacitance in pF at each bias} -body {
    set result {}
    foreach name {cdrain_0v_pf cdrain_1v5_pf cdrain_5v_pf} {
        lappend result [near [figure $small $name] 1.4 0.001] [near [figure $large $name] 2.2 0.001]
    }
    set result
} -result {ok ok ok ok ok ok}

test switch-deck-3 {a switch that stays on prints no capacitance} -body {
    list [near [figure $on ron_ohm] 2.0 0.01] [figure $on cdrain_0v_pf] \
        [figure $on cdrain_1v5_pf] [figure $on cdrain_5v_pf] \
        [regexp {Error: no drain capacitance at 0 V} $on]
} -result {ok none none none 1}

test switch-deck-4 {a switch that never conducts prints no on-resistance} -body {
    list [figure $open ron_ohm] [regexp {Error: switch draws no current} $open] \
        [near [figure $open cdrain_1v5_pf] 1.4 0.001]
} -result {none 1 ok}

file delete -force $scratch
cleanupTests
