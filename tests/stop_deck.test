# ----------------------------------------------------------------------
# stop_deck.test  Clock-stop figures of the stop deck
# ----------------------------------------------------------------------
# The control block of bench/stop.sp runs in ngspice around a stand-in
# core whose drain, reservoir and bank nodes are known waveforms placed
# relative to each run's clock stop, so both runs have known figures.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary stop_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

proc control_block {} {
    set channel [open [file join $::root bench stop.sp]]
    set text [read $channel]
    close $channel
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/stop.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# ----------------------------------------------------------------------
# Stand-in deck
# ----------------------------------------------------------------------
# The chosen bank node pulses to 4.8 V at 60 ns, the others hold a level
proc level_source {node level pulsed} {
    if {$node eq $pulsed} {
        return "v$node $node 0 pwl(0 $level 59.9n $level 60n 4.8 60.1n $level)"
    }
    return "v$node $node 0 $level"
}

# The first and third runs start at code 15 and the second at code 0, so
# every level below is chosen by code_from. Times are in ns from the
# stop. The third run's clock runs 20 cycles beyond its stop at 457,
# which t_stop takes back. late pulses a slice's gate 5 ns after
# every stop.
proc stand_in {args} {
    set options [dict merge {bank sb3 vpa_gain 1 swing 1 omit "" late 0} $args]
    set bank [dict get $options bank]
    set omit [dict get $options omit]

    set lines {}
    lappend lines "stop deck measurement check"
    lappend lines ".param cycles = 457" ".param code_from = 15" ".param vpa = 1.8" ".param vcode = 3.3"
    lappend lines ".param t_stop = {1e-9 + min(cycles, 457)/915e6}"

    # run peak, ring peak, drain dip, reservoir rest and reservoir peak
    lappend lines ".param run_peak = {code_from > 7 ? 6.5 : 5.0}"
    lappend lines ".param ring     = {code_from > 7 ? 6.2 : 5.4}"
    lappend lines ".param dip      = {code_from > 7 ? -0.5 : -0.3}"
    lappend lines ".param rest     = {code_from > 7 ? 5.5 : 3.8}"
    lappend lines ".param top      = {code_from > 7 ? 5.7 : 4.3}"
    lappend lines ".param swing    = [dict get $options swing]"

    lappend lines "vpa_supply vpa_in 0 {vpa}" "rpa vpa_in 0 15"
    lappend lines "epa vpa 0 vpa_in 0 [dict get $options vpa_gain]"
    lappend lines "vcode_supply vcode 0 {vcode}" "vdrv_supply vdrv 0 1.8" "rdrv vdrv 0 1k"
    foreach bit {0 1 2 3} {
        if {"vamp$bit" ne $omit} {
            lappend lines "vamp$bit ampsrc$bit 0 pwl(0 1.8 1 1.8)" "ramp$bit ampsrc$bit 0 1k"
        }
    }

    set drain "0 0 100n 0 100.1n {swing*run_peak} 100.2n 0 150n 0 150.1n {swing*dip} 150.2n 0"
    append drain " {t_stop+2n} 0 {t_stop+2.1n} {swing*ring} {t_stop+2.2n} 0"
    lappend lines "vdrain drain 0 pwl($drain)"
    lappend lines [level_source xin 0.5 $bank] [level_source xout 0.2 $bank] "vrfout rfout 0 sin(0 2 915e6)"

    lappend lines ".subckt fakeclamp"
    lappend lines "vreservoir reservoir 0 pwl(0 3.3 50n {rest} {t_stop+2.5n} {rest} {t_stop+3n} {top})"
    if {$omit ne "middle"} {
        lappend lines "vmiddle middle 0 {code_from > 7 ? 2.0 : 3.6}"
    }
    lappend lines ".ends"

    lappend lines ".subckt fakebank"
    set levels [dict create xmid 0.3 bn 0.6 vlo 1.1 vhi 2.75]
    foreach bit {0 1 2 3} {
        dict set levels sa$bit 1.0
        dict set levels sb$bit 1.0
    }
    dict for {node level} $levels {
        if {$node ne $omit} {
            lappend lines [level_source $node $level $bank]
        }
    }
    lappend lines ".ends"

    lappend lines ".subckt alnico_swing" "xbank fakebank" "xclamp fakeclamp" [level_source pwell 0.1 $bank]
    foreach slice {0 1 2 3} {
        if {$slice == 2 && [dict get $options late]} {
            lappend lines "vgate2 gate2 0 pwl(0 0 {t_stop+5n} 0 {t_stop+5.1n} 1.5 {t_stop+5.4n} 1.5 {t_stop+5.5n} 0)"
        } else {
            lappend lines "vgate$slice gate$slice 0 0"
        }
    }
    lappend lines ".ends"
    lappend lines "xcore alnico_swing"
    return "[join $lines \n]\n[control_block]\n.end\n"
}

proc run_deck {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b run.sp >& run.log}
    set channel [open run.log]
    set log [read $channel]
    close $channel
    cd $here
    return $log
}

