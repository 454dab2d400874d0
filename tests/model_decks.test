# ----------------------------------------------------------------------
# model_decks.test  Table measurements of the model's block decks
# ----------------------------------------------------------------------
# bench/switch_clamp.sp, bench/driver.sp and bench/bank_ports.sp run in
# ngspice around stand-in blocks of ideal elements, so every table entry
# has a known answer.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary model_decks_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# ----------------------------------------------------------------------
# Supplies, carrier and deck grids
# ----------------------------------------------------------------------
set vdd   1.8
set vpa   1.5
set vcode 3.3
set omega [expr {2.0 * acos(-1.0) * 915e6}]

# first, last and step of each sweep as the decks write them
set drain_sweep     {-1.5 9.5  0.1}
set gate_sweep      {-0.4 2.4  0.05}
set drain_cap_grid  {-1.5 9.5  0.25}
set gate_cap_grid   {-0.4 2.4  0.1}
set clamp_grid      {-10  3    0.02}
set output_sweep    {-0.6 2.6  0.05}
set input_sweep     {-0.2 2.2  0.05}
set output_cap_grid {-0.6 2.6  0.1}
set input_cap_grid  {-0.2 2.2  0.1}

# ----------------------------------------------------------------------
# Stand-in values
# ----------------------------------------------------------------------
# switch: i = conductance * v(drain) * (weight_k * v(gatek) summed over
# the slices + gate_offset), the deck sweeping one gate at a time; slice
# 0's gate has its own capacitances and wiring to slice 2's gate
set conductance  0.02
set gate_offset  0.5
set weights      {1 2 3 4}
set c_ds         1.3e-12
set c_gd         0.4e-12
set c_gs         2.1e-12
set c_gates      0.03e-12

# clamp: a resistor stands for the diode, reservoir held at vcode + 1
set r_diode      2e3
set c_diode      0.15e-12
set c_reservoir  25e-12
set r_bleed      100e3

# driver: output current gm * v(in) - v(gate) / r_out
set gm           0.02
set r_out        250
set c_load       0.9e-12
set c_miller     0.35e-12

# bank T network, each arm a series resistance and capacitance; code
# pin k adds unit k from the shunt node to vss
set input_arm    {4 3.1e-12}
set output_arm   {7 1.7e-12}
set shunt_arm    {2 1.2e-12}
set units        {0.25e-12 0.5e-12 1e-12 2e-12}
set r_rest       1e9
set c_match      0.8e-12

# ----------------------------------------------------------------------
# Stand-in blocks
# ----------------------------------------------------------------------
proc switch_stand_in {} {
    global conductance gate_offset weights c_ds c_gd c_gs c_gates
    set gates [join [lmap weight $weights slice {0 1 2 3} {string cat "$weight*v(gate$slice)"}] " + "]
    return [join [list \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "bchannel drain vss i = $conductance*v(drain)*($gates + $gate_offset)" \
        "cds drain vss $c_ds" \
        "cgd drain gate0 $c_gd" \
        "cgs gate0 vss $c_gs" \
        "cgates gate0 gate2 $c_gates" \
        ".ends"] \n]
}

# c_dd c_dg c_gg c_gd c_g0 c_g1 c_g2 c_g3 of the stand-in, one slice's
# gate driven
proc switch_caps {slice} {
    global c_ds c_gd c_gs c_gates
    switch -- $slice {
        0 {return [list [expr {$c_ds + $c_gd}] $c_gd [expr {$c_gs + $c_gd + $c_gates}] $c_gd \
                [expr {-($c_gs + $c_gd + $c_gates)}] 0 $c_gates 0]}
        2 {return [list [expr {$c_ds + $c_gd}] 0 $c_gates 0 $c_gates 0 [expr {-$c_gates}] 0]}
        default {return [list [expr {$c_ds + $c_gd}] 0 0 0 0 0 0 0]}
    }
}

