# ----------------------------------------------------------------------
# drive_deck.test  Gate edge measurements of the drive deck
# ----------------------------------------------------------------------
# bench/drive.sp runs in ngspice around a stand-in chain: a smooth
# threshold on the clock, then an RC of known time constant into the
# switch gate, so every edge figure has a known answer.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary drive_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# The deck less its title line and the blocks it includes
proc deck_body {} {
    set channel [open [file join $::root bench drive.sp]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    return [join [lsearch -all -inline -not -glob $lines .include*] \n]
}

# ----------------------------------------------------------------------
# Stand-in blocks
# ----------------------------------------------------------------------
proc stand_in {last} {
    return [join [list \
        ".subckt drv_front clk out vdrv vss" \
        "bthreshold out vss v = v(vdrv)*0.5*(1 + tanh(50*(v(clk) - 0.5*v(vdrv))))" \
        ".ends" \
        $last \
        ".subckt pa_switch drain gate vss" \
        "sswitch drain vss gate vss gate_switch" \
        ".model gate_switch sw vt=0.9 vh=0 ron=1.5 roff=1e12" \
        "cdrain drain vss 1.5p" \
        ".ends"] \n]
}

# RC of tau into the gate: 50 % at tau ln 2, 10 to 90 % in tau ln 9.
# tau stays under a tenth of the carrier period, so each edge settles.
proc rc_last {resistance capacitance} {
    return [join [list \
        ".subckt drv_last in gate vdrv vss" \
        "rdrive in gate $resistance" \
        "cgate gate vss $capacitance" \
        ".ends"] \n]
}

# A last stage whose output never leaves ground
proc dead_last {} {
    return [join [list \
        ".subckt drv_last in gate vdrv vss" \
        "rdrive gate vss 1" \
        ".ends"] \n]
}

proc run_deck {name last} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel "drive deck measurement check"
    puts $channel ".param vdd = 1.8"
    puts $channel ".param vpa = 1.5"
    puts $channel [stand_in $last]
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

set slow  [run_deck slow  [rc_last 1k 100f]]
set quick [run_deck quick [rc_last 1k 60f]]
set dead [run_deck dead [dead_last]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test drive-deck-1 {gate delays after the clock's 50 % crossings, in ps} -body {
    list [near [figure $slow gate_rise_delay_ps] 69.3 3] \
        [near [figure $slow gate_fall_delay_ps] 69.3 3] \
        [near [figure $quick gate_rise_delay_ps] 41.6 3] \
        [near [figure $quick gate_fall_delay_ps] 41.6 3]
} -result {ok ok ok ok}

test drive-deck-2 {gate 10 to 90 % edges, in ps} -body {
    list [near [figure $slow gate_rise_ps] 219.7 3] \
        [near [figure $slow gate_fall_ps] 219.7 3] \
        [near [figure $quick gate_rise_ps] 131.8 3] \
        [near [figure $quick gate_fall_ps] 131.8 3]
} -result {ok ok ok ok}

test drive-deck-3 {a gate that never rises prints an error and no figure} -body {
    list [regexp {Error: switch gate edges} $dead] [figure $dead gate_rise_ps] \
        [figure $dead gate_fall_ps] [figure $dead gate_rise_delay_ps]
} -result {1 none none none}

file delete -force $scratch
cleanupTests
