# ----------------------------------------------------------------------
# drive_deck.test  Gate edge measurements of the drive deck
# ----------------------------------------------------------------------
# bench/drive.sp runs in ngspice around a stand-in chain: a smooth
# threshold on the clock, then an RC of known time constant into the
# switch gate, so every edge figure has a known answer. The chain's rail
# is the vdrv pin itself, or a divider 10 % below it.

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

set vdd       1.8
set steepness 50
set f0        915e6
set r_drive   1e3
set c_slow    100e-15
set c_quick   60e-15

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
proc stand_in {last {rail {"vshort vdrv vchain 0"}}} {
    return [join [list \
        ".subckt drv_rail vdrv vchain vss" \
        {*}$rail \
        ".ends" \
        ".subckt drv_front clk out vdrv vss" \
        "bthreshold out vss v = v(vdrv)*0.5*(1 + tanh($::steepness*(v(clk) - 0.5*v(vdrv))))" \
        ".ends" \
        $last \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "sswitch drain vss gate3 vss gate_switch" \
        ".model gate_switch sw vt=0.9 vh=0 ron=1.5 roff=1e12" \
        "cdrain drain vss 1.5p" \
        ".ends"] \n]
}

# RC of tau into slice 3's gate: 50 % at tau ln 2, 10 to 90 % in tau
# ln 9. tau stays under a tenth of the carrier period, so each edge
# settles. The other slices' gates rest on vss.
proc rc_last {resistance capacitance} {
    return [join [list \
        ".subckt drv_last in amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vdrv vss" \
        "rdrive in gate3 $resistance" \
        "cgate gate3 vss $capacitance" \
        "rgate0 gate0 vss 1k" \
        "rgate1 gate1 vss 1k" \
        "rgate2 gate2 vss 1k" \
        ".ends"] \n]
}

# A last stage whose output never leaves ground
proc dead_last {} {
    return [join [list \
        ".subckt drv_last in amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vdrv vss" \
        "rdrive gate3 vss 1" \
        "rgate0 gate0 vss 1k" \
        "rgate1 gate1 vss 1k" \
        "rgate2 gate2 vss 1k" \
        ".ends"] \n]
}

proc run_deck {name last {rail {"vshort vdrv vchain 0"}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel "drive deck measurement check"
    puts $channel ".param vdd = $::vdd"
    puts $channel ".param vpa = 1.5"
    puts $channel [stand_in $last $rail]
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

# Column names and columns of a written table
proc table {name file} {
    set channel [open [file join $::scratch $name $file]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "$file row \"$line\" does not match its columns $names"
        }
        for {set index 0} {$index < [llength $row]} {incr index} {
            lset columns $index end+1 [lindex $row $index]
        }
    }
    return [list $names $columns]
}

# Output of the stand-in front for a clock level
proc threshold {clock} {
    return [expr {$::vdd * 0.5 * (1 + tanh($::steepness * ($clock - 0.5 * $::vdd)))}]
}

# Interpolated time of the first rising crossing of level after start
proc rising {time values level start} {
    for {set index 1} {$index < [llength $time]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {[lindex $time $index] > $start && $before < $level && $after >= $level} {
            set t0 [lindex $time [expr {$index - 1}]]
            set t1 [lindex $time $index]
            return [expr {$t0 + ($t1 - $t0) * ($level - $before) / ($after - $before)}]
        }
    }
    return none
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

set slow  [run_deck slow  [rc_last $r_drive $c_slow]]
set quick [run_deck quick [rc_last $r_drive $c_quick]]
set dead [run_deck dead [dead_last]]
set low_rail [run_deck low_rail [rc_last $r_drive $c_slow] {"rdrop vdrv vchain 10" "rbleed vchain vss 90"}]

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

test drive-deck-4 {gate wave columns, and a window of one whole cycle from t_window} -body {
    lassign [table slow drive_gate.dat] names columns
    set channel [open [file join $scratch slow drive_gate.meta]]
    set meta [read $channel]
    close $channel
    set t_window [figure $meta t_window]
    set time [lindex $columns 0]
    list $names [near $t_window [expr {1e-9 + 29 / $f0}] 1e-18] \
        [expr {[lindex $time 0] <= $t_window && [lindex $time end] >= $t_window + 1 / $f0}]
} -result {{time v(clksrc) v(drive) v(gate)} ok 1}

# The B source meets its expression only to ngspice's reltol of 1e-3
# at each time point, so the drive is allowed 2 mV.
test drive-deck-5 {drive column is the front's threshold of the clock source} -body {
    lassign [table slow drive_gate.dat] names columns
    set worst 0.0
    foreach clock [lindex $columns 1] drive [lindex $columns 2] {
        set worst [expr {max($worst, abs($drive - [threshold $clock]))}]
    }
    expr {$worst < 2e-3}
} -result 1

test drive-deck-6 {gate column rises tau ln 2 after the drive in the window} -body {
    set result {}
    foreach {name capacitance} [list slow $c_slow quick $c_quick] {
        lassign [table $name drive_gate.dat] names columns
        lassign $columns time clock drive gate
        set t_window [expr {1e-9 + 29 / $f0}]
        set drive_rise [rising $time $drive [expr {0.5 * $vdd}] $t_window]
        set gate_rise [rising $time $gate [expr {0.5 * $vdd}] $drive_rise]
        lappend result [near [expr {1e12 * ($gate_rise - $drive_rise)}] \
            [expr {1e12 * $r_drive * $capacitance * log(2)}] 3]
    }
    set result
} -result {ok ok}

test drive-deck-7 {rail at the pin: its mean is vdd} -body {
    near [figure $slow rail_v] $vdd 1e-6
} -result ok

test drive-deck-8 {rail 10 % below the pin: the gate's levels follow it, edges stay tau ln 9} -body {
    set channel [open [file join $scratch low_rail drive_gate.meta]]
    set meta [read $channel]
    close $channel
    list [near [figure $low_rail rail_v] [expr {0.9 * $vdd}] 1e-6] \
        [near [figure $meta rail_v] [expr {0.9 * $vdd}] 1e-6] \
        [near [figure $low_rail gate_rise_ps] 219.7 3] \
        [near [figure $low_rail gate_fall_ps] 219.7 3]
} -result {ok ok ok ok}

file delete -force $scratch
cleanupTests
