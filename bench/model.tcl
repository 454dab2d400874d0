# ----------------------------------------------------------------------
# model.tcl  Model bench: block runs, tables, model, whole circuit
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [pwd]
    variable codes 16
    variable amplitudes 16
    variable amp_code 8
    variable gate_points 1024
    variable gate_pins {gate0 gate1 gate2 gate3}

    # integration of the model
    variable settings {
        steps        4096
        cycles       3000
        tolerance    1e-6
        res_start    1.0
        clamp        1
    }

    # as in signoff's own runs
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Cell names of the netlist that signoff gives, whose own files a deck
# must not include again
proc model::netlist_cells {netlist} {
    set cells {}
    foreach line [split [measure::read_text $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend cells [string tolower $name]
        }
    }
    if {[llength $cells] == 0} {
        error "$netlist defines no subcircuit"
    }
    return $cells
}

# Deck text with its includes inlined, leaf cells left to the netlist
proc model::inline {path cells depth} {
    variable root
    if {$depth > 8} {
        error "$path: includes nest deeper than 8"
    }
    set text ""
    set first 1
    foreach line [split [measure::read_text $path] \n] {
        if {$depth == 0 && $first} {
            set first 0
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set file [file join $root $name]
            if {[string tolower [file rootname [file tail $name]]] in $cells} {
                continue
            }
            append text [inline $file $cells [expr {$depth + 1}]]
            continue
        }
        append text $line \n
    }
    return $text
}

# Line index and fields of the one instance of a cell in deck text
proc model::instance {lines cell width} {
    set found [lsearch -all -regexp -nocase $lines "^\\s*x\\S*\\s.*\\s$cell\\s*\$"]
    if {[llength $found] != 1} {
        error "deck holds [llength $found] $cell instances on a line of their own, not 1"
    }
    set index [lindex $found 0]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[llength $fields] != $width + 2} {
        error "$cell instance \"[lindex $lines $index]\" does not join $width nets"
    }
    return [list $index $fields]
}

# Deck text with the amplitude pins of drv_last's disabled slices on
# vss; enables holds 1 or 0 for slices 0 to 3. The deck measures slice
# 3's gate, so while slice 3 is disabled its gate net trades places with
# that of the highest enabled slice, on drv_last and pa_switch alike.
proc model::enable_slices {text enables} {
    set lines [split $text \n]
    lassign [instance $lines drv_last 11] driver driver_fields
    lassign [instance $lines pa_switch 6] switch switch_fields
    set highest [lsearch -exact -all $enables 1]
    if {[llength $highest] == 0} {
        error "no slice is enabled"
    }
    set highest [lindex $highest end]
    foreach enable $enables slice {0 1 2 3} {
        if {!$enable} {
            lset driver_fields [expr {2 + $slice}] 0
        }
    }
    foreach {fields offset} {driver_fields 6 switch_fields 2} {
        set measured [lindex [set $fields] [expr {$offset + 3}]]
        lset $fields [expr {$offset + 3}] [lindex [set $fields] [expr {$offset + $highest}]]
        lset $fields [expr {$offset + $highest}] $measured
    }
    set lines [lreplace $lines $driver $driver [join $driver_fields]]
    set lines [lreplace $lines $switch $switch [join $switch_fields]]
    return [join $lines \n]
}

# params: more .param lines for the deck, as name and value pairs;
# enables: drv_last's slices at an amplitude code, every one if empty
proc model::write_deck {deck folder header netlist cells {params {}} {enables {}}} {
    set title [lindex [split [measure::read_text $deck] \n] 0]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach {name value} $params {
        puts $channel ".param $name = $value"
    }
    set text [inline $deck $cells 0]
    if {[llength $enables] > 0} {
        set text [enable_slices $text $enables]
    }
    puts -nonewline $channel $text
    close $channel

    variable spiceinit
    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $spiceinit] \n] {
        puts $channel [string trim $line]
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$model::root' )"
    close $channel
}

# Start ngspice on a written deck; finish_deck waits for it
proc model::start_deck {folder} {
    set command [list ngspice -b run.sp -o run.log]
    set here [pwd]
    cd $folder
    set channel [open "|$command 2>@1" r]
    cd $here
    return $channel
}

proc model::finish_deck {channel folder} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    set log [measure::read_text [file join $folder run.log]]
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line]} {
            error "ngspice in $folder: [string trim $line]"
        }
    }
    return $log
}