# Drain tied to gate between two held sources, which leaves no
# operating point
proc tied_switch {} {
    return [join [list \
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss" \
        "vtie drain gate3 0" \
        ".ends"] \n]
}

proc clamp_stand_in {} {
    global r_diode c_diode c_reservoir r_bleed
    return [join [list \
        ".subckt drain_clamp drain vcode vss" \
        "rdiode drain reservoir $r_diode" \
        "cdiode drain reservoir $c_diode" \
        "creserve reservoir vcode $c_reservoir" \
        "rbleed reservoir vcode $r_bleed" \
        ".ends"] \n]
}

# Each slice's latch node held0 to held3 and enable en0 to en3 follow
# its amplitude pin, or the enable sits on vss where the slice is named
# in disabled
proc driver_stand_in {{disabled {}}} {
    global gm r_out c_load c_miller
    set lines [list \
        ".subckt drv_last in amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vdrv vss" \
        "gdrive vss gate0 in vss $gm" \
        "rout gate0 vss $r_out" \
        "cload gate0 vss $c_load" \
        "cmiller in gate0 $c_miller"]
    foreach slice {0 1 2 3} {
        lappend lines "rheld$slice held$slice amp$slice 1k"
        if {$slice in $disabled} {
            lappend lines "ren$slice en$slice vss 1k"
        } else {
            lappend lines "ren$slice en$slice amp$slice 1k"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc tied_driver {} {
    return [join [list \
        ".subckt drv_last in amp0 amp1 amp2 amp3 gate0 gate1 gate2 gate3 vdrv vss" \
        "vtie in gate0 0" \
        "rheld0 held0 amp0 1k" \
        "rheld1 held1 amp1 1k" \
        "rheld2 held2 amp2 1k" \
        "rheld3 held3 amp3 1k" \
        "ren0 en0 amp0 1k" \
        "ren1 en1 amp1 1k" \
        "ren2 en2 amp2 1k" \
        "ren3 en3 amp3 1k" \
        ".ends"] \n]
}

# The ngspice switch element stays off in an AC run, so each bank unit
# is switched by a B source instead. Its far plate follows the shunt
# node while the code pin is low and sits at vss while it is at vcode.
proc core_stand_in {{tie ""}} {
    global input_arm output_arm shunt_arm units r_rest c_match
    set lines [list \
        ".subckt alnico_swing clk code0 code1 code2 code3 amp0 amp1 amp2 amp3 drain xin xout rfout" \
        "+ vdrv vcode vss" \
        "rinput  xin     input  [lindex $input_arm 0]" \
        "cinput  input   mid    [lindex $input_arm 1]" \
        "routput mid     output [lindex $output_arm 0]" \
        "coutput output  xout   [lindex $output_arm 1]" \
        "rshunt  mid     shunt  [lindex $shunt_arm 0]" \
        "cshunt  shunt   vss    [lindex $shunt_arm 1]" \
        "rrest   mid     vss    $r_rest"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "bunit$bit unit$bit vss v = v(mid)*(1 - v(code$bit)/v(vcode))" \
            "cunit$bit mid unit$bit [lindex $units $bit]"
    }
    if {$tie ne ""} {
        lappend lines $tie
    }
    lappend lines "cmatch rfout vss $c_match" ".ends"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# The deck less its title line and the blocks it includes
proc deck_body {name} {
    set channel [open [file join $::root bench $name]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    return [join [lsearch -all -inline -not -glob $lines .include*] \n]
}

# ngspice writes its log with -o, as bench/model.tcl runs it, because
# with stdout and stderr redirected together the lines of a failed run
# interleave and can no longer be counted.
proc run_deck {name deck stand_in} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open run.sp w]
    puts $channel "model deck measurement check"
    puts $channel ".param vdd = $::vdd"
    puts $channel ".param vrail = $::vdd"
    puts $channel ".param vpa = $::vpa"
    puts $channel ".param vcode = $::vcode"
    puts $channel $stand_in
    puts $channel [deck_body $deck]
    close $channel
    catch {exec ngspice -b run.sp -o run.log}
    set channel [open run.log]
    set log [read $channel]
    close $channel
    cd $here
    return $log
}

# Column names and rows of numbers of a written table
proc table {name file} {
    set channel [open [file join $::scratch $name $file]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "$file row \"$line\" does not match its columns $names"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$file row \"$line\" holds a value that is not a number"
            }
        }
        lappend rows $row
    }
    return [list $names $rows]
}

proc rows {name file} {
    return [lindex [table $name $file] 1]
}

# First row whose columns hold the given grid values
proc row_at {rows columns values} {
    foreach row $rows {
        set found 1
        foreach column $columns value $values {
            if {abs([lindex $row $column] - $value) > 1e-6} {
                set found 0
                break
            }
        }
        if {$found} {
            return $row
        }
    }
    error "no row at $values"
}

proc column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)" $log -> value]} {
        return $value
    }
    return none
}

