# ----------------------------------------------------------------------
# pa_deck.test  Stress measurements of the pa deck's control block
# ----------------------------------------------------------------------
# The control block of bench/pa.sp runs in ngspice around a stand-in
# core whose drain, well, bank and gate-drive nodes are known waveforms,
# and a stand-in threshold device whose drain current reaches 2 uA at a
# known gate voltage, so every figure it writes to the meta files has a
# known answer.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary pa_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------
# Stand-in decks
# ----------------------------------------------------------------------
proc control_block {} {
    set channel [open [file join $::root bench pa.sp]]
    set text [read $channel]
    close $channel
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/pa.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# One flat pulse of a node to a level at a time, else its base level
proc pulse {name base level time} {
    return "v$name $name 0 pwl(0 $base [expr {$time - 0.1}]n $base ${time}n $level [expr {$time + 0.1}]n $base)"
}

# dips: sa0..sa3 lowest values; peaks: g0..g3 highest values; crests:
# sb0..sb3 highest values; extra: node and level pairs that replace a
# flat node with a pulse at 90 ns; omit: a bank node left out
# The stand-in threshold device: its drain current is 2 uA x
# exp((vg - 0.7 V) / 50 mV), so the switch threshold reads 0.7 V
set vth_device "bvth vth_drain 0 i = 2e-6*exp((v(vth_gate) - 0.7)/0.05)"

# The gate-drive chain sits flat at clk 0, n1 1.8, n2 0, drive 1.8 and
# every gate 0 V on a 1.8 V rail with the bleed's midpoint at 0.9 V, and
# each slice's latch holds amplitude code 15 (amp, ampin, held, en and
# mid at 1.8 V, ampb, inb, heldb and off at 0), so every |Vds|, |Vgs|, |Vgd| and
# body voltage is at most 1.8 V until extra pulses a node
set latch_nodes {}
foreach slice {0 1 2 3} {
    foreach {node level} {ampb 0 ampin 1.8 held 1.8 heldb 0 en 1.8 off 0 mid 1.8} {
        lappend latch_nodes $node$slice $level
    }
}

proc stand_in {dips peaks {dnwell_dip 3.3} {omit ""} {crests {3.3 3.3 3.3 3.3}} {extra {}}} {
    set flat [dict create xin 0 xout 0 xmid 0 pwell 0 bn 0 vlo 1.1 vhi 2.8 reservoir 4.4 middle 2.2 \
        clk 0 n1 1.8 n2 0 drive 1.8 vchain 1.8 bleed 0.9 inb 0 \
        gate0 0 gate1 0 gate2 0 gate3 0 amp0 1.8 amp1 1.8 amp2 1.8 amp3 1.8 {*}$::latch_nodes]
    set lines {}
    lappend lines "pa deck measurement check" ".param code = 0" ".param vcode = 3.3"
    lappend lines "vpa_supply vpa 0 1.5" "rpa vpa 0 15" "vdrv_supply vdrv 0 1.8" "rdrv vdrv 0 90"
    lappend lines "vcode_supply vcode 0 3.3" "rcodes vcode 0 1k"
    foreach bit {0 1 2 3} {
        lappend lines "vcode$bit codesrc$bit 0 0"
    }
    lappend lines "vclock clksrc 0 sin(0.9 0.9 915e6)" "vrf rfout 0 sin(0 2 915e6)"
    lappend lines [stand_in_node clk $flat $extra]
    foreach node {amp0 amp1 amp2 amp3} {
        lappend lines [stand_in_node $node $flat $extra]
    }
    lappend lines "vvth_drain vth_drain 0 0.1" "vvth_gate vth_gate 0 0" $::vth_device

    # running peak 5 V, a dip to -0.5 V, ring-down peak 7.7 V after the
    # clock stops at 110.3 ns
    lappend lines "vdrain drain 0 pwl(0 1.5 29.9n 1.5 30n -0.5 30.1n 1.5 49.9n 1.5 50n 5 50.1n 1.5\
        114.9n 1.5 115n 7.7 115.1n 1.5)"
    foreach node {xin xout} {
        lappend lines [stand_in_node $node $flat $extra]
    }

    # reservoir rests at 4.4 V with a bump to 4.8 V before the last cycle
    # and rises to 5 V after the stop, unless extra gives it a pulse; the
    # middle of its two MIM groups rests at 2.2 V
    lappend lines ".subckt fakeclamp"
    if {[dict exists $extra reservoir]} {
        lappend lines [stand_in_node reservoir $flat $extra]
    } else {
        lappend lines "vreservoir reservoir 0 pwl(0 3.3 20n 4.4 59.9n 4.4 60n 4.8 60.1n 4.4 112n 4.4 113n 5)"
    }
    lappend lines [stand_in_node middle $flat $extra]
    lappend lines ".ends"
    lappend lines "xcore alnico_swing" ".subckt fakebank"
    foreach bit {0 1 2 3} {
        if {"sa$bit" ne $omit} {
            lappend lines [pulse sa$bit 3.3 [lindex $dips $bit] 50]
        }
        if {[dict exists $extra sb$bit]} {
            lappend lines [pulse sb$bit 3.3 [dict get $extra sb$bit] 90]
        } else {
            lappend lines [pulse sb$bit 3.3 [lindex $crests $bit] 70]
        }
        lappend lines [pulse g$bit 0 [lindex $peaks $bit] 60]
    }
    foreach node {xmid bn vlo vhi} {
        if {$node ne $omit} {
            lappend lines [stand_in_node $node $flat $extra]
        }
    }
    lappend lines ".ends" ".subckt fakefront"
    foreach node {n1 n2} {
        if {$node ne $omit} {
            lappend lines [stand_in_node $node $flat $extra]
        }
    }
    lappend lines ".ends" ".subckt fakerail"
    if {$omit ne "bleed"} {
        lappend lines [stand_in_node bleed $flat $extra]
    }
    lappend lines ".ends" ".subckt fakelast"
    foreach node [concat inb [dict keys $::latch_nodes]] {
        if {$node ne $omit} {
            lappend lines [stand_in_node $node $flat $extra]
        }
    }
    lappend lines ".ends" ".subckt alnico_swing" "xbank fakebank" "xclamp fakeclamp"
    lappend lines "xfront fakefront" "xrail fakerail" "xlast fakelast"
    foreach node {drive vchain} {
        if {$node ne $omit} {
            lappend lines [stand_in_node $node $flat $extra]
        }
    }
    if {$omit ne "pwell"} {
        lappend lines [stand_in_node pwell $flat $extra]
    }
    lappend lines [pulse dnwell 3.3 $dnwell_dip 80]
    foreach node {gate0 gate1 gate2 gate3} {
        lappend lines [stand_in_node $node $flat $extra]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n[control_block]\n.end\n"
}

# A flat node, or a pulse at 90 ns where extra names it
proc stand_in_node {node flat extra} {
    set base [dict get $flat $node]
    if {[dict exists $extra $node]} {
        return [pulse $node $base [dict get $extra $node] 90]
    }
    return "v$node $node 0 $base"
}

proc cd_run {name deck} {
    set here [pwd]
    cd $::scratch
    file mkdir $name
    cd $name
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

proc meta {name code key} {
    set channel [open [file join $::scratch $name pa_$code.meta]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {[^\s=]+} $line]
        if {[lindex $fields 0] eq $key} {
            return [lindex $fields 1]
        }
    }
    error "pa_$code.meta of $name has no $key"
}

proc near {value expected} {
    if {[string is double -strict $value] && abs($value - $expected) < 1e-6} {
        return ok
    }
    return "$value, expected $expected"
}

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

set log_rising  [cd_run rising  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8}]]
set log_falling [cd_run falling [stand_in {0.8 0.7 0.6 0.5} {3.8 3.7 3.6 3.5}]]
set log_dnwell  [cd_run dnwell  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 0.25]]
set log_missing [cd_run missing [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 sa2]]
set log_midpoint [cd_run midpoint [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 pwell]]
set log_crest_up   [cd_run crest_up   [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {4.0 4.1 4.2 4.3}]]
set log_crest_down [cd_run crest_down [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {4.3 4.2 4.1 4.0}]]
set log_mim_fix  [cd_run mim_fix  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {xout 4.7}]]
set log_mim_bit  [cd_run mim_bit  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {sb2 4.4}]]
set log_mim_cb   [cd_run mim_cb   [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {sb2 4.4 xin -0.8}]]
set log_mim_vlo  [cd_run mim_vlo  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {vlo 4.2}]]
set log_mim_base [cd_run mim_base [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {pwell 4.6 xin 4.6}]]
set log_mim_base_in [cd_run mim_base_in [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {pwell 4.5 xmid 4.5 xout 4.5}]]
set log_mim_base_out [cd_run mim_base_out [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {bn 4.4 pwell 4.4 xmid 4.4 xout 4.4}]]
set log_inner [cd_run inner [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 bn]]
set log_mim_vhi  [cd_run mim_vhi  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {vhi 4.9}]]
set log_mim_res  [cd_run mim_res  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {reservoir 6.8}]]
set log_mim_mid  [cd_run mim_mid  [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {middle 4.65}]]
set log_gate_low [cd_run gate_low [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {gate2 -2.2}]]
set log_gate_high [cd_run gate_high [stand_in {0.5 0.6 0.7 0.8} {3.5 3.6 3.7 3.8} 3.3 "" {3.3 3.3 3.3 3.3} {gate1 1.9}]]