proc model::run_deck {deck folder header netlist cells {params {}} {enables {}}} {
    write_deck $deck $folder $header $netlist $cells $params $enables
    return [finish_deck [start_deck $folder] $folder]
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# Rows of numbers under one header line, each of width values
proc model::read_rows {path width} {
    set lines [split [string trim [measure::read_text $path]] \n]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] values, not $width"
        }
        set row {}
        foreach field $fields {
            lappend row [measure::number $field "$path line $number"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Grid of a column: least value, step and count, each value on it
proc model::grid_of {values what} {
    set sorted [lsort -real -unique [lmap value $values {format %.6g $value}]]
    set count [llength $sorted]
    if {$count < 2} {
        error "$what has a grid of $count points"
    }
    set minimum [lindex $sorted 0]
    set step [expr {(double([lindex $sorted end]) - $minimum) / ($count - 1)}]
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $sorted $index]
        if {abs($value - ($minimum + $index * $step)) > 1e-3 * $step} {
            error "$what value $value is off its uniform grid"
        }
    }
    return [list [format %.6g $minimum] [format %.6g $step] $count]
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One cycle of clock, drv_last input and gate from the window start,
# uniform in time
proc model::wave_table {folder f0 out} {
    variable gate_points
    set meta [measure::read_meta [file join $folder drive_gate.meta] {t_window}]
    set t_window [dict get $meta t_window]
    set path [file join $folder drive_gate.dat]

    # slice 3's gate, under the name of its node in the deck
    set names [regexp -all -inline {\S+} [lindex [split [measure::read_text $path] \n] 0]]
    set gate [lsearch -inline -exact $names v(gate)]
    if {$gate eq ""} {
        set gate [lsearch -inline -exact $names v(gate3)]
    }
    if {$gate eq ""} {
        error "$path has neither v(gate) nor v(gate3) (columns: $names)"
    }
    set columns [list v(clksrc) v(drive) $gate]
    set table [measure::read_table $path [linsert $columns 0 time]]
    set time [dict get $table time]
    if {[lindex $time end] < $t_window + 1.0 / $f0} {
        error "drive run ends before one whole cycle after $t_window s"
    }

    set text "points $gate_points\n"
    for {set j 0} {$j < $gate_points} {incr j} {
        set offset [expr {$j / ($f0 * $gate_points)}]
        set t [expr {$t_window + $offset}]
        set index [measure::locate $time $t]
        if {$index < 0} {
            error "drive run starts after $t s"
        }
        append text [format "%.10e" $offset]
        foreach column $columns {
            append text [format " %.6f" [measure::value_at $time [dict get $table $column] $index $t]]
        }
        append text \n
    }
    write_text $out $text
}

# Table on a two-dimensional uniform grid, outer column first; a DC
# sweep's scale is its inner variable
proc model::grid_table {rows outer inner values names what out} {
    lassign $names outer_name inner_name
    lassign [grid_of [lmap row $rows {lindex $row $outer}] "$what $outer_name"] outer_min outer_step outer_count
    lassign [grid_of [lmap row $rows {lindex $row $inner}] "$what $inner_name"] inner_min inner_step inner_count
    if {[llength $rows] != $outer_count * $inner_count} {
        error "$what holds [llength $rows] points, not $outer_count x $inner_count"
    }
    set text "grid $outer_name $outer_min $outer_step $outer_count\n"
    append text "grid $inner_name $inner_min $inner_step $inner_count\n"
    set index 0
    for {set a 0} {$a < $outer_count} {incr a} {
        set outer_grid [expr {$outer_min + $a * $outer_step}]
        for {set b 0} {$b < $inner_count} {incr b} {
            set inner_grid [expr {$inner_min + $b * $inner_step}]
            set row [lindex $rows $index]
            incr index
            if {abs([lindex $row $outer] - $outer_grid) > 1e-3 * $outer_step
                    || abs([lindex $row $inner] - $inner_grid) > 1e-3 * $inner_step} {
                error "$what point $index is not ($outer_grid, $inner_grid) V"
            }
            append text [format "%.6g %.6g" $outer_grid $inner_grid]
            foreach column $values {
                append text [format " %.8g" [lindex $row $column]]
            }
            append text \n
        }
    }
    write_text $out $text
}

# Rows of two sweeps on one grid, the values columns drawn weight of the
# way from the first to the second
proc model::blend_rows {first second grid values weight} {
    if {[llength $first] != [llength $second]} {
        error "sweeps to blend hold [llength $first] and [llength $second] points"
    }
    set rows {}
    foreach a $first b $second {
        foreach column $grid {
            if {abs([lindex $a $column] - [lindex $b $column]) > 1e-9} {
                error "sweeps to blend differ in their grid at ([join $a {, }]) and ([join $b {, }])"
            }
        }
        foreach column $values {
            lset a $column [expr {[lindex $a $column] + $weight * ([lindex $b $column] - [lindex $a $column])}]
        }
        lappend rows $a
    }
    return $rows
}

# ----------------------------------------------------------------------
# Switch at an amplitude code
# ----------------------------------------------------------------------
# The switch deck sweeps each slice's gate with the other three held at
# vss. Each transistor's current and charge follow its own gate and the
# drain alone, so an amplitude code's switch is the switch with every
# gate held, plus what each enabled slice's gate adds to it. The gate
# wiring between two enabled slices carries no charge, because both
# gates move together, and it is taken out of their c_gg.

proc model::enables_of {amplitude} {
    return [lmap slice {0 1 2 3} {expr {$amplitude >> $slice & 1}}]
}

# Rows of the four slice runs of one sweep, on one grid
proc model::slice_sets {folder name width grid} {
    set sets {}
    foreach slice {0 1 2 3} {
        set rows [read_rows [file join $folder ${name}_$slice.dat] $width]
        if {[llength $sets] > 0} {
            set first [lindex $sets 0]
            if {[llength $rows] != [llength $first]} {
                error "$name of slices 0 and $slice hold [llength $first] and [llength $rows] points"
            }
            foreach a $first b $rows {
                foreach column $grid {
                    if {abs([lindex $a $column] - [lindex $b $column]) > 1e-9} {
                        error "$name of slice $slice is off the grid of slice 0 at ([join $b {, }])"
                    }
                }
            }
        }
        lappend sets $rows
    }
    return $sets
}

# The held switch's row at each drain point, the mean of the four runs
# at gate low, and each run's own gate-low rows, all by drain voltage
proc model::gate_low {sets gate drain what} {
    set lows {}
    foreach rows $sets slice {0 1 2 3} {
        set low [dict create]
        foreach row $rows {
            if {abs([lindex $row $gate]) < 1e-6} {
                dict set low [format %.6g [lindex $row $drain]] $row
            }
        }
        if {[dict size $low] == 0} {
            error "$what of slice $slice has no point at gate low"
        }
        lappend lows $low
    }
    set held [dict create]
    dict for {key row} [lindex $lows 0] {
        set sum [lmap value $row {expr {0.0}}]
        foreach low $lows {
            if {![dict exists $low $key]} {
                error "$what has no gate-low point at drain $key V in every slice"
            }
            set sum [lmap total $sum value [dict get $low $key] {expr {$total + $value}}]
        }
        dict set held $key [lmap total $sum {expr {$total / [llength $lows]}}]
    }
    return [list $held $lows]
}

# Drain current rows (vd vg id) at an amplitude code
proc model::amplitude_currents {sets enables} {
    lassign [gate_low $sets 1 0 "switch sweep"] held lows
    set result {}
    set index 0
    foreach row [lindex $sets 0] {
        set key [format %.6g [lindex $row 0]]
        set current [lindex [dict get $held $key] 2]
        foreach rows $sets low $lows enable $enables {
            if {$enable} {
                set current [expr {$current + [lindex $rows $index 2] - [lindex [dict get $low $key] 2]}]
            }
        }
        lappend result [list [lindex $row 0] [lindex $row 1] $current]
        incr index
    }
    return $result
}

# Capacitance rows (vg vd c_dd c_dg c_gg c_gd) at an amplitude code
proc model::amplitude_caps {sets enables} {
    lassign [gate_low $sets 0 1 "switch capacitance sweep"] held lows
    set result {}
    set index 0
    foreach row [lindex $sets 0] {
        set key [format %.6g [lindex $row 1]]
        set c_dd [lindex [dict get $held $key] 2]
        set c_dg 0.0
        set c_gg 0.0
        set c_gd 0.0
        foreach rows $sets low $lows enable $enables slice {0 1 2 3} {
            if {!$enable} {
                continue
            }
            lassign [lrange [lindex $rows $index] 2 5] dd dg gg gd
            set c_dd [expr {$c_dd + $dd - [lindex [dict get $low $key] 2]}]
            set c_dg [expr {$c_dg + $dg}]
            set c_gd [expr {$c_gd + $gd}]
            set c_gg [expr {$c_gg + $gg}]
            foreach other {0 1 2 3} other_enable $enables charge [lrange [lindex $rows $index] 6 9] {
                if {$other_enable && $other != $slice} {
                    set c_gg [expr {$c_gg - $charge}]
                }
            }
        }
        lappend result [list [lindex $row 0] [lindex $row 1] $c_dd $c_dg $c_gg $c_gd]
        incr index
    }
    return $result
}

# Switch current (vd vg id) and capacitance (vg vd c_dd c_dg c_gg c_gd)
# tables of every amplitude code, and those of code 15 again for the
# phase codes
proc model::switch_tables {folder out} {
    variable amplitudes
    set currents [slice_sets $folder switch_dc 3 {0 1}]
    set caps [slice_sets $folder switch_caps 10 {0 1}]
    for {set amplitude 1} {$amplitude < $amplitudes} {incr amplitude} {
        set enables [enables_of $amplitude]
        grid_table [amplitude_currents $currents $enables] 1 0 {2} {vg vd} \
            "switch sweep at amplitude code $amplitude" [file join $out switch_$amplitude.txt]
        grid_table [amplitude_caps $caps $enables] 0 1 {2 3 4 5} {vg vd} \
            "switch capacitance sweep at amplitude code $amplitude" \
            [file join $out switch_caps_$amplitude.txt]
    }
    set top [expr {$amplitudes - 1}]
    file copy -force [file join $out switch_$top.txt] [file join $out switch.txt]
    file copy -force [file join $out switch_caps_$top.txt] [file join $out switch_caps.txt]
}

# Clamp diode current and capacitance against drain less reservoir
proc model::clamp_table {folder out} {
    set current_rows [read_rows [file join $folder clamp_dc.dat] 3]
    set cap_rows [read_rows [file join $folder clamp_caps.dat] 2]
    if {[llength $current_rows] != [llength $cap_rows]} {
        error "clamp sweeps hold [llength $current_rows] and [llength $cap_rows] points"
    }
    lassign [grid_of [lmap row $cap_rows {lindex $row 0}] "clamp voltage"] minimum step count
    if {$count != [llength $cap_rows]} {
        error "clamp capacitance sweep repeats a point"
    }
    set text "grid v $minimum $step $count\n"
    set index 0
    foreach current_row $current_rows cap_row $cap_rows {
        lassign $current_row scale v current
        lassign $cap_row v_cap capacitance
        set v_grid [expr {$minimum + $index * $step}]
        incr index
        if {abs($v - $v_grid) > 1e-3 * $step || abs($v_cap - $v_grid) > 1e-3 * $step} {
            error "clamp point $index is not at $v_grid V"
        }
        append text [format "%.6g %.10g %.6g\n" $v_grid $current [expr {max($capacitance, 0.0)}]]
    }
    write_text $out $text
}

# Bank T network at the carrier from its admittance matrix per code
proc model::bank_table {folder f0 out} {
    variable codes
    set rows [read_rows [file join $folder bank_ports.dat] 9]
    if {[llength $rows] != $codes} {
        error "bank run gives [llength $rows] codes, not $codes"
    }
    set omega [expr {2.0 * 3.14159265358979 * $f0}]
    set text ""
    set expected 0
    foreach row $rows {
        lassign $row code a_re a_im b_re b_im c_re c_im d_re d_im
        if {$code != $expected} {
            error "bank run gives code $code where code $expected belongs"
        }
        incr expected

        # Z = Y^-1, with the mean of the two transfer terms
        set t_re [expr {0.5 * ($b_re + $c_re)}]
        set t_im [expr {0.5 * ($b_im + $c_im)}]
        set det_re [expr {$a_re * $d_re - $a_im * $d_im - ($t_re * $t_re - $t_im * $t_im)}]
        set det_im [expr {$a_re * $d_im + $a_im * $d_re - 2.0 * $t_re * $t_im}]
        set det2 [expr {$det_re ** 2 + $det_im ** 2}]
        if {$det2 == 0} {
            error "bank admittance matrix is singular at code $code"
        }
        lassign [divide $d_re $d_im $det_re $det_im] z11_re z11_im
        lassign [divide $a_re $a_im $det_re $det_im] z22_re z22_im
        lassign [divide [expr {-$t_re}] [expr {-$t_im}] $det_re $det_im] z12_re z12_im

        set arms {}
        foreach {re im} [list [expr {$z11_re - $z12_re}] [expr {$z11_im - $z12_im}] \
                $z12_re $z12_im [expr {$z22_re - $z12_re}] [expr {$z22_im - $z12_im}]] {
            if {$im >= 0} {
                error "bank arm at code $code is not capacitive ($re + j$im ohm)"
            }
            lappend arms [format %.6g $re] [format %.6g [expr {-1.0 / ($omega * $im)}]]
        }
        append text [format "%2d %s\n" [expr {int($code)}] $arms]
    }
    write_text $out $text
}

# Rows of a bank table: code and the T network's three arms
proc model::read_bank {path} {
    set rows {}
    foreach line [split [string trim [measure::read_text $path]] \n] {
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            lappend row [measure::number $field $path]
        }
        if {[llength $row] != 7} {
            error "$path row \"$line\" does not hold a code and six values"
        }
        lappend rows $row
    }
    return $rows
}