proc error_lines {log pattern} {
    return [llength [regexp -all -line -inline "^Error: $pattern" $log]]
}

proc points {sweep} {
    lassign $sweep first last step
    return [expr {round(($last - $first) / $step) + 1}]
}

proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# ok, or the first value off its expected one
proc agreement {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]"
    }
    foreach value $values target $expected {
        set verdict [near $value $target $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

# Row count and the grid values of the first, second and last rows
proc grid_shape {rows columns} {
    set shape [list [llength $rows]]
    foreach index {0 1 end} {
        lappend shape [lmap column $columns {format %.6g [lindex $rows $index $column]}]
    }
    return $shape
}

# The same from the sweeps, inner one first
proc expected_shape {inner outer} {
    lassign $inner inner_first inner_last inner_step
    lassign $outer outer_first outer_last
    set shape [list [expr {[points $inner] * [points $outer]}]]
    foreach pair [list [list $inner_first $outer_first] \
            [list [expr {$inner_first + $inner_step}] $outer_first] [list $inner_last $outer_last]] {
        lappend shape [lmap value $pair {format %.6g $value}]
    }
    return $shape
}

# ----------------------------------------------------------------------
# Bank T network
# ----------------------------------------------------------------------
proc complex_sum {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc complex_product {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc complex_quotient {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set denominator [expr {$b_re ** 2 + $b_im ** 2}]
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $denominator}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $denominator}]]
}

proc arm {pair} {
    lassign $pair resistance capacitance
    return [list $resistance [expr {-1.0 / ($::omega * $capacitance)}]]
}

# y11 y21 y12 y22 of the stand-in at one code, real and imaginary
proc bank_admittance {code} {
    global units r_rest omega input_arm output_arm shunt_arm
    set shunt [complex_quotient {1 0} [arm $shunt_arm]]
    set shunt [complex_sum $shunt [list [expr {1.0 / $r_rest}] 0]]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set shunt [complex_sum $shunt [list 0 [expr {$omega * [lindex $units $bit]}]]]
        }
    }
    set z1 [arm $input_arm]
    set z2 [complex_quotient {1 0} $shunt]
    set z3 [arm $output_arm]
    set determinant [complex_sum [complex_product $z1 $z3] \
        [complex_product $z2 [complex_sum $z1 $z3]]]
    set y11 [complex_quotient [complex_sum $z2 $z3] $determinant]
    set y22 [complex_quotient [complex_sum $z1 $z2] $determinant]
    set y21 [complex_quotient [lmap part $z2 {expr {-$part}}] $determinant]
    return [concat $y11 $y21 $y21 $y22]
}

# ----------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------
set switch_log [run_deck switch switch_clamp.sp "[switch_stand_in]\n[clamp_stand_in]"]
set tied_switch_log [run_deck tied_switch switch_clamp.sp "[tied_switch]\n[clamp_stand_in]"]
set driver_log [run_deck driver driver.sp [driver_stand_in]]
set tied_driver_log [run_deck tied_driver driver.sp [tied_driver]]
set disabled_log [run_deck disabled driver.sp [driver_stand_in 2]]
set bank_log [run_deck bank bank_ports.sp [core_stand_in]]
set tied_bank_log [run_deck tied_bank bank_ports.sp [core_stand_in "vtie xin xout 0"]]

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
test model-decks-1 {good runs leave no error line for the model bench} -body {
    lmap log [list $switch_log $driver_log $bank_log] {
        regexp -line {^\s*Error} $log
    }
} -result {0 0 0}

