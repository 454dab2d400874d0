# ----------------------------------------------------------------------
# model.test  Real-number model and its table converters
# ----------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary model_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root bench model.tcl]

# ----------------------------------------------------------------------
# Model build
# ----------------------------------------------------------------------
set binary [file join $scratch model Vmodel_main]
if {[catch {exec make -C $root -s model MODEL_DIR=[file join $scratch model] 2>@1} message]} {
    puts stderr "model build failed: $message"
    exit 1
}

# Ideal tables, with settings of tests/cases/ideal_tables.tcl
proc ideal {name args} {
    set folder [file join $::scratch $name]
    set output [exec [info nameofexecutable] [file join $::root tests cases ideal_tables.tcl] \
        $folder {*}$args]
    if {![regexp {^r (\S+) } $output -> resistance]} {
        error "ideal tables printed no load resistance: $output"
    }
    return [list $folder $resistance]
}

# Code rows of a model run: amplitude phase pout_dbm eff vpeak vres cycles
proc run {folder vpa {codes 1}} {
    return [model::run_model_rows $::binary $folder $vpa $codes]
}

proc watts {dbm} {
    return [expr {1e-3 * 10.0 ** ($dbm / 10.0)}]
}

proc within {value expected fraction} {
    if {abs($value / $expected - 1.0) <= $fraction} {
        return ok
    }
    return "$value, expected $expected within [expr {100.0 * $fraction}] %"
}

# Model run on a copy of good tables with one file edited, its message
proc broken {name file edit} {
    lassign [ideal $name l_choke 1e-6 cycles 5] folder
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [apply $edit $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {![catch {exec $::binary +tables=$folder +vpa=1.0 +codes=1 2>@1} output]} {
        return "model ran: $output"
    }
    if {[regexp -line {^Error: (.*)$} $output -> message]} {
        return $message
    }
    return "no Error line: $output"
}

# ----------------------------------------------------------------------
# Ideal class-E stage
# ----------------------------------------------------------------------
# Ideal switch (0.1 ohm, 0.2 % of R), 10 uH choke and a loaded Q of 100
lassign [ideal classic] classic resistance
set classic_row [dict get [run $classic 1.0] 0]

test model-1 {ideal stage gives 0.5768 VDD^2/R} -body {
    within [watts [lindex $classic_row 2]] [expr {0.5768 / $resistance}] 0.01
} -result ok

test model-2 {ideal stage peaks at 3.562 VDD} -body {
    within [lindex $classic_row 4] 3.562 0.01
} -result ok

test model-3 {ideal stage converges, loss only in the switch} -body {
    list [expr {[lindex $classic_row 6] < 3000}] [within [lindex $classic_row 3] 99.7 0.002]
} -result {1 ok}

# Doubled supply, same tables
lassign [ideal supply l_choke 1e-6] supply
set single [dict get [run $supply 1.0] 0]
set double [dict get [run $supply 2.0] 0]

test model-4 {doubled VPA quadruples the power and doubles the peak} -body {
    list [within [expr {[watts [lindex $double 2]] / [watts [lindex $single 2]]}] 4.0 0.01] \
        [within [expr {[lindex $double 4] / [lindex $single 4]}] 2.0 0.01]
} -result {ok ok}

test model-5 {phase and efficiency do not move with the supply} -body {
    list [expr {abs([lindex $double 1] - [lindex $single 1]) < 0.05}] \
        [expr {abs([lindex $double 3] - [lindex $single 3]) < 0.05}]
} -result {1 1}

# Series reactance 5 ohm below, at and above the classic set
lassign [ideal reactance l_choke 1e-6 step_ohm 5 center 1] reactance
set steps [run $reactance 1.0 3]

test model-6 {phase falls as the series reactance rises} -body {
    set phases [lmap code {0 1 2} {lindex [dict get $steps $code] 1}]
    set falls {}
    foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
        lappend falls [expr {$earlier - $later > 1.0 && $earlier - $later < 10.0}]
    }
    set falls
} -result {1 1}

