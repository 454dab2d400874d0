# ----------------------------------------------------------------------
# merge.tcl  Parallel transistor fingers of an extraction as one device
# ----------------------------------------------------------------------
# Usage: tclsh layout/merge.tcl ?-drop A:B,...? ?-param MODEL:KEY=VALUE,...?
#            EXTRACTED.spice MERGED.spice ?FINGERS?
#
# Magic gives every finger its own device, and the switch and driver
# fingers made the whole-circuit transients six times slower. Fingers
# with the same model, length, finger width and nets become one device
# of nf fingers, with the junction areas and perimeters summed on each
# net. With FINGERS, a larger group is split into equal devices of that
# many fingers, so that repeated units keep their own mismatch draws.
#
# With -drop, the capacitors between each named pair of nets are left
# out. The bank's deep n-well and p-well junctions are modelled by the
# diode cards of spice/bank_wells.spice, which Magic's capacitance-only
# extraction repeats as linear capacitors (dnwell to pwell and to vss);
# counted twice, they load the well at RF. A pair that matches no
# capacitor is an error.
#
# With -param, every device of MODEL gets KEY=VALUE, which replaces a
# value of that name. Magic writes the clamp diode as the kit's
# sky130_fd_pr__diode_pd2nw_11v0 with its area and perimeter alone, and
# the kit's subcircuit then leaves it without series resistance, so the
# whole circuit stops in its first carrier cycle. rs_int=600 restores
# the resistance that spice/drain_clamp.spice gives its diode. A model
# that matches no device, or a transistor model, is an error. Every
# other line passes unchanged.

set usage "usage: tclsh merge.tcl ?-drop A:B,...? ?-param MODEL:KEY=VALUE,...? EXTRACTED.spice MERGED.spice ?FINGERS?"
set drop_pairs {}
set device_params {}
while {[string match -* [lindex $argv 0]]} {
    lassign $argv option value
    if {[llength $argv] < 2} {
        puts stderr $usage
        exit 1
    }
    switch -- $option {
        -drop {
            foreach pair [split $value ,] {
                set nets [split $pair :]
                if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
                    puts stderr "merge.tcl: -drop takes net pairs A:B separated by commas, not $pair"
                    exit 1
                }
                lappend drop_pairs [lsort [string tolower $nets]]
            }
        }
        -param {
            foreach item [split $value ,] {
                if {![regexp {^([^:=\s]+):(\w+)=(\S+)$} $item -> model key setting]} {
                    puts stderr "merge.tcl: -param takes MODEL:KEY=VALUE separated by commas, not $item"
                    exit 1
                }
                if {[string match -nocase *fet* $model]} {
                    puts stderr "merge.tcl: -param takes no transistor model, not $model"
                    exit 1
                }
                dict set device_params [string tolower $model] [string tolower $key] $setting
            }
        }
        default {
            puts stderr $usage
            exit 1
        }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] ni {2 3}} {
    puts stderr $usage
    exit 1
}
lassign $argv extracted_path merged_path unit_fingers
if {$unit_fingers ne "" && (![string is integer -strict $unit_fingers] || $unit_fingers < 1)} {
    puts stderr "merge.tcl: FINGERS must be a positive whole number, not $unit_fingers"
    exit 1
}