test model-decks-2 {each slice's drain current at every grid point, the other gates at vss} -body {
    set result {}
    foreach slice {0 1 2 3} weight $weights {
        set rows [rows switch switch_dc_$slice.dat]
        set expected [lmap row $rows {
            expr {$conductance * [lindex $row 0] * ($weight * [lindex $row 1] + $gate_offset)}
        }]
        lappend result [agreement [column $rows 2] $expected 1e-9]
    }
    set rows [rows switch switch_dc_0.dat]
    set reverse [row_at $rows {0 1} {-1.5 1.0}]
    set forward [row_at $rows {0 1} {9.5 2.4}]
    lappend result [near [lindex $reverse 2] [expr {$conductance * -1.5 * (1.0 + $gate_offset)}] 1e-9] \
        [near [lindex $forward 2] [expr {$conductance * 9.5 * (2.4 + $gate_offset)}] 1e-9]
} -result {ok ok ok ok ok ok}

test model-decks-3 {switch current grids, drain inner and gate outer} -body {
    lmap slice {0 1 2 3} {
        lassign [table switch switch_dc_$slice.dat] names rows
        list $names [grid_shape $rows {0 1}]
    }
} -result [lmap slice {0 1 2 3} {
    list [list v-sweep v(gate$slice) id] [expected_shape $drain_sweep $gate_sweep]
}]

test model-decks-4 {each slice's capacitances and gate charges at every grid point} -body {
    set result {}
    foreach slice {0 1 2 3} {
        set rows [rows switch switch_caps_$slice.dat]
        set count [llength $rows]
        foreach column {2 3 4 5 6 7 8 9} value [switch_caps $slice] {
            lappend result [agreement [column $rows $column] [lrepeat $count $value] 1e-17]
        }
    }
    lsort -unique $result
} -result ok

test model-decks-5 {switch capacitance grids, gate outer and drain inner} -body {
    lmap slice {0 1 2 3} {
        lassign [table switch switch_caps_$slice.dat] names rows
        list $names [grid_shape $rows {1 0}]
    }
} -result [lrepeat 4 [list {vg vd c_dd c_dg c_gg c_gd c_g0 c_g1 c_g2 c_g3} \
    [expected_shape $drain_cap_grid $gate_cap_grid]]]

test model-decks-6 {clamp current and capacitance against drain less reservoir} -body {
    set current [rows switch clamp_dc.dat]
    set caps [rows switch clamp_caps.dat]
    set reservoir [expr {$vcode + 1}]
    list [agreement [column $current 0] [lmap v [column $current 1] {expr {$v + $reservoir}}] 1e-9] \
        [agreement [column $current 2] [lmap v [column $current 1] {expr {$v / $r_diode}}] 1e-12] \
        [agreement [column $caps 1] [lrepeat [llength $caps] $c_diode] 1e-18]
} -result {ok ok ok}

test model-decks-7 {clamp sweeps, both on one grid from -10 to 3 V} -body {
    lassign [table switch clamp_dc.dat] current_names current
    lassign [table switch clamp_caps.dat] cap_names caps
    list $current_names $cap_names [llength $current] [llength $caps] \
        [near [lindex $current 0 1] [lindex $clamp_grid 0] 1e-9] \
        [near [lindex $current end 1] [lindex $clamp_grid 1] 1e-9] \
        [near [lindex $caps 0 0] [lindex $clamp_grid 0] 1e-9] \
        [near [lindex $caps end 0] [lindex $clamp_grid 1] 1e-9]
} -result [list {v-sweep vdiode idiode} {v c} [points $clamp_grid] [points $clamp_grid] ok ok ok ok]

test model-decks-8 {bleed resistance with the diode current taken out} -body {
    near [figure $switch_log r_bleed_ohm] $r_bleed 1e-3
} -result ok