proc model::divide {a_re a_im b_re b_im} {
    set denominator [expr {$b_re ** 2 + $b_im ** 2}]
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $denominator}] \
                 [expr {($a_im * $b_re - $a_re * $b_im) / $denominator}]]
}

# Load seen from the drain at the carrier, series coil onwards, as R and
# X for each row of the bank table
proc model::drain_load {params bank_rows} {
    foreach name {f0 l_series r_series l_match r_match c_match r_load} {
        set $name [dict get $params $name]
    }
    set omega [expr {2.0 * 3.14159265358979 * $f0}]

    # match coil, then C_m beside the load
    lassign [divide 1.0 0.0 [expr {1.0 / $r_load}] [expr {$omega * $c_match}]] out_re out_im
    set loads {}
    foreach row $bank_rows {
        lassign $row code r_bank c_bank r_well c_well r_fix c_fix
        set match_re [expr {$r_fix + $r_match + $out_re}]
        set match_im [expr {$omega * $l_match - 1.0 / ($omega * $c_fix) + $out_im}]
        set well_re $r_well
        set well_im [expr {-1.0 / ($omega * $c_well)}]

        # shunt arm beside the output arm, then the input arm and the coil
        lassign [divide [expr {$well_re * $match_re - $well_im * $match_im}] \
                        [expr {$well_re * $match_im + $well_im * $match_re}] \
                        [expr {$well_re + $match_re}] [expr {$well_im + $match_im}]] tee_re tee_im
        lappend loads [list [expr {$r_series + $r_bank + $tee_re}] \
            [expr {$omega * $l_series - 1.0 / ($omega * $c_bank) + $tee_im}]]
    }
    return $loads
}