# ----------------------------------------------------------------------
# Broken tables
# ----------------------------------------------------------------------
test model-7 {a missing switch row fails} -body {
    broken missing switch.txt {text {
        set lines [split $text \n]
        join [lreplace $lines 40 40] \n
    }}
} -match glob -result {*switch.txt*row is not grid point*}

test model-8 {a garbled bank number fails} -body {
    broken garbled bank.txt {text {
        regsub {1e-15} $text {1e-1x5} text
        set text
    }}
} -match glob -result {*bank.txt*}

test model-9 {text after the numbers of a row fails} -body {
    broken trailing clamp.txt {text {
        regsub {(\n-5\.000 0 0)} $text {\1 volts} text
        set text
    }}
} -match glob -result {*clamp.txt*text after 3 numbers*}

test model-10 {a missing parameter fails} -body {
    broken parameter params.txt {text {
        regsub -line {^r_load .*$} $text {} text
        set text
    }}
} -match glob -result {*parameter r_load missing*}

test model-11 {an unknown parameter fails} -body {
    broken unknown params.txt {text {
        append text "r_loud 50\n"
    }}
} -match glob -result {*unknown parameter r_loud*}

test model-12 {a wave row off its time grid fails} -body {
    broken time wave.txt {text {
        set lines [split $text \n]
        set row [lindex $lines 11]
        lset row 0 [expr {[lindex $row 0] * 1.5}]
        join [lreplace $lines 11 11 $row] \n
    }}
} -match glob -result {*wave.txt*is not sample 10 of the cycle*}

test model-13 {a short capacitance table fails} -body {
    broken short switch_caps.txt {text {
        set lines [split [string trim $text] \n]
        join [lrange $lines 0 end-1] \n
    }}
} -match glob -result {*switch_caps.txt*3 of 4 rows*}

test model-14 {a swing beyond the tables fails, never clips} -body {
    lassign [ideal narrow l_choke 1e-6] folder
    catch {exec $::binary +tables=$folder +vpa=3.0 +codes=1 2>@1} output
    regexp -line {^Error: code 0: RUN_OFF_TABLE} $output
} -result 1

# ----------------------------------------------------------------------
# Table converters of the model bench
# ----------------------------------------------------------------------
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Admittance matrix of a T network of capacitors with series resistances
proc t_network {arms omega} {
    lassign $arms r1 c1 r2 c2 r3 c3
    set z1 [list $r1 [expr {-1.0 / ($omega * $c1)}]]
    set z2 [list $r2 [expr {-1.0 / ($omega * $c2)}]]
    set z3 [list $r3 [expr {-1.0 / ($omega * $c3)}]]
    # Z11 = z1 + z2, Z22 = z3 + z2, Z12 = z2
    set z11 [list [expr {[lindex $z1 0] + [lindex $z2 0]}] [expr {[lindex $z1 1] + [lindex $z2 1]}]]
    set z22 [list [expr {[lindex $z3 0] + [lindex $z2 0]}] [expr {[lindex $z3 1] + [lindex $z2 1]}]]
    set z12 $z2
    lassign [complex_multiply $z11 $z22] p_re p_im
    lassign [complex_multiply $z12 $z12] q_re q_im
    set det [list [expr {$p_re - $q_re}] [expr {$p_im - $q_im}]]
    set y11 [model::divide {*}$z22 {*}$det]
    set y22 [model::divide {*}$z11 {*}$det]
    set y12 [model::divide [expr {-[lindex $z12 0]}] [expr {-[lindex $z12 1]}] {*}$det]
    return [concat $y11 $y12 $y12 $y22]
}

proc complex_multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

