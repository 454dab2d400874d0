# ----------------------------------------------------------------------
# merge.test  Finger merging of extracted netlists
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary merge_[pid]]
file delete -force $scratch
file mkdir $scratch

proc merge {name text {fingers ""} {options {}}} {
    set input [file join $::scratch $name.spice]
    set output [file join $::scratch $name.merged.spice]
    set channel [open $input w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh [file join $::root layout merge.tcl] {*}$options $input $output {*}$fingers 2>@1} message]
    if {$status} {
        return [list error $message]
    }
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# ----------------------------------------------------------------------
# Extractions
# ----------------------------------------------------------------------
# Three fingers, one of them turned round and one at the array's end
set switch {* switch, extracted
.subckt sw drain gate vss
X0 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 vss gate drain vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.5
Cw0 drain vss 3.2e-13
.ends sw
}

# An inverter's two devices stay apart
set inverter {.subckt inv in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X2 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
.ends inv
}

# Four unit fingers of one bit
set bit {.subckt bit sa g sb pwell
X0 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
X1 sb g sa pwell sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=5 as=2 ps=10 w=10 l=0.5
X2 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
X3 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
.ends bit
}

# Large perimeters with a scale suffix, and one garbled
set suffixed {.subckt big d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1.5k pd=2k as=500 ps=0.001k w=10 l=0.5
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=500 pd=1000 as=500 ps=1 w=10 l=0.5
.ends big
}
set garbled {.subckt big d g s b
X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1.5q pd=2 as=5 ps=1 w=10 l=0.5
.ends big
}

# A bank unit with its wells' linear capacitors, written in both orders
set wells {.subckt unit sa g sb pwell dnwell vss
X0 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10 as=1 ps=5 w=10 l=0.5
Cw0 dnwell pwell 2.6e-12
Cw1 vss dnwell 2.7e-12
Cw2 pwell vss 5.6e-14
Cw3 sa dnwell 1e-15
.ends unit
}

# The clamp: a kit diode with an rs_int of its own, a MIM and no transistor
set clamp {.subckt drain_clamp drain vcode vss
X0 reservoir vcode sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 drain reservoir sky130_fd_pr__diode_pd2nw_11v0 perim=60 area=200
X6 drain reservoir sky130_fd_pr__diode_pd2nw_11v0 perim=60 area=200 RS_INT=1e-12
Cw0 drain reservoir 2.06e-14
.ends drain_clamp
}

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test merge-1 {fingers become one device with summed junctions on each net} -body {
    lsearch -all -inline [merge switch $switch] X*
} -result {{X0 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16}}

test merge-2 {capacitors, comments and subcircuit lines pass unchanged} -body {
    lsearch -all -inline -not [merge switch $switch] X*
} -result {{* switch, extracted} {.subckt sw drain gate vss} {Cw0 drain vss 3.2e-13} {.ends sw}}

test merge-3 {devices of another model or other nets stay apart} -body {
    lsearch -all -inline [merge inverter $inverter] X*
} -result {{X0 out in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.6 as=1.6 pd=10.6 ps=10.6} {X1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=0.8 as=0.8 pd=5.3 ps=5.3}}

test merge-4 {a device that already has fingers is refused} -body {
    lindex [merge fingered ".subckt a d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2\n.ends a\n"] 0
} -result error

test merge-5 {a netlist without transistors is refused} -body {
    lindex [merge empty ".subckt a p n\nC0 p n 1e-15\n.ends a\n"] 0
} -result error

test merge-6 {a unit size splits a group into equal devices} -body {
    lsearch -all -inline [merge bit_units $bit 2] X*
} -result {{X0 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4 as=2 pd=20 ps=10} {X1 sa g sb pwell sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4 as=2 pd=20 ps=10}}

test merge-9 {scale suffixes are read, a garbled value is refused} -body {
    list [lsearch -all -inline [merge big $suffixed] X*] [lindex [merge bad $garbled] 0]
} -result {{{X0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2000 as=1000 pd=3000 ps=2}} error}

test merge-7 {a group that is no whole number of units is refused} -body {
    lindex [merge bit_odd $bit 3] 0
} -result error

test merge-7b {a group smaller than the unit stays one device} -body {
    llength [lsearch -all -inline [merge bit_small $bit 8] X*]
} -result 1

test merge-8 {a unit size that is not a positive whole number is refused} -body {
    list [lindex [merge bit_zero $bit 0] 0] [lindex [merge bit_word $bit two] 0]
} -result {error error}

test merge-10 {-drop leaves out the capacitors of each named pair, in either order} -body {
    lsearch -all -inline [merge wells $wells "" {-drop dnwell:pwell,dnwell:vss}] C*
} -result {{Cw2 pwell vss 5.6e-14} {Cw3 sa dnwell 1e-15}}

test merge-11 {a pair that matches no capacitor, or a malformed pair, is refused} -body {
    list [lindex [merge wells_none $wells "" {-drop dnwell:xin}] 0] \
        [lindex [merge wells_bad $wells "" {-drop dnwell}] 0]
} -result {error error}

test merge-12 {-param sets a value on every device of its model, and a netlist of such devices needs no transistor} -body {
    lrange [merge clamp $clamp "" {-param sky130_fd_pr__diode_pd2nw_11v0:rs_int=600}] 1 4
} -result {{X0 reservoir vcode sky130_fd_pr__cap_mim_m3_1 l=30 w=30} {X5 drain reservoir sky130_fd_pr__diode_pd2nw_11v0 perim=60 area=200 rs_int=600} {X6 drain reservoir sky130_fd_pr__diode_pd2nw_11v0 perim=60 area=200 rs_int=600} {Cw0 drain reservoir 2.06e-14}}

test merge-13 {-param and -drop together, in either order} -body {
    list [lsearch -all -inline [merge clamp_both $clamp "" {-drop drain:reservoir -param sky130_fd_pr__diode_pd2nw_11v0:rs_int=600}] C*] \
        [llength [lsearch -all -inline [merge clamp_turned $clamp "" {-param sky130_fd_pr__diode_pd2nw_11v0:rs_int=600 -drop drain:reservoir}] *rs_int=600]]
} -result {{} 2}

test merge-14 {-param on a model with no device, on a transistor model, or malformed, is refused} -body {
    list [lindex [merge clamp_none $clamp "" {-param sky130_fd_pr__diode_pw2nd_11v0:rs_int=600}] 0] \
        [lindex [merge switch_param $switch "" {-param sky130_fd_pr__nfet_g5v0d10v5:nrd=0}] 0] \
        [lindex [merge clamp_bad $clamp "" {-param sky130_fd_pr__diode_pd2nw_11v0:rs_int}] 0] \
        [lindex [merge clamp_option $clamp "" {-keep drain:reservoir}] 0]
} -result {error error error error}

file delete -force $scratch
cleanupTests
