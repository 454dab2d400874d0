# ----------------------------------------------------------------------
# plots.tcl  Phase, power and efficiency plots from pa runs
# ----------------------------------------------------------------------
# Usage: tclsh doc/plots/plots.tcl RUN_FOLDER OUTPUT_FOLDER ?SOURCE?
# RUN_FOLDER holds one folder a corner with the pa post script's log
# (build/signoff/alnico_swing/spec/pa after a sign-off run). gnuplot
# draws the PNG files, whose titles name the run: SOURCE, by default
# the sign-off run with the drawn blocks extracted.

source [file join [file dirname [info script]] .. .. bench measure.tcl]

set corners {tt ss_hot ss_cold ff_cold}

if {[llength $argv] ni {2 3}} {
    puts stderr "usage: tclsh plots.tcl RUN_FOLDER OUTPUT_FOLDER ?SOURCE?"
    exit 1
}
lassign $argv run_folder output_folder source
if {$source eq ""} {
    set source "signoff run; pa_switch, xbank and drain_clamp extracted, drv_last schematic"
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "gnuplot is not installed"
    exit 1
}

# ----------------------------------------------------------------------
# Per-code table of each corner
# ----------------------------------------------------------------------
proc read_table {path} {
    if {![file readable $path]} {
        error "no pa post log at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # rows of the table under the header "code pout_dBm eff_pct phase_deg ..."
    set rows {}
    set width 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[lrange $fields 0 3] eq {code pout_dBm eff_pct phase_deg}} {
            set width [llength $fields]
        } elseif {$width > 0 && [llength $fields] == $width && [string is integer -strict [lindex $fields 0]]} {
            set code [lindex $fields 0]
            foreach name {pout_dBm eff_pct phase_deg} field [lrange $fields 1 3] {
                measure::number $field "$path code $code $name"
            }
            lappend rows [lrange $fields 0 3]
        }
    }
    if {[llength $rows] != 16} {
        error "$path holds [llength $rows] code rows, not 16"
    }
    set expected 0
    foreach row $rows {
        if {[lindex $row 0] != $expected} {
            error "$path gives code [lindex $row 0] where code $expected belongs"
        }
        incr expected
    }
    return $rows
}

set work [file join [pwd] build plots]
file mkdir $work $output_folder
foreach corner $corners {
    set channel [open [file join $work $corner.dat] w]
    foreach row [read_table [file join $run_folder $corner post.log]] {
        puts $channel [join $row " "]
    }
    close $channel
}

# ----------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------
set script [file join $work plots.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,380 font ',10'"
puts $channel "set termoption noenhanced"
puts $channel "set grid"
puts $channel "set key outside right"
puts $channel "set xlabel 'code'"
puts $channel "set xrange \[0:15\]"
foreach {name column label} {
    phase   4 "phase against the clock (deg)"
    power   2 "output power (dBm)"
    efficiency 3 "drain efficiency (%)"
} {
    puts $channel "set output '[file join $output_folder $name.png]'"
    puts $channel "set ylabel '$label'"
    puts $channel "set title '$label over code ($source)'"
    set parts {}
    foreach corner $corners {
        lappend parts "'[file join $work $corner.dat]' using 1:$column with linespoints title '$corner'"
    }
    puts $channel "plot [join $parts {, }]"
}
close $channel
exec gnuplot $script
puts "wrote phase.png, power.png and efficiency.png in $output_folder"