test model-15 {bank admittances give back the T network per code} -body {
    set omega [expr {2.0 * acos(-1.0) * 915e6}]
    set folder [file join $scratch bank_ports]
    file mkdir $folder
    set text "code y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im\n"
    for {set code 0} {$code < 16} {incr code} {
        set arms [list 0.3 [expr {(4.0 + 0.4 * $code) * 1e-12}] 0.9 2.9e-12 0.1 4.5e-12]
        append text "$code [t_network $arms $omega]\n"
    }
    write_file [file join $folder bank_ports.dat] $text
    model::bank_table $folder 915e6 [file join $folder bank.txt]
    set rows [split [string trim [measure::read_text [file join $folder bank.txt]]] \n]
    set code5 [regexp -all -inline {\S+} [lindex $rows 5]]
    list [llength $rows] [within [lindex $code5 2] 6e-12 1e-4] [within [lindex $code5 1] 0.3 1e-3] \
        [within [lindex $code5 4] 2.9e-12 1e-4] [within [lindex $code5 6] 4.5e-12 1e-4]
} -result {16 ok ok ok ok}

test model-16 {a bank row out of code order fails} -body {
    set folder [file join $scratch bank_order]
    file mkdir $folder
    set omega [expr {2.0 * acos(-1.0) * 915e6}]
    set text "code y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im\n"
    foreach code {0 1 3 2 4 5 6 7 8 9 10 11 12 13 14 15} {
        append text "$code [t_network {0.3 4e-12 0.9 2.9e-12 0.1 4.5e-12} $omega]\n"
    }
    write_file [file join $folder bank_ports.dat] $text
    catch {model::bank_table $folder 915e6 [file join $folder bank.txt]} message
    set message
} -match glob -result {*code 3.0 where code 2 belongs*}

test model-17 {a grid sweep with a missing point fails} -body {
    set rows {}
    foreach vg {0 0.5 1} {
        foreach vd {0 1 2 3} {
            lappend rows [list $vd $vg [expr {$vg * $vd}]]
        }
    }
    set rows [lreplace $rows 5 5]
    catch {model::grid_table $rows 1 0 {2} {vg vd} "sweep" [file join $scratch grid.txt]} message
    set message
} -match glob -result {*sweep holds 11 points, not 3 x 4*}

test model-18 {a grid sweep is written outer first with its grids} -body {
    set rows {}
    foreach vg {0 0.5 1} {
        foreach vd {0 1 2 3} {
            lappend rows [list $vd $vg [expr {$vg * $vd}]]
        }
    }
    model::grid_table $rows 1 0 {2} {vg vd} "sweep" [file join $scratch grid.txt]
    set lines [split [string trim [measure::read_text [file join $scratch grid.txt]]] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 9]
} -result {{grid vg 0 0.5 3} {grid vd 0 1 4} {0.5 3 1.5}}

test model-19 {a garbled deck row fails} -body {
    write_file [file join $scratch rows.dat] "vd c\n0 1e-12\n0.1 1.2e-1z\n"
    catch {model::read_rows [file join $scratch rows.dat] 2} message
    set message
} -match glob -result {*rows.dat line 3*not a number*}

test model-20 {SPICE values take their scale suffix} -body {
    list [within [model::spice_number 25n x] 25e-9 1e-12] [within [model::spice_number 4.17N x] 4.17e-9 1e-12] \
        [within [model::spice_number 1meg x] 1e6 1e-12] [within [model::spice_number 50 x] 50 1e-12] \
        [catch {model::spice_number 13.7nh x}]
} -result {ok ok ok ok 1}

test model-21 {the harness gives the coils, their losses and the load} -body {
    set folder [file join $scratch harness]
    file mkdir $folder
    model::params_table [file join $root bench harness.spice] 1e5 0.8e-12 3.3 {50 215 420 815} \
        {{30 130 250 490} {30 56.7 113 217}} [file join $folder params.txt]
    set params [measure::read_meta [file join $folder params.txt] \
        {l_choke r_choke_q r_choke l_series r_series r_load leg0 leg1 legn0 legp3}]
    set omega [expr {2.0 * acos(-1.0) * 915e6}]
    list [within [dict get $params l_choke] 25e-9 1e-9] \
        [within [dict get $params r_choke_q] [expr {8 * $omega * 25e-9}] 1e-6] \
        [within [dict get $params r_series] [expr {$omega * 13.7e-9 / 40}] 1e-6] \
        [dict get $params r_choke] [dict get $params r_load] \
        [dict get $params leg0] [dict get $params leg1] [dict get $params legn0] \
        [dict get $params legp3]
} -result {ok ok ok 1.0 50.0 50.0 215.0 30.0 217.0}