# Values printed under a name, in run order
proc figures {log name} {
    set values {}
    foreach {match value} [regexp -all -line -inline "^$name = (\\S+)\$" $log] {
        lappend values $value
    }
    return $values
}

proc near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return "$values, expected $expected"
    }
    foreach value $values target $expected {
        if {![string is double -strict $value] || abs($value - $target) > 1e-6} {
            return "$values, expected $expected"
        }
    }
    return ok
}

set clean     [run_deck clean [stand_in]]
set first     [run_deck first [stand_in bank xin]]
set negative  [run_deck negative [stand_in bank sa2]]
set base      [run_deck base [stand_in bank pwell]]
set fixed     [run_deck fixed [stand_in bank xout]]
set inner     [run_deck inner [stand_in bank bn]]
set level     [run_deck level [stand_in bank vhi]]
set low_vpa   [run_deck low_vpa [stand_in vpa_gain 0.9]]
set flat      [run_deck flat [stand_in swing 0.2]]
set missing   [run_deck missing [stand_in omit sb1]]
set no_middle [run_deck no_middle [stand_in omit middle]]
set late      [run_deck late [stand_in late 1]]
set no_amp    [run_deck no_amp [stand_in omit vamp3]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test stop-deck-1 {clean run gives no error and three values of each figure} -body {
    set counts [regexp -nocase {error} $clean]
    foreach name {vpeak_v ring_v rest_v reservoir_v diode_v clamp_mim_v bank_mim_v} {
        lappend counts [llength [figures $clean $name]]
    }
    set counts
} -result {0 3 3 3 3 3 3 3}

test stop-deck-2 {peak over the run and ring after the stop, run by run} -body {
    list [near [figures $clean vpeak_v] {6.5 5.4 6.5}] [near [figures $clean ring_v] {6.2 5.4 6.2}]
} -result {ok ok}

test stop-deck-3 {reservoir at the stop and its highest level} -body {
    list [near [figures $clean rest_v] {5.5 3.8 5.5}] [near [figures $clean reservoir_v] {5.7 4.3 5.7}]
} -result {ok ok}

test stop-deck-4 {diode reverse voltage, from the dip or from the reservoir peak} -body {
    near [figures $clean diode_v] {6.0 4.3 6.0}
} -result ok

test stop-deck-5 {reservoir MIM groups: the upper one, then the lower one} -body {
    near [figures $clean clamp_mim_v] {3.7 3.6 3.7}
} -result ok

test stop-deck-6 {worst bank MIM: input side, Cb of the last bit, Ca of a middle bit, C_fix} -body {
    list [near [figures $first bank_mim_v] {4.2 4.2 4.2}] [near [figures $clean bank_mim_v] {4.3 4.3 4.3}] \
        [near [figures $negative bank_mim_v] {4.5 4.5 4.5}] [near [figures $fixed bank_mim_v] {4.5 4.5 4.5}]
} -result {ok ok ok ok}

test stop-deck-6b {worst bank MIM, the base strings' midpoint (the p-well), their inner node and the off level} -body {
    list [near [figures $base bank_mim_v] {4.5 4.5 4.5}] [near [figures $inner bank_mim_v] {4.7 4.7 4.7}] \
        [near [figures $level bank_mim_v] {4.8 4.8 4.8}]
} -result {ok ok ok}

test stop-deck-7 {VPA other than 1.8 V at the stop is an error and gives no figure} -body {
    list [regexp {Error: stop run 0 has VPA} $low_vpa] [figures $low_vpa vpeak_v]
} -result {1 {}}

test stop-deck-8 {a drain without carrier swing is an error and gives no figure} -body {
    list [regexp {no carrier} $flat] [figures $flat vpeak_v] [figures $flat bank_mim_v]
} -result {1 {} {}}

test stop-deck-9 {a missing bank node is an error and gives no figure} -body {
    list [regexp {Error: stop run 1 has no node xcore.xbank.sb1} $missing] \
        [figures $missing vpeak_v] [figures $missing bank_mim_v]
} -result {1 {} {}}

test stop-deck-10 {a missing middle of the reservoir is an error and gives no figure} -body {
    list [regexp {Error: stop run 0 has no node xcore.xclamp.middle} $no_middle] \
        [figures $no_middle clamp_mim_v] [figures $no_middle vpeak_v]
} -result {1 {} {}}

test stop-deck-11 {a slice's gate that still pulses after the stop is an error and gives no figure} -body {
    list [regexp {Error: stop run 2 has a switch gate at 1.5} $late] [figures $late vpeak_v]
} -result {1 {}}

test stop-deck-12 {a missing amplitude source is an ngspice error} -body {
    regexp {Error} $no_amp
} -result 1

file delete -force $scratch
cleanupTests
