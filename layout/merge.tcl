# ----------------------------------------------------------------------
# merge.tcl  Parallel fingers of an extracted netlist as one device
# ----------------------------------------------------------------------
# Usage: tclsh layout/merge.tcl IN.spice OUT.spice
# Magic writes every finger of a generated transistor as a device of
# its own. Fingers of one model, length and finger width on the same
# gate, body and pair of channel nets become one device with nf fingers
# and their total width, and each channel net keeps the diffusion area
# and perimeter that the fingers give it. A large group is split into
# equal devices of at most 66 fingers. Capacitors, resistors and
# every other line pass unchanged.

proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^(-?[0-9.eE+-]+?)([fpnumk]?)$} $text -> mantissa suffix]} {
        if {$suffix ne ""} {
            return [expr {$mantissa * [dict get $scale $suffix]}]
        }
        return [expr {double($mantissa)}]
    }
    error "not a number: $text"
}

# The kit's models find no bin for a device much wider than 660 um, so
# a merged device holds at most this many fingers.
set most 66

proc main {in_path out_path} {
    global most
    set channel [open $in_path]
    set lines [split [read $channel] \n]
    close $channel

    set groups [dict create]
    set order {}
    set kept {}
    set fingers 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]] || ![string match *fet* [lindex $words 5]]} {
            lappend kept $line
            continue
        }
        lassign $words name drain gate source body model
        set values [parameters [lrange $words 6 end]]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $body {*}$pair [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 \
                area [dict create {*}[concat {*}[lmap net $pair {list $net 0.0}]]] \
                perimeter [dict create {*}[concat {*}[lmap net $pair {list $net 0.0}]]]]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach net [list $drain $source] side {d s} {
            dict set group area $net [expr {[dict get $group area $net] + \
                [number [dict get $values a$side]]}]
            dict set group perimeter $net [expr {[dict get $group perimeter $net] + \
                [number [dict get $values p$side]]}]
        }
        dict set groups $key $group
        incr fingers
    }
    if {$fingers == 0} {
        error "$in_path holds no transistor"
    }

    set channel [open $out_path w]
    set index 0
    foreach line $kept {
        if {[string match .ends* $line]} {
            foreach key $order {
                lassign $key model gate body drain source l w
                set group [dict get $groups $key]
                set count [dict get $group count]
                set devices [expr {($count + $most - 1) / $most}]
                for {set i 0} {$i < $devices} {incr i} {
                    set share [expr {min($most, $count - $i * $most)}]
                    set part [expr {double($share) / $count}]
                    puts $channel [format \
                        "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
                        $index $drain $gate $source $body $model \
                        [expr {$part * [dict get $group area $drain]}] \
                        [expr {$part * [dict get $group perimeter $drain]}] \
                        [expr {$part * [dict get $group area $source]}] \
                        [expr {$part * [dict get $group perimeter $source]}] \
                        [expr {$share * [number $w]}] $l $share]
                    incr index
                }
            }
        }
        puts $channel $line
    }
    close $channel
    puts "merge.tcl: $fingers fingers as $index devices in $out_path"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh merge.tcl IN.spice OUT.spice"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "merge.tcl: $message"
    exit 1
}