test model-22 {a deck is written with leaf cells left to the netlist} -body {
    set folder [file join $scratch deck]
    model::write_deck [file join $root bench drive.sp] $folder /x/header.spice /x/cells.spice \
        {drv_front drv_last pa_switch}
    set text [measure::read_text [file join $folder run.sp]]
    list [regexp -line {^\.include /x/header.spice$} $text] \
        [regexp {\.include spice/} $text] [regexp -line {^xlast } $text] \
        [file exists [file join $folder .spiceinit]]
} -result {1 0 1 1}

test model-23 {drain load of a plain series network} -body {
    set omega [expr {2.0 * acos(-1.0) * 915e6}]
    set params [dict create f0 915e6 l_series 13.7e-9 r_series 2.0 l_match 4.17e-9 \
        r_match 0.6 c_match 1e-18 r_load 50.0]
    # shunt arm open (1e-18 F), output arm shorted (1 F)
    set loads [model::drain_load $params [list [list 0 0.5 5e-12 0 1e-18 0.1 1.0]]]
    lassign [lindex $loads 0] r x
    list [within $r 53.2 1e-4] \
        [within $x [expr {$omega * 17.87e-9 - 1.0 / ($omega * 5e-12)}] 1e-4]
} -result {ok ok}

# ----------------------------------------------------------------------
# Amplitude slices
# ----------------------------------------------------------------------
# Amplitude code 6 enables slices 1 and 2, 120 of the 280 fingers and
# 635 of the 1500 um of driver legs. Its own switch tables, the on share
# at the gate plus the off share at 0 V, and the legs' share of the
# driver must run as the whole switch and driver of the same values.
set share_on     [expr {120.0 / 280.0}]
set share_off    [expr {160.0 / 280.0}]
set share_driver [expr {635.0 / 1500.0}]
set c_rise       0.2e-12
lassign [ideal sliced l_choke 1e-6 ron 5.0 r_off 2000.0 c_rise $c_rise legs {50 215 420 815}] sliced
lassign [ideal whole l_choke 1e-6 r_off 2000.0 \
    ron [expr {1.0 / ($share_on / 5.0 + $share_off / 2000.0)}] \
    c_extra [expr {$share_off * $c_rise / 3.0}] c_rise [expr {$share_on * $c_rise}] \
    r_drive [expr {1.0 / $share_driver}] c_gate [expr {$share_on * 1e-12}]] whole
set sliced_row [dict get [model::run_model_amplitudes $binary $sliced 1.0 0 6 6] 6]
set whole_row [dict get [run $whole 1.0] 0]

test model-24 {an amplitude code runs on its own switch tables and its legs' share of the driver} -body {
    list [expr {abs([lindex $sliced_row 2] - [lindex $whole_row 2]) < 1e-6}] \
        [expr {abs([lindex $sliced_row 1] - [lindex $whole_row 1]) < 1e-6}] \
        [expr {abs([lindex $sliced_row 4] - [lindex $whole_row 4]) < 1e-6}]
} -result {1 1 1}

lassign [ideal ladder l_choke 1e-6 ron 2.0 ql 10 tolerance 1e-4] ladder
set ladder_rows [model::run_model_amplitudes $binary $ladder 1.0 0 1 15]

