# ----------------------------------------------------------------------
# ideal_tables.tcl  Model tables of an ideal class-E stage
# ----------------------------------------------------------------------
# Usage: tclsh ideal_tables.tcl FOLDER ?NAME VALUE ...?
# Writes the model's tables for an ideal switch of ron ohm (r_off ohm
# with its gate low, open at 0), driven through r_drive ohm into c_gate,
# a shunt capacitor and a loss-free choke, at the classic design
# set: shunt C 0.1836/(wR) and series reactance 1.1525 R above the
# resonance of the series coil, for R the real part of the load with C_m.
# The shunt C grows by c_extra, and by c_rise from the bottom to the top
# of the gate grid. Bank code k adds step_ohm*(k-center) to the series
# reactance. fingers gives the switch fingers of amplitude slices 0 to 3,
# whose share sets each amplitude code's switch with the other slices'
# gates low, and legs the widths of their driver legs.

set settings [dict create \
    r_load     50.0 \
    c_match    0.1e-12 \
    ql         100.0 \
    f0         915e6 \
    ron        0.1 \
    r_off      0 \
    c_extra    0 \
    c_rise     0 \
    fingers    {8 40 80 152} \
    legs       {8 40 80 152} \
    steps      8192 \
    cycles     3000 \
    tolerance  1e-5 \
    step_ohm   0.0 \
    center     8 \
    l_choke    10e-6 \
    r_drive    1.0 \
    c_gate     1e-12]

lassign $argv folder
if {$folder eq "" || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh ideal_tables.tcl FOLDER ?NAME VALUE ...?"
    exit 1
}
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $settings $name]} {
        puts stderr "unknown setting $name"
        exit 1
    }
    dict set settings $name $value
}
dict with settings {}
file mkdir $folder

set pi    3.14159265358979
set omega [expr {2.0 * $pi * $f0}]

# load seen through C_m, as series R and X
set b_match  [expr {$omega * $c_match}]
set g_load   [expr {1.0 / $r_load}]
set denom    [expr {$g_load ** 2 + $b_match ** 2}]
set r_series_load [expr {$g_load / $denom}]
set x_series_load [expr {-$b_match / $denom}]

# classic design set on that resistance
set c_shunt  [expr {0.1836 / ($omega * $r_series_load)}]
set l_series [expr {$ql * $r_series_load / $omega}]
set x_excess [expr {1.1525 * $r_series_load}]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
set text ""
foreach {name value} [list \
        f0 $f0 vcode 3.3 l_choke $l_choke r_choke_q 1e12 r_choke 0 \
        l_series $l_series r_series 0 l_match 1e-9 r_match 0 \
        c_match $c_match r_load $r_load r_bleed 1e5 \
        steps $steps cycles $cycles tolerance $tolerance \
        res_start 1.0 clamp 0 \
        leg0 [lindex $legs 0] leg1 [lindex $legs 1] leg2 [lindex $legs 2] leg3 [lindex $legs 3] \
        legn0 [lindex $legs 0] legn1 [lindex $legs 1] legn2 [lindex $legs 2] legn3 [lindex $legs 3] \
        legp0 [lindex $legs 0] legp1 [lindex $legs 1] legp2 [lindex $legs 2] legp3 [lindex $legs 3]] {
    append text [format "%-12s %.10g\n" $name $value]
}
write_file [file join $folder params.txt] $text

# ----------------------------------------------------------------------
# Clock and drive, high for the first half cycle
# ----------------------------------------------------------------------
set points 1000
set text "points $points\n"
for {set j 0} {$j < $points} {incr j} {
    set level [expr {$j < $points / 2 ? 1.0 : 0.0}]
    append text [format "%.10e %.3f %.3f %.3f\n" [expr {$j / ($f0 * $points)}] $level $level $level]
}
write_file [file join $folder wave.txt] $text
for {set amplitude 1} {$amplitude < 16} {incr amplitude} {
    write_file [file join $folder wave_$amplitude.txt] $text
}