# Off-core coils from the harness, bleed and C_m from the block runs,
# driver leg widths of each amplitude slice from the netlist
proc model::params_table {harness r_bleed c_match vcode legs pulls out} {
    variable settings
    set text [measure::read_text $harness]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {f0 lchoke lseries lmatch qchoke qcoil} {
        if {![dict exists $values $name]} {
            error "$harness sets no .param $name"
        }
        dict set values $name [spice_number [dict get $values $name] "$harness .param $name"]
    }
    dict with values {}
    foreach {name pattern} {r_choke {^rchoke\s+choke\s+drain\s+(\S+)} r_load {^rload\s+rfout\s+0\s+(\S+)}} {
        if {![regexp -line $pattern $text -> value]} {
            error "$harness has no $name"
        }
        set $name [spice_number $value "$harness $name"]
    }
    set omega [expr {2.0 * 3.14159265358979 * $f0}]

    set table [list \
        f0         $f0 \
        vcode      $vcode \
        l_choke    $lchoke \
        r_choke_q  [expr {$qchoke * $omega * $lchoke}] \
        r_choke    $r_choke \
        l_series   $lseries \
        r_series   [expr {$omega * $lseries / $qcoil}] \
        l_match    $lmatch \
        r_match    [expr {$omega * $lmatch / $qcoil}] \
        c_match    $c_match \
        r_load     $r_load \
        r_bleed    $r_bleed]
    if {[llength $legs] != 4} {
        error "driver has [llength $legs] slices, not 4"
    }
    foreach width $legs slice {0 1 2 3} {
        lappend table leg$slice $width
    }
    lassign $pulls down up
    if {[llength $down] != 4 || [llength $up] != 4} {
        error "driver has [llength $down] pull-downs and [llength $up] pull-ups, not 4 each"
    }
    foreach width $down slice {0 1 2 3} {
        lappend table legn$slice $width
    }
    foreach width $up slice {0 1 2 3} {
        lappend table legp$slice $width
    }
    set text ""
    foreach {name value} [concat $table $settings] {
        append text [format "%-12s %.10g\n" $name $value]
    }
    write_text $out $text
}

