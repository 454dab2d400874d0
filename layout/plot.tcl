# ----------------------------------------------------------------------
# plot.tcl  PNG of a drawn core from its GDS
# ----------------------------------------------------------------------
# Run from the project root after `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/plot.tcl CELL
# Magic flattens build/gds/CELL.gds and writes it as CIF, this script
# draws the boxes of a few layers into an SVG, and ImageMagick turns
# that into doc/plots/CELL_layout.png.

namespace eval plot {
    variable work_dir build/plots
    variable out_dir  doc/plots
    variable width    900

    # CIF layer, fill colour, opacity; drawn in this order
    variable layers {
        DNWELL #c8a0e0 0.35
        NWELL  #e0d080 0.35
        DIFF   #40a040 0.6
        POLY   #d04040 0.7
        MET1   #4060d0 0.35
        MET2   #d060d0 0.35
        MET3   #40b0b0 0.4
        CAPM   #f0a040 0.5
        MET4   #808080 0.35
        MET5   #303030 0.25
    }
}

proc plot::read_boxes {path} {
    variable layers
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp {DS\s+\d+\s+(\d+)\s+(\d+);} $text -> numerator denominator]} {
        error "$path has no DS line"
    }
    set scale [expr {0.01 * $numerator / double($denominator)}]
    set names [lmap {name colour opacity} $layers {set name}]
    set boxes [dict create]
    set layer ""
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[regexp {^L\s+(\S+)$} $statement -> layer]} {
            continue
        }
        if {$layer ni $names} {
            continue
        }
        if {[regexp {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $statement -> length breadth cx cy]} {
            dict lappend boxes $layer [list \
                [expr {($cx - $length / 2.0) * $scale}] [expr {($cy - $breadth / 2.0) * $scale}] \
                [expr {($cx + $length / 2.0) * $scale}] [expr {($cy + $breadth / 2.0) * $scale}]]
        }
    }
    return $boxes
}

proc plot::bounds {boxes} {
    set x0 Inf
    set y0 Inf
    set x1 -Inf
    set y1 -Inf
    dict for {layer list} $boxes {
        foreach box $list {
            lassign $box bx0 by0 bx1 by1
            set x0 [expr {min($x0, $bx0)}]
            set y0 [expr {min($y0, $by0)}]
            set x1 [expr {max($x1, $bx1)}]
            set y1 [expr {max($y1, $by1)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc plot::write_svg {boxes path title} {
    variable layers
    variable width
    lassign [bounds $boxes] x0 y0 x1 y1
    set margin 20
    set title_height 30
    set scale [expr {($width - 2 * $margin) / ($x1 - $x0)}]
    set height [expr {round(($y1 - $y0) * $scale) + 2 * $margin + $title_height}]

    set channel [open $path w]
    puts $channel "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"
    puts $channel "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"
    puts $channel [format {<text x="%d" y="20" font-family="DejaVu Sans" font-size="14">%s</text>} \
        $margin $title]
    foreach {layer colour opacity} $layers {
        if {![dict exists $boxes $layer]} {
            continue
        }
        puts $channel "<g fill=\"$colour\" fill-opacity=\"$opacity\">"
        foreach box [dict get $boxes $layer] {
            lassign $box bx0 by0 bx1 by1
            puts $channel [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f"/>} \
                [expr {$margin + ($bx0 - $x0) * $scale}] \
                [expr {$margin + $title_height + ($y1 - $by1) * $scale}] \
                [expr {max(($bx1 - $bx0) * $scale, 0.3)}] [expr {max(($by1 - $by0) * $scale, 0.3)}]]
        }
        puts $channel "</g>"
    }
    puts $channel "</svg>"
    close $channel
}

proc plot::main {cell} {
    variable work_dir
    variable out_dir
    file mkdir $work_dir
    set gds build/gds/$cell.gds
    if {![file readable $gds]} {
        error "no layout at $gds (run make layout)"
    }

    # Magic adds .cif to the name it is given.
    drc off
    gds read $gds
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cif write [file join $work_dir ${cell}_flat]
    set boxes [read_boxes [file join $work_dir ${cell}_flat.cif]]

    set svg [file join $work_dir $cell.svg]
    lassign [bounds $boxes] x0 y0 x1 y1
    write_svg $boxes $svg [format "%s, %.0f x %.0f um, build/gds/%s.gds" \
        $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}] $cell]
    set png [file join $out_dir ${cell}_layout.png]
    exec convert $svg -strip -colors 64 $png
    puts "plot.tcl: wrote $png"
}

set script_at [lsearch -glob $argv *plot.tcl]
set cell [lindex $argv [expr {$script_at + 1}]]
if {$cell eq "" || [catch {plot::main $cell} message]} {
    puts stderr "plot.tcl: [expr {$cell eq {} ? {usage: plot.tcl CELL} : $message}]"
    exit 1
}
quit -noprompt
