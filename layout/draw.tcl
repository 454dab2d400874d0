# ----------------------------------------------------------------------
# draw.tcl  Drawn cores of the switch, bank and clamp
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
# along its lower end and a drain strap along its upper end, strap um
# high (default half the finger), each tied only to its own strips, and
# a metal1 bar over every row of gate pads. The bars run out through
# the ring's bare sides to the gate bus.

proc draw::pitch {device l} {
    return [expr {$l + [dict get $draw::device $device strip]}]
}

proc draw::mos_array {device name x y w l nf rows {strap 0}} {
    variable pad
    variable row_gap
    set pad_gap [dict get $draw::device $device pad_gap]
    set pitch   [pitch $device $l]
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
# 280 fingers of 10 um in eight rows of 35. Two rows share a ring, so
# that no diffusion lies 15 um or more from a tap. The drain leaves to
# the east and the source and rings to the west, on straps that never
# cross the other terminal.
#
# Each strap carries its row's share of the switch current out to its
# bus, up to 13.5 mA RMS at ff_cold, so it is metal2 to metal5 stacked,
# 3 um high, and the buses are metal3 to metal5, 24 um wide (current
# densities in doc/design_notes.rst section 5). Metal5 sits 0.4 um
# inside each strap to keep its spacing to the next row's strap. The
# straps stay shorter than half the finger because the drain's wiring
# capacitance adds to the class-E shunt capacitance.
#
# The fingers form four amplitude slices. Every row holds the same
# pattern, west to east, so that each slice sees the same drain and
# source wiring in every row. Slice 3 sits at both ends of the row and
# is fed through the outer gate bars. Slices 0 to 2 are fed through the
# bar between the two rows of a ring, on two metal2 tracks that run out
# over the other fingers' pads: slices 2 and 1 to the west, slices 0
# and 2 to the east. The kit's generator leaves each finger's poly
# contacts apart, so a bar is cut into one piece a run of equal slices.

namespace eval draw {
    variable switch_pattern [concat \
        [lrepeat 9 3] [lrepeat 5 2] [lrepeat 5 1] 0 [lrepeat 5 2] [lrepeat 10 3]]

    # gate buses beside the array, from the ring outward, and the
    # x of each bus's near edge from the ring
    variable switch_buses {
        w {1 {1.3 0.6} 2 {2.2 0.6} 3 {3.1 1.2}}
        e {0 {1.3 0.6} 2 {2.2 0.6} 3 {3.1 1.2}}
    }
}

proc draw::switch_strap_stack {array kind bus} {
    set x0 [dict get $array strip_x0]
    set x1 [dict get $array strip_x1]
    set bus_x0 [expr {min($bus, $x0 - 0.2)}]
    set bus_x1 [expr {max($bus, $x1 + 0.2)}]
    foreach span [dict get $array $kind] {
        lassign $span y0 y1
        rect metal4 $bus_x0 $y0 $bus_x1 $y1
        rect metal5 $bus_x0 [expr {$y0 + 0.4}] $bus_x1 [expr {$y1 - 0.4}]
        rect via3 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
        rect via4 [expr {$x0 + 0.2}] [expr {$y0 + 0.75}] [expr {$x1 - 0.2}] [expr {$y1 - 0.75}]
    }
}

proc draw::switch_bus {x0 y0 x1 y1} {
    foreach metal {metal3 metal4 metal5} {
        rect $metal $x0 $y0 $x1 $y1
    }
    rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via4 [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y1 - 0.6}]
}

# Centre of finger index (0 at the west end of a row)
proc draw::finger_x {array index} {
    set pitch [pitch sky130_fd_pr__nfet_g5v0d10v5 0.5]
    return [expr {[dict get $array strip_x0] + ($index + 0.5) * $pitch}]
}

# Runs of equal slices along the row, as {slice first last}
proc draw::slice_runs {} {
    variable switch_pattern
    set runs {}
    set first 0
    for {set i 1} {$i <= [llength $switch_pattern]} {incr i} {
        set slice [lindex $switch_pattern $first]
        if {$i == [llength $switch_pattern] || [lindex $switch_pattern $i] != $slice} {
            lappend runs [list $slice $first [expr {$i - 1}]]
            set first $i
        }
    }
    return $runs
}

# x span of a gate bus: side w or e, for a slice
proc draw::slice_bus {array side slice} {
    variable switch_buses
    lassign [dict get $switch_buses $side $slice] gap width
    if {$side eq "w"} {
        set edge [expr {[dict get $array left] - $gap}]
        return [list [expr {$edge - $width}] $edge]
    }
    set edge [expr {[dict get $array right] + $gap}]
    return [list $edge [expr {$edge + $width}]]
}

# Metal1 over each run's pads in one bar
proc draw::bar_pieces {array bar} {
    lassign $bar b0 b1
    foreach run [slice_runs] {
        lassign $run slice first last
        rect metal1 [expr {[finger_x $array $first] - 0.25}] $b0 \
            [expr {[finger_x $array $last] + 0.25}] $b1
    }
}

# Outer bars: slice 3's end runs out to its buses on metal1
proc draw::slice_outer_feed {array} {
    set bars [dict get $array bars]
    set runs [slice_runs]
    lassign [lindex $runs 0] slice west_first west_last
    lassign [lindex $runs end] slice east_first east_last
    lassign [slice_bus $array w 3] west_x0 west_x1
    lassign [slice_bus $array e 3] east_x0 east_x1
    foreach bar [list [lindex $bars 0] [lindex $bars end]] {
        lassign $bar b0 b1
        bar_pieces $array $bar
        rect metal1 $west_x0 $b0 [expr {[finger_x $array $west_last] + 0.25}] $b1
        rect metal1 [expr {[finger_x $array $east_first] - 0.25}] $b0 $east_x1 $b1
        set middle [expr {($b0 + $b1) / 2.0}]
        foreach {x0 x1} [list $west_x0 $west_x1 $east_x0 $east_x1] {
            rect via1 [expr {$x0 + 0.1}] [expr {$middle - 0.15}] [expr {$x1 - 0.1}] [expr {$middle + 0.15}]
        }
    }
}

