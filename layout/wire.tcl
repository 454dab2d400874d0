# ----------------------------------------------------------------------
# wire.tcl  Estimated wiring resistance into a merged extraction
# ----------------------------------------------------------------------
# Usage: tclsh layout/wire.tcl -wire NET=OHMS,... MERGED.spice WIRED.spice
#
# The capacitance-only extraction has no wiring resistance. Each named
# net gets a resistor of OHMS in series with the drain or source of
# every transistor on it, named Rwire_estimate_N, so that a block
# bench judges the device with the hand estimate of its straps or
# tracks (doc/design_notes.rst section 5). Gate and body terminals are
# left alone. A net that reaches no drain or source is an error.

set usage "usage: tclsh wire.tcl -wire NET=OHMS,... MERGED.spice WIRED.spice"
if {[llength $argv] != 4 || [lindex $argv 0] ne "-wire"} {
    puts stderr $usage
    exit 1
}
lassign $argv option value merged_path wired_path

proc fail {message} {
    puts stderr "wire.tcl: $message"
    exit 1
}

set wires [dict create]
foreach item [split $value ,] {
    if {![regexp {^([^=\s]+)=(\S+)$} $item -> net ohms] || ![string is double -strict $ohms] || $ohms <= 0} {
        fail "-wire takes NET=OHMS with a positive resistance, separated by commas, not $item"
    }
    dict set wires [string tolower $net] $ohms
}

if {[catch {open $merged_path} channel]} {
    fail "cannot read $merged_path"
}
set lines [split [read $channel] \n]
close $channel

# ----------------------------------------------------------------------
# Drain and source terminals
# ----------------------------------------------------------------------
set output {}
set count 0
set used [dict create]
foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $fields 0]] || ![string match -nocase *fet* [lindex $fields 5]]} {
        lappend output $line
        continue
    }
    set added {}
    foreach position {1 3} {
        set net [string tolower [lindex $fields $position]]
        if {![dict exists $wires $net]} {
            continue
        }
        incr count
        set inner ${net}_wire$count
        lappend added "Rwire_estimate_$count $net $inner [dict get $wires $net]"
        lset fields $position $inner
        dict incr used $net
    }
    lappend output [join $fields " "] {*}$added
}
foreach net [dict keys $wires] {
    if {![dict exists $used $net]} {
        fail "no drain or source on net $net in $merged_path"
    }
}

# ----------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------
if {[catch {open $wired_path w} channel]} {
    fail "cannot write $wired_path"
}
puts $channel [join $output \n]
close $channel
puts "wire.tcl: $count estimated wiring resistors on [dict size $wires] net(s), $wired_path"
