# ----------------------------------------------------------------------
# draw.tcl  Drawn cores of the switch and its last driver
# ----------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl [CELL ...]

namespace eval draw {
    variable out_dir build/gds

    # The generators space fingers by the gate length plus the source or
    # drain strip, and put each gate contact pad (0.23 um of metal1) this
    # far beyond the diffusion. Rows of one array sit 0.31 um apart.
    variable device {
        sky130_fd_pr__nfet_g5v0d10v5 {strip 0.29 pad_gap 0.16}
        sky130_fd_pr__nfet_01v8      {strip 0.33 pad_gap 0.16}
        sky130_fd_pr__pfet_01v8      {strip 0.33 pad_gap 0.205}
    }
    variable pad      0.23
    variable row_gap  0.31
}

# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------

proc draw::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# ----------------------------------------------------------------------
# Transistor array
# ----------------------------------------------------------------------
# One generated device of nf fingers in rows, inside one tap ring with
# contacts on its top and bottom sides. Even strips of a row are the
# source and odd strips the drain. Each row gets a metal2 source strap
# on its lower half and a drain strap on its upper half, each tied only
# to its own strips, and a metal1 bar over every row of gate pads. The
# bars run out through the ring's bare sides to the gate bus.

proc draw::mos_array {device name x y w l nf rows {strap 0}} {
    variable pad
    variable row_gap
    set strip   [dict get $draw::device $device strip]
    set pad_gap [dict get $draw::device $device pad_gap]
    set pitch   [expr {$l + $strip}]
    set row     [expr {$w + 2 * ($pad_gap + $pad) + $row_gap}]
    if {$strap == 0} {
        set strap [expr {$w / 2.0 - 0.45}]
    }

    # the ring's centre lines are the generated cell's fixed box
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $w l $l nf $nf m $rows \
        guard 1 viagt 100 viagb 100
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    lassign $fixed fixed_left fixed_bottom fixed_right fixed_top
    set cx [expr {$x - $fixed_left}]
    set cy [expr {$y - $fixed_bottom}]
    set strip_x0 [expr {$cx - $nf * $pitch / 2.0}]
    set strip_x1 [expr {$cx + $nf * $pitch / 2.0}]
    set array [dict create cx $cx cy $cy \
        left $x bottom $y \
        right [expr {$cx + $fixed_right}] top [expr {$cy + $fixed_top}] \
        strip_x0 $strip_x0 strip_x1 $strip_x1]

    # source and drain straps
    set source_straps {}
    set drain_straps {}
    for {set j 0} {$j < $rows} {incr j} {
        set rc [expr {$cy + ($j - ($rows - 1) / 2.0) * $row}]
        set source [list [expr {$rc - $w / 2.0 + 0.25}] [expr {$rc - $w / 2.0 + 0.25 + $strap}]]
        set drain  [list [expr {$rc + $w / 2.0 - 0.25 - $strap}] [expr {$rc + $w / 2.0 - 0.25}]]
        lappend source_straps $source
        lappend drain_straps $drain
        foreach span [list $source $drain] {
            rect metal2 [expr {$strip_x0 - 0.2}] [lindex $span 0] \
                [expr {$strip_x1 + 0.2}] [lindex $span 1]
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$strip_x0 + $i * $pitch}]
            set span [expr {$i % 2 == 0 ? $source : $drain}]
            rect via1 [expr {$sx - 0.13}] [lindex $span 0] \
                [expr {$sx + 0.13}] [lindex $span 1]
        }
    }
    dict set array source_straps $source_straps
    dict set array drain_straps $drain_straps

    # gate bars, merged between rows
    set lowest [expr {$cy - ($rows - 1) / 2.0 * $row - $w / 2.0}]
    set bars [list [list [expr {$lowest - $pad_gap - $pad}] [expr {$lowest - $pad_gap}]]]
    for {set j 0} {$j < $rows} {incr j} {
        set bar_bottom [expr {$lowest + $j * $row + $w + $pad_gap}]
        set height [expr {$j < $rows - 1 ? 2 * $pad + $row_gap : $pad}]
        lappend bars [list $bar_bottom [expr {$bar_bottom + $height}]]
    }
    dict set array bars $bars
    return $array
}

# Gate bars out to a metal2 bus beside the ring (side w or e)
proc draw::gate_bus {array side x0 x1} {
    variable pad
    set bars [dict get $array bars]
    set bar_x0 [expr {min($x0, [dict get $array strip_x0])}]
    set bar_x1 [expr {max($x1, [dict get $array strip_x1])}]
    foreach bar $bars {
        lassign $bar b0 b1
        rect metal1 $bar_x0 $b0 $bar_x1 $b1
        set middle [expr {($b0 + $b1) / 2.0}]
        rect via1 $x0 [expr {$middle - 0.15}] $x1 [expr {$middle + 0.15}]
    }
    set first [lindex $bars 0 0]
    set last  [lindex $bars end 1]
    rect metal2 $x0 [expr {$first - 0.1}] $x1 [expr {$last + 0.1}]
}