# One metal2 track in the middle bar from a run out to its bus. The
# track joins the nearest bus on metal2 and passes under a nearer bus on
# metal1.
proc draw::slice_track {array side slice run_first run_last y0 y1} {
    variable switch_buses
    for {set i $run_first} {$i <= $run_last} {incr i} {
        set x [finger_x $array $i]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
    lassign [slice_bus $array $side $slice] bus_x0 bus_x1
    set nearest [lindex [dict get $switch_buses $side] 0]
    if {$side eq "w"} {
        set inner [expr {[finger_x $array $run_last] + 0.2}]
        set ring [dict get $array left]
    } else {
        set inner [expr {[finger_x $array $run_first] - 0.2}]
        set ring [dict get $array right]
    }
    if {$slice == $nearest} {
        rect metal2 [expr {min($inner, $bus_x0)}] $y0 [expr {max($inner, $bus_x1)}] $y1
        return
    }
    set sign [expr {$side eq "w" ? -1 : 1}]
    set hop [expr {$ring + $sign * 0.55}]
    rect metal2 [expr {min($inner, $hop - 0.2)}] $y0 [expr {max($inner, $hop + 0.2)}] $y1
    rect via1 [expr {$hop - 0.13}] $y0 [expr {$hop + 0.13}] $y1
    rect metal1 [expr {min($hop - 0.2, $bus_x0)}] $y0 [expr {max($hop + 0.2, $bus_x1)}] $y1
    set middle [expr {($bus_x0 + $bus_x1) / 2.0}]
    rect via1 [expr {$middle - 0.13}] $y0 [expr {$middle + 0.13}] $y1
}

# Middle bar: every run's pads, and the tracks of slices 0 to 2
proc draw::slice_inner_feed {array} {
    set bar [lindex [dict get $array bars] 1]
    lassign $bar b0 b1
    bar_pieces $array $bar
    set low  [list [expr {$b0 + 0.03}] [expr {$b0 + 0.29}]]
    set high [list [expr {$b1 - 0.29}] [expr {$b1 - 0.03}]]
    set west_done 0
    foreach run [slice_runs] {
        lassign $run slice first last
        if {$slice == 3} {
            continue
        }
        if {$slice == 2} {
            set side [expr {$west_done ? "e" : "w"}]
            set west_done 1
            lassign $low y0 y1
        } else {
            set side [expr {$slice == 1 ? "w" : "e"}]
            lassign $high y0 y1
        }
        slice_track $array $side $slice $first $last $y0 $y1
    }
}

# Vertical gate buses on both sides, with the two sides of slices 2
# and 3 tied on metal1 above the array
proc draw::slice_buses {arrays bottom top} {
    variable switch_buses
    set first [lindex $arrays 0]
    set tie 0.3
    foreach slice {3 2} {
        lassign [slice_bus $first w $slice] west_x0 west_x1
        lassign [slice_bus $first e $slice] east_x0 east_x1
        set y0 [expr {$top + $tie}]
        set y1 [expr {$y0 + ($slice == 3 ? 0.6 : 0.5)}]
        rect metal1 $west_x0 $y0 $east_x1 $y1
        foreach {x0 x1} [list $west_x0 $west_x1 $east_x0 $east_x1] {
            rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        }
        set tie [expr {$y1 - $top + 0.3}]
    }
    set bus_top [expr {$top + $tie}]
    foreach side {w e} {
        foreach {slice span} [dict get $switch_buses $side] {
            lassign [slice_bus $first $side $slice] x0 x1
            rect metal2 $x0 $bottom $x1 $bus_top
            if {$side eq "w" || $slice == 0} {
                pin gate$slice metal2 $x0 $bottom $x1 $bus_top
            }
        }
    }
}

proc draw::draw_pa_switch {} {
    set bus_w 24.0
    set arrays {}
    set y 0
    for {set i 0} {$i < 4} {incr i} {
        set array [mos_array sky130_fd_pr__nfet_g5v0d10v5 switch_$i 0 $y 10 0.5 35 2 3.0]
        lappend arrays $array
        set y [expr {[dict get $array top] + 1.0}]
    }
    set first  [lindex $arrays 0]
    set last   [lindex $arrays end]
    set cx     [dict get $first cx]
    set left   [dict get $first left]
    set right  [dict get $first right]
    set bottom [expr {[dict get $first bottom] - 0.4}]
    set top    [expr {[dict get $last top] + 0.4}]
    set source_bus [expr {$left - 4.8}]
    set drain_bus  [expr {$right + 4.8}]

    # gate
    foreach array $arrays {
        slice_outer_feed $array
        slice_inner_feed $array
    }
    slice_buses $arrays $bottom $top

    # source and rings, drain
    foreach array $arrays {
        ring_tie $array [expr {$left + 0.6}] [expr {$cx - 1.0}] $source_bus
        strap_out $array source_straps $source_bus
        strap_out $array drain_straps $drain_bus
        switch_strap_stack $array source_straps $source_bus
        switch_strap_stack $array drain_straps $drain_bus
    }
    switch_bus [expr {$source_bus - $bus_w}] $bottom $source_bus $top
    switch_bus $drain_bus $bottom [expr {$drain_bus + $bus_w}] $top

    # ports
    pin vss   metal3 [expr {$source_bus - $bus_w}] $bottom $source_bus $top
    pin drain metal3 $drain_bus $bottom [expr {$drain_bus + $bus_w}] $top
}

# ----------------------------------------------------------------------
# xbank
# ----------------------------------------------------------------------
# The 30 bit units sit in a 4 x 4 grid of Ca-over-Cb pairs with a ring
# of shorted dummies around it. The 16 switch units sit in a mirrored
# 4 x 4 grid in one deep n-well below, so that every unit has one
# straight track from its MIM pair down to its switch: source tracks
# on metal3 east of a column, drain tracks on metal4 west of it and
# gate tracks on metal1 between them. The tracks drop onto the bit
# buses (metal2) between the two arrays. xmid and xin are metal5
# stripes over the Ca and Cb rows. C_fix lies west with its top plates
# on the xout stripes, the base pairs east with their midpoint on the
# p-well line, and the bias parts hang below the bus bundle east of the
# switches, every terminal wired straight up to its line.

# Generated MIM unit at lower-left x y, w wide and h high (square when h
# is not given); plate, top and strip are the bottom plate (metal3), top
# plate and bottom contact strip (metal4)
proc draw::bank_mim {name x y w {h ""}} {
    if {$h eq ""} {
        set h $w
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $h
    return [dict create \
        plate [list $x $y [expr {$x + $w + 1.86}] [expr {$y + $h + 0.4}]] \
        top   [list [expr {$x + 0.395}] [expr {$y + 0.395}] \
                    [expr {$x + $w + 0.005}] [expr {$y + $h + 0.005}]] \
        strip [list [expr {$x + $w + 1.36}] [expr {$y + 0.06}] \
                    [expr {$x + $w + 1.84}] [expr {$y + $h + 0.34}]]]
}

# Vias from metal low up to metal high over one rectangle. Both metals
# get a pad 0.05 um wider on every side (0.15 um for metal5), because
# Magic places the cuts on a fixed grid and can leave the least border.
proc draw::bank_via {low high x0 y0 x1 y1} {
    for {set level $low} {$level < $high} {incr level} {
        foreach metal [list $level [expr {$level + 1}]] {
            set grow [expr {$metal == 5 ? 0.15 : 0.05}]
            rect metal$metal [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
                [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        }
        rect via$level $x0 $y0 $x1 $y1
    }
}

# Smallest via stack from metal low to metal high centred on x y
proc draw::bank_stack {low high x y} {
    set size {1 0.26 2 0.28 3 0.32 4 1.18}
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {[dict get $size $level] / 2.0}]
        bank_via $level [expr {$level + 1}] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Top plate of a unit to metal5, and its plates shorted for a dummy
proc draw::bank_top_via {unit} {
    lassign [dict get $unit top] x0 y0 x1 y1
    bank_via 4 5 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]
}

proc draw::bank_short {unit} {
    lassign [dict get $unit top] x0 y0 x1 y1
    lassign [dict get $unit strip] s0 t0 s1 t1
    rect metal4 [expr {$x1 - 0.5}] [expr {$y0 + 0.6}] $s1 [expr {$y1 - 0.6}]
}

# Bottom contact strip widened to a metal5 via
proc draw::bank_strip_via {unit} {
    lassign [dict get $unit strip] x0 y0 x1 y1
    rect metal4 $x0 $y0 [expr {$x0 + 1.24}] $y1
    bank_via 4 5 [expr {$x0 + 0.03}] [expr {$y0 + 0.8}] [expr {$x0 + 1.21}] [expr {$y1 - 0.8}]
}

# Track k of a unit column at x: source (metal3, east), drain
# (metal4, west) or gate (metal1, between the drain tracks)
proc draw::bank_track {kind x k plate_w} {
    switch $kind {
        source {
            set x0 [expr {$x + $plate_w + 0.8 + $k * 1.6}]
            return [list $x0 [expr {$x0 + 1.0}]]
        }
        drain {
            set x1 [expr {$x - 0.8 - $k * 1.6}]
            return [list [expr {$x1 - 1.0}] $x1]
        }
        gate {
            set x1 [expr {$x - 1.95 - $k * 1.6}]
            return [list [expr {$x1 - 0.3}] $x1]
        }
    }
}

# Wire of metal1, metal3 or metal4 at x0..x1 down to its metal2 line
proc draw::bank_tap_line {line metal x0 x1} {
    lassign $line y0 y1
    set size {1 0.26 3 0.28 4 0.32}
    set xc [expr {($x0 + $x1) / 2.0}]
    set half [expr {max(($x1 - $x0) / 2.0 - 0.05, [dict get $size $metal] / 2.0)}]
    set low [expr {$metal == 1 ? 1 : 2}]
    bank_via $low [expr {max($metal, 2)}] [expr {$xc - $half}] [expr {$y0 + 0.05}] \
        [expr {$xc + $half}] [expr {$y1 - 0.05}]
}

# Furthest x that reaches a line of the bundle
proc draw::bank_reach {var net x} {
    upvar $var reach
    if {![dict exists $reach $net] || [dict get $reach $net] < $x} {
        dict set reach $net $x
    }
}

# Generated snake resistor, upside down so that both ends face up
proc draw::bank_resistor {name model l_total x top} {
    # The snake's bends count in the extracted length:
    # total = nx (l - shrink) + (nx - 1) bend, per model.
    set snake {0p35 {w 0.35 shrink 4.16 bend 4.29} 1p41 {w 1.41 shrink -1.2 bend -2.13}}
    set w      [dict get $snake $model w]
    set shrink [dict get $snake $model shrink]
    set bend   [dict get $snake $model bend]
    set nx 2
    while {($l_total - ($nx - 1) * $bend) / $nx + $shrink > 42.0} {
        incr nx 2
    }
    # A length off the 0.01 um grid comes out 0.2 um long.
    set l [expr {round((($l_total - ($nx - 1) * $bend) / $nx + $shrink) / 0.01) * 0.01}]

    box values [um $x] [um $top] [um $x] [um $top]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$model $name \
        l $l nx $nx snake 1 guard 1
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right ytop
    set width  [expr {$right - $left}]
    set height [expr {$ytop - $bottom}]
    select cell $name
    move s [um $height]
    upsidedown
    select clear

    # end contacts up to metal1
    set ends {}
    set y1 [expr {$top - 0.565}]
    set y0 [expr {$y1 - 2.16}]
    foreach tx [list [expr {$x + 0.565}] [expr {$x + $width - 0.565 - $w}]] {
        rect mcon [expr {$tx + 0.09}] [expr {$y0 + 0.3}] [expr {$tx + $w - 0.09}] [expr {$y1 - 0.3}]
        rect metal1 [expr {$tx + 0.06}] [expr {$y0 + 0.24}] [expr {$tx + $w - 0.06}] [expr {$y1 - 0.24}]
        lappend ends [expr {$tx + $w / 2.0}]
    }
    return [dict create left $x right [expr {$x + $width}] \
        bottom [expr {$top - $height}] ends $ends stub_top [expr {$y1 - 0.24}]]
}

# Level inverter device: ring, source and drain go up on metal3, the
# gate on metal1 from its upper pad. Returns x of each stub.
proc draw::bank_level_device {device name w x top} {
    box values [um $x] [um $top] [um $x] [um $top]
    magic::gencell sky130::$device $name w $w l 0.5 nf 1 guard 1
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right ytop
    set height [expr {$ytop - $bottom}]
    select cell $name
    move s [um $height]
    select clear
    set cx [expr {$x - $left}]
    set cy [expr {$top - $ytop}]

    # ring tie on the west side
    rect mcon [expr {$cx - 1.15}] [expr {$cy - $w / 2.0}] [expr {$cx - 0.98}] [expr {$cy + $w / 2.0}]
    rect metal1 [expr {$cx - 1.21}] [expr {$cy - $w / 2.0 - 0.06}] \
        [expr {$cx - 0.92}] [expr {$cy + $w / 2.0 + 0.06}]
    bank_stack 1 3 [expr {$cx - 1.2}] $cy

    # source and drain strips
    foreach side {-1 1} {
        bank_stack 1 3 [expr {$cx + $side * 0.395}] $cy
    }

    # gate pad
    set pad [expr {$cy + $w / 2.0 + ($device eq "sky130_fd_pr__pfet_g5v0d10v5" ? 0.205 : 0.16)}]
    return [dict create ring [expr {$cx - 1.2}] source [expr {$cx - 0.395}] \
        drain [expr {$cx + 0.395}] gate $cx cy $cy pad $pad]
}

proc draw::draw_xbank {} {
    # ------------------------------------------------------------------
    # Sizes, as in spice/xbank.spice
    # ------------------------------------------------------------------
    set fix_unit     22.2
    set fix_count    20
    set base_unit    15.5
    set base_b_w     30.0
    set base_b_h     15.5
    set bit_unit     16.25
    set decap_unit   22.2
    set hi_count     4
    set lo_count     10
    set switch_w     10.0
    set switch_l     0.5
    set switch_nf    33
    set switch_rows  3
    set level_p_w    2.0
    set level_n_w    1.0

    # name model length nets
    set resistors {
        rg0    0p35 227.5 code0 g0
        rg1    0p35 113.8 code1 g1
        rg2    0p35 56.9  code2 g2
        rg3    0p35 28.4  code3 g3
        rsa0   0p35 263   lev0  sa0
        rsb0   0p35 263   lev0  sb0
        rsa1   0p35 131.6 lev1  sa1
        rsb1   0p35 131.6 lev1  sb1
        rsa2   0p35 65.8  lev2  sa2
        rsb2   0p35 65.8  lev2  sb2
        rsa3   0p35 32.9  lev3  sa3
        rsb3   0p35 32.9  lev3  sb3
        rpw    0p35 99.3  pwell vss
        rdnw   0p35 99.3  vcode dnwell
        rtop   1p41 5.2   vcode vhi
        rmidl  1p41 18.1  vhi   vlo
        rbot   1p41 11.7  vlo   vss
        rmid   0p35 1002  xmid  vss
        rbn    0p35 1002  bn    vss
    }

    # Bit of each unit, MIM grid rows from the top; d is the dummy. The
    # switch grid is this one upside down.
    set grid {
        {3 2 3 3}
        {3 0 1 2}
        {2 1 d 3}
        {3 3 2 3}
    }

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------
    # Column pitch leaves four 1 um tracks on each side of a unit, row
    # pitch 1.2 um between bottom plates (capm.2b).
    set pitch_x   37.0
    set pitch_y   21.0
    set track     1.6
    set plate_w   [expr {$bit_unit + 1.86}]
    set plate_h   [expr {$bit_unit + 0.4}]
    set columns   6
    set rows      10
    for {set c 0} {$c <= $columns} {incr c} {
        set col_x($c) [expr {$c * $pitch_x}]
    }
    for {set m 0} {$m < $rows} {incr m} {
        set row_y($m) [expr {($rows - 1 - $m) * $pitch_y}]
    }
    set array_top [expr {$row_y(0) + $plate_h}]
    set array_right [expr {$col_x(5) + $plate_w}]

    # bus bundle: bit buses across both arrays, the other lines east only
    set bus_top -3.0
    set lines {}
    set reach {}
    set line_names {sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3}
    set y1 $bus_top
    foreach name $line_names {
        dict set lines $name [list [expr {$y1 - 2.0}] $y1]
        set y1 [expr {$y1 - 2.6}]
    }
    set y1 [expr {$y1 + 0.6 - 1.2}]
    set extra_names {code0 code1 code2 code3 g0 g1 g2 g3 lev0 lev1 lev2 lev3
                     vhi vlo vcode vss pwell dnwell xmid bn}
    foreach name $extra_names {
        dict set lines $name [list [expr {$y1 - 0.6}] $y1]
        set y1 [expr {$y1 - 1.1}]
    }
    set bundle_bottom [expr {$y1 + 0.5}]

    # switch units, top of the first ring below the bus bundle
    set sw_pitch  37.1
    set sw_top0   -30.5
    set dnw_left  [expr {$col_x(1) - 3.3}]
    set dnw_right [expr {$col_x(4) + 33.0}]

    # ------------------------------------------------------------------
    # Bit MIM array and its dummy ring
    # ------------------------------------------------------------------
    set mim_tracks {}
    for {set m 0} {$m < $rows} {incr m} {
        for {set c 0} {$c < $columns} {incr c} {
            set name bit_${m}_$c
            set unit [bank_mim $name $col_x($c) $row_y($m) $bit_unit]
            set ring [expr {$m == 0 || $m == $rows - 1 || $c == 0 || $c == $columns - 1}]
            if {$ring} {
                bank_short $unit
                if {$m == 0 || $m == $rows - 1} {
                    bank_top_via $unit
                }
                if {($c == 0 || $c == $columns - 1) && $m < $rows - 1} {
                    rect metal3 $col_x($c) [expr {$row_y($m) - $pitch_y + $plate_h - 0.1}] \
                        [expr {$col_x($c) + $plate_w}] [expr {$row_y($m) + 0.1}]
                }
                continue
            }
            set r [expr {($m - 1) / 2}]
            set ca [expr {($m - 1) % 2 == 0}]
            set bit [lindex $grid $r [expr {$c - 1}]]
            set k [expr {3 - $r}]
            lassign [dict get $unit plate] px0 py0 px1 py1
            if {$ca} {
                bank_top_via $unit
                if {$bit eq "d"} {
                    bank_short $unit
                    continue
                }
                # Ca bottom plate out to its source track
                lassign [bank_track source $col_x($c) $k $plate_w] tx0 tx1
                rect metal3 [expr {$px1 - 0.1}] [expr {$py0 + 8.0}] $tx1 [expr {$py0 + 12.0}]
                dict set mim_tracks source_${r}_$c [list $bit $tx0 $tx1 [expr {$py0 + 12.0}]]
            } else {
                bank_strip_via $unit
                if {$bit eq "d"} {
                    bank_short $unit
                    continue
                }
                # Cb top plate out to its drain track
                lassign [bank_track drain $col_x($c) $k $plate_w] tx0 tx1
                lassign [dict get $unit top] qx0
                rect metal4 $tx0 [expr {$py0 + 8.0}] [expr {$qx0 + 1.0}] [expr {$py0 + 12.0}]
                dict set mim_tracks drain_${r}_$c [list $bit $tx0 $tx1 [expr {$py0 + 12.0}]]
            }
        }
    }

    # dummy rows tied on metal5, down to vss east of the ring
    set vss_x0 [expr {$col_x(5) + $plate_w + 1.3}]
    set vss_x1 [expr {$vss_x0 + 1.5}]
    foreach m [list 0 [expr {$rows - 1}]] {
        rect metal5 $col_x(0) [expr {$row_y($m) + 0.6}] [expr {$vss_x1 + 0.2}] [expr {$row_y($m) + 19.2}]
    }
    set m [expr {$rows - 1}]
    bank_via 4 5 $vss_x0 [expr {$row_y($m) + 1.0}] $vss_x1 [expr {$row_y($m) + 3.0}]
    rect metal4 $vss_x0 [lindex [dict get $lines vss] 0] $vss_x1 [expr {$row_y($m) + 3.0}]
    bank_tap_line [dict get $lines vss] 4 $vss_x0 $vss_x1
    bank_reach reach vss $vss_x1

    # ------------------------------------------------------------------
    # xmid and xin stripes
    # ------------------------------------------------------------------
    set xmid_x0 [expr {$col_x(0) - 8.0}]
    set xmid_x1 [expr {$col_x(0) - 2.0}]
    set base_c_x [expr {$col_x(6) + $base_b_w + 1.86 + 1.34}]
    set xin_x0 [expr {$base_c_x + $base_b_w + 1.86 + 2.5}]
    set xin_x1 [expr {$xin_x0 + 6.0}]
    for {set r 0} {$r < 4} {incr r} {
        set ya $row_y([expr {1 + 2 * $r}])
        set yb $row_y([expr {2 + 2 * $r}])
        rect metal5 $xmid_x0 [expr {$ya + 0.6}] [expr {$col_x(6) + $base_unit + 1.0}] [expr {$ya + 19.2}]
        rect metal5 [expr {$col_x(1) - 2.0}] [expr {$yb + 0.6}] $xin_x1 [expr {$yb + 19.2}]
    }
    set ylow $row_y(8)
    rect metal5 $xin_x0 [expr {$ylow + 0.6}] $xin_x1 [expr {$row_y(2) + 19.2}]
    pin xin metal5 $xin_x0 [expr {$ylow + 0.6}] $xin_x1 [expr {$row_y(2) + 19.2}]

    # ------------------------------------------------------------------
    # Base strings east of the ring: A (xmid to the p-well) in the Ca
    # rows, B1 (p-well to bn) and B2 (xin to bn) side by side in the Cb
    # rows. The p-well runs on metal3 west of them; bn is the bottom
    # plates of B1 and B2, joined by a metal3 column between them.
    # ------------------------------------------------------------------
    set cmid_x0 [expr {$col_x(6) - 2.6}]
    set cmid_x1 [expr {$col_x(6) - 1.4}]
    set bn_x0 [expr {$base_c_x - 1.44}]
    set bn_x1 [expr {$base_c_x + 0.1}]
    set cmid_top 0
    set index 0
    foreach r {0 1 2} {
        set ya [expr {$row_y([expr {1 + 2 * $r}]) + 0.665}]
        set yb [expr {$row_y([expr {2 + 2 * $r}]) + 0.665}]
        set upper [bank_mim base_a$index $col_x(6) $ya $base_unit]
        set lower [bank_mim base_b$index $col_x(6) $yb $base_b_w $base_b_h]
        set outer [bank_mim base_c$index $base_c_x $yb $base_b_w $base_b_h]
        bank_top_via $upper
        bank_top_via $outer
        rect metal3 $cmid_x0 [expr {$ya + 7.0}] [expr {$col_x(6) + 0.1}] [expr {$ya + 11.0}]
        lassign [dict get $lower top] qx0
        rect metal4 $cmid_x0 [expr {$yb + 7.0}] [expr {$qx0 + 1.0}] [expr {$yb + 11.0}]
        bank_via 3 4 [expr {$cmid_x0 + 0.05}] [expr {$yb + 7.05}] [expr {$cmid_x1 - 0.05}] [expr {$yb + 10.95}]
        set cmid_top [expr {max($cmid_top, $ya + 11.0)}]
        incr index
    }
    rect metal3 $cmid_x0 [lindex [dict get $lines pwell] 0] $cmid_x1 $cmid_top
    bank_tap_line [dict get $lines pwell] 3 $cmid_x0 $cmid_x1
    bank_reach reach pwell $cmid_x1
    set bn_top [expr {$row_y(2) + 0.665 + $base_b_h + 0.4}]
    rect metal3 $bn_x0 [lindex [dict get $lines bn] 0] $bn_x1 $bn_top
    bank_tap_line [dict get $lines bn] 3 $bn_x0 $bn_x1
    bank_reach reach bn $bn_x1

    # xmid down on metal4 from the lowest Ca stripe
    set drop_x0 [expr {$col_x(6) - 6.2}]
    set drop_x1 [expr {$col_x(6) - 4.7}]
    set ya $row_y(7)
    bank_via 4 5 $drop_x0 [expr {$ya + 5.0}] $drop_x1 [expr {$ya + 15.0}]
    rect metal4 $drop_x0 [lindex [dict get $lines xmid] 0] $drop_x1 [expr {$ya + 15.0}]
    bank_tap_line [dict get $lines xmid] 4 $drop_x0 $drop_x1
    bank_reach reach xmid $drop_x1

    # ------------------------------------------------------------------
    # C_fix west of the ring, xout stripes and xmid bottom-plate rows
    # ------------------------------------------------------------------
    set fix_columns 4
    set fix_rows [expr {$fix_count / $fix_columns}]
    set fix_plate_w [expr {$fix_unit + 1.86}]
    set fix_plate_h [expr {$fix_unit + 0.4}]
    set fix_right [expr {$xmid_x0 - 3.0}]
    set fix_left [expr {$fix_right - $fix_columns * $fix_plate_w - ($fix_columns - 1) * 1.34}]
    set xout_x1 [expr {$fix_left - 3.0}]
    set xout_x0 [expr {$xout_x1 - 6.0}]
    set fix_low $array_top
    for {set i 0} {$i < $fix_rows} {incr i} {
        set y [expr {$array_top - $fix_plate_h - $i * ($fix_plate_h + 1.3)}]
        set fix_low $y
        for {set j 0} {$j < $fix_columns} {incr j} {
            set x [expr {$fix_left + $j * ($fix_plate_w + 1.34)}]
            set unit [bank_mim fix_${i}_$j $x $y $fix_unit]
            bank_top_via $unit
            if {$j > 0} {
                rect metal3 [expr {$x - 1.44}] $y [expr {$x + 0.1}] [expr {$y + $fix_plate_h}]
            }
        }
        rect metal5 $xout_x0 [expr {$y + 0.8}] [expr {$x + $fix_unit}] [expr {$y + 21.8}]
        rect metal3 [expr {$fix_right - 0.1}] [expr {$y + 8.0}] $xmid_x1 [expr {$y + 14.0}]
        bank_via 3 5 [expr {$xmid_x0 + 0.2}] [expr {$y + 8.2}] [expr {$xmid_x1 - 0.2}] [expr {$y + 13.8}]
    }
    pin xout metal5 $xout_x0 [expr {$fix_low + 0.8}] $xout_x1 [expr {$array_top - 0.8}]
    set xmid_low [expr {min($fix_low, $row_y(7))}]
    pin xmid metal5 $xmid_x0 [expr {$xmid_low + 0.6}] $xmid_x1 [expr {$array_top - 0.8}]

    # ------------------------------------------------------------------
    # Switch array in its deep n-well
    # ------------------------------------------------------------------
    set fingers [expr {$switch_nf / $switch_rows}]

    # Straps of 2 um rather than half the finger cover fewer strips of
    # the other terminal, so less source-to-drain wiring capacitance.
    set strap 2.0
    set sw_tops {}
    set sw_bottoms {}
    for {set rs 0} {$rs < 4} {incr rs} {
        set r [expr {3 - $rs}]
        set k $rs
        set g [expr {3 - $rs}]
        for {set c 1} {$c <= 4} {incr c} {
            set bit [lindex $grid $r [expr {$c - 1}]]
            set cx [expr {$col_x($c) + $plate_w / 2.0}]
            set array [mos_array sky130_fd_pr__nfet_g5v0d10v5 switch_${rs}_$c \
                [expr {$cx - 9.36}] [expr {$sw_top0 - $rs * $sw_pitch - 34.11}] \
                $switch_w $switch_l $fingers $switch_rows $strap]
            set left   [dict get $array left]
            set right  [dict get $array right]
            set top    [dict get $array top]
            set bottom [dict get $array bottom]
            set bars   [dict get $array bars]
            if {$c == 1} {
                lappend sw_tops $top
                lappend sw_bottoms $bottom
            }

            # p-well taps of the ring
            foreach y [list $bottom $top] {
                rect via1 [expr {$left + 0.6}] [expr {$y - 0.13}] [expr {$right - 0.6}] [expr {$y + 0.13}]
            }

            if {$bit eq "d"} {
                # dummy: gate, source and drain on the p-well
                set dx0 [expr {$left - 1.5}]
                set dx1 [expr {$left - 0.8}]
                foreach bar $bars {
                    rect metal1 [expr {$dx0 + 0.1}] [lindex $bar 0] [dict get $array strip_x1] [lindex $bar 1]
                }
                rect metal1 [expr {$dx0 + 0.1}] [lindex $bars 0 0] [expr {$dx1 - 0.1}] [lindex $bars end 1]
                rect via1 [expr {$dx0 + 0.1}] [lindex $bars 0 0] [expr {$dx1 - 0.1}] [lindex $bars end 1]
                rect metal2 $dx0 [expr {$bottom - 0.25}] $dx1 [expr {$top + 0.25}]
                foreach span [concat [dict get $array source_straps] [dict get $array drain_straps]] {
                    rect metal2 $dx0 [lindex $span 0] [dict get $array strip_x0] [lindex $span 1]
                }
                continue
            }

            # source straps east, drain straps west
            lassign [bank_track source $col_x($c) $k $plate_w] sx0 sx1
            strap_out $array source_straps $sx1
            lassign [bank_track drain $col_x($c) $k $plate_w] dx0 dx1
            strap_out $array drain_straps $dx0
            foreach span [dict get $array drain_straps] {
                rect via3 $dx0 [lindex $span 0] $dx1 [lindex $span 1]
            }
            set source_low [lindex [dict get $array source_straps] 0 0]
            set drain_low  [lindex [dict get $array drain_straps] 0 0]

            # tracks from the MIM pair down to the switch
            lassign [dict get $mim_tracks source_${r}_$c] b tx0 tx1 ytop
            rect metal3 $tx0 $source_low $tx1 $ytop
            bank_tap_line [dict get $lines sa$bit] 3 $tx0 $tx1
            lassign [dict get $mim_tracks drain_${r}_$c] b tx0 tx1 ytop
            rect metal4 $tx0 $drain_low $tx1 $ytop
            bank_tap_line [dict get $lines sb$bit] 4 $tx0 $tx1

            # gate bars west to the gate track
            lassign [bank_track gate $col_x($c) $g $plate_w] gx0 gx1
            foreach bar $bars {
                rect metal1 $gx0 [lindex $bar 0] [dict get $array strip_x1] [lindex $bar 1]
            }
            dict set mim_tracks gate_${rs}_$c [list $bit $gx0 $gx1 [lindex $bars end 1]]
        }
    }

    # p-well rails between the switch rows and the spine east of them
    set spine_x0 [expr {$col_x(4) + 29.5}]
    set spine_x1 [expr {$col_x(4) + 31.5}]
    set rail_x0 [expr {$col_x(1) + 0.5}]
    set first_top [lindex $sw_tops 0]
    set last_bottom [lindex $sw_bottoms end]
    rect metal2 $rail_x0 [expr {$first_top - 0.25}] $spine_x1 [expr {$first_top + 0.8}]
    for {set rs 0} {$rs < 3} {incr rs} {
        rect metal2 $rail_x0 [expr {[lindex $sw_tops [expr {$rs + 1}]] - 0.25}] \
            $spine_x1 [expr {[lindex $sw_bottoms $rs] + 0.25}]
    }
    rect metal2 $rail_x0 [expr {$last_bottom - 0.8}] $spine_x1 [expr {$last_bottom + 0.25}]
    rect metal2 $spine_x0 [expr {$last_bottom - 0.8}] $spine_x1 [expr {$first_top + 0.8}]
    lassign [dict get $lines pwell] py0 py1
    rect metal2 $spine_x0 $py0 [expr {$col_x(4) + 36.0}] $py1

    # deep n-well and its ring, tied on the east side
    set dnw_top [expr {$first_top + 4.0}]
    set dnw_bottom [expr {$last_bottom - 4.0}]
    # The kit's procedure reads the box in internal units.
    box values [um $dnw_left] [um $dnw_bottom] [um $dnw_right] [um $dnw_top]
    units internal
    sky130::mvdeep_nwell_draw
    units microns
    rect mcon [expr {$dnw_right - 0.055}] [expr {$dnw_bottom + 1.0}] \
        [expr {$dnw_right + 0.115}] [expr {$dnw_top - 1.0}]
    rect metal1 [expr {$dnw_right - 0.115}] [expr {$dnw_bottom + 0.94}] \
        [expr {$dnw_right + 0.175}] [expr {$dnw_top - 0.94}]
    lassign [dict get $lines dnwell] ny0 ny1
    rect metal2 [expr {$dnw_right - 0.3}] $ny0 [expr {$col_x(4) + 36.0}] $ny1
    rect via1 [expr {$dnw_right - 0.115}] $ny0 [expr {$dnw_right + 0.175}] $ny1

    # gate lines under the well, up to the bundle east of it
    set gate_top [expr {$dnw_bottom - 3.0}]
    for {set b 0} {$b < 4} {incr b} {
        set gy1 [expr {$gate_top - $b * 1.4}]
        set gy0 [expr {$gy1 - 0.8}]
        set rx0 [expr {$col_x(4) + 36.0 + $b * 1.6}]
        set rx1 [expr {$rx0 + 0.6}]
        rect metal2 [expr {$col_x(1) - 8.0}] $gy0 $rx1 $gy1
        lassign [dict get $lines g$b] ly0 ly1
        rect metal3 $rx0 $gy0 $rx1 $ly1
        bank_tap_line [list $gy0 $gy1] 3 $rx0 $rx1
        bank_tap_line [list $ly0 $ly1] 3 $rx0 $rx1
        set gate_line($b) [list $gy0 $gy1]
    }
    dict for {key value} $mim_tracks {
        if {![string match gate_* $key]} {
            continue
        }
        lassign $value bit gx0 gx1 ytop
        lassign $gate_line($bit) gy0 gy1
        rect metal1 $gx0 $gy0 $gx1 $ytop
        rect via1 [expr {$gx0 - 0.02}] $gy0 [expr {$gx1 + 0.02}] $gy1
    }

    # ------------------------------------------------------------------
    # Bus bundle
    # ------------------------------------------------------------------
    set bias_x0 [expr {$col_x(4) + 46.0}]
    set row_top [expr {$bundle_bottom - 2.0}]

    # bias parts in one row below the bundle, then decoupling below
    set x $bias_x0
    set stubs {}
    foreach {name model length left_net right_net} $resistors {
        set part [bank_resistor $name $model $length $x $row_top]
        foreach net [list $left_net $right_net] ex [dict get $part ends] {
            lappend stubs $net 1 [expr {$ex - 0.115}] [expr {$ex + 0.115}] [dict get $part stub_top]
        }
        set x [expr {[dict get $part right] + 2.5}]
    }
    set x [expr {$x + 2.0}]
    for {set k 0} {$k < 4} {incr k} {
        foreach device {sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__nfet_g5v0d10v5} \
                w [list $level_p_w $level_n_w] ring {vcode vss} source {vhi vlo} kind {p n} {
            set part [bank_level_device $device level_${kind}$k $w $x $row_top]
            set cy [dict get $part cy]
            foreach key {ring source drain} net [list $ring $source lev$k] {
                set sx [dict get $part $key]
                lappend stubs $net 3 [expr {$sx - 0.15}] [expr {$sx + 0.15}] [expr {$cy - 0.15}]
            }
            set gx [dict get $part gate]
            lappend stubs code$k 1 [expr {$gx - 0.115}] [expr {$gx + 0.115}] [dict get $part pad]
            set x [expr {$x + 7.0}]
        }
    }
    set bias_x1 [expr {$x + 4.0}]

    foreach {net metal sx0 sx1 sy} $stubs {
        lassign [dict get $lines $net] ly0 ly1
        rect metal$metal $sx0 $sy $sx1 $ly1
        bank_tap_line [list $ly0 $ly1] $metal $sx0 $sx1
        bank_reach reach $net $sx1
    }

    # decoupling MIM: v_hi units first, bottom plates on vss
    set decap_columns 7
    set dplate_w [expr {$decap_unit + 1.86}]
    set dplate_h [expr {$decap_unit + 0.4}]
    set decap_top [expr {$row_top - 48.0}]
    set count [expr {$hi_count + $lo_count}]
    set stripe {}
    for {set i 0} {$i < $count} {incr i} {
        set row [expr {$i / $decap_columns}]
        set j [expr {$i % $decap_columns}]
        set x [expr {$bias_x0 + $j * ($dplate_w + 1.34)}]
        set y [expr {$decap_top - $dplate_h - $row * ($dplate_h + 1.3)}]
        set unit [bank_mim decap_$i $x $y $decap_unit]
        bank_top_via $unit
        if {$j > 0} {
            rect metal3 [expr {$x - 1.44}] $y [expr {$x + 0.1}] [expr {$y + $dplate_h}]
        } else {
            rect metal3 [expr {$x - 3.0}] [expr {$y + 8.0}] [expr {$x + 0.1}] [expr {$y + 14.0}]
        }
        set net [expr {$i < $hi_count ? "vhi" : "vlo"}]
        dict lappend stripe ${net}_$row $x $y
    }
    dict for {key corners} $stripe {
        set xs [lmap {x y} $corners {set x}]
        set y [lindex $corners 1]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $decap_unit}]
        rect metal5 $x0 [expr {$y + 0.8}] $x1 [expr {$y + 21.8}]
        set stripe_at($key) [list $x0 $x1 $y]
    }
    lassign $stripe_at(vlo_0) x0 x1 y
    lassign $stripe_at(vlo_1) bx0 bx1 by
    rect metal5 [expr {$x1 - 6.0}] [expr {$by + 0.8}] $x1 [expr {$y + 21.8}]
    set vss_riser [expr {$bias_x0 - 3.0}]
    rect metal3 $vss_riser [expr {$by + 8.0}] [expr {$vss_riser + 1.5}] [lindex [dict get $lines vss] 1]
    bank_tap_line [dict get $lines vss] 3 $vss_riser [expr {$vss_riser + 1.5}]

    # v_hi and v_lo up on metal5 over the resistors
    foreach net {vhi vlo} key {vhi_0 vlo_0} {
        lassign $stripe_at($key) sx0 sx1 sy
        set rx0 [expr {$sx0 + 4.0}]
        lassign [dict get $lines $net] ly0 ly1
        rect metal5 $rx0 [expr {$sy + 0.8}] [expr {$rx0 + 2.0}] [expr {$ly1 + 0.6}]
        bank_via 4 5 [expr {$rx0 + 0.4}] [expr {$ly0 - 0.3}] [expr {$rx0 + 1.6}] [expr {$ly1 + 0.3}]
        bank_tap_line [list $ly0 $ly1] 4 [expr {$rx0 + 0.4}] [expr {$rx0 + 1.6}]
        bank_reach reach $net [expr {$rx0 + 1.6}]
    }

    # lines, ports and probed nets; a line ends past its last tap, and
    # a port line runs on to the east edge for its pin
    set bus_x0 [expr {$col_x(1) - 8.0}]
    set bus_x1 [expr {max($bias_x1, $xin_x1 + 2.0)}]
    set ports {code0 code1 code2 code3 vcode vss pwell dnwell}
    foreach name [concat $line_names $extra_names] {
        lassign [dict get $lines $name] y0 y1
        set x0 [expr {$name in $line_names ? $bus_x0 : $col_x(4) + 35.0}]
        if {$name in {pwell dnwell}} {
            set x0 [expr {$col_x(4) + 36.0}]
        }
        set x1 [expr {$name in $ports ? $bus_x1 : [dict get $reach $name] + 2.0}]
        rect metal2 $x0 $y0 $x1 $y1
        if {$name ni {lev0 lev1 lev2 lev3 xmid bn}} {
            pin $name metal2 [expr {$x1 - 4.0}] $y0 $x1 $y1
        }
    }
}

# ----------------------------------------------------------------------
# drain_clamp
# ----------------------------------------------------------------------
# The 10 x 20 um diode sits west of the reservoir, 56 MIM units of 30 um
# in eight rows of seven, with the bleed and the midpoint divider below
# them. The drain enters on a metal3 sheet over the whole anode, stacked
# down to it, because the clamp carries the ring current. The cathode's
# n-well ring goes up to a metal2 ring and east to a metal5 spine that
# feeds the upper four rows' stripes over their top plates. Those rows'
# bottom plates form the middle sheet, which an east metal5 bar takes to
# the lower four rows' stripes. The lower rows' bottom plates form the
# vss sheet. The diode's outer p-tap ring and the resistors' rings are
# tied to vss on metal1.

# Rectangular ring of one layer around cx cy, its centre line hx and
# hy from the centre, width wide
proc draw::ring {layer cx cy hx hy width} {
    set half [expr {$width / 2.0}]
    foreach y [list [expr {$cy - $hy}] [expr {$cy + $hy}]] {
        rect $layer [expr {$cx - $hx - $half}] [expr {$y - $half}] \
            [expr {$cx + $hx + $half}] [expr {$y + $half}]
    }
    foreach x [list [expr {$cx - $hx}] [expr {$cx + $hx}]] {
        rect $layer [expr {$x - $half}] [expr {$cy - $hy - $half}] \
            [expr {$x + $half}] [expr {$cy + $hy + $half}]
    }
}

proc draw::draw_drain_clamp {} {
    # sizes of spice/drain_clamp.spice
    set diode_w    10.0
    set diode_l    20.0
    set unit       30.0
    set columns    7
    set rows       8
    set lower_rows 4
    set bleed_l    88.9
    set divider_l  250.0

    # ------------------------------------------------------------------
    # Diode
    # ------------------------------------------------------------------
    # The generator's fixed box is the centre line of the n-tap ring,
    # and the p-tap ring lies 1.05 um outside it. Both rings come with
    # local interconnect only.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__diode_pd2nw_11v0 diode \
        w $diode_w l $diode_l
    set fixed [cellname property [instance list celldef diode] FIXED_BBOX]
    lassign $fixed fixed_left fixed_bottom fixed_right fixed_top
    set cx [expr {-$fixed_left}]
    set cy [expr {-$fixed_bottom}]
    set tap_x [expr {($fixed_right - $fixed_left) / 2.0}]
    set tap_y [expr {($fixed_top - $fixed_bottom) / 2.0}]
    set guard_x [expr {$tap_x + 1.05}]
    set guard_y [expr {$tap_y + 1.05}]
    set anode_x [expr {$diode_w / 2.0 - 0.35}]
    set anode_y [expr {$diode_l / 2.0 - 0.35}]

    # anode up to the drain sheet
    bank_via 1 3 [expr {$cx - $anode_x + 0.05}] [expr {$cy - $anode_y + 0.05}] \
        [expr {$cx + $anode_x - 0.05}] [expr {$cy + $anode_y - 0.05}]
    rect metal3 [expr {$cx - $tap_x - 8.0}] [expr {$cy - $anode_y}] [expr {$cx + $anode_x}] [expr {$cy + $anode_y}]
    pin drain metal3 [expr {$cx - $tap_x - 8.0}] [expr {$cy - $anode_y}] \
        [expr {$cx - $tap_x - 4.0}] [expr {$cy + $anode_y}]

    # cathode ring up to a metal2 ring, then to metal5 on the east side
    ring mcon   $cx $cy $tap_x $tap_y 0.17
    ring metal1 $cx $cy $tap_x $tap_y 0.43
    ring via1   $cx $cy $tap_x $tap_y 0.26
    ring metal2 $cx $cy [expr {$tap_x + 0.935}] [expr {$tap_y + 0.935}] 2.3
    set spine_x0 [expr {$cx + $tap_x + 0.35}]
    set spine_x1 [expr {$spine_x0 + 3.2}]
    bank_via 2 5 [expr {$spine_x0 + 0.15}] [expr {$cy - $anode_y + 1.0}] \
        [expr {$spine_x0 + 1.45}] [expr {$cy + $anode_y - 1.0}]

    # p-tap ring
    ring mcon   $cx $cy $guard_x $guard_y 0.17
    ring metal1 $cx $cy $guard_x $guard_y 0.29

    # ------------------------------------------------------------------
    # Reservoir
    # ------------------------------------------------------------------
    # Rows below lower_rows hold the group from the middle to vss, the
    # rows above it the group from the reservoir to the middle.
    set plate_w [expr {$unit + 1.86}]
    set plate_h [expr {$unit + 0.4}]
    set array_x0 [expr {$spine_x1 + 2.0}]
    set array_y0 [expr {$cy - ($rows * $plate_h + ($rows - 1) * 1.3) / 2.0}]
    for {set j 0} {$j < $columns} {incr j} {
        set col_x($j) [expr {$array_x0 + $j * ($plate_w + 1.34)}]
    }
    for {set i 0} {$i < $rows} {incr i} {
        set row_y($i) [expr {$array_y0 + $i * ($plate_h + 1.3)}]
    }
    set last [expr {$columns - 1}]
    set top_row [expr {$rows - 1}]
    set array_x1 [expr {$col_x($last) + $plate_w}]
    set array_y1 [expr {$row_y($top_row) + $plate_h}]
    set middle_y0 $row_y($lower_rows)
    set bar_x0 [expr {$array_x1 + 2.0}]
    set bar_x1 [expr {$bar_x0 + 3.2}]

    for {set i 0} {$i < $rows} {incr i} {
        set y $row_y($i)
        for {set j 0} {$j < $columns} {incr j} {
            set x $col_x($j)
            set unit_shapes [bank_mim reservoir_${i}_$j $x $y $unit]
            bank_top_via $unit_shapes
            if {$j > 0} {
                rect metal3 [expr {$x - 1.44}] $y [expr {$x + 0.1}] [expr {$y + $plate_h}]
            }
            if {$i > 0 && $i != $lower_rows} {
                rect metal3 $x [expr {$y - 1.4}] [expr {$x + $plate_w}] [expr {$y + 0.1}]
            }
        }
        if {$i < $lower_rows} {
            rect metal5 $col_x(0) [expr {$y + 0.8}] $bar_x1 [expr {$y + $plate_h - 0.8}]
        } else {
            rect metal5 $spine_x0 [expr {$y + 0.8}] [expr {$col_x($last) + $unit}] [expr {$y + $plate_h - 0.8}]
        }
    }

    # middle sheet east to the bar, the bar down to the lower stripes
    rect metal3 [expr {$array_x1 - 0.1}] $middle_y0 $bar_x1 $array_y1
    bank_via 3 5 [expr {$bar_x0 + 0.4}] [expr {$middle_y0 + 1.0}] \
        [expr {$bar_x1 - 0.4}] [expr {$middle_y0 + $plate_h - 1.0}]
    rect metal5 $bar_x0 [expr {$row_y(0) + 0.8}] $bar_x1 [expr {$middle_y0 + $plate_h - 0.8}]
    pin middle metal5 $bar_x0 [expr {$row_y(0) + 0.8}] $bar_x1 [expr {$row_y(0) + 4.8}]

    # ------------------------------------------------------------------
    # Divider and bleed
    # ------------------------------------------------------------------
    # West to east: the divider's upper half, its lower half, the bleed.
    set top [expr {$array_y0 - 3.0}]
    set upper [bank_resistor divider_top 0p35 $divider_l [expr {$array_x0 + 2.0}] $top]
    set lower [bank_resistor divider_bottom 0p35 $divider_l [expr {[dict get $upper right] + 2.0}] $top]
    set bleed [bank_resistor bleed 0p35 $bleed_l [expr {[dict get $lower right] + 2.0}] $top]
    set end_y [expr {$array_y0 - 4.3}]
    set route_y [expr {$end_y + 1.8}]

    # reservoir ends on a metal4 route west to the spine. Where metal3
    # is only a step of a stack, a 0.7 um pad meets its least area.
    lassign [dict get $upper ends] upper_reservoir upper_middle
    lassign [dict get $lower ends] lower_middle lower_vss
    lassign [dict get $bleed ends] bleed_reservoir bleed_vcode
    foreach x [list $upper_reservoir $bleed_reservoir $upper_middle $lower_middle] {
        rect metal3 [expr {$x - 0.35}] [expr {$end_y - 0.35}] [expr {$x + 0.35}] [expr {$end_y + 0.35}]
    }
    foreach x [list $upper_reservoir $bleed_reservoir] {
        bank_stack 1 4 $x $end_y
        rect metal4 [expr {$x - 0.5}] [expr {$end_y - 0.6}] [expr {$x + 0.5}] [expr {$route_y + 0.5}]
    }
    rect metal4 [expr {$spine_x0 + 0.2}] [expr {$route_y - 0.5}] [expr {$bleed_reservoir + 0.5}] [expr {$route_y + 0.5}]
    bank_stack 4 5 [expr {($spine_x0 + $spine_x1) / 2.0}] $route_y

    # middle ends up to the lowest stripe
    foreach x [list $upper_middle $lower_middle] {
        bank_stack 1 5 $x $end_y
        rect metal5 [expr {$x - 0.8}] [expr {$end_y - 0.75}] \
            [expr {$x + 0.8}] [expr {$array_y0 + 2.0}]
    }

    # vss end into the vss sheet
    bank_stack 1 3 $lower_vss $end_y
    rect metal3 [expr {$lower_vss - 0.3}] [expr {$end_y - 0.3}] \
        [expr {$lower_vss + 0.3}] [expr {$array_y0 + 0.5}]

    # vcode end east to its pin on metal2
    bank_stack 1 2 $bleed_vcode $end_y
    rect metal2 [expr {$bleed_vcode - 0.3}] [expr {$end_y - 0.3}] [expr {$bar_x1 + 4.0}] [expr {$end_y + 0.3}]
    pin vcode metal2 $bar_x1 [expr {$end_y - 0.3}] [expr {$bar_x1 + 4.0}] [expr {$end_y + 0.3}]

    # spine from the route to the top row
    rect metal5 $spine_x0 [expr {$route_y - 0.75}] $spine_x1 [expr {$array_y1 - 0.8}]
    pin reservoir metal5 $spine_x0 [expr {$cy - 2.0}] $spine_x1 [expr {$cy + 2.0}]

    # ------------------------------------------------------------------
    # vss
    # ------------------------------------------------------------------
    # Each resistor's ring is tied at its bottom side to the bus, and the
    # vss sheet comes down to the bus on metal3 at the west edge.
    set bus_y1 [expr {[dict get $upper bottom] - 2.0}]
    set bus_y0 [expr {$bus_y1 - 2.0}]
    foreach part [list $upper $lower $bleed] {
        set left [dict get $part left]
        set right [dict get $part right]
        set bottom [dict get $part bottom]
        rect mcon [expr {$left + 0.6}] [expr {$bottom - 0.085}] \
            [expr {$right - 0.6}] [expr {$bottom + 0.085}]
        rect metal1 [expr {$left + 0.3}] [expr {$bottom - 0.145}] \
            [expr {$right - 0.3}] [expr {$bottom + 0.145}]
        rect metal1 [expr {$left + 0.3}] $bus_y0 [expr {$left + 1.3}] [expr {$bottom + 0.145}]
    }
    rect metal1 [expr {$cx - 1.0}] $bus_y0 [expr {$cx + 1.0}] [expr {$cy - $guard_y + 0.145}]
    rect metal1 [expr {$cx - $tap_x - 8.0}] $bus_y0 [expr {[dict get $bleed left] + 1.3}] $bus_y1
    bank_stack 1 3 [expr {$array_x0 + 0.5}] [expr {($bus_y0 + $bus_y1) / 2.0}]
    rect metal3 [expr {$array_x0 + 0.2}] [expr {($bus_y0 + $bus_y1) / 2.0}] \
        [expr {$array_x0 + 0.8}] [expr {$array_y0 + 0.5}]
    pin vss metal1 [expr {$cx - $tap_x - 8.0}] $bus_y0 [expr {$cx - $tap_x - 4.0}] $bus_y1
}

# ----------------------------------------------------------------------
# drv_last
# ----------------------------------------------------------------------
# Four slices side by side, slice 0 at the west, with the clock
# inverter west of them. A slice's leg lies at the south edge, and its
# gate bus runs out to the gate pin there. Above the legs, the supply
# and clock lines cross every slice on metal4. Above them, each slice's
# logic sits in one column of device columns with a channel of metal3
# tracks (one a net) to the east and its MIM units east of the channel.
# Every logic terminal leaves east on its own metal2 stub to its net's
# track, so no two stubs share a height.

namespace eval draw {
    # Single-finger rows of a device column: the strips lie strip um
    # either side of the centre, the first diffusion lies ring um above
    # the ring's centre line, and rows lie gap um apart.
    variable column_device {
        sky130_fd_pr__nfet_01v8      {l 0.15 strip 0.22  ring 0.475 gap 0.78  pad_gap 0.16}
        sky130_fd_pr__pfet_01v8      {l 0.15 strip 0.22  ring 0.475 gap 0.825 pad_gap 0.205}
        sky130_fd_pr__nfet_g5v0d10v5 {l 0.5  strip 0.395 ring 0.655 gap 0.78  pad_gap 0.16}
        sky130_fd_pr__pfet_g5v0d10v5 {l 0.5  strip 0.395 ring 0.655 gap 0.825 pad_gap 0.205}
    }

    # Logic tracks, west to east, with a dash for an empty slot. Nets
    # that switch in opposite directions (in and inb, ampin, ampb, ampr
    # and amp) are kept apart, because their coupling counts twice.
    variable logic_nets {vss in vdrv inb off en heldb held - ampin - ampb - ampr - amp}
    variable track_pitch 1.2
    variable track_span {}
}

# Device column: rows of single-finger devices w wide in one ring, the
# ring's west side at x and its south side at y. Each row gets a via1
# on its source strip (west, low), its drain strip (east, high) and its
# gate pad, and the ring one on its south and north sides. Magic wants
# metal1 0.03 um beyond a via1 over its whole side, and the kit's strips,
# pads and rings are narrower than the via, so each via gets its own
# metal1 pad.
proc draw::column {device name x y w rows} {
    variable column_device
    foreach key {l strip ring gap pad_gap} {
        set $key [dict get $column_device $device $key]
    }

    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $w l $l nf 1 m $rows \
        guard 1 topc 1 botc 0 viagt 100 viagb 100
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set cx  [expr {$x - $left}]
    set top [expr {$y + $top - $bottom}]

    set points {}
    for {set j 0} {$j < $rows} {incr j} {
        set diff [expr {$y + $ring + $j * ($w + $gap)}]
        set source [list [expr {$cx - $strip}] [expr {$diff + 0.23}]]
        set drain  [list [expr {$cx + $strip}] [expr {$diff + $w - 0.23}]]
        set gate   [list $cx [expr {$diff + $w + $pad_gap + 0.115}]]
        foreach point [list $source $drain] {
            lassign $point px py
            rect metal1 [expr {$px - 0.13}] [expr {$py - 0.19}] [expr {$px + 0.13}] [expr {$py + 0.19}]
            rect via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
        }
        lappend points [list $source $drain $gate]
    }
    foreach point [concat [lmap row $points {lindex $row 2}] [list [list $cx $y] [list $cx $top]]] {
        lassign $point px py
        rect metal1 [expr {$px - 0.19}] [expr {$py - 0.13}] [expr {$px + 0.19}] [expr {$py + 0.13}]
        rect via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
    }
    return [dict create cx $cx bottom $y top $top rows $points]
}

# Metal2 stub from a point to the track at x = track
proc draw::stub {point track} {
    lassign $point x y
    rect metal2 [expr {min($x, $track) - 0.2}] [expr {$y - 0.13}] \
        [expr {max($x, $track) + 0.2}] [expr {$y + 0.13}]
    bank_via 2 3 [expr {$track - 0.14}] [expr {$y - 0.14}] [expr {$track + 0.14}] [expr {$y + 0.14}]
    reach $track $y
}

proc draw::reach {track y} {
    variable track_span
    set key [format %.3f $track]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        set y0 [expr {min($low, $y)}]
        set y1 [expr {max($high, $y)}]
    } else {
        set y0 $y
        set y1 $y
    }
    dict set track_span $key [list $y0 $y1]
}

