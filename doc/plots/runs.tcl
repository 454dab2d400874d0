# ----------------------------------------------------------------------
# runs.tcl  Drain waveform, code step and model plots at tt
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/runs.tcl PA_FOLDER STEP_FOLDER MODEL_FOLDER OUTPUT_FOLDER ?SOURCE?
# Each FOLDER is the run folder of one bench, holding one folder a
# corner (build/signoff/alnico_swing/spec/pa, step and model after a
# sign-off run). Only corner tt is drawn. SOURCE names the run in the
# titles, as in plots.tcl.

source [file join [file dirname [info script]] .. .. bench measure.tcl]

set corner       tt
set code         8
set cycles_shown 3

if {[llength $argv] ni {4 5}} {
    puts stderr "usage: tclsh runs.tcl PA_FOLDER STEP_FOLDER MODEL_FOLDER OUTPUT_FOLDER ?SOURCE?"
    exit 1
}
lassign $argv pa_folder step_folder model_folder output_folder source
if {$source eq ""} {
    set source "signoff run; pa_switch, xbank and drain_clamp extracted, drv_last schematic"
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "gnuplot is not installed"
    exit 1
}

# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

# Submatches of the title line of a log
proc log_title {path pattern what} {
    set found [regexp -inline -line $pattern [measure::read_text $path]]
    if {[llength $found] == 0} {
        error "$path has no title line of the $what"
    }
    return [lrange $found 1 end]
}

# Rows of numbers under a header line, the first column counting up
# by one from first. The table ends at a blank line or at a line that
# starts with a letter.
proc log_rows {path header count first} {
    set lines [split [measure::read_text $path] \n]
    set number 0
    set start -1
    foreach line $lines {
        incr number
        if {[join [regexp -all -inline {\S+} $line]] eq [join $header]} {
            set start $number
            break
        }
    }
    if {$start < 0} {
        error "$path has no table under the header \"[join $header]\""
    }

    set width [llength $header]
    set key [lindex $header 0]
    set rows {}
    foreach line [lrange $lines $start end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^[-+.0-9]} [lindex $fields 0]]} {
            break
        }
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] values, the header names $width"
        }
        foreach name $header field $fields {
            measure::number $field "$path line $number $name"
        }
        set expected [expr {$first + [llength $rows]}]
        set given [lindex $fields 0]
        if {![string is integer -strict $given] || $given != $expected} {
            error "$path line $number gives $key $given where $key $expected belongs"
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] rows under its header, not $count"
    }
    return $rows
}

