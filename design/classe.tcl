# ----------------------------------------------------------------------
# classe.tcl  Ideal class-E design set and phase bank choice
# ----------------------------------------------------------------------

namespace eval classe {
    namespace export constants design_set bank_reactance phase_steps \
        choose_bank main

    variable pi [expr {acos(-1.0)}]

    # Name, default, lowest, highest, unit, description. An empty default
    # is either required or derived by the proc that takes the option.
    variable option_table {
        f0          915e6   1e6      100e9  Hz   "carrier frequency"
        vpa         {}      0.1      20     V    "PA supply at the choke"
        pout_dbm    {}      -30      40     dBm  "target output power"
        r           {}      0.1      1e4    ohm  "load resistance"
        ql          2       0.5      100    {}   "loaded Q of the output tank"
        cfix        20e-12  0.1e-12  1e-9   F    "fixed series capacitor"
        x8          {}      0.1      1e4    ohm  "series reactance at code 8, nominal MIM"
        span_deg    28      1        170    deg  "phase span required at every MIM corner"
        mim_tol     0.115   0        0.5    {}   "relative MIM capacitor tolerance"
        phase_scale {}      0.1      10     {}   "phase per radian of load angle"
    }

    variable cache [dict create]
}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

proc classe::usage {} {
    variable option_table
    set lines [list "usage: tclsh classe.tcl -vpa V (-pout_dbm P | -r R) ?option value ...?"]
    foreach {name default low high unit text} $option_table {
        set shown [expr {$default eq "" ? "" : "default $default"}]
        if {$name eq "x8"} {
            set shown "default K_X R"
        } elseif {$name eq "phase_scale"} {
            set shown "default derived"
        }
        lappend lines [string trimright [format "  -%-12s %-42s %-16s %s .. %s %s" \
            $name $text $shown $low $high $unit]]
    }
    return [join $lines \n]
}

proc classe::fail {code message} {
    return -code error -errorcode [list CLASSE $code] $message
}

# Row of the option table as name, default, lowest, highest, unit, text
proc classe::option_row {name} {
    variable option_table
    foreach {key default low high unit text} $option_table {
        if {$key eq $name} {
            return [list $key $default $low $high $unit $text]
        }
    }
    return {}
}