# Every track from its lowest to its highest tap
proc draw::tracks {} {
    variable track_span
    dict for {key span} $track_span {
        lassign $span low high
        rect metal3 [expr {$key - 0.2}] [expr {$low - 0.25}] [expr {$key + 0.2}] [expr {$high + 0.25}]
    }
    set track_span {}
}

# Rows of a column to their tracks, nets {source drain gate} a row, and
# the ring to its rail
proc draw::wire_column {column nets tracks rail} {
    foreach points [dict get $column rows] row $nets {
        foreach point $points net $row {
            stub $point [dict get $tracks $net]
        }
    }
    foreach y [list [dict get $column bottom] [dict get $column top]] {
        stub [list [dict get $column cx] $y] [dict get $tracks $rail]
    }
}

# MIM unit with its top plate on metal4 west to a track
proc draw::logic_mim {name x y w track} {
    set unit [bank_mim $name $x $y $w]
    lassign [dict get $unit top] x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    rect metal4 [expr {$track - 0.25}] [expr {$ym - 0.5}] [expr {$x0 + 1.0}] [expr {$ym + 0.5}]
    bank_via 3 4 [expr {$track - 0.16}] [expr {$ym - 0.16}] [expr {$track + 0.16}] [expr {$ym + 0.16}]
    reach $track $ym
    return $unit
}

