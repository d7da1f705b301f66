# Timarc layout drawing helpers

# Paint in um on the 5 nm grid

proc grid5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid5 $x1]um [grid5 $y1]um [grid5 $x2]um [grid5 $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Drop a via1 on a metal1 pad
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    square via1 $x $y 0.26
}

# Draw wires along one axis
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Read the rectangles of a saved cell as {layer x1 y1 x2 y2}, in um
proc mag_shapes {cell} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set shapes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend shapes [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    return $shapes
}

proc mag_rects {cell layer} {
    set rects {}
    foreach shape [mag_shapes $cell] {
        if {[lindex $shape 0] eq $layer} { lappend rects [lrange $shape 1 end] }
    }
    return $rects
}

proc mag_bbox {cell} {
    set box {}
    foreach shape [mag_shapes $cell] {
        lassign $shape layer a b c d
        if {$layer eq "checkpaint"} continue
        if {$box eq ""} { set box [list $a $b $c $d] }
        lassign $box x1 y1 x2 y2
        set box [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
    }
    return $box
}

# Generate a kit device once for each parameter set and return its cell
set kit_cells(none) ""
proc kit_cell {device args} {
    global kit_cells
    set key "$device $args"
    if {[info exists kit_cells($key)]} { return $kit_cells($key) }
    set before [cellname list allcells]
    load scratch
    box values 0 0 0 0
    # A fresh instance name each time, since the generator merges in the parameters of a reused one
    magic::gencell sky130::$device scratch[array size kit_cells] {*}$args
    set cell ""
    foreach c [cellname list allcells] {
        if {[lsearch -exact $before $c] < 0 && [string match sky130_fd_pr__* $c]} { set cell $c }
    }
    if {$cell eq ""} { error "no cell generated for $key" }
    load $cell
    save $cell
    set kit_cells($key) $cell
    return $cell
}

# Find the centre of a rectangle and the bounds of a cell's shapes on one layer
proc center {r} {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc layer_bbox {cell layer} {
    set rects [mag_rects $cell $layer]
    list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
}
