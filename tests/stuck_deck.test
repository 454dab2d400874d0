# ----------------------------------------------------------------------
# stuck_deck.test  Stuck-clock current of the stuck deck
# ----------------------------------------------------------------------
# The control block of bench/stuck.sp runs in ngspice around a stand-in
# core that draws a known current from the PA supply.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary stuck_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

proc control_block {} {
    set channel [open [file join $::root bench stuck.sp]]
    set text [read $channel]
    close $channel
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/stuck.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# The PA supply feeds a resistor; the four slices' gates sit at given
# levels
proc stand_in {resistance gates} {
    set sources {}
    foreach slice {0 1 2 3} level $gates {
        lappend sources "vgate$slice gate$slice 0 $level"
    }
    return [join [list \
        "stuck deck measurement check" \
        "vpa_supply vpa 0 1.5" "rload vpa 0 $resistance" \
        "vdrv_supply vdrv 0 1.8" "rdrv vdrv 0 1k" \
        "xcore alnico_swing" \
        ".subckt alnico_swing" {*}$sources ".ends" \
        [control_block] ".end"] \n]
}

proc run_deck {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b run.sp >& run.log}
    set channel [open run.log]
    set log [read $channel]
    close $channel
    cd $here
    return $log
}

proc figure {log} {
    if {[regexp -line {^stuck_current_ma = (\S+)} $log -> value]} {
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

set five [run_deck five [stand_in 5 {1.8 1.8 1.8 1.8}]]
set ten [run_deck ten [stand_in 10 {1.8 1.8 1.8 1.8}]]
set low [run_deck low [stand_in 5 {0.2 0.2 0.2 0.2}]]
set one_low [run_deck one_low [stand_in 5 {1.8 1.8 0.2 1.8}]]

test stuck-deck-1 {current in mA from the PA supply, two loads} -body {
    list [near [figure $five] 300.0 0.1] [near [figure $ten] 150.0 0.1]
} -result {ok ok}

test stuck-deck-2 {a gate that is not high prints an error and no figure} -body {
    list [regexp {Error} $low] [figure $low]
} -result {1 none}

test stuck-deck-3 {one slice's gate low prints an error and no figure} -body {
    list [regexp {Error} $one_low] [figure $one_low]
} -result {1 none}

file delete -force $scratch
cleanupTests