test model-25 {power rises with the fingers that conduct} -body {
    set order [lsort -integer -command {apply {{a b} {
        set fingers {8 40 80 152}
        set count_a 0
        set count_b 0
        foreach slice {0 1 2 3} count $fingers {
            incr count_a [expr {($a >> $slice & 1) * $count}]
            incr count_b [expr {($b >> $slice & 1) * $count}]
        }
        expr {$count_a - $count_b}
    }}} [dict keys $ladder_rows]]
    set powers [lmap amplitude $order {lindex [dict get $ladder_rows $amplitude] 2}]
    set rises {}
    foreach lower [lrange $powers 0 end-1] higher [lrange $powers 1 end] {
        lappend rises [expr {$higher > $lower}]
    }
    list [lsort -unique $rises] [expr {[lindex $powers end] - [lindex $powers 0] > 5.0}]
} -result {1 1}

test model-26 {amplitude code 15 is the whole switch of the phase sweep} -body {
    set row [dict get [run $ladder 1.0] 0]
    expr {abs([lindex $row 2] - [lindex [dict get $ladder_rows 15] 2]) < 1e-9
          && abs([lindex $row 1] - [lindex [dict get $ladder_rows 15] 1]) < 1e-9}
} -result 1

test model-27 {amplitude code 0 has no carrier to run} -body {
    lassign [ideal silent l_choke 1e-6] folder
    catch {exec $::binary +tables=$folder +vpa=1.0 +code=8 +amplitude_first=0 +amplitude_last=0 2>@1} output
    regexp -line {^Error: amplitude codes 0 to 0 are not within 1 to 15} $output
} -result 1

test model-28 {an amplitude code without its own switch tables fails} -body {
    lassign [ideal unswitched l_choke 1e-6 cycles 5] folder
    file delete [file join $folder switch_caps_5.txt]
    catch {exec $::binary +tables=$folder +vpa=1.0 +code=8 +amplitude_first=5 +amplitude_last=5 2>@1} output
    regexp -line {^Error: .*switch_caps_5.txt line 0: cannot open} $output
} -result 1


# ----------------------------------------------------------------------
# Switch tables of each amplitude code from the slice runs
# ----------------------------------------------------------------------
# Slice k conducts gain_k * vg * vd and leaks leak_k * vd at any gate.
# Its drain charge grows by drain_k per volt of gate from gate_k at 0 V,
# its gate holds own_k, and the gates couple pairwise through wiring.
set gain     {1e-3 5e-3 1e-2 2e-2}
set leak     {1e-6 2e-6 3e-6 4e-6}
set drain    {0.1e-12 0.5e-12 1e-12 2e-12}
set gate     {0.05e-12 0.2e-12 0.4e-12 0.8e-12}
set own      {0.15e-12 0.7e-12 1.4e-12 2.7e-12}
set pulled   {0.01e-12 0.05e-12 0.1e-12 0.2e-12}
set pushed   {0.02e-12 0.1e-12 0.2e-12 0.4e-12}
set c_wire   0.5e-12
set coupling [dict create 0,1 1e-15 0,2 16e-15 0,3 3e-15 1,2 16e-15 1,3 3e-15 2,3 26e-15]

proc coupling {a b} {
    if {$a == $b} {
        return 0.0
    }
    dict get $::coupling [expr {min($a, $b)}],[expr {max($a, $b)}]
}

proc slice_files {folder} {
    global gain leak drain gate own pulled pushed c_wire
    file mkdir $folder
    foreach slice {0 1 2 3} {
        set text "v-sweep v(gate$slice) id\n"
        foreach vg {-0.4 0 0.4 0.8} {
            foreach vd {0 1 2} {
                set current [expr {[lindex $gain $slice] * $vg * $vd + [tcl::mathop::+ {*}$leak] * $vd}]
                append text "$vd $vg $current\n"
            }
        }
        write_file [file join $folder switch_dc_$slice.dat] $text
        set text "vg vd c_dd c_dg c_gg c_gd c_g0 c_g1 c_g2 c_g3\n"
        foreach vg {-0.4 0 0.4 0.8} {
            foreach vd {0 1 2} {
                set c_dd [expr {$c_wire + [tcl::mathop::+ {*}$gate] + [lindex $drain $slice] * $vg}]
                set charges {}
                set c_gg [lindex $own $slice]
                foreach other {0 1 2 3} {
                    set c_gg [expr {$c_gg + [coupling $slice $other]}]
                    lappend charges [coupling $slice $other]
                }
                lset charges $slice [expr {-$c_gg}]
                append text "$vg $vd $c_dd [lindex $pushed $slice] $c_gg [lindex $pulled $slice] $charges\n"
            }
        }
        write_file [file join $folder switch_caps_$slice.dat] $text
    }
}