# Figure printed once as "name = value"
proc log_figure {path name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" [measure::read_text $path]]
    if {[llength $found] != 2} {
        error "$path gives $name [expr {[llength $found] / 2}] times, not once"
    }
    return [measure::number [lindex $found 1] "$path $name"]
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# ----------------------------------------------------------------------
# Drain and output at the end of the measurement window
# ----------------------------------------------------------------------

proc waveform_rows {folder code cycles} {
    set meta_path [file join $folder pa_$code.meta]
    set data_path [file join $folder pa_$code.dat]
    set meta [measure::read_meta $meta_path {code f0 vpa t_start t_stop}]
    foreach key {f0 vpa t_start t_stop} {
        set $key [dict get $meta $key]
    }
    if {[dict get $meta code] != $code} {
        error "$meta_path gives code [format %g [dict get $meta code]], not $code"
    }
    if {$f0 <= 0} {
        error "$meta_path gives f0 $f0, not a positive frequency"
    }
    set t_first [expr {$t_stop - $cycles / $f0}]
    if {$t_first < $t_start} {
        error "$meta_path window from t_start to t_stop is shorter than $cycles carrier cycles"
    }

    set table [measure::read_table $data_path {time rfout vdrain}]
    set time [dict get $table time]
    if {[catch {
        lassign [measure::window $time [dict get $table vdrain] $t_first $t_stop] times drain
        lassign [measure::window $time [dict get $table rfout] $t_first $t_stop] times rfout
    } message]} {
        error "$data_path: $message"
    }
    set rows {}
    foreach t $times v_drain $drain v_rfout $rfout {
        lappend rows [list [format %.6f [expr {$t * 1e9}]] $v_drain $v_rfout]
    }
    return [list $rows $vpa]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc main {} {
    global corner code cycles_shown pa_folder step_folder model_folder output_folder source

    set work [file join [pwd] build plots]
    file mkdir $work $output_folder

    # drain and output
    lassign [waveform_rows [file join $pa_folder $corner] $code $cycles_shown] rows vpa_pa
    set waveform_data [file join $work waveform.dat]
    write_rows $waveform_data $rows

    # code step
    set step_log [file join $step_folder $corner post.log]
    lassign [log_title $step_log {^step bench, ([0-9]+) cycles before and ([0-9]+) after t_step,} \
        "step bench"] before after
    set step_data [file join $work step.dat]
    write_rows $step_data [log_rows $step_log {cycle end_ns phase_deg} \
        [expr {$before + $after}] [expr {-$before}]]
    set settle [log_figure $step_log settle_ns]
    set settle_label [format "settled after %.0f ns" $settle]
    if {[regexp -line {^phase did not settle} [measure::read_text $step_log]]} {
        set settle_label [format "not settled after %.0f ns" $settle]
    }

    # model against transistors
    set model_log [file join $model_folder $corner command.log]
    set model_header {code phase_model phase_pa error_deg amplitude_V pa_V pout_model pout_pa
        eff_model eff_pa vpeak_model vpeak_pa r_drain x_drain}
    set vpa_model [measure::number [lindex [log_title $model_log {^model bench, VPA (\S+) V,} \
        "model bench"] 0] "$model_log VPA"]
    set model_data [file join $work model.dat]
    write_rows $model_data [log_rows $model_log $model_header 16 0]
    foreach name {phase_model phase_pa error_deg pout_model pout_pa} {
        set column($name) [expr {[lsearch -exact $model_header $name] + 1}]
    }

    # gnuplot
    set script [file join $work runs.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 900,380 font ',10'"
    puts $channel "set termoption noenhanced"
    puts $channel "set grid"
    puts $channel "set key outside right"

    puts $channel "set output '[file join $output_folder waveform.png]'"
    puts $channel "set title 'v(drain) and v(rfout) at code $code, $corner, VPA $vpa_pa V ($source)'"
    puts $channel "set xlabel 'time (ns)'"
    puts $channel "set ylabel 'voltage (V)'"
    puts $channel "set autoscale xfix"
    puts $channel "plot '$waveform_data' using 1:2 with lines lw 2 title 'v(drain)',\
        '' using 1:3 with lines lw 2 title 'v(rfout)'"

    puts $channel "set output '[file join $output_folder step.png]'"
    puts $channel "set title 'phase after a code step from 7 to 8, $corner ($source)'"
    puts $channel "set xlabel 'time after the code step (ns)'"
    puts $channel "set ylabel 'phase against the clock (deg)'"
    puts $channel "set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2 lc rgb 'gray40'"
    puts $channel "set arrow 2 from $settle, graph 0 to $settle, graph 1 nohead dashtype 3 lc rgb 'gray40'"
    puts $channel "set label 1 'code 7 to 8' at 0, graph 0.93 offset 0.5, 0"
    puts $channel "set label 2 '$settle_label' at $settle, graph 0.93 offset 0.5, 0"
    puts $channel "unset key"
    puts $channel "plot '$step_data' using 2:3 with lines lw 2 notitle"
    puts $channel "unset arrow"
    puts $channel "unset label"

    puts $channel "set output '[file join $output_folder model.png]'"
    puts $channel "set multiplot layout 1, 2 title 'model against transistors over code, $corner, VPA $vpa_model V ($source)'"
    puts $channel "set title ''"
    puts $channel "set key inside right center"
    puts $channel "set xlabel 'code'"
    puts $channel "set xrange \[0:15\]"
    puts $channel "set ylabel 'phase against the clock (deg)'"
    puts $channel "set y2label 'phase error (deg)'"
    puts $channel "set y2range \[0:*\]"
    puts $channel "set y2tics"
    puts $channel "set ytics nomirror"
    puts $channel "plot '$model_data' using 1:$column(phase_model) with linespoints title 'model',\
        '' using 1:$column(phase_pa) with linespoints title 'transistors',\
        '' using 1:$column(error_deg) axes x1y2 with linespoints title 'error'"
    puts $channel "unset y2label"
    puts $channel "unset y2tics"
    puts $channel "set ytics mirror"
    puts $channel "set ylabel 'output power (dBm)'"
    puts $channel "set key top right"
    puts $channel "plot '$model_data' using 1:$column(pout_model) with linespoints title 'model',\
        '' using 1:$column(pout_pa) with linespoints title 'transistors'"
    puts $channel "unset multiplot"
    close $channel

    exec gnuplot $script
    puts "wrote waveform.png, step.png and model.png in $output_folder"
}

if {[catch main message]} {
    measure::fail $message
}
