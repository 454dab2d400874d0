# ----------------------------------------------------------------------
# vswr_table.tcl  Table of the vswr runs by corner, code and load
# ----------------------------------------------------------------------
# Reads the run folders that `signoff sim bench/vswr.toml vswr --at
# gamma=G --at theta=...` leaves, one a load. A load whose run log has
# (post.log) no line for a code counts as a failed point, and the script then
# exits non-zero after printing the whole table.

namespace eval vswr_table {
    variable codes {0 8 15}
    variable vpeak_limit 10.0
    variable ranges {junct {min 0.3} vgs_lo {min -5.5} vgs_hi {max 5.5} vbs {min -5.5}
        mim {max 5.0} sw_vgs {max 5.5} cl_mim {max 5.0} cl_dio {max 11.0}}
    variable columns {R_ohm X_ohm pout_dBm phase_deg vpeak junct vgs_lo vgs_hi vbs mim sw_vgs cl_mim cl_dio}
}

proc vswr_table::read_points {folder} {
    variable codes
    variable columns

    set name [file tail $folder]
    if {![regexp {^(.+)_gamma_([^_]+)_theta_([^_]+)$} $name -> corner gamma theta]} {
        error "$folder is not a run folder of a vswr sweep"
    }
    set log_path [file join $folder post.log]
    set text ""
    if {[file exists $log_path]} {
        set channel [open $log_path]
        set text [read $channel]
        close $channel
    }

    set points {}
    foreach code $codes {
        set pattern "^\\s*${code}((?:\\s+\[-+0-9.eE\]+){[llength $columns]})\\s*\$"
        if {[regexp -line $pattern $text -> values]} {
            set point [dict create corner $corner gamma $gamma theta $theta code $code status done]
            foreach column $columns value $values {
                dict set point $column $value
            }
        } else {
            set point [dict create corner $corner gamma $gamma theta $theta code $code status failed]
        }
        lappend points $point
    }
    return $points
}

# Names of the device-range columns outside the kit's ranges, and the
# drain peak above its limit
proc vswr_table::misses {point} {
    variable ranges
    variable vpeak_limit
    set missed {}
    if {[dict get $point vpeak] > $vpeak_limit} {
        lappend missed vpeak
    }
    dict for {column bound} $ranges {
        lassign $bound kind limit
        set value [dict get $point $column]
        if {($kind eq "min" && $value < $limit) || ($kind eq "max" && $value > $limit)} {
            lappend missed $column
        }
    }
    return $missed
}

proc vswr_table::main {folders} {
    variable columns

    if {[llength $folders] == 0} {
        error "usage: vswr_table.tcl RUN_FOLDER..."
    }
    set points {}
    foreach parent $folders {
        set runs [glob -nocomplain -type d -directory $parent *]
        if {[llength $runs] == 0} {
            error "$parent holds no run folder"
        }
        foreach folder $runs {
            lappend points {*}[read_points $folder]
        }
    }
    set points [lsort -command vswr_table::compare $points]

    puts [format "%-8s %6s %4s %6s  %s  %s" corner gamma code theta \
        [join [lmap column $columns {format %9s $column}]] missed]
    set failures 0
    set outside 0
    foreach point $points {
        set head [format "%-8s %6.3f %4d %6s" [dict get $point corner] [dict get $point gamma] \
            [dict get $point code] [dict get $point theta]]
        if {[dict get $point status] eq "failed"} {
            puts "$head  failed: the run did not finish or gave no figures"
            incr failures
            continue
        }
        set values [lmap column $columns {format %9.3f [dict get $point $column]}]
        set missed [misses $point]
        if {[llength $missed] > 0} {
            incr outside
        }
        puts "$head  [join $values]  [join $missed ,]"
    }
    puts "[llength $points] points, $failures failed, $outside outside a range"
    if {$failures > 0} {
        exit 1
    }
}

proc vswr_table::compare {a b} {
    foreach key {corner gamma code theta} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$key eq "corner"} {
            set order [string compare $x $y]
        } else {
            set order [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
        }
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

if {[catch {vswr_table::main $argv} message]} {
    puts stderr "vswr_table.tcl: $message"
    exit 1
}