test model-decks-9 {a switch with no operating point fails every AC point and writes no rows} -body {
    list [error_lines $tied_switch_log {switch AC run failed at slice [0-3] vg }] \
        [error_lines $tied_switch_log {clamp AC run failed at }] \
        [lmap slice {0 1 2 3} {llength [rows tied_switch switch_caps_$slice.dat]}] \
        [llength [rows tied_switch clamp_caps.dat]] [figure $tied_switch_log r_bleed_ohm]
} -result [list [expr {4 * [points $drain_cap_grid] * [points $gate_cap_grid]}] [points $clamp_grid] \
    {0 0 0 0} 0 none]

test model-decks-10 {driver output current at every grid point, and its sign} -body {
    lassign [table driver driver_dc.dat] names rows
    set expected [lmap row $rows {expr {$gm * [lindex $row 1] - [lindex $row 0] / $r_out}}]
    set sourcing [row_at $rows {0 1} {-0.6 2.2}]
    set sinking [row_at $rows {0 1} {2.6 -0.2}]
    list $names [agreement [column $rows 2] $expected 1e-9] \
        [near [lindex $sourcing 2] [expr {$gm * 2.2 + 0.6 / $r_out}] 1e-9] \
        [near [lindex $sinking 2] [expr {$gm * -0.2 - 2.6 / $r_out}] 1e-9]
} -result {{v-sweep v(drive) iout} ok ok ok}

test model-decks-11 {driver current grid, output inner and input outer} -body {
    grid_shape [rows driver driver_dc.dat] {0 1}
} -result [expected_shape $output_sweep $input_sweep]

test model-decks-12 {driver capacitance grid, input outer and output inner} -body {
    lassign [table driver driver_caps.dat] names rows
    list $names [grid_shape $rows {1 0}]
} -result [list {vin vout c_out c_in} [expected_shape $output_cap_grid $input_cap_grid]]

test model-decks-13 {driver output and input capacitances at every grid point} -body {
    set rows [rows driver driver_caps.dat]
    set count [llength $rows]
    list [agreement [column $rows 2] [lrepeat $count [expr {$c_load + $c_miller}]] 1e-17] \
        [agreement [column $rows 3] [lrepeat $count $c_miller] 1e-17]
} -result {ok ok}

test model-decks-14 {a driver with no operating point fails every AC point and writes no rows} -body {
    list [error_lines $tied_driver_log {driver AC run failed at input }] \
        [llength [rows tied_driver driver_caps.dat]]
} -result [list [expr {[points $output_cap_grid] * [points $input_cap_grid]}] 0]

test model-decks-19 {a driver sweep with a slice disabled prints an error for it alone} -body {
    list [error_lines $disabled_log {driver sweep with slice 2 disabled}] \
        [error_lines $disabled_log {driver sweep with slice}] \
        [error_lines $driver_log {driver sweep with slice}]
} -result {1 1 0}

test model-decks-15 {bank admittance matrix against the T network, every code} -body {
    set result {}
    foreach row [rows bank bank_ports.dat] {
        set code [expr {int([lindex $row 0])}]
        lappend result [agreement [lrange $row 1 end] [bank_admittance $code] 1e-7]
    }
    lsort -unique $result
} -result ok

test model-decks-16 {bank admittances change with the code, all 16 in order} -body {
    lassign [table bank bank_ports.dat] names rows
    set y11 [column $rows 2]
    list $names [column $rows 0] \
        [near [lindex $y11 0] [lindex [bank_admittance 0] 1] 1e-7] \
        [near [lindex $y11 15] [lindex [bank_admittance 15] 1] 1e-7] \
        [expr {[llength [lsort -unique -real $y11]] == 16}]
} -result {{code y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} ok ok 1}

test model-decks-17 {match capacitor at rfout} -body {
    set channel [open [file join $scratch bank match.dat]]
    set text [read $channel]
    close $channel
    near [figure $text c_match_f] $c_match 1e-18
} -result ok

test model-decks-18 {a bank with no operating point fails every code and writes no C_m} -body {
    list [error_lines $tied_bank_log {bank AC run failed at code }] \
        [error_lines $tied_bank_log {match capacitor AC run failed}] \
        [llength [rows tied_bank bank_ports.dat]] \
        [file exists [file join $scratch tied_bank match.dat]]
} -result {16 1 0 0}

file delete -force $scratch
cleanupTests