# ----------------------------------------------------------------------
# drv_last structures
# ----------------------------------------------------------------------

proc draw::drv_clock {x y tracks sizes} {
    set n [column sky130_fd_pr__nfet_01v8 clock_n $x $y [dict get $sizes clock_n] 1]
    wire_column $n {{vss inb in}} $tracks vss
    set p [column sky130_fd_pr__pfet_01v8 clock_p $x [expr {[dict get $n top] + 2.5}] \
        [dict get $sizes clock_p] 1]
    wire_column $p {{vdrv inb in}} $tracks vdrv
    return [dict get $p top]
}

proc draw::drv_off {slice x y tracks rows n_w p_w} {
    set n [column sky130_fd_pr__nfet_01v8 off${slice}_n $x $y $n_w $rows]
    wire_column $n [lrepeat $rows {vss off en}] $tracks vss
    set p [column sky130_fd_pr__pfet_01v8 off${slice}_p $x [expr {[dict get $n top] + 2.5}] $p_w $rows]
    wire_column $p [lrepeat $rows {vdrv off en}] $tracks vdrv
    return [dict get $p top]
}

# Latch and the amplitude buffer, p rows in one column and n rows in
# the next. The rows on held and ampin meet at the joint between the
# columns, where the storage MIM lies, because their wiring adds to the
# MIM that the w = 1 um pass gates must charge in half a cycle.
proc draw::drv_latch {slice x y tracks mim_x sizes fbi_rows} {
    set parts [list \
        p [concat [lrepeat $fbi_rows {vdrv en heldb}] \
            {{vdrv heldb held} {en held in} {ampin held inb} {vdrv ampin ampb}}] \
        n [concat {{vss ampin ampb} {ampin held in} {en held inb} {vss heldb held}} \
            [lrepeat $fbi_rows {vss en heldb}]]]
    foreach {kind rows} $parts {
        set rail [expr {$kind eq "p" ? "vdrv" : "vss"}]
        set column [column sky130_fd_pr__${kind}fet_01v8 latch${slice}_$kind $x $y \
            [dict get $sizes latch_$kind] [llength $rows]]
        wire_column $column $rows $tracks $rail
        if {$kind eq "p"} {
            set joint [dict get $column top]
        }
        set y [expr {[dict get $column top] + 2.5}]
    }

    set w [dict get $sizes mim]
    set units {}
    foreach name {keep slow} net {held ampb} dy [list [expr {-$w - 1.0}] 1.0] {
        lappend units [logic_mim $name$slice $mim_x [expr {$joint + $dy}] $w [dict get $tracks $net]]
    }
    return [list [expr {$y - 2.5}] $units]
}