# A SPICE value with its scale suffix
proc model::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "$what is not a SPICE number ($text)"
    }
    set value [measure::number $mantissa $what]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# ----------------------------------------------------------------------
# Switch slices
# ----------------------------------------------------------------------

# Subcircuits of a SPICE text by lower-case name, each with its pins
# and its element lines, continuations joined and comments left out
proc model::subcircuits {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subcircuits [dict create]
    set name ""
    foreach line $lines {
        regsub -all {\s*=\s*} $line {=} line
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            set name [lindex $fields 1]
            set pins [lsearch -all -inline -not -glob [lrange $fields 2 end] *=*]
            dict set subcircuits $name [dict create pins $pins elements {}]
        } elseif {[lindex $fields 0] eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with subcircuits $name {
                lappend elements $fields
            }
        }
    }
    return $subcircuits
}

# Devices under a subcircuit, each as its element path, model, nets and
# settings; nets maps the subcircuit's pins to the nets of the top one,
# and inner nets take the path of their instance
proc model::flatten {subcircuits name nets path} {
    set devices {}
    foreach fields [dict get $subcircuits $name elements] {
        set element [lindex $fields 0]
        if {[string index $element 0] ni {x m}} {
            continue
        }
        set nodes [lsearch -all -inline -not -glob $fields *=*]
        set model [lindex $nodes end]
        set mapped {}
        foreach node [lrange $nodes 1 end-1] {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $path$node
            }
        }
        set settings [dict create]
        foreach setting [lsearch -all -inline -glob $fields *=*] {
            lassign [split $setting =] key value
            dict set settings $key $value
        }

        if {[dict exists $subcircuits $model]} {
            set pins [dict get $subcircuits $model pins]
            if {[llength $pins] != [llength $mapped]} {
                error "$path$element joins [llength $mapped] nets to the [llength $pins] pins of $model"
            }
            set inner [dict create]
            foreach pin $pins net $mapped {
                dict set inner $pin $net
            }
            lappend devices {*}[flatten $subcircuits $model $inner $path$element.]
        } else {
            lappend devices [list $path$element $model $mapped $settings]
        }
    }
    return $devices
}

# Devices of a cell of the netlist, its pins named as in its .subckt line
proc model::cell_devices {netlist cell} {
    set subcircuits [subcircuits [measure::read_text $netlist]]
    if {![dict exists $subcircuits $cell]} {
        error "$netlist defines no $cell"
    }
    set nets [dict create]
    foreach pin [dict get $subcircuits $cell pins] {
        dict set nets $pin $pin
    }
    return [list [dict keys $nets] [flatten $subcircuits $cell $nets ""]]
}

# A whole number setting of a device, 1 when it is not given
proc model::count_of {settings key element} {
    if {![dict exists $settings $key]} {
        return 1
    }
    set value [spice_number [dict get $settings $key] "$element $key"]
    if {$value != round($value) || $value < 1} {
        error "$element has $key=[dict get $settings $key]"
    }
    return [expr {round($value)}]
}

# A total of zero for each gate pin, which the cell must have
proc model::pin_totals {cell netlist pins zero} {
    variable gate_pins
    set totals [dict create]
    foreach pin $gate_pins {
        if {$pin ni $pins} {
            error "$cell in $netlist has no pin $pin"
        }
        dict set totals $pin $zero
    }
    return $totals
}

# The totals in gate pin order, each above zero
proc model::pin_list {totals message} {
    variable gate_pins
    set values {}
    foreach pin $gate_pins {
        if {[dict get $totals $pin] <= 0} {
            error "$message $pin"
        }
        lappend values [dict get $totals $pin]
    }
    return $values
}

# Fingers of amplitude slices 0 to 3 of pa_switch in the netlist that
# signoff gives, schematic or merged extraction, by the gate pin that
# each switch device reaches
proc model::slice_fingers {netlist} {
    variable gate_pins
    lassign [cell_devices $netlist pa_switch] pins devices
    set counts [pin_totals pa_switch $netlist $pins 0]
    foreach device $devices {
        lassign $device element model nets settings
        if {![string match *nfet_g5v0d10v5* $model]} {
            continue
        }
        set gate [lindex $nets 1]
        if {$gate ni $gate_pins} {
            error "pa_switch device $element has its gate on $gate, which is no gate pin"
        }
        dict incr counts $gate [expr {[count_of $settings nf $element] * [count_of $settings m $element]}]
    }
    return [pin_list $counts "pa_switch in $netlist has no switch finger on"]
}

# Width in um of the transistors whose drain or source is on each gate
# pin of drv_last, the pull-up, pull-down and hold of slices 0 to 3
proc model::leg_widths {netlist} {
    variable gate_pins
    lassign [cell_devices $netlist drv_last] pins devices
    set widths [pin_totals drv_last $netlist $pins 0.0]
    foreach fet [driver_fets $devices] {
        lassign $fet element model drain source width
        foreach pin [lsort -unique [list $drain $source]] {
            if {$pin in $gate_pins} {
                dict set widths $pin [expr {[dict get $widths $pin] + $width}]
            }
        }
    }
    return [pin_list $widths "drv_last in $netlist has no transistor on"]
}

