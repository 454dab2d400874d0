# ----------------------------------------------------------------------
# bank_deck.test  Impedance measurement of the bank deck
# ----------------------------------------------------------------------
# The control block of bench/bank.sp runs in ngspice around a stand-in
# bank of known series resistance and capacitance.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary bank_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

proc control_block {} {
    set channel [open [file join $::root bench bank.sp]]
    set text [read $channel]
    close $channel
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/bank.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# Series resistance and capacitance between xin and xout
proc stand_in {resistance capacitance} {
    return [join [list \
        "bank deck measurement check" \
        "vcode vcode 0 dc 3.3" \
        "vc0 c0 0 dc 0" "vc1 c1 0 dc 0" "vc2 c2 0 dc 0" "vc3 c3 0 dc 0" \
        "vdrive drive 0 dc 0 ac 1" "rdrive drive src 32" "vprobe src xin dc 0" \
        "rbank xin mid $resistance" "cbank mid xout $capacitance" "rmid mid 0 1e9" \
        "vout xout xm dc 0" "lmatch xm lm1 4.17n" "rmatch lm1 rfout 0.599" \
        "cmatch rfout 0 2.61p" "rload rfout 0 50" \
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
    cd $here
    set values [dict create]
    set channel [open [file join $folder bank.meta]]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            dict set values {*}$line
        }
    }
    close $channel
    return $values
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

set omega [expr {2.0 * acos(-1.0) * 915e6}]
set small [run_deck small [stand_in 0.5 2p]]
set large [run_deck large [stand_in 1.0 4p]]

test bank-deck-1 {reactance of a series capacitor, both sizes} -body {
    list [near [dict get $small x_0] [expr {-1.0 / ($omega * 2e-12)}] 0.01] \
        [near [dict get $large x_15] [expr {-1.0 / ($omega * 4e-12)}] 0.01]
} -result {ok ok}

test bank-deck-2 {series resistance from the power lost in the bank} -body {
    list [near [dict get $small r_7] 0.5 0.01] [near [dict get $large r_7] 1.0 0.01]
} -result {ok ok}

test bank-deck-3 {all 16 codes and the frequency are written} -body {
    set missing {}
    for {set code 0} {$code < 16} {incr code} {
        foreach key [list x_$code r_$code] {
            if {![dict exists $small $key]} {
                lappend missing $key
            }
        }
    }
    list $missing [dict get $small f0]
} -result {{} 915e6}

file delete -force $scratch
cleanupTests