# Thick-oxide input inverter and its filter resistor, which lies
# upright with its ends on metal1 and its ring tied to vss
proc draw::drv_input {slice x y tracks sizes} {
    box values [um $x] [um $y] [um $x] [um $y]
    set name filter$slice
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l [dict get $sizes filter_l] guard 1
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set cx [expr {$x - $left}]
    set cy [expr {$y - $bottom}]
    set ring_y $y
    rect mcon [expr {$cx - 0.4}] [expr {$ring_y - 0.085}] [expr {$cx + 0.4}] [expr {$ring_y + 0.085}]
    rect metal1 [expr {$cx - 0.45}] [expr {$ring_y - 0.145}] [expr {$cx + 0.45}] [expr {$ring_y + 0.145}]
    set end [expr {[dict get $sizes filter_l] / 2.0 + 1.0}]
    foreach point [list [list $cx $ring_y] [list $cx [expr {$cy - $end}]] [list $cx [expr {$cy + $end}]]] \
            net {vss ampr ampb} {
        lassign $point px py
        rect metal1 [expr {$px - 0.13}] [expr {$py - 0.19}] [expr {$px + 0.13}] [expr {$py + 0.19}]
        rect via1 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$py + 0.13}]
        stub $point [dict get $tracks $net]
    }
    set y [expr {$cy + $top + 3.0}]

    set n [column sky130_fd_pr__nfet_g5v0d10v5 input${slice}_n $x $y [dict get $sizes input_n] 1]
    wire_column $n {{vss ampr amp}} $tracks vss
    set rows [dict get $sizes input_p_rows]
    set p [column sky130_fd_pr__pfet_g5v0d10v5 input${slice}_p $x [expr {[dict get $n top] + 3.0}] \
        [dict get $sizes input_p] $rows]
    wire_column $p [lrepeat $rows {vdrv ampr amp}] $tracks vdrv
    return [dict get $p top]
}