# Element, model, drain, source and total width of each transistor of
# drv_last's flattened devices
proc model::driver_fets {devices} {
    set fets {}
    foreach device $devices {
        lassign $device element model nets settings
        if {![string match *fet* $model]} {
            continue
        }
        if {![dict exists $settings w]} {
            error "drv_last device $element gives no width"
        }
        set width [expr {[spice_number [dict get $settings w] "$element w"] * [count_of $settings m $element]}]
        lappend fets [list $element $model [lindex $nets 0] [lindex $nets 2] $width]
    }
    return $fets
}

# Pull-down and pull-up widths in um of each gate pin of drv_last: the
# nfets on the pin, and the pfets on the pin in series with the pfets on
# their other terminal, as one width. Slice 0's pull-up is stronger than
# its share of the pulldown, so the model scales the driver's sourcing
# and sinking current apart.
proc model::pull_widths {netlist} {
    variable gate_pins
    lassign [cell_devices $netlist drv_last] pins devices
    set down [pin_totals drv_last $netlist $pins 0.0]
    set up [pin_totals drv_last $netlist $pins 0.0]
    set pfets {}
    foreach fet [driver_fets $devices] {
        lassign $fet element model drain source width
        if {[string match *pfet* $model]} {
            lappend pfets [list $element $drain $source $width]
        } elseif {$drain in $gate_pins} {
            dict set down $drain [expr {[dict get $down $drain] + $width}]
        } elseif {$source in $gate_pins} {
            dict set down $source [expr {[dict get $down $source] + $width}]
        }
    }
    foreach pfet $pfets {
        lassign $pfet element drain source width
        if {$drain in $gate_pins} {
            lassign [list $drain $source] pin stack
        } elseif {$source in $gate_pins} {
            lassign [list $source $drain] pin stack
        } else {
            continue
        }
        set series 0.0
        foreach other $pfets {
            lassign $other other_element other_drain other_source other_width
            if {$other_element ne $element && $stack in [list $other_drain $other_source]} {
                set series [expr {$series + $other_width}]
            }
        }
        if {$series > 0.0} {
            set width [expr {1.0 / (1.0 / $width + 1.0 / $series)}]
        }
        dict set up $pin [expr {[dict get $up $pin] + $width}]
    }
    return [list [pin_list $down "drv_last in $netlist has no nfet on"] \
        [pin_list $up "drv_last in $netlist has no pfet on"]]
}

# ----------------------------------------------------------------------
# Model and whole circuit
# ----------------------------------------------------------------------

proc model::build {folder} {
    variable root
    if {[catch {exec make -C $root -s model MODEL_DIR=$folder 2>@1} message]} {
        error "model build failed: $message"
    }
}

# Rows of the model's table by swept code: amplitude phase pout eff
# vpeak vres cycles
proc model::model_rows {binary arguments keys} {
    if {[catch {exec $binary {*}$arguments 2>@1} output]} {
        error "model run failed: $output"
    }
    set results [dict create]
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 8 && [string is integer -strict [lindex $fields 0]]} {
            set row {}
            foreach field [lrange $fields 1 end] {
                lappend row [measure::number $field "model output"]
            }
            dict set results [lindex $fields 0] $row
        }
    }
    if {[lsort -integer [dict keys $results]] ne $keys} {
        error "model gave codes [lsort -integer [dict keys $results]], not $keys:\n$output"
    }
    return $results
}

# Phase codes 0 to codes - 1 at the whole switch
proc model::run_model_rows {binary tables vpa codes} {
    set keys {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend keys $code
    }
    return [model_rows $binary [list +tables=$tables +vpa=$vpa +codes=$codes] $keys]
}

# Amplitude codes first to last at one phase code
proc model::run_model_amplitudes {binary tables vpa code first last} {
    set keys {}
    for {set amplitude $first} {$amplitude <= $last} {incr amplitude} {
        lappend keys $amplitude
    }
    return [model_rows $binary [list +tables=$tables +vpa=$vpa +code=$code \
        +amplitude_first=$first +amplitude_last=$last] $keys]
}

proc model::run_model {binary tables vpa} {
    variable codes
    return [run_model_rows $binary $tables $vpa $codes]
}

# Rows of the pa post script's code table: power, efficiency, phase and
# the running peak, before the clock stops
proc model::pa_results {output} {
    variable codes
    set results [dict create]
    set width 0
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 3] eq {code pout_dBm eff_pct phase_deg}} {
            set width [llength $fields]
        } elseif {$width > 0 && [llength $fields] == $width
                  && [string is integer -strict [lindex $fields 0]]} {
            dict set results [lindex $fields 0] [list \
                [measure::number [lindex $fields 1] "pa power"] \
                [measure::number [lindex $fields 2] "pa efficiency"] \
                [measure::number [lindex $fields 3] "pa phase"] \
                [measure::number [lindex $fields 5] "pa running peak"]]
        }
    }
    if {[dict size $results] != $codes} {
        error "pa post script gave [dict size $results] codes, not $codes"
    }
    return $results
}