# Ring contacts of the top and bottom sides, x0 to x1, up to metal3 and
# out to a bus at x = bus
proc draw::ring_tie {array x0 x1 bus} {
    foreach y [list [dict get $array bottom] [dict get $array top]] {
        rect via1   $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
        rect metal2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
        rect via2   [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
        rect metal3 [expr {min($bus, $x0)}] [expr {$y - 0.3}] \
            [expr {max($bus, $x1)}] [expr {$y + 0.3}]
    }
}

# Straps of one kind (source_straps or drain_straps) doubled in metal3
# and out to a bus at x = bus. Each strap leaves the array on its own
# side, so that no source metal lies over drain metal.
proc draw::strap_out {array kind bus} {
    set x0 [dict get $array strip_x0]
    set x1 [dict get $array strip_x1]
    foreach span [dict get $array $kind] {
        lassign $span y0 y1
        rect via2 $x0 $y0 $x1 $y1
        rect metal3 [expr {min($bus, $x0 - 0.2)}] $y0 [expr {max($bus, $x1 + 0.2)}] $y1
    }
}

# ----------------------------------------------------------------------
# pa_switch
# ----------------------------------------------------------------------
# 280 fingers of 10 um in four rows of 70. Two rows share a ring, so
# that no diffusion lies 15 um or more from a tap. The drain leaves to
# the east and the source and rings to the west, on straps of metal2
# and metal3 that never cross the other terminal. Gate bars reach buses
# on both sides, so that no bar is fed from one end.

proc draw::draw_pa_switch {} {
    set lower [mos_array sky130_fd_pr__nfet_g5v0d10v5 switch_lower 0 0 10 0.5 70 2 2.0]
    set upper [mos_array sky130_fd_pr__nfet_g5v0d10v5 switch_upper 0 \
        [expr {[dict get $lower top] + 1.0}] 10 0.5 70 2 2.0]
    set cx     [dict get $lower cx]
    set left   [dict get $lower left]
    set right  [dict get $lower right]
    set bottom [expr {[dict get $lower bottom] - 0.4}]
    set top    [expr {[dict get $upper top] + 0.4}]

    # gate
    foreach array [list $lower $upper] {
        gate_bus $array w [expr {$left - 2.8}] [expr {$left - 0.8}]
        gate_bus $array e [expr {$right + 0.8}] [expr {$right + 2.8}]
    }
    rect metal2 [expr {$right + 0.8}] $bottom [expr {$right + 2.8}] $top

    # source and rings, drain
    foreach array [list $lower $upper] {
        ring_tie $array [expr {$left + 0.6}] [expr {$cx - 1.0}] [expr {$left - 3.3}]
        strap_out $array source_straps [expr {$left - 3.3}]
        strap_out $array drain_straps [expr {$right + 3.3}]
    }

    # ports
    pin vss   metal3 [expr {$left - 8.3}] $bottom [expr {$left - 3.3}] $top
    pin drain metal3 [expr {$right + 3.3}] $bottom [expr {$right + 8.3}] $top
    pin gate  metal2 [expr {$left - 2.8}] $bottom [expr {$left - 0.8}] $top
}

# ----------------------------------------------------------------------
# drv_last
# ----------------------------------------------------------------------
# The nfet is one row of 30 fingers of 5 um, the pfet two rows of 33
# above it. Supplies leave to the west beside the input bus and the
# output to the east on a 4 um bus for the switch gate's charging
# current.

proc draw::draw_drv_last {} {
    set nfet [mos_array sky130_fd_pr__nfet_01v8 pulldown 0 0 5 0.15 30 1]
    set margin [expr {([dict get $nfet right] - [dict get $nfet left] - 30 * 0.48) / 2.0}]
    set pfet_x [expr {[dict get $nfet cx] - 33 * 0.48 / 2.0 - $margin}]
    set pfet [mos_array sky130_fd_pr__pfet_01v8 pullup $pfet_x \
        [expr {[dict get $nfet top] + 3.0}] 5 0.15 33 2]
    set cx     [dict get $nfet cx]
    set left   [expr {min([dict get $nfet left], [dict get $pfet left])}]
    set right  [expr {max([dict get $nfet right], [dict get $pfet right])}]
    set bottom [expr {[dict get $nfet bottom] - 0.4}]
    set top    [expr {[dict get $pfet top] + 0.4}]

    # input
    foreach array [list $nfet $pfet] {
        gate_bus $array w [expr {$left - 2.6}] [expr {$left - 0.8}]
    }
    pin in metal2 [expr {$left - 2.6}] $bottom [expr {$left - 0.8}] $top

    # supplies and rings
    set bus [expr {$left - 3.1}]
    foreach array [list $nfet $pfet] name {vss vdrv} {
        ring_tie $array [expr {[dict get $array left] + 0.6}] [expr {$cx - 1.0}] $bus
        strap_out $array source_straps $bus
        pin $name metal3 [expr {$bus - 4.0}] [expr {[dict get $array bottom] - 0.4}] \
            $bus [expr {[dict get $array top] + 0.4}]
    }

    # output
    foreach array [list $nfet $pfet] {
        strap_out $array drain_straps [expr {$right + 0.6}]
    }
    pin gate metal3 [expr {$right + 0.6}] $bottom [expr {$right + 4.6}] $top
}

# ----------------------------------------------------------------------
# Cells named after the script, or every cell
# ----------------------------------------------------------------------

set cells {pa_switch drv_last}
set script_at [lsearch -glob $argv *draw.tcl]
set wanted [lrange $argv [expr {$script_at + 1}] end]
if {[llength $wanted] == 0} {
    set wanted $cells
}

units microns
snap internal
drc off
file mkdir $draw::out_dir
set status 0
foreach cell $wanted {
    if {$cell ni $cells} {
        puts stderr "draw.tcl: no drawing for cell $cell (known: $cells)"
        set status 1
        continue
    }
    load $cell -silent
    if {[catch {draw::draw_$cell} message]} {
        puts stderr "draw.tcl: $cell: $message"
        set status 1
        continue
    }
    select clear
    gds write [file join $draw::out_dir $cell.gds]
    puts "draw.tcl: wrote [file join $draw::out_dir $cell.gds]"
}
if {$status} {
    exit 1
}
quit -noprompt