# Expected drain current and capacitances at vg 0.8 V and vd 2 V
proc expected_switch {amplitude} {
    global gain leak drain gate own pulled pushed c_wire
    set current [expr {[tcl::mathop::+ {*}$leak] * 2.0}]
    set c_dd [expr {$c_wire + [tcl::mathop::+ {*}$gate]}]
    set c_dg 0.0
    set c_gg 0.0
    set c_gd 0.0
    foreach slice {0 1 2 3} {
        if {!($amplitude >> $slice & 1)} {
            continue
        }
        set current [expr {$current + [lindex $gain $slice] * 0.8 * 2.0}]
        set c_dd [expr {$c_dd + [lindex $drain $slice] * 0.8}]
        set c_dg [expr {$c_dg + [lindex $pushed $slice]}]
        set c_gd [expr {$c_gd + [lindex $pulled $slice]}]
        set c_gg [expr {$c_gg + [lindex $own $slice]}]
        foreach other {0 1 2 3} {
            if {!($amplitude >> $other & 1)} {
                set c_gg [expr {$c_gg + [coupling $slice $other]}]
            }
        }
    }
    return [list $current $c_dd $c_dg $c_gg $c_gd]
}

proc table_row {path values} {
    foreach line [split [measure::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 1] eq $values} {
            return [lrange $fields 2 end]
        }
    }
    error "$path has no row $values"
}

slice_files [file join $scratch slices]
file mkdir [file join $scratch slice_tables]
model::switch_tables [file join $scratch slices] [file join $scratch slice_tables]

test model-41 {each amplitude code adds its enabled slices to the switch with every gate low} -body {
    set result {}
    foreach amplitude {1 5 6 15} {
        lassign [expected_switch $amplitude] current c_dd c_dg c_gg c_gd
        set folder [file join $scratch slice_tables]
        set row [concat [table_row [file join $folder switch_$amplitude.txt] {0.8 2}] \
            [table_row [file join $folder switch_caps_$amplitude.txt] {0.8 2}]]
        lappend result [lsort -unique [lmap value $row target [list $current $c_dd $c_dg $c_gg $c_gd] {
            within $value $target 1e-6
        }]]
    }
    set result
} -result {ok ok ok ok}

test model-42 {gate wiring between enabled slices leaves their c_gg, wiring to held gates stays} -body {
    set folder [file join $scratch slice_tables]
    set c_gg [lindex [table_row [file join $folder switch_caps_5.txt] {0.8 2}] 2]
    set expected [expr {[lindex $own 0] + [lindex $own 2] + [coupling 0 1] + [coupling 0 3] \
        + [coupling 2 1] + [coupling 2 3]}]
    within $c_gg $expected 1e-6
} -result ok

test model-43 {the phase codes take amplitude code 15's switch} -body {
    set folder [file join $scratch slice_tables]
    list [string equal [measure::read_text [file join $folder switch.txt]] \
            [measure::read_text [file join $folder switch_15.txt]]] \
        [string equal [measure::read_text [file join $folder switch_caps.txt]] \
            [measure::read_text [file join $folder switch_caps_15.txt]]]
} -result {1 1}

