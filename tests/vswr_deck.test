# ----------------------------------------------------------------------
# vswr_deck.test  Load elements and checks of the vswr deck
# ----------------------------------------------------------------------
# The netlist and control block of bench/vswr.sp run in ngspice around a
# stand-in core of flat levels, so the load on the circle, the open
# 50 ohm resistor and the failed points have known answers.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary vswr_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# The deck's own parameters, load and control block, without the harness
proc deck_body {} {
    set channel [open [file join $::root bench vswr.sp]]
    set text [read $channel]
    close $channel
    set start [string first "* Parameters" $text]
    set end [string first ".end\n" $text [string first .endc $text]]
    if {$start < 0 || $end < 0} {
        error "bench/vswr.sp has no parameters or no end"
    }
    set body [string range $text $start [expr {$end - 1}]]
    regsub -all -line {^vcode[0-3] .*$} $body "" body
    return $body
}

# Flat bank levels, a drain that peaks at 6.5 V at 50 ns and a clock
# sine; rfout is driven through 50 ohm into the deck's load. VPA is a
# fixed source, so the deck's alterparam cannot move it.
proc stand_in {args} {
    set options [dict merge {vpa 1.8 omit "" keep_load 0} $args]
    set lines {}
    lappend lines "vswr deck measurement check" ".param f0 = 915e6" ".param vcode = 3.3"
    lappend lines ".param vpa = 1.8"
    lappend lines "vpa_supply vpa 0 [dict get $options vpa]" "rpa vpa 0 1k" "vcode_supply vcode 0 {vcode}"
    lappend lines "vclock clksrc 0 sin(0.9 0.9 915e6)"
    lappend lines "vdrain drain 0 pwl(0 1.5 49.9n 1.5 50n 6.5 50.1n 1.5)"
    lappend lines "vxin xin 0 0.5" "vxout xout 0 0.3"
    lappend lines "vrf rfsrc 0 sin(0 2 915e6)" "rsrc rfsrc rfout 50"
    lappend lines "rload rfout 0 50"
    set levels [dict create xmid 0.2 bn 0.4 vlo 1.1 vhi 2.75]
    foreach bit {0 1 2 3} {
        dict set levels sa$bit 3.0
        dict set levels sb$bit 3.0
        dict set levels g$bit 0
    }
    lappend lines ".subckt fakebank"
    dict for {node level} $levels {
        if {$node ne [dict get $options omit]} {
            lappend lines "v$node $node 0 $level"
        }
    }
    lappend lines ".ends" ".subckt fakeclamp" "vreservoir reservoir 0 4.0" "vmiddle middle 0 2.2" ".ends"
    lappend lines ".subckt alnico_swing" "xbank fakebank" "xclamp fakeclamp"
    lappend lines "vpwell pwell 0 0" "vdnwell dnwell 0 3.3"
    lappend lines "vgate0 gate0 0 1.8" "vgate1 gate1 0 0" "vgate2 gate2 0 -1.9" "vgate3 gate3 0 1.8" ".ends"
    lappend lines "xcore alnico_swing"
    set body [deck_body]
    if {[dict get $options keep_load]} {
        set body [string map {"alter rload = 1e12" "alter rload = 50"} $body]
    }
    return "[join $lines \n]\n$body\n.end\n"
}

proc run_deck {name deck theta} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set deck [string map [list ".param theta    = 0" ".param theta    = $theta"] $deck]
    set channel [open run.sp w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    return $folder
}

proc meta {folder code} {
    set path [file join $folder vswr_$code.meta]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {[^\s=]+} $line]
        if {[llength $fields] == 2} {
            dict set result {*}$fields
        }
    }
    return $result
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

set omega [expr {2.0 * acos(-1.0) * 915e6}]
proc reactance {meta} {
    global omega
    return [expr {$omega * [dict get $meta l_load] - 1.0 / ($omega * [dict get $meta c_load])}]
}

set inductive  [run_deck inductive [stand_in] 90]
set capacitive [run_deck capacitive [stand_in] 270]
set low_vpa    [run_deck low_vpa [stand_in vpa 1.5] 0]
set closed     [run_deck closed [stand_in keep_load 1] 0]
set missing    [run_deck missing [stand_in omit sb2] 0]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test vswr-deck-1 {every code gives a finished point} -body {
    lmap code {0 8 15} {dict get [meta $inductive $code] status}
} -result {done done done}

test vswr-deck-2 {load at 90 degrees on the 2:1 circle is 40 + j30 ohm} -body {
    set point [meta $inductive 8]
    list [near [dict get $point r_load] 40 1e-6] [near [reactance $point] 30 1e-6]
} -result {ok ok}

test vswr-deck-3 {load at 270 degrees is 40 - j30 ohm, from a series capacitor} -body {
    set point [meta $capacitive 0]
    list [near [dict get $point r_load] 40 1e-6] [near [reactance $point] -30 1e-6] \
        [near [dict get $point l_load] 1e-11 1e-15]
} -result {ok ok ok}

test vswr-deck-4 {drain peak, a flat bank's figures, the reservoir's lower group and every slice's gate} -body {
    set point [meta $inductive 15]
    list [near [dict get $point vpeak] 6.5 1e-9] [near [dict get $point junction_min] 3.0 1e-9] \
        [near [dict get $point bank_vbs_min] -3.0 1e-9] [near [dict get $point mim_max] 2.8 1e-9] \
        [near [dict get $point clamp_mim] 2.2 1e-9] [near [dict get $point switch_vgs_max] 1.9 1e-9]
} -result {ok ok ok ok ok ok}

test vswr-deck-5 {VPA other than 1.8 V fails every point} -body {
    lmap code {0 8 15} {dict get [meta $low_vpa $code] status}
} -result {failed failed failed}

test vswr-deck-6 {a 50 ohm resistor left in place fails the point} -body {
    dict get [meta $closed 0] status
} -result failed

test vswr-deck-7 {a missing bank node fails the point and writes no figure} -body {
    set point [meta $missing 8]
    list [dict get $point status] [dict exists $point vpeak]
} -result {failed 0}

file delete -force $scratch
cleanupTests
