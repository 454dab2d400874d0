# ----------------------------------------------------------------------
# classe.test  Class-E constants, design set and phase bank
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set script [file join [file dirname [file dirname [file normalize [info script]]]] \
    design classe.tcl]
source $script

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Run the script as a command, returning exit status and merged output
proc run_command {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# ----------------------------------------------------------------------
# Classic constants
# ----------------------------------------------------------------------

test constants-1 {K_P from the switching conditions} {
    expr {[relative [dict get [classe::constants] k_p] 0.5768] < 1e-3}
} 1

test constants-2 {K_C from the switching conditions} {
    expr {[relative [dict get [classe::constants] k_c] 0.1836] < 1e-3}
} 1

test constants-3 {K_X from the switching conditions} {
    expr {[relative [dict get [classe::constants] k_x] 1.1525] < 1e-3}
} 1

test constants-4 {peak drain voltage over VDD} {
    expr {[relative [dict get [classe::constants] vpeak_ratio] 3.56] < 1e-3}
} 1

test constants-5 {both switching residuals vanish at the solved phase} {
    set constants [classe::constants]
    lassign [classe::switching_residuals [dict get $constants phi] \
        [dict get $constants idc_ratio]] voltage slope
    expr {abs($voltage) < 1e-9 && abs($slope) < 1e-9}
} 1

test constants-6 {default phase scale from 0.4 rad over Lx within 20 %} {
    set hand [expr {0.4 / (atan(1.2 * 1.1525) - atan(0.8 * 1.1525))}]
    expr {[relative [classe::default_phase_scale] $hand] < 1e-3}
} 1

# ----------------------------------------------------------------------
# Design set
# ----------------------------------------------------------------------

test design-1 {doubling the supply quadruples the power at fixed R} {
    set low  [dict get [classe::design_set -vpa 1.0 -r 50] pout_w]
    set high [dict get [classe::design_set -vpa 2.0 -r 50] pout_w]
    near [expr {$high / $low}] 4.0 1e-12
} 1

test design-2 {halving R doubles the power} {
    set wide   [dict get [classe::design_set -vpa 1.5 -r 50] pout_w]
    set narrow [dict get [classe::design_set -vpa 1.5 -r 25] pout_w]
    near [expr {$narrow / $wide}] 2.0 1e-12
} 1

# Hand numbers: P = 10^(1.6) mW = 39.81 mW, R = 0.5768 * 2.25 / P = 32.60 ohm,
# C = 0.1836 / (2 pi 915 MHz * 32.60 ohm) = 0.9796 pF.
test design-3 {load and shunt capacitance at 1.5 V and 16 dBm} {
    set design [classe::design_set -vpa 1.5 -pout_dbm 16]
    list [near [dict get $design r] 32.60 0.02] \
        [near [expr {[dict get $design c] * 1e12}] 0.9796 0.001]
} {1 1}

test design-4 {tank resonates at the carrier with the given Q} {
    set design [classe::design_set -vpa 1.5 -pout_dbm 16 -ql 2]
    set omega [expr {2.0 * acos(-1.0) * 915e6}]
    list [near [expr {$omega * [dict get $design l0] / [dict get $design r]}] 2.0 1e-9] \
        [near [expr {$omega * $omega * [dict get $design l0] * [dict get $design c0]}] 1.0 1e-9]
} {1 1}

test design-5 {supply and load currents carry the same power} {
    set design [classe::design_set -vpa 1.5 -pout_dbm 16]
    dict with design {
        set supplied  [expr {$idc * $vpa}]
        set delivered [expr {0.5 * $iload * $iload * $r}]
    }
    near [expr {$supplied / $delivered}] 1.0 1e-9
} 1

test design-6 {power and load together are refused} -body {
    classe::design_set -vpa 1.5 -pout_dbm 16 -r 50
} -returnCodes error -match glob -result {*exactly one*}

# ----------------------------------------------------------------------
# Phase steps
# ----------------------------------------------------------------------

test steps-1 {rising phases with unequal steps} {
    classe::phase_steps {0.0 1.0 3.0 6.0}
} {6.0 1.0 3.0}

test steps-2 {rising phases with the unequal steps reversed} {
    classe::phase_steps {0.0 3.0 5.0 6.0}
} {6.0 1.0 3.0}

test steps-3 {falling phases with unequal steps} {
    classe::phase_steps {6.0 5.0 3.0 0.0}
} {6.0 1.0 3.0}

test steps-4 {falling phases with the unequal steps reversed} {
    classe::phase_steps {6.0 3.0 1.0 0.0}
} {6.0 1.0 3.0}

test steps-5 {rising but not monotonic gives a negative smallest step} {
    classe::phase_steps {0.0 2.0 1.0 4.0}
} {4.0 -1.0 3.0}

test steps-6 {falling but not monotonic gives a negative smallest step} {
    classe::phase_steps {4.0 1.0 2.0 0.0}
} {4.0 -1.0 3.0}

# ----------------------------------------------------------------------
# Phase bank
# ----------------------------------------------------------------------

set resistance [dict get [classe::design_set -vpa 1.5 -pout_dbm 16] r]
set bank [classe::choose_bank -r $resistance]

test bank-1 {span meets 28 deg at every MIM corner} {
    set short {}
    foreach corner [dict get $bank corners] {
        if {[dict get $corner span] < 28.0 - 1e-9} {
            lappend short [dict get $corner mim]
        }
    }
    set short
} {}

test bank-2 {phase is monotonic in code at every MIM corner} {
    set falling {}
    foreach corner [dict get $bank corners] {
        if {[dict get $corner step_min] <= 0.0} {
            lappend falling [dict get $corner mim]
        }
    }
    set falling
} {}

test bank-3 {reported X at code 8 equals the target} {
    set target [expr {[dict get [classe::constants] k_x] * $resistance}]
    set x8 [classe::bank_reactance 8 [dict get $bank ls] [dict get $bank cfix] \
        [dict get $bank cbase] [dict get $bank cunit] 915e6]
    list [near [dict get $bank x8] $target 1e-9] [near $x8 $target 1e-9]
} {1 1}

test bank-4 {bit weights are 1, 2, 4 and 8 units} {
    set unit [dict get $bank cunit]
    set ratios {}
    foreach weight [dict get $bank weights] {
        lappend ratios [expr {round($weight / $unit)}]
    }
    set ratios
} {1 2 4 8}

# A hand choice of 4 pF base and equal 0.25 pF units (4 to 7.75 pF over
# the codes) meets the span at every corner, so it is a fair rival.
test bank-5 {largest step beats equal 0.25 pF units on a 4 pF base} {
    set scale [classe::default_phase_scale]
    set target [expr {[dict get [classe::constants] k_x] * $resistance}]
    lassign [classe::bank_corners $resistance 20e-12 4e-12 0.25e-12 915e6 \
        $target 0.115 $scale] ls corners
    set hand_cost [classe::bank_cost $corners 28.0]
    list [expr {$hand_cost ne ""}] [expr {[dict get $bank step_max] < $hand_cost}]
} {1 1}

test bank-6 {largest step is no smaller than an even split of the span} {
    expr {[dict get $bank step_max] >= 28.0 / 15}
} 1

test bank-7 {reactance rises with code and falls with a larger MIM} {
    set ls [dict get $bank ls]
    set cbase [dict get $bank cbase]
    set cunit [dict get $bank cunit]
    list \
        [expr {[classe::bank_reactance 15 $ls 20e-12 $cbase $cunit 915e6] \
            > [classe::bank_reactance 0 $ls 20e-12 $cbase $cunit 915e6]}] \
        [expr {[classe::bank_reactance 8 $ls 20e-12 $cbase $cunit 915e6 0.115] \
            > [classe::bank_reactance 8 $ls 20e-12 $cbase $cunit 915e6 -0.115]}]
} {1 1}

test bank-8 {a span beyond 0.1 times 180 deg raises an error} -body {
    classe::choose_bank -r $resistance -phase_scale 0.1
} -returnCodes error -match glob -result {no bank meets*}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

test command-1 {valid options print the table and exit 0} {
    lassign [run_command -vpa 1.5 -pout_dbm 16 -ql 2] status output
    list $status [regexp {Load resistance R\s+32\.59\d\s+ohm} $output] \
        [regexp {X at code 8\s+37\.57\d\s+ohm} $output]
} {0 1 1}

test command-2 {garbled value} {
    lassign [run_command -vpa abc -pout_dbm 16] status output
    list $status [string match {*-vpa needs a number*} $output]
} {1 1}

test command-3 {option without a value} {
    lassign [run_command -pout_dbm 16 -vpa] status output
    list $status [string match {*-vpa needs a value*} $output]
} {1 1}

test command-4 {value out of range} {
    lassign [run_command -vpa 1.5 -pout_dbm -5000] status output
    list $status [string match {*-pout_dbm = -5000 is outside*} $output]
} {1 1}

test command-5 {unknown option} {
    lassign [run_command -vpa 1.5 -pout_dbm 16 -gain 3] status output
    list $status [string match {*unknown option "-gain"*} $output]
} {1 1}

test command-6 {missing supply} {
    lassign [run_command -pout_dbm 16] status output
    list $status [string match {*-vpa is required*} $output]
} {1 1}

test command-7 {not a number by name} {
    lassign [run_command -vpa NaN -pout_dbm 16] status output
    list $status [string match {*-vpa needs a number*} $output]
} {1 1}

test command-8 {unreachable span exits 1} {
    lassign [run_command -vpa 1.5 -pout_dbm 16 -phase_scale 0.1] status output
    list $status [string match {*no bank meets*} $output]
} {1 1}

cleanupTests