proc fail {message} {
    puts stderr "merge.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------
# Read, joining continuation lines
# ----------------------------------------------------------------------
if {[catch {open $extracted_path} channel]} {
    fail "cannot read $extracted_path"
}
set lines {}
foreach line [split [read $channel] \n] {
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $channel

# ----------------------------------------------------------------------
# Group the transistors
# ----------------------------------------------------------------------
set output {}
set groups {}
set count 0
set dropped [dict create]
set set_devices [dict create]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^c} [lindex $fields 0]] && [llength $fields] >= 4} {
        set nets [lsort [string tolower [lrange $fields 1 2]]]
        if {$nets in $drop_pairs} {
            dict lappend dropped $nets [lindex $fields 3]
            continue
        }
    }

    # the model is the last word before the first KEY=VALUE
    if {[regexp -nocase {^x} [lindex $fields 0]] && [dict size $device_params] > 0} {
        set first [lsearch -glob $fields *=*]
        set last [expr {$first < 0 ? [llength $fields] - 1 : $first - 1}]
        set model [string tolower [lindex $fields $last]]
        if {[dict exists $device_params $model]} {
            set values [lrange $fields $last+1 end]
            dict for {key setting} [dict get $device_params $model] {
                set values [lsearch -all -inline -not -regexp $values "(?i)^${key}="]
                lappend values $key=$setting
            }
            set line [join [concat [lrange $fields 0 $last] $values] " "]
            dict lappend set_devices $model [lindex $fields 0]
            lappend output [list line $line]
            continue
        }
    }
    if {![regexp -nocase {^x} [lindex $fields 0]] || ![string match *fet* [lindex $fields 5]]} {
        lappend output [list line $line]
        continue
    }
    lassign $fields name drain gate source body model
    set values [dict create ad 0 as 0 pd 0 ps 0]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
            fail "$name: cannot read $pair"
        }

        # Magic writes large areas and perimeters with a SPICE scale suffix
        if {[regexp {^([-+0-9.eE]+)([fpnumk])$} $value -> mantissa suffix] && [string is double -strict $mantissa]} {
            set value [expr {$mantissa * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} $suffix]}]
        }
        if {![string is double -strict $value]} {
            fail "$name: cannot read $pair"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "$name has no $key"
        }
    }
    if {[dict exists $values nf] || [dict exists $values m]} {
        fail "$name already has nf or m"
    }

    # the lower net name is the drain, so both orientations group
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad]] ad as
        lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        dict set values ad $ad
        dict set values as $as
        dict set values pd $pd
        dict set values ps $ps
    }
    set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create fingers 0 ad 0 as 0 pd 0 ps 0]
        lappend output [list group $key]
    }
    set group [dict get $groups $key]
    dict incr group fingers
    foreach sum {ad as pd ps} {
        dict set group $sum [expr {[dict get $group $sum] + [dict get $values $sum]}]
    }
    dict set groups $key $group
    incr count
}
if {$count == 0 && [dict size $set_devices] == 0} {
    fail "$extracted_path holds no transistor"
}
foreach model [dict keys $device_params] {
    if {![dict exists $set_devices $model]} {
        fail "no device of $model in $extracted_path for -param"
    }
}
foreach pair $drop_pairs {
    if {![dict exists $dropped $pair]} {
        fail "no capacitor between [join $pair { and }] in $extracted_path to drop"
    }
}

# ----------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------
if {[catch {open $merged_path w} channel]} {
    fail "cannot write $merged_path"
}
set index 0
foreach item $output {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $channel $value
        continue
    }
    lassign $value drain gate source body model w l
    set group [dict get $groups $value]
    set fingers [dict get $group fingers]
    set devices 1
    if {$unit_fingers ne "" && $fingers > $unit_fingers} {
        if {$fingers % $unit_fingers != 0} {
            close $channel
            fail "$fingers fingers on $drain $gate $source are no whole number of $unit_fingers-finger units"
        }
        set devices [expr {$fingers / $unit_fingers}]
        set fingers $unit_fingers
    }
    for {set device 0} {$device < $devices} {incr device} {
        puts $channel [format "X%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $index $drain $gate $source $body $model [expr {$w * $fingers}] $l $fingers \
            [expr {[dict get $group ad] / $devices}] [expr {[dict get $group as] / $devices}] \
            [expr {[dict get $group pd] / $devices}] [expr {[dict get $group ps] / $devices}]]
        incr index
    }
}
close $channel
puts "merge.tcl: $count fingers of $extracted_path in $index devices, $merged_path"
dict for {model names} $set_devices {
    set settings [lmap {key setting} [dict get $device_params $model] {string cat $key = $setting}]
    puts "merge.tcl: [join $settings { }] on [llength $names] device(s) of $model"
}
dict for {pair values} $dropped {
    puts "merge.tcl: dropped [llength $values] capacitor(s) between [join $pair { and }]: [join $values {, }] F"
}