# ----------------------------------------------------------------------
# Driver, a follower of r_drive ohm into c_gate
# ----------------------------------------------------------------------
set text "grid vin -0.5 0.5 4\ngrid vout -0.5 0.5 4\n"
foreach vin {-0.5 0 0.5 1} {
    foreach vout {-0.5 0 0.5 1} {
        append text [format "%.3f %.3f %.10g\n" $vin $vout [expr {($vin - $vout) / $r_drive}]]
    }
}
write_file [file join $folder driver.txt] $text
for {set amplitude 1} {$amplitude < 16} {incr amplitude} {
    write_file [file join $folder driver_$amplitude.txt] $text
}

set text "grid vin -0.5 1.5 2\ngrid vout -0.5 1.5 2\n"
foreach vin {-0.5 1} {
    foreach vout {-0.5 1} {
        append text [format "%.3f %.3f 0 0\n" $vin $vout]
    }
}
write_file [file join $folder driver_caps.txt] $text
for {set amplitude 1} {$amplitude < 16} {incr amplitude} {
    write_file [file join $folder driver_caps_$amplitude.txt] $text
}

# ----------------------------------------------------------------------
# Switch, ron above 0.5 V of gate, r_off below
# ----------------------------------------------------------------------
# The whole switch goes under the phase codes' names, and each amplitude
# code's under its own with the enabled share of the fingers on the gate
# and the rest held at 0 V.
proc switch_tables {share suffix} {
    global folder ron r_off c_shunt c_extra c_rise c_gate
    set text "grid vg -0.5 0.1 16\ngrid vd -2 0.1 121\n"
    for {set a 0} {$a < 16} {incr a} {
        set vg [expr {-0.5 + 0.1 * $a}]
        set conductance [expr {$r_off > 0 ? 1.0 / $r_off : 0.0}]
        if {$vg > 0.5} {
            set conductance [expr {$share / $ron + (1.0 - $share) * $conductance}]
        }
        for {set b 0} {$b < 121} {incr b} {
            set vd [expr {-2.0 + 0.1 * $b}]
            append text [format "%.3f %.3f %.10g\n" $vg $vd [expr {$vd * $conductance}]]
        }
    }
    write_file [file join $folder switch$suffix.txt] $text

    # shunt C at the drain, c_gate at the gate, no coupling; c_rise is
    # linear over the grid, a third of it at 0 V
    set held [expr {(1.0 - $share) * $c_rise / 3.0}]
    set text "grid vg -0.5 1.5 2\ngrid vd -2 12 2\n"
    foreach vg {-0.5 1} rise [list 0.0 $c_rise] {
        foreach vd {-2 10} {
            append text [format "%.3f %.3f %.10g 0 %.10g 0\n" $vg $vd \
                [expr {$c_shunt + $c_extra + $share * $rise + $held}] [expr {$share * $c_gate}]]
        }
    }
    write_file [file join $folder switch_caps$suffix.txt] $text
}

switch_tables 1.0 ""
set total [tcl::mathop::+ {*}$fingers]
for {set amplitude 1} {$amplitude < 16} {incr amplitude} {
    set on 0
    foreach count $fingers slice {0 1 2 3} {
        if {$amplitude >> $slice & 1} {
            incr on $count
        }
    }
    switch_tables [expr {double($on) / $total}] _$amplitude
}

# ----------------------------------------------------------------------
# No clamp
# ----------------------------------------------------------------------
set text "grid v -10 1 21\n"
for {set j 0} {$j < 21} {incr j} {
    append text [format "%.3f 0 0\n" [expr {-10.0 + $j}]]
}
write_file [file join $folder clamp.txt] $text

# ----------------------------------------------------------------------
# Series capacitor per code, shunt arm open, output arm shorted
# ----------------------------------------------------------------------
# The open shunt arm is 1 fF behind 10 kohm, which damps its own
# resonance with the coils and takes under 1e-5 of the power.
set text ""
for {set code 0} {$code < 16} {incr code} {
    set x_total [expr {$omega * ($l_series + 1e-9) + $x_series_load}]
    set x_cap   [expr {$x_total - $x_excess - $step_ohm * ($code - $center)}]
    set c_bank  [expr {1.0 / ($omega * $x_cap)}]
    append text [format "%2d 0 %.10g 1e4 1e-15 0 1e-6\n" $code $c_bank]
}
write_file [file join $folder bank.txt] $text

puts [format "r %.6f c_shunt %.6e l_series %.6e" $r_series_load $c_shunt $l_series]