# One row of nf leg fingers in its ring, with a dummy finger beyond each
# end strip of the outer net. The dummy's gate is tied to the ring, or
# to the outer net when that is no rail, so that netgen drops it. The real
# fingers' strips alternate outer and inner nets from the west end. The
# outer strap lies along the lower end and the inner strap along the
# upper end. The top bar (odd fingers) leaves west and the bottom bar
# (even fingers) east, because the west dummy's pad is at the bottom
# and an east dummy's at the top.
proc draw::leg_array {device name x y w nf {dummy ring}} {
    variable pad
    set pad_gap [dict get $draw::device $device pad_gap]
    set pitch   [pitch $device 0.15]
    set east    [expr {$nf % 2 == 0}]
    set fingers [expr {$nf + 1 + $east}]
    set strap   [expr {$w / 2.0 - 0.45}]

    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name w $w l 0.15 nf $fingers m 1 \
        guard 1 viagt 100 viagb 100
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] left bottom right top
    set cx [expr {$x - $left}]
    set cy [expr {$y - $bottom}]
    set strip_x0 [expr {$cx - $fingers * $pitch / 2.0}]
    set strip_x1 [expr {$cx + $fingers * $pitch / 2.0}]
    set diff_y0  [expr {$cy - $w / 2.0}]
    set diff_y1  [expr {$cy + $w / 2.0}]
    set ring_top [expr {$cy + $top}]
    set outer [list [expr {$diff_y0 + 0.25}] [expr {$diff_y0 + 0.25 + $strap}]]
    set inner [list [expr {$diff_y1 - 0.25 - $strap}] [expr {$diff_y1 - 0.25}]]

    # straps
    foreach span [list $outer $inner] {
        rect metal2 [expr {$strip_x0 - 0.2}] [lindex $span 0] [expr {$strip_x1 + 0.2}] [lindex $span 1]
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$strip_x0 + $i * $pitch}]
        set span [expr {($i % 2 == 1 || $i == 0 || ($east && $i == $fingers)) ? $outer : $inner}]
        rect metal1 [expr {$sx - 0.13}] [expr {[lindex $span 0] - 0.06}] \
            [expr {$sx + 0.13}] [expr {[lindex $span 1] + 0.06}]
        rect via1 [expr {$sx - 0.13}] [lindex $span 0] [expr {$sx + 0.13}] [lindex $span 1]
    }

    # dummy gates
    set fx [expr {$strip_x0 + 0.5 * $pitch}]
    if {$dummy eq "ring"} {
        rect metal1 [expr {$fx - 0.145}] $y [expr {$fx + 0.145}] [expr {$diff_y0 - $pad_gap}]
    } else {
        rect metal1 [expr {$strip_x0 - 0.115}] [expr {$diff_y0 - $pad_gap - $pad}] \
            [expr {$strip_x0 + $pitch + 0.115}] [expr {$diff_y0 + 0.3}]
    }
    if {$east} {
        set fx [expr {$strip_x1 - 0.5 * $pitch}]
        if {$dummy eq "ring"} {
            rect metal1 [expr {$fx - 0.145}] [expr {$diff_y1 + $pad_gap}] [expr {$fx + 0.145}] $ring_top
        } else {
            rect metal1 [expr {$strip_x1 - $pitch - 0.115}] [expr {$diff_y1 - 0.3}] \
                [expr {$strip_x1 + 0.115}] [expr {$diff_y1 + $pad_gap + $pad}]
        }
    }

    set last_top [expr {$nf % 2 == 1 ? $nf : $nf - 1}]
    set top_end  [expr {$strip_x0 + ($last_top + 0.5) * $pitch + 0.145}]
    set bottom_end [expr {$strip_x0 + 2.5 * $pitch - 0.145}]
    return [dict create cx $cx left $x bottom $y right [expr {$cx + $right}] top $ring_top \
        strip_x0 $strip_x0 strip_x1 $strip_x1 source_straps [list $outer] drain_straps [list $inner] \
        top_bar [list [expr {$diff_y1 + $pad_gap}] [expr {$diff_y1 + $pad_gap + $pad}] $top_end] \
        bottom_bar [list [expr {$diff_y0 - $pad_gap - $pad}] [expr {$diff_y0 - $pad_gap}] $bottom_end]]
}

