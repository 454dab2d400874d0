# ----------------------------------------------------------------------
# code_step_deck.test  Bank margins of the codestep deck
# ----------------------------------------------------------------------
# The control block of bench/code_step.sp runs in ngspice around a
# stand-in core whose bank nodes are flat levels with short pulses at
# known times, so both runs have known figures.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary code_step_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

proc control_block {} {
    set channel [open [file join $::root bench code_step.sp]]
    set text [read $channel]
    close $channel
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/code_step.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# ----------------------------------------------------------------------
# Stand-in deck
# ----------------------------------------------------------------------
# Flat levels at vcode 3.3 V: channels 3.0 V, p-well 0, deep n-well
# 3.3 V, gates of the lower bits 0. The top bit's gate steps at 300 ns
# from 3.3 V to 0 in the first run (code 15 to 0) and back in the
# second. A pulse is a node, its level in the first and in the second
# run and its time in ns; it lasts 1 ns.
proc stand_in {args} {
    set options [dict merge {pulses {} omit "" vpa_gain 1 swing 2 step 1 ramp ""} $args]
    set levels [dict create pwell 0 dnwell 3.3 xmid 0.2 bn 0.4 vlo 1.1 vhi 2.75 reservoir 4.0]
    foreach bit {0 1 2 3} {
        dict set levels sa$bit 3.0
        dict set levels sb$bit 3.0
    }
    foreach bit {0 1 2} {
        dict set levels g$bit 0
    }

    set lines {}
    lappend lines "codestep deck measurement check"
    lappend lines ".param code_from = 15" ".param code_to = 0" ".param vpa = 1.8" ".param vcode = 3.3"
    lappend lines ".param first = {code_from > 7 ? 1 : 0}"
    lappend lines "vpa_supply vpa_in 0 {vpa}" "rpa vpa_in 0 15"
    lappend lines "epa vpa 0 vpa_in 0 [dict get $options vpa_gain]"
    lappend lines "vcode_supply vcode 0 {vcode}"
    lappend lines "vdrain drain 0 sin(1.5 [dict get $options swing] 915e6)"
    lappend lines "vxin xin 0 sin(0.5 0.1 915e6)" "vxout xout 0 0.3" "vrfout rfout 0 sin(0 1.5 915e6)"

    # top bit's gate, on before the step in the first run
    set on "{[dict get $options step]*vcode*first}"
    set off "{[dict get $options step]*vcode*(1-first)}"
    set gate "vg3 g3 0 pwl(0 $on 300n $on 300.1n $off)"

    set sources [dict create]
    dict for {node level} $levels {
        dict set sources $node "v$node $node 0 $level"
    }
    foreach {node first second time} [dict get $options pulses] {
        set level [dict get $levels $node]
        set value "{first*$first + (1-first)*$second}"
        dict set sources $node [format "v%s %s 0 pwl(0 %s %.1fn %s %.1fn %s %.1fn %s)" \
            $node $node $level [expr {$time - 0.1}] $level $time $value [expr {$time + 1}] $level]
    }
    if {[dict get $options ramp] ne ""} {
        set node [dict get $options ramp]
        set level [dict get $levels $node]
        dict set sources $node "v$node $node 0 pwl(0 $level 1800n $level 2000n [expr {$level + 0.2}])"
    }

    set bank {}
    foreach node {xmid bn vlo vhi sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 g0 g1 g2} {
        if {$node ne [dict get $options omit]} {
            lappend bank [dict get $sources $node]
        }
    }
    lappend lines ".subckt fakebank" {*}$bank $gate ".ends"
    lappend lines ".subckt fakeclamp" [dict get $sources reservoir] ".ends"
    lappend lines ".subckt alnico_swing" "xbank fakebank" "xclamp fakeclamp"
    lappend lines [dict get $sources pwell] [dict get $sources dnwell] ".ends"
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

# Channel dips after the step, the worst in a different bit in each run
set clean    [run_deck clean [stand_in]]
set channel  [run_deck channel [stand_in pulses {sb3 0.1 2.8 450 sa1 2.9 0.2 420}]]
set dnwell   [run_deck dnwell [stand_in pulses {dnwell 0.15 1.0 500 pwell 0 0.6 500}]]
set body     [run_deck body [stand_in pulses {pwell -1.5 0 400 sa2 3.0 5.6 380}]]
set gates    [run_deck gates [stand_in pulses {g1 -1.0 0 600 sb0 3.0 4.7 520 g2 4.5 0 460}]]
set mims     [run_deck mims [stand_in pulses {bn 0 4.6 350 xmid 4.4 0 480 reservoir 0 8.0 900}]]
set late     [run_deck late [stand_in pulses {sa0 2.99 2.985 1950}]]
set recover  [run_deck recover [stand_in pulses {sa0 2.9 2.7 1850}]]
set moving   [run_deck moving [stand_in ramp sb2]]
set low_vpa  [run_deck low_vpa [stand_in vpa_gain 0.95]]
set flat     [run_deck flat [stand_in swing 0.5]]
set held     [run_deck held [stand_in step 0]]
set missing  [run_deck missing [stand_in omit sa3]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test code-step-deck-1 {clean runs give no error and two values of each figure} -body {
    set counts [regexp -nocase {error} $clean]
    foreach name {junction_min vbsmin vgsmin vgsmax mimmax junction_end vbs_end vgs_low_end
            vgs_high_end mim_end settle_drift} {
        lappend counts [llength [figures $clean $name]]
    }
    set counts
} -result {0 2 2 2 2 2 2 2 2 2 2 2}

test code-step-deck-2 {flat levels: junction, body, gate and MIM figures} -body {
    list [near [figures $clean junction_min] {3.0 3.0}] [near [figures $clean vbsmin] {-3.0 -3.0}] \
        [near [figures $clean vgsmin] {-3.0 -3.0}] [near [figures $clean vgsmax] {0.3 0.3}] \
        [near [figures $clean mimmax] {2.8 2.8}] [near [figures $clean settle_drift] {0 0}]
} -result {ok ok ok ok ok ok}

test code-step-deck-3 {least channel junction, Cb side in the first run and Ca side in the second} -body {
    list [near [figures $channel junction_min] {0.1 0.2}] [near [figures $channel junction_end] {3.0 3.0}]
} -result {ok ok}

test code-step-deck-4 {deep n-well against the substrate, then against a raised p-well} -body {
    near [figures $dnwell junction_min] {0.15 0.4}
} -result ok

test code-step-deck-5 {body below the channel, from a raised p-well and from a raised channel} -body {
    near [figures $body vbsmin] {-4.5 -5.6}
} -result ok

test code-step-deck-6 {most negative and highest gate voltage, both ends of the channel} -body {
    list [near [figures $gates vgsmin] {-4.0 -4.7}] [near [figures $gates vgsmax] {1.5 0.3}]
} -result {ok ok}

test code-step-deck-7 {largest MIM voltage: base strings, C_fix and the clamp reservoir} -body {
    near [figures $mims mimmax] {4.4 4.7}
} -result ok

test code-step-deck-8 {a small dip in the last window is in the run, at its end and in the drift} -body {
    list [near [figures $late junction_min] {2.99 2.985}] [near [figures $late junction_end] {2.99 2.985}] \
        [near [figures $late settle_drift] {0.01 0.015}]
} -result {ok ok ok}

test code-step-deck-9 {a bias still growing worse over the last two windows gives no figure} -body {
    list [regexp {Error: codestep run 0 still grows worse} $moving] [figures $moving junction_min]
} -result {1 {}}

test code-step-deck-9b {a bias that recovers over the last two windows gives its figures and drift} -body {
    list [regexp -nocase {error} $recover] [near [figures $recover junction_min] {2.9 2.7}] \
        [near [figures $recover junction_end] {3.0 3.0}] [near [figures $recover settle_drift] {0.1 0.3}]
} -result {0 ok ok ok}

test code-step-deck-10 {VPA other than 1.8 V is an error and gives no figure} -body {
    list [regexp {Error: codestep run 0 has VPA} $low_vpa] [figures $low_vpa junction_min]
} -result {1 {}}

test code-step-deck-11 {a drain without carrier swing is an error and gives no figure} -body {
    list [regexp {no carrier} $flat] [figures $flat vbsmin]
} -result {1 {}}

test code-step-deck-12 {a top bit's gate that does not follow the step gives no figure} -body {
    list [regexp {Error: codestep run 1 moved the top bit's gate} $held] [figures $held mimmax]
} -result {1 {}}

test code-step-deck-13 {a missing bank node is an error and gives no figure} -body {
    list [regexp {Error: codestep run 0 has no node xcore.xbank.sa3} $missing] \
        [figures $missing junction_min] [figures $missing mimmax]
} -result {1 {} {}}

file delete -force $scratch
cleanupTests