# Output power in dBm and phase against the clock of amplitude codes 1
# to 15 of the amp deck, over each code's window
proc model::amp_results {folder} {
    variable amplitudes
    variable amp_code
    set results [dict create]
    for {set amplitude 1} {$amplitude < $amplitudes} {incr amplitude} {
        set meta_path [file join $folder amp_$amplitude.meta]
        set data_path [file join $folder amp_$amplitude.dat]
        set keys {f0 rload t_start t_stop}
        set meta [measure::amp_meta $folder $amplitude $amp_code $keys]
        foreach key $keys {
            set $key [dict get $meta $key]
        }
        if {$f0 <= 0 || $rload <= 0 || $t_stop <= $t_start} {
            error "$meta_path gives f0 $f0, rload $rload and a window from $t_start to $t_stop s"
        }

        set table [measure::read_table $data_path {time clk rfout}]
        set time [dict get $table time]
        set clk [dict get $table clk]
        if {[catch {
            lassign [measure::fundamental $time [dict get $table rfout] $f0 $t_start $t_stop] \
                rf_magnitude rf_phase
            lassign [measure::fundamental $time $clk $f0 $t_start $t_stop] \
                clk_magnitude clk_phase
        } message]} {
            error "$data_path: $message"
        }
        set clk_swing [expr {[tcl::mathfunc::max {*}$clk] - [tcl::mathfunc::min {*}$clk]}]
        if {$clk_swing <= 0 || $clk_magnitude < 0.1 * $clk_swing} {
            error "$data_path: clk has no fundamental at $f0 Hz in the window"
        }
        dict set results $amplitude [list \
            [measure::dbm [expr {$rf_magnitude ** 2 / (2.0 * $rload)}]] \
            [measure::wrap_deg [expr {$rf_phase - $clk_phase}]]]
    }
    return $results
}