# Leg of one slice, south to north: pull, hold, push, pen, mid. Each
# side has one metal3 bus in segments (west: vss, then mid; east: gate,
# vdrv, then vss) and two metal2 gate lines.
proc draw::drv_leg {slice x w sizes} {
    set ring_x [expr {$x + 4.6}]
    set y 0.0
    set arrays {}
    foreach part {pull hold push pen mid} device {nfet nfet pfet pfet nfet} nf $sizes \
            dummy {ring ring outer ring ring} {
        set array [leg_array sky130_fd_pr__${device}_01v8 leg${slice}_$part $ring_x $y $w $nf $dummy]
        dict set arrays $part $array
        set y [expr {[dict get $array top] + 2.5}]
    }
    set right [tcl::mathfunc::max {*}[lmap part [dict keys $arrays] {dict get $arrays $part right}]]
    set lines [dict create w,in [expr {$x + 2.8}] w,off [expr {$x + 3.6}] \
        e,off [expr {$right + 1.0}] e,in [expr {$right + 1.8}]]
    set bus [dict create w [expr {$x + 1.0}] e [expr {$right + 3.6}]]

    # part, sides of the outer and inner straps, gate, ring side
    set plan {
        pull w e in  w
        hold w e off w
        push w e in  -
        pen  e w off e
        mid  e w off e
    }
    foreach {part outer inner gate ring} $plan {
        set array [dict get $arrays $part]
        strap_out $array source_straps [dict get $bus $outer]
        strap_out $array drain_straps [dict get $bus $inner]
        if {$ring ne "-"} {
            set x0 [expr {[dict get $array left] + 0.6}]
            set x1 [expr {[dict get $array right] - 0.6}]
            foreach y [list [dict get $array bottom] [dict get $array top]] {
                rect metal1 [expr {$x0 - 0.06}] [expr {$y - 0.13}] [expr {$x1 + 0.06}] [expr {$y + 0.13}]
            }
            ring_tie $array $x0 $x1 [dict get $bus $ring]
        }

        lassign [dict get $array top_bar] y0 y1 x1
        set lx [dict get $lines w,$gate]
        rect metal1 [expr {$lx - 0.2}] $y0 $x1 $y1
        set ym [expr {($y0 + $y1) / 2.0}]
        rect metal1 [expr {$lx - 0.19}] [expr {$ym - 0.13}] [expr {$lx + 0.19}] [expr {$ym + 0.13}]
        rect via1 [expr {$lx - 0.13}] [expr {$ym - 0.13}] [expr {$lx + 0.13}] [expr {$ym + 0.13}]
        lassign [dict get $array bottom_bar] y0 y1 x0
        set lx [dict get $lines e,$gate]
        rect metal1 $x0 $y0 [expr {$lx + 0.2}] $y1
        set ym [expr {($y0 + $y1) / 2.0}]
        rect metal1 [expr {$lx - 0.19}] [expr {$ym - 0.13}] [expr {$lx + 0.19}] [expr {$ym + 0.13}]
        rect via1 [expr {$lx - 0.13}] [expr {$ym - 0.13}] [expr {$lx + 0.13}] [expr {$ym + 0.13}]
    }

    # push ring to the pen ring, which is tied to vdrv
    set push [dict get $arrays push]
    set pen  [dict get $arrays pen]
    rect metal1 [expr {$ring_x + 0.6}] [expr {[dict get $push top] - 0.1}] \
        [expr {[dict get $push right] - 0.6}] [expr {[dict get $pen bottom] + 0.1}]

    # bus segments
    set west [list $x [expr {$x + 2.0}]]
    set east [list [expr {$right + 2.6}] [expr {$right + 4.6}]]
    foreach {side first last low} {w pull hold 0 w push mid 0 e pull push -3.0 e pen pen 0 e mid mid 0} {
        lassign [expr {$side eq "w" ? $west : $east}] x0 x1
        set y0 [expr {[dict get $arrays $first bottom] - 0.3 + $low}]
        set y1 [expr {[dict get $arrays $last top] + 0.3}]
        rect metal3 $x0 $y0 $x1 $y1
    }
    lassign $east x0 x1
    pin gate$slice metal3 $x0 -3.3 $x1 -1.3

    return [dict create lines $lines west $west east $east arrays $arrays \
        top [dict get $arrays mid top] right [lindex $east 1]]
}