set flat {3.3 3.3 3.3 3.3}
set dips {0.5 0.6 0.7 0.8}
set peaks {3.5 3.6 3.7 3.8}
set log_drv_clk    [cd_run drv_clk    [stand_in $dips $peaks 3.3 "" $flat {clk 2.05}]]
set log_drv_gate   [cd_run drv_gate   [stand_in $dips $peaks 3.3 "" $flat {gate3 -0.15}]]
set log_drv_rail   [cd_run drv_rail   [stand_in $dips $peaks 3.3 "" $flat {vchain 2.1}]]
set log_drv_bleed  [cd_run drv_bleed  [stand_in $dips $peaks 3.3 "" $flat {bleed 2.3}]]
set log_drv_drive  [cd_run drv_drive  [stand_in $dips $peaks 3.3 "" $flat {drive 1.93}]]
set log_drv_n1     [cd_run drv_n1     [stand_in $dips $peaks 3.3 "" $flat {n1 -0.12}]]
set log_drv_n2     [cd_run drv_n2     [stand_in $dips $peaks 3.3 "" $flat {n2 1.86}]]
set log_drv_nonode [cd_run drv_nonode [stand_in $dips $peaks 3.3 n2]]
set log_drv_held   [cd_run drv_held   [stand_in $dips $peaks 3.3 "" $flat {held2 2.05}]]
set log_drv_mid    [cd_run drv_mid    [stand_in $dips $peaks 3.3 "" $flat {mid1 -0.2}]]
set log_drv_off    [cd_run drv_off    [stand_in $dips $peaks 3.3 "" $flat {off3 2.0}]]
set log_drv_amp    [cd_run drv_amp    [stand_in $dips $peaks 3.3 "" $flat {amp1 2.02}]]
set log_drv_ampin  [cd_run drv_ampin  [stand_in $dips $peaks 3.3 "" $flat {ampin1 2.02}]]
set log_drv_inb    [cd_run drv_inb    [stand_in $dips $peaks 3.3 "" $flat {inb -0.1}]]
set log_drv_nolatch [cd_run drv_nolatch [stand_in $dips $peaks 3.3 en3]]
set vth_device "bvth vth_drain 0 i = 1e-9"
set log_vth_never  [cd_run vth_never  [stand_in $dips $peaks]]
set vth_device "bvth vth_drain 0 i = 2e-6*exp((v(vth_gate) - 1.234)/0.05)"
set log_vth_other  [cd_run vth_other  [stand_in $dips $peaks]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test deck-1 {clean runs give no ngspice error} -body {
    list [regexp -nocase {error} $log_rising] [regexp -nocase {error} $log_falling]
} -result {0 0}

test deck-2 {DFT window is 20 whole cycles ending at the clock stop} -body {
    set t_start [meta rising 5 t_start]
    set t_stop [meta rising 5 t_stop]
    list [near [expr {($t_stop - $t_start) * 915e6}] 20.0] [near [expr {$t_stop * 1e9}] [expr {1.0 + 100e9 / 915e6}]]
} -result {ok ok}

test deck-3 {peak drain voltage counts the ring-down after the stop} -body {
    list [near [meta rising 0 vpeak] 7.7] [near [meta rising 15 vpeak] 7.7]
} -result {ok ok}

test deck-3b {running peak stops at the clock stop} -body {
    list [near [meta rising 0 run_peak] 5.0] [near [meta rising 15 run_peak] 5.0]
} -result {ok ok}

test deck-3c {reservoir rest over the last cycle before the stop} -body {
    near [meta rising 4 clamp_rest] 4.4
} -result ok

test deck-3d {reservoir's upper MIM group and diode reverse voltage over the run} -body {
    list [near [meta rising 9 clamp_mim] 2.8] [near [meta rising 9 clamp_diode] 4.9]
} -result {ok ok}

test deck-3e {reservoir's lower MIM group, from the middle to vss} -body {
    list [near [meta mim_mid 3 clamp_mim] 4.65] [near [meta mim_mid 3 mim_max] 4.65]
} -result {ok ok}

test deck-4 {least junction bias, lowest bit first and last} -body {
    list [near [meta rising 3 junction_min] 0.5] [near [meta falling 3 junction_min] 0.5] \
        [near [meta rising 12 junction_min] 0.5]
} -result {ok ok ok}

test deck-5 {deep n-well to substrate and to p-well count} -body {
    near [meta dnwell 6 junction_min] 0.25
} -result ok

test deck-6 {off-switch Vgs only over the bits that are off, rising order} -body {
    list [near [meta rising 0 offvgs_max] 0.5] [near [meta rising 8 offvgs_max] 0.4] \
        [near [meta rising 14 offvgs_max] 0.2] [near [meta rising 7 offvgs_max] 0.5]
} -result {ok ok ok ok}

test deck-7 {off-switch Vgs, falling order} -body {
    list [near [meta falling 0 offvgs_max] 0.5] [near [meta falling 1 offvgs_max] 0.4] \
        [near [meta falling 14 offvgs_max] 0.5] [near [meta falling 8 offvgs_max] 0.5]
} -result {ok ok ok ok}

test deck-8 {all-on code writes no off-switch voltage} -body {
    meta rising 15 offvgs_max
} -result none

test deck-9 {a missing bank node is an ngspice error} -body {
    regexp {Error} $log_missing
} -result 1

test deck-10 {a missing base pair midpoint (the p-well) is an ngspice error} -body {
    regexp {Error} $log_midpoint
} -result 1

test deck-11 {most negative gate against a channel end, crest in both orders} -body {
    list [near [meta crest_up 0 bank_vgs_min] -4.3] [near [meta crest_down 0 bank_vgs_min] -4.3] \
        [near [meta crest_up 15 bank_vgs_min] -4.3] [near [meta rising 9 bank_vgs_min] -3.3]
} -result {ok ok ok ok}

test deck-12 {highest gate against a channel end counts on switches too} -body {
    list [near [meta rising 15 bank_vgs_max] 0.5] [near [meta falling 15 bank_vgs_max] 0.5] \
        [near [meta rising 0 bank_vgs_max] 0.5]
} -result {ok ok ok}

test deck-13 {body below source and drain, highest channel node in both orders} -body {
    list [near [meta crest_up 4 bank_vbs_min] -4.3] [near [meta crest_down 4 bank_vbs_min] -4.3] \
        [near [meta rising 4 bank_vbs_min] -3.3] [near [meta mim_bit 4 bank_vbs_min] -4.4]
} -result {ok ok ok ok}

test deck-14 {largest MIM voltage: bit groups, fixed and base capacitors, level decoupling, clamp reservoir} -body {
    list [near [meta rising 3 mim_max] 3.3] [near [meta mim_fix 3 mim_max] 4.7] \
        [near [meta mim_bit 3 mim_max] 4.4] [near [meta mim_vlo 3 mim_max] 4.2] \
        [near [meta mim_base 3 mim_max] 4.6] [near [meta mim_vhi 3 mim_max] 4.9] \
        [near [meta mim_res 3 mim_max] 4.6]
} -result {ok ok ok ok ok ok ok}

test deck-14b {C_fix on the output side; Cb, B1 (p-well to bn) and B2 (xin to bn) on the input side} -body {
    list [near [meta mim_cb 3 mim_max] 5.2] [near [meta mim_base_in 3 mim_max] 4.5] \
        [near [meta mim_base_out 3 mim_max] 4.4]
} -result {ok ok ok}

test deck-14c {a missing inner node of the base strings is an ngspice error} -body {
    regexp {Error} $log_inner
} -result 1

test deck-15 {class-E switch gate magnitude, either sign} -body {
    list [near [meta gate_low 8 switch_vgs_max] 2.2] [near [meta gate_high 8 switch_vgs_max] 1.9] \
        [near [meta rising 8 switch_vgs_max] 0]
} -result {ok ok ok}

test deck-16 {gate-drive chain at rest: every figure is the 1.8 V rail} -body {
    list [near [meta rising 3 driver_vds_max] 1.8] [near [meta rising 3 driver_vgs_max] 1.8] \
        [near [meta rising 3 driver_vgd_max] 1.8]
} -result {ok ok ok}

test deck-17 {clock above the rail counts in Vgs of the first nfet, from the clk node} -body {
    list [near [meta drv_clk 5 driver_vds_max] 1.8] [near [meta drv_clk 5 driver_vgs_max] 2.05] \
        [near [meta drv_clk 5 driver_vgd_max] 1.8]
} -result {ok ok ok}

test deck-18 {gate kicked below vss counts across the pullup and the pulldown} -body {
    list [near [meta drv_gate 7 driver_vds_max] 1.95] [near [meta drv_gate 7 driver_vgs_max] 1.8] \
        [near [meta drv_gate 7 driver_vgd_max] 1.95]
} -result {ok ok ok}

test deck-19 {pfets are taken against the chain's rail node} -body {
    list [near [meta drv_rail 1 driver_vds_max] 2.1] [near [meta drv_rail 1 driver_vgs_max] 2.1] \
        [near [meta drv_rail 1 driver_vgd_max] 1.8]
} -result {ok ok ok}

test deck-20 {bleed nfets of the rail count} -body {
    list [near [meta drv_bleed 2 driver_vds_max] 2.3] [near [meta drv_bleed 2 driver_vgs_max] 2.3] \
        [near [meta drv_bleed 2 driver_vgd_max] 1.8]
} -result {ok ok ok}

test deck-21 {drive above the rail counts in the third stage and in drv_last} -body {
    list [near [meta drv_drive 9 driver_vds_max] 1.93] [near [meta drv_drive 9 driver_vgs_max] 1.93] \
        [near [meta drv_drive 9 driver_vgd_max] 1.93]
} -result {ok ok ok}

test deck-22 {n1 below vss and n2 above the rail: Vds and Vgs of the stages they join} -body {
    list [near [meta drv_n1 4 driver_vds_max] 1.92] [near [meta drv_n1 4 driver_vgs_max] 1.92] \
        [near [meta drv_n1 4 driver_vgd_max] 1.8] \
        [near [meta drv_n2 4 driver_vds_max] 1.86] [near [meta drv_n2 4 driver_vgs_max] 1.86]
} -result {ok ok ok ok ok}

test deck-23 {a missing chain node is an ngspice error} -body {
    regexp {Error} $log_drv_nonode
} -result 1

test deck-23b {latch storage node above the rail: inverter nfet's Vgs and Vgd, input pass gate's Vgd and body} -body {
    list [near [meta drv_held 6 driver_vds_max] 1.8] [near [meta drv_held 6 driver_vgs_max] 2.05] \
        [near [meta drv_held 6 driver_vgd_max] 2.05] [near [meta drv_held 6 driver_body_max] 2.05] \
        [meta drv_held 6 driver_vgs_at] [meta drv_held 6 driver_vgd_at] [meta drv_held 6 driver_body_at]
} -result {ok ok ok ok xlast.xinv2n xlast.xtin2p xlast.xtin2n}

test deck-23c {leg's series node below vss: enable pfet's Vds and body, switching pfet's Vgs} -body {
    list [near [meta drv_mid 2 driver_vds_max] 2.0] [near [meta drv_mid 2 driver_vgs_max] 2.0] \
        [near [meta drv_mid 2 driver_vgd_max] 1.8] [near [meta drv_mid 2 driver_body_max] 2.0] \
        [meta drv_mid 2 driver_vds_at] [meta drv_mid 2 driver_vgs_at]
} -result {ok ok ok ok xlast.xpen1 xlast.xpush1}

test deck-23d {off node above the rail: buffer nfet's Vds, hold nfet's Vgs and Vgd} -body {
    list [near [meta drv_off 11 driver_vds_max] 2.0] [near [meta drv_off 11 driver_vgs_max] 2.0] \
        [near [meta drv_off 11 driver_vgd_max] 2.0] \
        [meta drv_off 11 driver_vds_at] [meta drv_off 11 driver_vgs_at] [meta drv_off 11 driver_vgd_at]
} -result {ok ok ok xlast.xoff3n xlast.xhold3 xlast.xhold3}

test deck-23e {amplitude pin above the rail reaches only the thick-oxide input} -body {
    list [near [meta drv_amp 0 driver_vgs_max] 1.8] [near [meta drv_amp 0 driver_body_max] 1.8] \
        [near [meta drv_amp 0 driver_vds_max] 1.8]
} -result {ok ok ok}

test deck-23f {buffered amplitude input above the rail: input pass gate's Vgs, buffer's Vds and body} -body {
    list [near [meta drv_ampin 0 driver_vgs_max] 2.02] [near [meta drv_ampin 0 driver_body_max] 2.02] \
        [near [meta drv_ampin 0 driver_vds_max] 2.02] [meta drv_ampin 0 driver_vgs_at] \
        [meta drv_ampin 0 driver_vds_at]
} -result {ok ok ok xlast.xtin1p xlast.xbuf1n}

test deck-23f {latch clock below vss: clock inverter's Vds and Vgd} -body {
    list [near [meta drv_inb 13 driver_vds_max] 1.9] [near [meta drv_inb 13 driver_vgd_max] 1.9] \
        [meta drv_inb 13 driver_vds_at] [meta drv_inb 13 driver_vgd_at]
} -result {ok ok xlast.xclkp xlast.xclkn}

test deck-23g {a missing latch node is an ngspice error} -body {
    regexp {Error} $log_drv_nolatch
} -result 1

test deck-24 {switch threshold from the deck's own sweep, at 2 uA} -body {
    list [meta rising 0 switch_vth] [meta rising 15 switch_vth] \
        [expr {abs([meta rising 0 switch_vth] - 0.7) < 1e-4}] \
        [expr {abs([meta vth_other 6 switch_vth] - 1.234) < 1e-4}]
} -match glob -result {0.7* 0.7* 1 1}

test deck-25 {a device that never reaches 2 uA is an ngspice error} -body {
    regexp {Error} $log_vth_never
} -result 1

file delete -force $scratch
cleanupTests