proc model::run_pa {folder} {
    variable root
    set post [list tclsh [file join $root bench pa_post.tcl]]
    if {[catch {exec env SIGNOFF_DIR=$folder {*}$post 2>@1} output]} {
        error "pa post script failed: $output"
    }
    return [pa_results $output]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc model::main {} {
    variable root
    variable codes
    variable amplitudes
    variable amp_code

    set dir [measure::signoff_dir]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VPA SIGNOFF_VCODE} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vpa [measure::number $::env(SIGNOFF_VPA) SIGNOFF_VPA]
    set vcode [measure::number $::env(SIGNOFF_VCODE) SIGNOFF_VCODE]
    set cells [netlist_cells $netlist]
    set fingers [slice_fingers $netlist]
    set legs [leg_widths $netlist]
    set pulls [pull_widths $netlist]
    set harness [file join $root bench harness.spice]

    # whole circuit beside the block runs
    set pa_folder [file join $dir pa]
    write_deck [file join $root bench pa.sp] $pa_folder $header $netlist $cells
    set pa_run [start_deck $pa_folder]

    # block runs
    set drive [file join $dir drive]
    set driver [file join $dir driver]
    set switch [file join $dir switch]
    set bank [file join $dir bank]
    run_deck [file join $root bench drive.sp] $drive $header $netlist $cells

    # drv_last sits on the chain's rail (drv_rail), which the chain's
    # current holds below the vdrv pin while the carrier runs; its tables
    # are taken at the rail's mean over the drive run's tabulated cycle
    set rail [dict get [measure::read_meta [file join $drive drive_gate.meta] {rail_v}] rail_v]
    if {$rail <= 0} {
        error "drive run gives the chain's rail at $rail V"
    }
    run_deck [file join $root bench driver.sp] $driver $header $netlist $cells [list vrail $rail]
    set switch_log [run_deck [file join $root bench switch_clamp.sp] $switch $header $netlist $cells]
    run_deck [file join $root bench bank_ports.sp] $bank $header $netlist $cells

    # The legs of disabled slices neither load drv_front's output with
    # their gate swing nor draw from the chain's rail, so the drive runs
    # again at each amplitude code below 15. The rail rises as legs are
    # disabled, and drv_last's tables at each code's rail are drawn in
    # a straight line between runs at the lowest and the highest rail.
    set rails [dict create [expr {$amplitudes - 1}] $rail]
    for {set amplitude 1} {$amplitude < $amplitudes - 1} {incr amplitude} {
        set enables [enables_of $amplitude]
        set folder [file join $dir drive_$amplitude]
        run_deck [file join $root bench drive.sp] $folder $header $netlist $cells {} $enables
        dict set rails $amplitude \
            [dict get [measure::read_meta [file join $folder drive_gate.meta] {rail_v}] rail_v]
    }
    set rail_high [tcl::mathfunc::max {*}[dict values $rails]]
    set driver_high [file join $dir driver_high]
    run_deck [file join $root bench driver.sp] $driver_high $header $netlist $cells \
        [list vrail $rail_high]

    # The amp deck starts once the block runs are done, so that no more
    # than two decks run at once.
    set amp_folder [file join $dir amp]
    write_deck [file join $root bench amp.sp] $amp_folder $header $netlist $cells
    set amp_run [start_deck $amp_folder]

    if {![regexp -line {^r_bleed_ohm\s*=\s*(\S+)} $switch_log -> r_bleed]} {
        error "switch and clamp run printed no r_bleed_ohm"
    }
    set r_bleed [measure::number $r_bleed "r_bleed_ohm"]
    set c_match [dict get [measure::read_meta [file join $bank match.dat] {c_match_f}] c_match_f]

    # tables
    set tables [file join $dir tables]
    file mkdir $tables
    params_table $harness $r_bleed $c_match $vcode $legs $pulls [file join $tables params.txt]
    set f0 [dict get [measure::read_meta [file join $tables params.txt] {f0}] f0]
    wave_table $drive $f0 [file join $tables wave.txt]
    file copy -force [file join $tables wave.txt] [file join $tables wave_[expr {$amplitudes - 1}].txt]
    for {set amplitude 1} {$amplitude < $amplitudes - 1} {incr amplitude} {
        wave_table [file join $dir drive_$amplitude] $f0 [file join $tables wave_$amplitude.txt]
    }
    switch_tables $switch $tables
    set driver_rows [read_rows [file join $driver driver_dc.dat] 3]
    set driver_caps [read_rows [file join $driver driver_caps.dat] 4]
    grid_table $driver_rows 1 0 {2} {vin vout} "driver sweep" [file join $tables driver.txt]
    grid_table $driver_caps 0 1 {2 3} {vin vout} "driver capacitance sweep" \
        [file join $tables driver_caps.txt]
    set high_rows [read_rows [file join $driver_high driver_dc.dat] 3]
    set high_caps [read_rows [file join $driver_high driver_caps.dat] 4]
    dict for {amplitude level} $rails {
        set weight 0.0
        if {$rail_high > $rail} {
            set weight [expr {($level - $rail) / ($rail_high - $rail)}]
        }
        grid_table [blend_rows $driver_rows $high_rows {0 1} {2} $weight] 1 0 {2} {vin vout} \
            "driver sweep" [file join $tables driver_$amplitude.txt]
        grid_table [blend_rows $driver_caps $high_caps {0 1} {2 3} $weight] 0 1 {2 3} {vin vout} \
            "driver capacitance sweep" [file join $tables driver_caps_$amplitude.txt]
    }
    clamp_table $switch [file join $tables clamp.txt]
    bank_table $bank $f0 [file join $tables bank.txt]

    # model
    set model_folder [file join $dir model]
    build $model_folder
    set binary [file join $model_folder Vmodel_main]
    set model [run_model $binary $tables $vpa]
    set model_amp [run_model_amplitudes $binary $tables $vpa $amp_code 1 [expr {$amplitudes - 1}]]

    # whole circuit
    finish_deck $pa_run $pa_folder
    set pa [run_pa $pa_folder]
    finish_deck $amp_run $amp_folder
    set amp [amp_results $amp_folder]

    # comparison
    set params [measure::read_meta [file join $tables params.txt] \
        {f0 l_series r_series l_match r_match c_match r_load}]
    set r_load [dict get $params r_load]
    set loads [drain_load $params [read_bank [file join $tables bank.txt]]]
    puts "model bench, VPA $vpa V, run folder $dir"
    puts [format "%4s %11s %9s %9s %11s %9s %10s %9s %9s %9s %11s %9s %9s %9s" code \
        phase_model phase_pa error_deg amplitude_V pa_V pout_model pout_pa eff_model eff_pa \
        vpeak_model vpeak_pa r_drain x_drain]
    set figures {}
    for {set code 0} {$code < $codes} {incr code} {
        lassign [dict get $model $code] amplitude phase pout eff vpeak vres cycles
        lassign [dict get $pa $code] pa_pout pa_eff pa_phase pa_vpeak
        set pa_amplitude [expr {sqrt(2.0 * $r_load * 1e-3 * 10.0 ** ($pa_pout / 10.0))}]
        set error [expr {abs([measure::wrap_deg [expr {$phase - $pa_phase}]])}]
        lassign [lindex $loads $code] r_drain x_drain
        puts [format "%4d %11.3f %9.3f %9.3f %11.4f %9.4f %10.3f %9.3f %9.2f %9.2f %11.3f %9.3f %9.2f %9.2f" \
            $code $phase $pa_phase $error $amplitude $pa_amplitude $pout $pa_pout $eff $pa_eff \
            $vpeak $pa_vpeak $r_drain $x_drain]
        lappend figures phase_error_deg $error
        lappend figures amplitude_error_pct [expr {100.0 * ($amplitude / $pa_amplitude - 1.0)}]
    }

    # amplitude codes; code 0 has no carrier and is judged by the amp bench
    puts "model bench, amplitude codes at phase code $amp_code, slices 0 to 3 of $fingers fingers and legs of $legs um"
    puts [format "%4s %10s %9s %9s %11s %9s %9s %9s" amp pout_model pout_amp error_dB \
        phase_model phase_amp error_deg eff_model]
    set power_error 0.0
    set phase_error 0.0
    for {set amplitude 1} {$amplitude < $amplitudes} {incr amplitude} {
        lassign [dict get $model_amp $amplitude] amplitude_v phase pout eff
        lassign [dict get $amp $amplitude] amp_pout amp_phase
        set error_db [expr {$pout - $amp_pout}]
        set error_deg [measure::wrap_deg [expr {$phase - $amp_phase}]]
        puts [format "%4d %10.3f %9.3f %9.3f %11.3f %9.3f %9.3f %9.2f" $amplitude $pout $amp_pout \
            $error_db $phase $amp_phase $error_deg $eff]
        set power_error [expr {max($power_error, abs($error_db))}]
        set phase_error [expr {max($phase_error, abs($error_deg))}]
    }
    lappend figures amp_pout_error_db $power_error amp_phase_error_deg $phase_error

    foreach {name value} $figures {
        puts "$name = [measure::format_number $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        measure::fail $message
    }
}