test model-44 {a slice run off the grid of slice 0 fails} -body {
    set folder [file join $scratch slices_off]
    slice_files $folder
    set path [file join $folder switch_caps_2.dat]
    set text [measure::read_text $path]
    regsub {\n0 1 } $text "\n0 1.5 " text
    write_file $path $text
    catch {model::switch_tables $folder $folder} message
    set message
} -match glob -result {*switch_caps of slice 2 is off the grid of slice 0*}

# ----------------------------------------------------------------------
# Slices of the netlist and the amp deck's files
# ----------------------------------------------------------------------
test model-30 {fingers of each slice from the schematic} -body {
    model::slice_fingers [file join $root spice pa_switch.spice]
} -result {8 40 80 152}

test model-31 {fingers of each slice from a merged extraction, nested and continued} -body {
    write_file [file join $scratch merged.spice] [join {
        "* merged extraction"
        ".subckt pa_row d g0 g3 s"
        "X0 d g0 s s sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "X1 d g3 s s sky130_fd_pr__nfet_g5v0d10v5 w=190 l=0.5"
        "+ nf=19 ad=1 as=1 pd=1 ps=1"
        ".ends"
        ".SUBCKT pa_switch DRAIN GATE0 GATE1 GATE2 GATE3 VSS"
        "X0 DRAIN GATE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=1 as=1 pd=1 ps=1"
        "X1 DRAIN GATE2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w = 800 l = 0.5 nf = 80 $ note"
        "X2 GATE2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1"
        "C0 DRAIN VSS 1.2e-12"
        "xrow0 DRAIN GATE0 GATE3 VSS pa_row"
        "xrow1 DRAIN GATE0 GATE3 VSS pa_row"
        ".ENDS"
    } \n]
    model::slice_fingers [file join $scratch merged.spice]
} -result {2 40 80 38}

