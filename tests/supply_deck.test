# ----------------------------------------------------------------------
# supply_deck.test  Supply deck and its post script
# ----------------------------------------------------------------------
# The control block of bench/supply.sp runs in ngspice around a stand-in
# core whose nodes are known waveforms, with one pulse in each held
# level, so every level has its own known figures. The post script
# reads synthetic run folders.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set temporary /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
}
set scratch [file join $temporary supply_deck_[pid]]
file delete -force $scratch
file mkdir $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc control_block {} {
    set text [read_text [file join $::root bench supply.sp]]
    set start [string first .control $text]
    set end [string first .endc $text]
    if {$start < 0 || $end < $start} {
        error "bench/supply.sp has no control block"
    }
    return [string range $text $start [expr {$end + 4}]]
}

# ----------------------------------------------------------------------
# Stand-in deck
# ----------------------------------------------------------------------
# Levels span 500 ns each and every pulse sits 250 ns into its level.
# Base levels: reservoir 4, middle 2, xin 1.8, bn 0.9, dnwell 1, vlo
# 0.5, vhi 1, every channel end 1, gates, wells and the rest 0. The
# drain swings from 0 to 5 V, with a dip to -1 V in the last level.
set pulses {
    reservoir {0 4.6}  vlo   {0 2.3}
    sa0       {1 3.0 2 3.5}  sb2 {1 5.0}
    sa1       {2 -0.5}       sb3 {2 2.0}
    rfout     {3 3.0}        vhi {3 4.4}  g3 {3 2.0}  dnwell {3 0.2}
}

proc source_line {node base} {
    set points [list 0 $base]
    if {[dict exists $::pulses $node]} {
        foreach {level peak} [dict get $::pulses $node] {
            set centre [expr {($level * 500 + 250)}]
            lappend points [expr {$centre - 0.1}]n $base ${centre}n $peak [expr {$centre + 0.1}]n $base
        }
    }
    return "v[string map {. _} $node] $node 0 pwl($points)"
}

proc stand_in {args} {
    set options [dict merge {vpa "{vpa}" amplitude 2.5 omit ""} $args]
    set omit [dict get $options omit]

    set lines {}
    lappend lines "supply deck measurement check" ".param vpa = 1.5" ".param vcode = 3.3"
    lappend lines "vpa_supply vpa 0 [dict get $options vpa]" "rpa vpa 0 15"
    lappend lines "vcode_supply vcode_source 0 {vcode}" "rline vcode_source vcode 1" "rpin vcode 0 1k"
    set amplitude [dict get $options amplitude]
    lappend lines "vswing drain dip sin(2.5 $amplitude 20e6)"
    lappend lines "vdip dip 0 pwl(0 0 1749.9n 0 1750n -3.5 1750.1n 0)"
    foreach {node base} {xin 1.8 xout 0 rfout 0} {
        lappend lines [source_line $node $base]
    }

    lappend lines ".subckt fakeclamp"
    foreach {node base} {reservoir 4 middle 2} {
        lappend lines [source_line $node $base]
    }
    lappend lines ".ends"

    lappend lines ".subckt fakebank"
    set levels [dict create xmid 0 bn 0.9 vlo 0.5 vhi 1]
    foreach bit {0 1 2 3} {
        dict set levels sa$bit 1
        dict set levels sb$bit 1
        dict set levels g$bit 0
    }
    dict for {node base} $levels {
        if {$node ne $omit} {
            lappend lines [source_line $node $base]
        }
    }
    lappend lines ".ends"

    lappend lines ".subckt alnico_swing" "xbank fakebank" "xclamp fakeclamp"
    lappend lines [source_line pwell 0] [source_line dnwell 1] ".ends"
    lappend lines "xcore alnico_swing"
    return "[join $lines \n]\n[control_block]\n.end\n"
}

proc run_deck {name deck} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set here [pwd]
    cd $folder
    write_text run.sp $deck
    catch {exec ngspice -b run.sp >& run.log}
    cd $here
    return [read_text [file join $folder run.log]]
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

set deck_names {vcode_v reservoir_v mim_v diode_v body_v junction_v vgs_low_v vgs_high_v}

set clean   [run_deck clean [stand_in]]
set low_vpa [run_deck low_vpa [stand_in vpa 1.5]]
set flat    [run_deck flat [stand_in amplitude 0.5]]
set missing [run_deck missing [stand_in omit sb1]]

# ----------------------------------------------------------------------
# Deck tests
# ----------------------------------------------------------------------
test supply-deck-1 {clean run gives no error and one value of each figure a level} -body {
    set counts [regexp -nocase {error} $clean]
    foreach name $deck_names {
        lappend counts [llength [figures $clean $name]]
    }
    set counts
} -result {0 4 4 4 4 4 4 4 4}

test supply-deck-2 {held levels, the last one the corner's vcode} -body {
    near [figures $clean vcode_v] {0 0.5 1.5 3.3}
} -result ok

test supply-deck-3 {reservoir level and diode reverse voltage, level by level} -body {
    list [near [figures $clean reservoir_v] {4.6 4 4 4}] [near [figures $clean diode_v] {4 4 4 5}]
} -result {ok ok}

test supply-deck-4 {largest MIM: reservoir group, Cb, Ca and the off level, either order} -body {
    near [figures $clean mim_v] {2.6 3.2 3.5 4.4}
} -result ok

test supply-deck-5 {least body voltage, larger excursion first and last} -body {
    near [figures $clean body_v] {-1 -5 -3.5 -1}
} -result ok

test supply-deck-6 {least junction bias: a channel end, then the deep n-well} -body {
    near [figures $clean junction_v] {1 1 -0.5 0.2}
} -result ok