# Parse "-name value" pairs into a dict, accepting only the given names.
proc classe::parse_options {arguments names} {
    set values [dict create]

    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set flag [lindex $arguments $index]
        if {![string match -* $flag]} {
            fail USAGE "expected an option, got \"$flag\""
        }
        set name [string range $flag 1 end]
        if {$name ni $names || [option_row $name] eq ""} {
            fail USAGE "unknown option \"$flag\" (known: -[join $names {, -}])"
        }
        if {$index + 1 >= [llength $arguments]} {
            fail USAGE "option $flag needs a value"
        }
        set value [lindex $arguments [expr {$index + 1}]]

        lassign [option_row $name] -> -> low high unit
        # NaN passes every comparison, so it is refused by name
        if {![string is double -strict $value] || $value != $value} {
            fail USAGE "option $flag needs a number, got \"$value\""
        }
        if {$value < $low || $value > $high} {
            fail USAGE "option $flag = $value is outside $low .. $high $unit"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc classe::option_default {name} {
    return [lindex [option_row $name] 1]
}

# ----------------------------------------------------------------------
# Classic constants
# ----------------------------------------------------------------------
# Ideal switch on for 0 <= wt < pi, shunt capacitor C across it, choke
# feed Idc and load current I sin(wt + phi). Pout = 0.5768 VDD^2/R and
# the zero-voltage and zero-slope switching conditions follow "An
# Efficient and Power Optimized Cascode Stage RF Tuned Class-E Power
# Amplifier", sections III.A and V.A. Voltages are in units of
# I/(w C) and currents in units of I.

proc classe::drain_voltage {theta phi ratio} {
    variable pi
    if {$theta < $pi} {
        return 0.0
    }
    return [expr {$ratio * ($theta - $pi) + cos($theta + $phi) - cos($pi + $phi)}]
}

proc classe::switching_residuals {phi ratio} {
    variable pi
    set voltage [expr {$ratio * $pi + cos(2.0 * $pi + $phi) - cos($pi + $phi)}]
    set slope   [expr {$ratio - sin(2.0 * $pi + $phi)}]
    return [list $voltage $slope]
}

proc classe::solve_phase {} {
    variable pi

    # Zero slope fixes Idc/I = sin(phi), leaving zero voltage to bisect
    set low  [expr {$pi / 2.0}]
    set high $pi
    set residual_low [lindex [switching_residuals $low [expr {sin($low)}]] 0]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        set residual [lindex [switching_residuals $middle [expr {sin($middle)}]] 0]
        if {($residual > 0) == ($residual_low > 0)} {
            set low $middle
            set residual_low $residual
        } else {
            set high $middle
        }
        if {$high - $low < 1e-15} {
            break
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc classe::constants {} {
    variable pi
    variable cache
    if {[dict exists $cache constants]} {
        return [dict get $cache constants]
    }

    set phi   [solve_phase]
    set ratio [expr {sin($phi)}]

    # Simpson sums over the off half-cycle
    set intervals 4096
    set width [expr {$pi / $intervals}]
    set mean_sum 0.0
    set in_phase_sum 0.0
    set quadrature_sum 0.0
    set peak 0.0
    for {set index 0} {$index <= $intervals} {incr index} {
        set theta [expr {$pi + $index * $width}]
        set voltage [drain_voltage $theta $phi $ratio]
        if {$index == 0 || $index == $intervals} {
            set weight 1.0
        } elseif {$index % 2} {
            set weight 4.0
        } else {
            set weight 2.0
        }
        set mean_sum       [expr {$mean_sum + $weight * $voltage}]
        set in_phase_sum   [expr {$in_phase_sum + $weight * $voltage * sin($theta + $phi)}]
        set quadrature_sum [expr {$quadrature_sum + $weight * $voltage * cos($theta + $phi)}]
        if {$voltage > $peak} {
            set peak $voltage
        }
    }
    set supply     [expr {$width / 3.0 * $mean_sum / (2.0 * $pi)}]
    set resistance [expr {$width / 3.0 * $in_phase_sum / $pi}]
    set reactance  [expr {$width / 3.0 * $quadrature_sum / $pi}]

    # Normalised results
    set result [dict create \
        phi        $phi \
        idc_ratio  $ratio \
        k_p        [expr {$resistance * $resistance / (2.0 * $supply * $supply)}] \
        k_c        $resistance \
        k_x        [expr {$reactance / $resistance}] \
        vpeak_ratio [expr {$peak / $supply}]]
    dict set cache constants $result
    return $result
}

# Section 5.3 of "Continuous Classes of Power Amplifiers" (M.Sc. thesis,
# University of Twente, 2007) gives about 0.4 rad of output phase for Lx
# within 20 % either side of the classic X = K_X R.
proc classe::default_phase_scale {} {
    set k_x [dict get [constants] k_x]
    return [expr {0.4 / (atan(1.2 * $k_x) - atan(0.8 * $k_x))}]
}

# ----------------------------------------------------------------------
# Design set
# ----------------------------------------------------------------------

proc classe::design_set {args} {
    variable pi
    set options [parse_options $args {f0 vpa pout_dbm r ql}]
    set f0 [expr {[dict exists $options f0] ? [dict get $options f0] : [option_default f0]}]
    set ql [expr {[dict exists $options ql] ? [dict get $options ql] : [option_default ql]}]
    if {![dict exists $options vpa]} {
        fail USAGE "option -vpa is required"
    }
    set vpa [dict get $options vpa]
    set given_power      [dict exists $options pout_dbm]
    set given_resistance [dict exists $options r]
    if {$given_power == $given_resistance} {
        fail USAGE "give exactly one of -pout_dbm and -r"
    }

    set constants [constants]
    set k_p [dict get $constants k_p]
    set k_c [dict get $constants k_c]
    set k_x [dict get $constants k_x]
    set omega [expr {2.0 * $pi * $f0}]

    # Load from power or power from load
    if {$given_power} {
        set pout_dbm [dict get $options pout_dbm]
        set power [expr {1e-3 * pow(10.0, $pout_dbm / 10.0)}]
        set resistance [expr {$k_p * $vpa * $vpa / $power}]
    } else {
        set resistance [dict get $options r]
        set power [expr {$k_p * $vpa * $vpa / $resistance}]
        set pout_dbm [expr {10.0 * log10($power / 1e-3)}]
    }

    # Switch network and output tank
    set shunt     [expr {$k_c / ($omega * $resistance)}]
    set reactance [expr {$k_x * $resistance}]
    set l0 [expr {$ql * $resistance / $omega}]

    return [dict create \
        f0        $f0 \
        vpa       $vpa \
        pout_w    $power \
        pout_dbm  $pout_dbm \
        r         $resistance \
        c         $shunt \
        x         $reactance \
        lx        [expr {$reactance / $omega}] \
        ql        $ql \
        l0        $l0 \
        c0        [expr {1.0 / ($omega * $omega * $l0)}] \
        vpeak     [expr {[dict get $constants vpeak_ratio] * $vpa}] \
        idc       [expr {$power / $vpa}] \
        iload     [expr {sqrt(2.0 * $power / $resistance)}]]
}

# ----------------------------------------------------------------------
# Phase bank
# ----------------------------------------------------------------------

proc classe::bank_reactance {code ls cfix cbase cunit f0 {mim 0.0}} {
    variable pi
    set omega [expr {2.0 * $pi * $f0}]
    set scale [expr {1.0 + $mim}]
    set bank  [expr {$scale * ($cbase + $code * $cunit)}]
    return [expr {$omega * $ls - 1.0 / ($omega * $scale * $cfix) - 1.0 / ($omega * $bank)}]
}

# Span, smallest signed step and largest step magnitude. A step counts
# as positive when it moves the same way as the whole span.
proc classe::phase_steps {phases} {
    if {[llength $phases] < 2} {
        fail USAGE "phase_steps needs at least two phases"
    }
    set total [expr {[lindex $phases end] - [lindex $phases 0]}]
    set direction [expr {$total < 0 ? -1.0 : 1.0}]
    set smallest Inf
    set largest 0.0
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set step [expr {$direction * ($phase - $previous)}]
        set smallest [expr {min($smallest, $step)}]
        set largest  [expr {max($largest, abs($step))}]
        set previous $phase
    }
    return [list [expr {abs($total)}] $smallest $largest]
}

proc classe::ls_for_target {x8 cfix cbase cunit f0} {
    variable pi
    set omega [expr {2.0 * $pi * $f0}]
    return [expr {($x8 + 1.0 / ($omega * $cfix) \
        + 1.0 / ($omega * ($cbase + 8 * $cunit))) / $omega}]
}

# Phase statistics of one bank at every MIM corner, in degrees
proc classe::bank_corners {resistance cfix cbase cunit f0 x8 mim_tol scale} {
    variable pi
    set ls [ls_for_target $x8 $cfix $cbase $cunit $f0]
    set corners {}
    foreach mim [list [expr {-$mim_tol}] 0.0 $mim_tol] {
        set phases {}
        for {set code 0} {$code < 16} {incr code} {
            set reactance [bank_reactance $code $ls $cfix $cbase $cunit $f0 $mim]
            lappend phases [expr {$scale * atan($reactance / $resistance) * 180.0 / $pi}]
        }
        lassign [phase_steps $phases] span step_min step_max
        lappend corners [dict create mim $mim span $span \
            step_min $step_min step_max $step_max]
    }
    return [list $ls $corners]
}

# Largest step over the corners, or empty when a corner fails the span
# or the phase is not monotonic in code.
proc classe::bank_cost {corners span_deg} {
    set worst 0.0
    foreach corner $corners {
        dict with corner {
            if {$span < $span_deg || $step_min <= 0.0} {
                return {}
            }
            set worst [expr {max($worst, $step_max)}]
        }
    }
    return $worst
}

proc classe::choose_bank {args} {
    set options [parse_options $args {r f0 cfix x8 span_deg mim_tol phase_scale}]
    if {![dict exists $options r]} {
        fail USAGE "option -r is required"
    }
    set resistance [dict get $options r]
    foreach name {f0 cfix span_deg mim_tol} {
        set $name [expr {[dict exists $options $name] \
            ? [dict get $options $name] : [option_default $name]}]
    }
    set x8 [expr {[dict exists $options x8] ? [dict get $options x8] \
        : [dict get [constants] k_x] * $resistance}]
    set scale [expr {[dict exists $options phase_scale] \
        ? [dict get $options phase_scale] : [default_phase_scale]}]

    # Coarse logarithmic grid, then refinement passes around the best
    set base_low  [expr {log(0.05e-12)}]
    set base_high [expr {log(50e-12)}]
    set unit_low  [expr {log(0.005e-12)}]
    set unit_high [expr {log(10e-12)}]
    set points 48
    set best {}
    for {set pass 0} {$pass < 6} {incr pass} {
        set base_width [expr {($base_high - $base_low) / ($points - 1)}]
        set unit_width [expr {($unit_high - $unit_low) / ($points - 1)}]
        for {set row 0} {$row < $points} {incr row} {
            set cbase [expr {exp($base_low + $row * $base_width)}]
            for {set column 0} {$column < $points} {incr column} {
                set cunit [expr {exp($unit_low + $column * $unit_width)}]
                lassign [bank_corners $resistance $cfix $cbase $cunit $f0 \
                    $x8 $mim_tol $scale] ls corners
                if {$ls <= 0.0} {
                    continue
                }
                set cost [bank_cost $corners $span_deg]
                if {$cost ne "" && ($best eq "" || $cost < [lindex $best 0])} {
                    set best [list $cost $cbase $cunit $ls $corners]
                }
            }
        }
        if {$best eq ""} {
            fail NOBANK [format "no bank meets the %.1f deg span at every MIM corner (tolerance %.3f)" \
                $span_deg $mim_tol]
        }
        set centre_base [expr {log([lindex $best 1])}]
        set centre_unit [expr {log([lindex $best 2])}]
        set base_low  [expr {$centre_base - 2.0 * $base_width}]
        set base_high [expr {$centre_base + 2.0 * $base_width}]
        set unit_low  [expr {$centre_unit - 2.0 * $unit_width}]
        set unit_high [expr {$centre_unit + 2.0 * $unit_width}]
        set points 21
    }

    lassign $best cost cbase cunit ls corners
    set reactances {}
    foreach code {0 8 15} {
        lappend reactances [bank_reactance $code $ls $cfix $cbase $cunit $f0]
    }
    return [dict create \
        r           $resistance \
        f0          $f0 \
        cfix        $cfix \
        x8_target   $x8 \
        span_deg    $span_deg \
        mim_tol     $mim_tol \
        phase_scale $scale \
        cbase       $cbase \
        cunit       $cunit \
        weights     [list $cunit [expr {2 * $cunit}] [expr {4 * $cunit}] [expr {8 * $cunit}]] \
        ls          $ls \
        x0          [lindex $reactances 0] \
        x8          [lindex $reactances 1] \
        x15         [lindex $reactances 2] \
        step_max    $cost \
        corners     $corners]
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

proc classe::table_rows {rows} {
    set lines {}
    foreach {label value unit} $rows {
        lappend lines [string trimright [format "  %-34s %12s  %s" $label $value $unit]]
    }
    return [join $lines \n]
}

proc classe::report {design bank} {
    variable pi
    set constants [constants]
    set lines {}

    lappend lines "Class-E constants"
    lappend lines [table_rows [list \
        "Load phase phi"              [format %.3f [expr {[dict get $constants phi] * 180.0 / $pi}]] deg \
        "K_P = P R / VDD^2"           [format %.4f [dict get $constants k_p]] {} \
        "K_C = w C R"                 [format %.4f [dict get $constants k_c]] {} \
        "K_X = X / R"                 [format %.4f [dict get $constants k_x]] {} \
        "Peak drain voltage / VDD"    [format %.3f [dict get $constants vpeak_ratio]] {}]]

    lappend lines "" "Design set"
    lappend lines [table_rows [list \
        "Carrier frequency f0"        [format %.3f [expr {[dict get $design f0] / 1e6}]] MHz \
        "PA supply VPA"               [format %.3f [dict get $design vpa]] V \
        "Output power"                [format %.2f [dict get $design pout_dbm]] dBm \
        "Output power"                [format %.2f [expr {[dict get $design pout_w] * 1e3}]] mW \
        "Load resistance R"           [format %.3f [dict get $design r]] ohm \
        "Shunt capacitance C"         [format %.4f [expr {[dict get $design c] * 1e12}]] pF \
        "Excess reactance X"          [format %.3f [dict get $design x]] ohm \
        "Excess inductance Lx"        [format %.4f [expr {[dict get $design lx] * 1e9}]] nH \
        "Loaded Q"                    [format %.2f [dict get $design ql]] {} \
        "Tank inductance L0"          [format %.4f [expr {[dict get $design l0] * 1e9}]] nH \
        "Tank capacitance C0"         [format %.4f [expr {[dict get $design c0] * 1e12}]] pF \
        "Peak drain voltage"          [format %.3f [dict get $design vpeak]] V \
        "DC supply current"           [format %.3f [expr {[dict get $design idc] * 1e3}]] mA \
        "Load current amplitude"      [format %.3f [expr {[dict get $design iload] * 1e3}]] mA]]

    set rows [list \
        "Phase scale k"               [format %.4f [dict get $bank phase_scale]] {} \
        "Fixed capacitor Cfix"        [format %.3f [expr {[dict get $bank cfix] * 1e12}]] pF \
        "Bank base Cbase"             [format %.4f [expr {[dict get $bank cbase] * 1e12}]] pF \
        "Bank unit Cunit"             [format %.4f [expr {[dict get $bank cunit] * 1e12}]] pF]
    foreach bit {0 1 2 3} weight [dict get $bank weights] {
        set units [expr {1 << $bit}]
        lappend rows "Bit $bit weight ($units [expr {$units == 1 ? "unit" : "units"}])" \
            [format %.4f [expr {$weight * 1e12}]] pF
    }
    lappend rows \
        "Series inductance Ls"        [format %.4f [expr {[dict get $bank ls] * 1e9}]] nH \
        "X at code 0"                 [format %.3f [dict get $bank x0]] ohm \
        "X at code 8"                 [format %.3f [dict get $bank x8]] ohm \
        "X at code 15"                [format %.3f [dict get $bank x15]] ohm
    lappend lines "" "Phase bank"
    lappend lines [table_rows $rows]

    lappend lines "" "Phase over code at each MIM corner"
    lappend lines [format "  %-10s %10s %12s %14s %14s" \
        corner "MIM m" "span (deg)" "largest step" "smallest step"]
    foreach corner [dict get $bank corners] name {low nominal high} {
        lappend lines [format "  %-10s %+10.3f %12.3f %14.3f %14.3f" $name \
            [dict get $corner mim] [dict get $corner span] \
            [dict get $corner step_max] [dict get $corner step_min]]
    }
    return [join $lines \n]
}

proc classe::main {arguments} {
    set status [catch {
        set options [parse_options $arguments \
            {f0 vpa pout_dbm r ql cfix x8 span_deg mim_tol phase_scale}]

        set design_arguments {}
        foreach name {f0 vpa pout_dbm r ql} {
            if {[dict exists $options $name]} {
                lappend design_arguments -$name [dict get $options $name]
            }
        }
        set design [design_set {*}$design_arguments]

        set bank_arguments [list -r [dict get $design r] -f0 [dict get $design f0]]
        foreach name {cfix x8 span_deg mim_tol phase_scale} {
            if {[dict exists $options $name]} {
                lappend bank_arguments -$name [dict get $options $name]
            }
        }
        set bank [choose_bank {*}$bank_arguments]

        puts [report $design $bank]
    } message options_out]

    if {$status == 0} {
        return 0
    }
    set code [dict get $options_out -errorcode]
    if {[lindex $code 0] eq "CLASSE"} {
        puts stderr "classe: $message"
        if {[lindex $code 1] eq "USAGE"} {
            puts stderr [usage]
        }
    } else {
        puts stderr "classe: internal error: $message"
    }
    return 1
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    exit [classe::main $::argv]
}