test model-32 {a switch finger whose gate is no gate pin fails} -body {
    write_file [file join $scratch inner.spice] [join {
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss"
        "x0 drain gate0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "x1 drain gate1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "x2 drain gate2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "x3 drain a_12_40# vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        ".ends"
    } \n]
    catch {model::slice_fingers [file join $scratch inner.spice]} message
    set message
} -match glob -result {*x3 has its gate on a_12_40#, which is no gate pin*}

test model-33 {a gate pin with no switch finger fails} -body {
    write_file [file join $scratch empty.spice] [join {
        ".subckt pa_switch drain gate0 gate1 gate2 gate3 vss"
        "x0 drain gate0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "x1 drain gate1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        "x3 drain gate3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1"
        ".ends"
    } \n]
    catch {model::slice_fingers [file join $scratch empty.spice]} message
    set message
} -match glob -result {*no switch finger on gate2*}

# amp deck files of a carrier of known amplitude and phase at each code
proc amp_files {folder {phase_code 8}} {
    file mkdir $folder
    set f0 915e6
    set pi [expr {acos(-1.0)}]
    for {set amplitude 1} {$amplitude < 16} {incr amplitude} {
        set peak [expr {0.1 * $amplitude}]
        set shift [expr {2.0 * $amplitude}]
        set text "time clk rfout ipa idrv icode vdrain vgate\n"
        for {set j 0} {$j <= 400} {incr j} {
            set t [expr {$j / (100.0 * $f0)}]
            set angle [expr {2.0 * $pi * $f0 * $t}]
            append text [format "%.10e %.6f %.6f 0.1 0.01 0 1.5 0\n" $t \
                [expr {0.9 + 0.9 * cos($angle)}] \
                [expr {$peak * cos($angle + $shift * $pi / 180.0)}]]
        }
        write_file [file join $folder amp_$amplitude.dat] $text
        write_file [file join $folder amp_$amplitude.meta] [join [list \
            "code $phase_code" "amp $amplitude" "f0 915e6" "rload 50" \
            "t_start = 0" [format "t_stop = %.12e" [expr {4.0 / $f0}]]] \n]
    }
}

test model-34 {power and phase of every amplitude code from the amp deck's files} -body {
    amp_files [file join $scratch amp]
    set results [model::amp_results [file join $scratch amp]]
    set verdicts {}
    foreach amplitude {1 7 15} {
        lassign [dict get $results $amplitude] power phase
        set watts [expr {(0.1 * $amplitude) ** 2 / 100.0}]
        lappend verdicts [within [expr {1e-3 * 10.0 ** ($power / 10.0)}] $watts 1e-3] \
            [expr {abs($phase - 2.0 * $amplitude) < 0.01}]
    }
    list [lsort -integer [dict keys $results]] $verdicts
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {ok 1 ok 1 ok 1}}

test model-35 {an amp file at another phase code fails} -body {
    amp_files [file join $scratch amp_code] 7
    catch {model::amp_results [file join $scratch amp_code]} message
    set message
} -match glob -result {*amp_1.meta gives phase code 7, not 8*}

test model-36 {the drive wave takes slice 3's gate under either name} -body {
    set folder [file join $scratch drive_gate3]
    file mkdir $folder
    set f0 915e6
    set text "time v(clksrc) v(drive) v(gate3)\n"
    for {set j 0} {$j <= 200} {incr j} {
        set t [expr {$j / (100.0 * $f0)}]
        append text [format "%.10e 1.8 0.0 %.4f\n" $t [expr {$j / 200.0}]]
    }
    write_file [file join $folder drive_gate.dat] $text
    write_file [file join $folder drive_gate.meta] "t_window = 0\nrail_v = 1.72\n"
    model::wave_table $folder $f0 [file join $folder wave.txt]
    set lines [split [string trim [measure::read_text [file join $folder wave.txt]]] \n]
    list [lindex $lines 0] [format %.3f [lindex [lindex $lines 513] 3]]
} -result {{points 1024} 0.250}

test model-39 {leg widths of each slice from the schematic's drv_last} -body {
    model::leg_widths [file join $root spice drv_last.spice]
} -result {70.0 215.0 420.0 815.0}

test model-39b {pull-down widths and series pull-up widths of each slice from the schematic's drv_last} -body {
    lmap widths [model::pull_widths [file join $root spice drv_last.spice]] {
        lmap width $widths {format %.2f $width}
    }
} -result {{30.00 130.00 250.00 490.00} {30.00 56.67 113.33 216.67}}

test model-40 {driver tables drawn between two rails} -body {
    set low {{0 0 1.0 2.0} {0 1 3.0 4.0}}
    set high {{0 0 2.0 4.0} {0 1 5.0 4.0}}
    list [model::blend_rows $low $high {0 1} {2 3} 0.25] \
        [catch {model::blend_rows $low {{0 0 1 1} {0 2 1 1}} {0 1} {2 3} 0.5}]
} -result {{{0 0 1.25 2.5} {0 1 3.5 4.0}} 1}

test model-37 {the drive deck at an amplitude code, slice 3's gate net on the highest enabled slice} -body {
    set text [model::inline [file join $root bench drive.sp] {drv_rail drv_front drv_last pa_switch} 0]
    set result {}
    foreach enables {{0 1 1 0} {0 0 0 1}} {
        set lines [split [model::enable_slices $text $enables] \n]
        lappend result [lrange [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^x\S*\s.*drv_last}]] 2 9] \
            [lrange [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^x\S*\s.*pa_switch}]] 2 5]
    }
    set result
} -result {{0 vdrv vdrv 0 gate0 gate1 gate gate2} {gate0 gate1 gate gate2} {0 0 0 vdrv gate0 gate1 gate2 gate} {gate0 gate1 gate2 gate}}

test model-38 {a deck without one drv_last instance cannot take an amplitude code} -body {
    set text [model::inline [file join $root bench switch_clamp.sp] {pa_switch drain_clamp} 0]
    catch {model::enable_slices $text {1 0 0 0}} message
    set message
} -match glob -result {*0 drv_last instances*}

file delete -force $scratch
cleanupTests