test supply-deck-7 {gate against the channel ends, low and high} -body {
    list [near [figures $clean vgs_low_v] {-1 -5 -3.5 -1}] [near [figures $clean vgs_high_v] {-1 -1 0.5 1}]
} -result {ok ok}

test supply-deck-8 {the rail's waveform file and meta file for the post script} -body {
    set folder [file join $scratch clean]
    list [file exists [file join $folder supply.dat]] \
        [string trim [read_text [file join $folder supply.meta]]]
} -result [list 1 "hold 5E-07\nt_end 2E-06\nlevel_0 0\nlevel_1 0.5\nlevel_2 1.5\nlevel_3 3.3"]

test supply-deck-9 {VPA other than 1.8 V is an error and gives no figure} -body {
    list [regexp {Error: supply run has VPA} $low_vpa] [figures $low_vpa mim_v] \
        [file exists [file join $scratch low_vpa supply.dat]]
} -result {1 {} 0}

test supply-deck-10 {a drain without carrier swing is an error and gives no figure} -body {
    list [regexp {Error: supply level 0 has a drain swing} $flat] [figures $flat mim_v] [figures $flat body_v]
} -result {1 {} {}}

test supply-deck-11 {a missing bank node is an error and gives no figure} -body {
    list [regexp {Error: supply run has no node xcore.xbank.sb1} $missing] \
        [figures $missing mim_v] [figures $missing vgs_low_v]
} -result {1 {} {}}

# ----------------------------------------------------------------------
# Post script on synthetic run folders
# ----------------------------------------------------------------------
# The rail holds 0, 0.5, 1.5 and 3.3 V with 20 ns ramps. The sink
# current is 0.1, 0.02, -0.15 and -0.5 mA, with a 0.9 mA spike in the
# second level and a -1.2 mA spike in the last.
proc make_run {name args} {
    set options [dict merge {levels {0 0.5 1.5 3.3} meta_levels {0 0.5 1.5 3.3} t_end 2000
        drop "" garble 0} $args]
    set dir [file join $::scratch $name]
    file delete -force $dir
    file mkdir $dir

    set levels [dict get $options levels]
    set sinks {1e-4 2e-5 -1.5e-4 -5e-4}
    set rows [list [expr {[dict get $options drop] eq "sink" ? "time vcode_pin" : "time vcode_pin sink"}]]
    for {set step 0} {$step <= [dict get $options t_end]} {incr step} {
        set level [expr {min(3, $step / 500)}]
        set into [expr {$step - 500 * $level}]
        set vcode [lindex $levels $level]
        if {$level > 0 && $into < 20} {
            set before [lindex $levels [expr {$level - 1}]]
            set vcode [expr {$before + ($vcode - $before) * $into / 20.0}]
        }

        # each boundary sample belongs to the level that it ends
        set sink [lindex $sinks [expr {min(3, max(0, $step - 1) / 500)}]]
        if {$step == 700} {
            set sink 9e-4
        } elseif {$step == 1800} {
            set sink -1.2e-3
        }
        set row [format "%.12e %.12e" [expr {$step * 1e-9}] $vcode]
        if {[dict get $options drop] ne "sink"} {
            append row [format " %.12e" $sink]
        }
        if {[dict get $options garble] && $step == 1200} {
            append row "x"
        }
        lappend rows $row
    }
    write_text [file join $dir supply.dat] [join $rows \n]\n

    set meta [list "hold 5e-07" "t_end 2e-06"]
    foreach level [dict get $options meta_levels] index {0 1 2 3} {
        lappend meta "level_$index $level"
    }
    write_text [file join $dir supply.meta] [join $meta \n]\n
    return $dir
}

proc run_post {dir} {
    set saved [array get ::env SIGNOFF_DIR]
    if {$dir eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $dir
    }
    set status [catch {exec [info nameofexecutable] [file join $::root bench supply_post.tcl] \
        2> [file join $::scratch stderr.txt]} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output [string trim [read_text [file join $::scratch stderr.txt]]]]
}

proc post_figures {output name} {
    set values {}
    foreach {match value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {
        lappend values $value
    }
    return $values
}

test supply-post-1 {mean sink current over the settled end of each level} -body {
    lassign [run_post [make_run post_clean]] status output
    list $status [near [post_figures $output sink_ma] {0.1 0.02 -0.15 -0.5}]
} -result {0 ok}

test supply-post-2 {peak sink current over each level, either sign} -body {
    lassign [run_post [make_run post_clean]] status output
    list $status [near [post_figures $output sink_peak_ma] {0.1 0.9 0.15 1.2}]
} -result {0 ok}

test supply-post-3 {a rail that never reaches its held level fails} -body {
    lassign [run_post [make_run post_level meta_levels {0 0.5 1.0 3.3}]] status output error
    list $status [regexp {level 2: vcode at the pin is 1.5000 V, not the held 1.0000 V} $error] \
        [post_figures $output sink_ma]
} -result {1 1 {}}

test supply-post-4 {a missing column fails} -body {
    lassign [run_post [make_run post_drop drop sink]] status output error
    list $status [regexp {has no column sink} $error] [post_figures $output sink_ma]
} -result {1 1 {}}

test supply-post-5 {a garbled row fails} -body {
    lassign [run_post [make_run post_garble garble 1]] status output error
    list $status [regexp {holds text that is not a number} $error] [post_figures $output sink_ma]
} -result {1 1 {}}

test supply-post-6 {a run that ends early fails} -body {
    lassign [run_post [make_run post_short t_end 1800]] status output error
    list $status [regexp {ends at} $error] [post_figures $output sink_ma]
} -result {1 1 {}}

test supply-post-7 {no run folder fails} -body {
    lassign [run_post ""] status output error
    list $status [regexp {SIGNOFF_DIR is not set} $error]
} -result {1 1}

file delete -force $scratch
cleanupTests