# Leg supplies and gate lines up to the metal4 lines
proc draw::drv_leg_rise {leg band connector} {
    set arrays [dict get $leg arrays]
    lassign [dict get $leg west] wx0 wx1
    lassign [dict get $leg east] ex0 ex1
    lassign [dict get $band vdrv] vdrv_y0 vdrv_y1
    lassign [dict get $band vss] vss_y0 vss_y1
    lassign [dict get $band in] in_y0 in_y1
    set bottom [expr {[dict get $arrays pull bottom] - 0.5}]

    # pen's vdrv on metal4
    lassign [lindex [dict get $arrays pen source_straps] 0] sy0 sy1
    bank_via 3 4 [expr {$ex0 + 0.2}] $sy0 [expr {$ex1 - 0.2}] $sy1
    rect metal4 $ex0 $sy0 $ex1 $vdrv_y1

    # mid's vss on metal3
    set mid_top [expr {[dict get $arrays mid top] + 0.3}]
    rect metal3 $ex0 $mid_top $ex1 $vss_y1
    bank_via 3 4 [expr {$ex0 + 0.2}] [expr {$vss_y0 + 0.2}] [expr {$ex1 - 0.2}] [expr {$vss_y1 - 0.2}]

    # pull and hold's vss on metal5
    lassign [lindex [dict get $arrays hold source_straps] 0] sy0 sy1
    bank_via 3 5 [expr {$wx0 + 0.25}] $sy0 [expr {$wx1 - 0.25}] $sy1
    rect metal5 [expr {$wx0 + 0.1}] $sy0 [expr {$wx1 - 0.1}] $vss_y1
    bank_via 4 5 [expr {$wx0 + 0.25}] [expr {$vss_y0 + 0.3}] [expr {$wx1 - 0.25}] [expr {$vss_y1 - 0.3}]

    # gate lines
    set in_y [expr {($in_y0 + $in_y1) / 2.0}]
    lassign $connector cy0 cy1
    dict for {key lx} [dict get $leg lines] {
        if {[string match *,in $key]} {
            rect metal2 [expr {$lx - 0.2}] $bottom [expr {$lx + 0.2}] [expr {$in_y + 0.3}]
            rect metal3 [expr {$lx - 0.35}] [expr {$in_y - 0.35}] [expr {$lx + 0.35}] [expr {$in_y + 0.35}]
            bank_stack 2 4 $lx $in_y
        } else {
            rect metal2 [expr {$lx - 0.2}] $bottom [expr {$lx + 0.2}] $cy1
        }
    }
}

# Band taps of the tracks that leave the logic: supplies and clocks
# down to their metal4 lines
proc draw::band_taps {tracks band nets} {
    foreach net $nets {
        set tx [dict get $tracks $net]
        lassign [dict get $band $net] y0 y1
        set ym [expr {($y0 + $y1) / 2.0}]
        bank_via 3 4 [expr {$tx - 0.16}] [expr {$ym - 0.16}] [expr {$tx + 0.16}] [expr {$ym + 0.16}]
        reach $tx $ym
    }
}

# Logic of one slice, south to north: the latch, the input and the off
# buffer, with the slice's off lines joined on the connector
proc draw::drv_logic {slice x y sizes off_rows off_n off_p fbi_rows band connector leg} {
    variable logic_nets
    variable track_pitch
    set tracks {}
    set i 0
    foreach net $logic_nets {
        if {$net ne "-"} {
            dict set tracks $net [expr {$x + 5.2 + $i * $track_pitch}]
        }
        incr i
    }
    set column_x [expr {$x + 1.0}]
    set mim_x [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 2.0}]

    lassign [drv_latch $slice $column_x $y $tracks $mim_x $sizes $fbi_rows] top units
    set top [drv_input $slice $column_x [expr {$top + 3.0}] $tracks $sizes]
    set top [drv_off $slice $column_x [expr {$top + 3.0}] $tracks $off_rows $off_n $off_p]

    # MIM bottom plates to vss
    lassign [dict get [lindex $units 0] strip] sx0 low sx1
    set high [lindex [dict get [lindex $units end] strip] 3]
    rect metal4 $sx0 [expr {$low - 1.5}] $sx1 $high
    set vss_x [dict get $tracks vss]
    rect metal4 [expr {$vss_x - 0.25}] [expr {$low - 1.5}] $sx1 [expr {$low - 0.5}]
    bank_via 3 4 [expr {$vss_x - 0.16}] [expr {$low - 1.16}] [expr {$vss_x + 0.16}] [expr {$low - 0.84}]
    reach $vss_x [expr {$low - 1.0}]

    # band and connector
    band_taps $tracks $band {vss vdrv in inb}
    lassign $connector cy0 cy1
    set off_x [dict get $tracks off]
    set line_xs [concat $off_x [lmap key {w,off e,off} {dict get $leg lines $key}]]
    rect metal2 [expr {[tcl::mathfunc::min {*}$line_xs] - 0.2}] $cy0 \
        [expr {[tcl::mathfunc::max {*}$line_xs] + 0.2}] $cy1
    set cy [expr {($cy0 + $cy1) / 2.0}]
    bank_via 2 3 [expr {$off_x - 0.14}] [expr {$cy - 0.14}] [expr {$off_x + 0.14}] [expr {$cy + 0.14}]
    reach $off_x $cy

    return [dict create top $top amp [dict get $tracks amp] right [expr {$sx1 + 1.0}]]
}

proc draw::draw_drv_last {} {
    variable track_pitch

    # ------------------------------------------------------------------
    # Sizes, as in spice/drv_last.spice
    # ------------------------------------------------------------------
    # Widths in um. A device of several rows is that many rows of the
    # width given, in parallel. Leg devices are fingers of leg_w.
    set sizes {
        clock_n        1.0
        clock_p        2.2
        input_n        6.0
        input_p        6.0
        input_p_rows   4
        filter_l       5.0
        latch_n        1.0
        latch_p        2.2
        leg_w          5.0
        mim            4.0
    }
    # slice  off    off n  off p  fbi    pull   hold   push   pen    mid
    #        rows   w      w      rows   nf     nf     nf     nf     nf
    set slices {
      0      1      3.0    6.6    1      3      3      8      24     3
      1      1      4.0    8.8    1      13     13     17     34     4
      2      2      3.0    6.6    1      25     25     34     68     8
      3      4      3.0    6.6    2      49     49     65     130    16
    }

    # ------------------------------------------------------------------
    # Legs
    # ------------------------------------------------------------------
    set x 14.0
    set legs {}
    set logic_x {}
    set leg_top 0
    foreach {slice off_rows off_n off_p fbi_rows pull hold push pen mid} $slices {
        set leg [drv_leg $slice $x [dict get $sizes leg_w] [list $pull $hold $push $pen $mid]]
        lappend legs $leg
        lappend logic_x $x
        set leg_top [expr {max($leg_top, [dict get $leg top])}]
        set x [expr {max([dict get $leg right], $x + 34.0) + 3.0}]
    }
    set right [expr {$x - 3.0}]

    # ------------------------------------------------------------------
    # Supply and clock lines
    # ------------------------------------------------------------------
    set y [expr {$leg_top + 3.0}]
    set band {}
    foreach net {vdrv in vss inb} height {2.0 0.8 2.0 0.4} gap {0.8 0.8 2.0 0.8} {
        dict set band $net [list $y [expr {$y + $height}]]
        rect metal4 0 $y $right [expr {$y + $height}]
        set y [expr {$y + $height + $gap}]
    }
    set connector [list $y [expr {$y + 0.4}]]
    set logic_y [expr {$y + 2.0}]
    foreach net {vdrv vss in} {
        lassign [dict get $band $net] y0 y1
        pin $net metal4 0 $y0 3.0 $y1
    }

    # ------------------------------------------------------------------
    # Clock inverter and slice logic
    # ------------------------------------------------------------------
    set tracks {}
    foreach net {vss in vdrv inb} i {0 1 2 3} {
        dict set tracks $net [expr {5.2 + $i * $track_pitch}]
    }
    drv_clock 1.0 $logic_y $tracks $sizes
    band_taps $tracks $band {vss vdrv in inb}
    tracks

    set top 0
    set amps {}
    foreach {slice off_rows off_n off_p fbi_rows pull hold push pen mid} $slices \
            leg $legs lx $logic_x {
        drv_leg_rise $leg $band $connector
        set logic [drv_logic $slice $lx $logic_y $sizes $off_rows $off_n $off_p $fbi_rows \
            $band $connector $leg]
        set top [expr {max($top, [dict get $logic top])}]
        lappend amps [dict get $logic amp]
    }
    set top [expr {$top + 2.0}]
    foreach amp $amps slice {0 1 2 3} {
        reach $amp $top
        pin amp$slice metal3 [expr {$amp - 0.2}] [expr {$top - 1.5}] [expr {$amp + 0.2}] [expr {$top + 0.25}]
    }
    tracks
}

# ----------------------------------------------------------------------
# Cells named after the script, or every cell
# ----------------------------------------------------------------------
# Every draw_CELL procedure above draws one cell.

set cells [lsort [lmap name [info procs ::draw::draw_*] {string range [namespace tail $name] 5 end}]]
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
