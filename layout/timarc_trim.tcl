# Timarc trim DAC layout

# Floorplan, from the bottom: input buses, the driver rows (nfets, then flipped pfets) with their
# rails, the bus band that joins the array's tracks to the drivers, and the capacitor array.
# The p side lies left of the centre line and the n side is its mirror image. The complement
# inverters sit in the middle under the array's centre, each side's plate drivers and reset
# switch under its own half of the array.

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/timarc_draw.tcl
set outdir $root/build/layout/timarc_trim
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# Set the array's pitches in um
set track_pitch 0.8
set gap_margin 1.5
set row_gap 1.2

# Place each half's units, column 0 outermost and row 0 lowest. Every unit faces a unit of its
# own bit through the half's centre, so that a linear gradient cancels in every bit but bit 0,
# which faces the bridge. The bridge sits in the outer column, so that its top plate's track runs
# beside no plate driver's wiring. A plate's charge reaches x through the bridge at about 1/32,
# so 0.03 fF from a plate track straight onto x is worth 10% of a step.
set half_units {
    {B 4 4 4 4 4 4 4}
    {3 3 3 3 2 2 1 4}
    {4 1 2 2 3 3 3 3}
    {4 4 4 4 4 4 4 0}
}

# Set the driver rows' pitches in um
set column_pitch 3.6
set row_rise 3.6

# Paint via stacks
proc via12 {x y} {
    square metal1 $x $y 0.38
    square metal2 $x $y 0.38
    square via1 $x $y 0.26
}

proc via23 {x y} {
    square metal2 $x $y 0.45
    square metal3 $x $y 0.45
    square via2 $x $y 0.28
}

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [grid5 $x]um [grid5 $y]um
}

# Name the nets of a side
proc side_net {side net} {
    if {$side eq "n"} { return [string map {tp tn dp dn xp xn} $net] }
    return $net
}

proc unit_nets {side unit} {
    if {$unit eq "B"} { return [list [side_net $side xp] [side_net $side tp]] }
    return [list [side_net $side tp] [side_net $side dp$unit]]
}

# Generate the devices. The kit's generator draws no MIM under 2 um a side, so the units and
# bridges are 2 um in the schematic too.
set unit [kit_cell sky130_fd_pr__cap_mim_m3_1 w 2 l 2 nx 1 ny 1]
set nfet [kit_cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0]
set pfet [kit_cell sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0]
cellname create timarc_trim
load timarc_trim

# Read the unit's plate and contacts
lassign [layer_bbox $unit metal3] px1 py1 px2 py2
lassign [lindex [mag_rects $unit mimcapcontact] 0] tx1 ty1 tx2 ty2
set strip [lindex [lsort -real -index 0 [mag_rects $unit metal4]] end]
set sx1 [lindex $strip 0]
set unit_width [expr {$px2 - $px1}]

# Gather each gap's tracks, gap c lying outside column c of a half
set columns [llength $half_units]
set rows [llength [lindex $half_units 0]]
for {set g 0} {$g <= $columns} {incr g} { set gap_nets($g) {} }
for {set c 0} {$c < $columns} {incr c} {
    foreach u [lindex $half_units $c] {
        lassign [unit_nets p $u] top bottom
        if {[lsearch -exact $gap_nets($c) $top] < 0} { lappend gap_nets($c) $top }
        set g [expr {$c + 1}]
        if {[lsearch -exact $gap_nets($g) $bottom] < 0} { lappend gap_nets($g) $bottom }
    }
}

# Put each gap's top-plate track nearest the column it serves, three empty slots from the other
# tracks. A plate track beside it along the array added 5 fF to bit 4, half a unit, and the
# bridge's track beside it added 2 fF to the bridge.
for {set g 0} {$g <= $columns} {incr g} {
    set others [lsearch -all -inline -not -exact $gap_nets($g) tp]
    if {[llength $others] == [llength $gap_nets($g)]} continue
    set gap_nets($g) [concat $others {{} {} {}} tp]
}

# Lay out the p half from the left edge: dummy column, then gaps and columns
set x 0.0
set column_x(-1) [expr {$x - $px1}]
set x [expr {$x + $unit_width}]
for {set c 0} {$c < $columns} {incr c} {
    set gap_left($c) $x
    set x [expr {$x + 2 * $gap_margin + [llength $gap_nets($c)] * $track_pitch}]
    set column_x($c) [expr {$x - $px1}]
    set x [expr {$x + $unit_width}]
}
set gap_left($columns) $x
# Keep the two inner tracks' via pads 0.3 um apart across the centre line
set center_x [expr {$x + $gap_margin + [llength $gap_nets($columns)] * $track_pitch + 0.3}]
set array_width [expr {2 * $center_x}]
for {set g 0} {$g <= $columns} {incr g} {
    set i 0
    foreach net $gap_nets($g) {
        set track_x($g,$net) [expr {$gap_left($g) + $gap_margin + ($i + 0.5) * $track_pitch}]
        incr i
    }
}

# Mirror an x of the p side onto a side
proc mx {side x} {
    global center_x
    expr {$side eq "p" ? $x : 2 * $center_x - $x}
}

# Stack the rows: input buses, nfets, pfets, rails, bus band, array
set input_nets {b0 b1 b2 b3 b4 tie bn0 bn1 bn2 bn3 bn4}
# Put the top-plate bus at the band's foot, three slots below the plate buses, so that the plate
# tracks end above it. Bit 4's four tracks crossing it had made bit 4 the heaviest per unit.
set band_nets {tp {} {} {} dp0 dp1 dp2 dp3 dp4}
set bus_pitch 0.8
set input_y0 0.6
set nfet_y [expr {$input_y0 + [llength $input_nets] * $bus_pitch + 2.8}]
set pfet_y [expr {$nfet_y + $row_rise}]
set rail_y(vssa) [expr {$nfet_y - 2.4}]
set rail_y(vrefn) [expr {$nfet_y - 1.8}]
set rail_y(vrefp) [expr {$pfet_y + 1.8}]
set rail_y(vdda) [expr {$pfet_y + 2.4}]
set band_y0 [expr {$pfet_y + 4.0}]
set i 0
foreach net $input_nets {
    set bus_y($net) [expr {$input_y0 + $i * $bus_pitch}]
    incr i
}
set i 0
foreach net $band_nets {
    if {$net eq ""} { incr i; continue }
    set bus_y($net) [expr {$band_y0 + $i * $bus_pitch}]
    set bus_y([side_net n $net]) $bus_y($net)
    incr i
}
set array_y [expr {$band_y0 + [llength $band_nets] * $bus_pitch + 1.0}]
set pitch_y [expr {$py2 - $py1 + $row_gap}]
for {set r -1} {$r <= $rows} {incr r} {
    set row_y($r) [expr {$array_y - $py1 + ($r + 1) * $pitch_y}]
}
set array_top [expr {$row_y($rows) + $py2 + 1.5}]

# Note each bus's reach as wires land on it
proc reach {net x} {
    global bus_reach
    lappend bus_reach($net) $x
}

# Draw a dummy unit with its plates shorted, chained up the ring's side column
proc dummy {side c r} {
    global unit column_x row_y tx1 tx2 ty1 ty2 sx1 rows
    set s [expr {$side eq "p" ? 1 : -1}]
    set x0 [mx $side $column_x($c)]
    set y0 $row_y($r)
    place $unit [expr {$s > 0 ? "" : "h"}] $x0 $y0
    rect metal4 [expr {$x0 + $s * ($tx2 - 0.3)}] [expr {$y0 - 0.5}] [expr {$x0 + $s * ($sx1 + 0.2)}] [expr {$y0 + 0.5}]
    if {$c < 0 && $r < $rows} {
        set xm [expr {$x0 + $s * ($tx1 + $tx2) / 2.0}]
        rect metal4 [expr {$xm - 0.5}] [expr {$y0 + $ty2 - 0.3}] [expr {$xm + 0.5}] [expr {$row_y([expr {$r + 1}]) + $ty1 + 0.3}]
    }
}

# Draw one half of the array with its fingers and tracks
proc draw_half {side} {
    global unit half_units columns rows column_x row_y track_x gap_nets tx1 tx2 sx1
    global bus_y array_top
    set s [expr {$side eq "p" ? 1 : -1}]

    # Place the dummy ring's share of this half
    for {set r -1} {$r <= $rows} {incr r} {
        dummy $side -1 $r
    }
    for {set c 0} {$c < $columns} {incr c} {
        dummy $side $c -1
        dummy $side $c $rows
    }

    # Place the units, each top plate onto the gap outside it and each bottom plate onto the gap inside
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            lassign [unit_nets p [lindex $half_units $c $r]] top bottom
            set x0 [mx $side $column_x($c)]
            set y0 $row_y($r)
            place $unit [expr {$s > 0 ? "" : "h"}] $x0 $y0
            set t [mx $side $track_x($c,$top)]
            set y [expr {$y0 + 0.5}]
            rect metal4 $t [expr {$y - 0.3}] [expr {$x0 + $s * ($tx1 + $tx2) / 2.0}] [expr {$y + 0.3}]
            square metal4 $t $y 0.6
            square via3 $t $y 0.32
            lappend finger_y($c,$top) $y
            set g [expr {$c + 1}]
            set t [mx $side $track_x($g,$bottom)]
            set y [expr {$y0 - 0.5}]
            rect metal4 [expr {$x0 + $s * $sx1}] [expr {$y - 0.3}] $t [expr {$y + 0.3}]
            square metal4 $t $y 0.6
            square via3 $t $y 0.32
            lappend finger_y($g,$bottom) $y
        }
    }

    # Run the tracks down to the bus band, and the bridge's top plate up to the array's top edge
    for {set g 0} {$g <= $columns} {incr g} {
        foreach net $gap_nets($g) {
            if {$net eq ""} continue
            set ys [lsort -real $finger_y($g,$net)]
            set t [mx $side $track_x($g,$net)]
            set name [side_net $side $net]
            if {$net eq "xp"} {
                vwire metal3 $t [expr {[lindex $ys 0] - 0.3}] $array_top 0.4
                box values [grid5 [expr {$t - 0.2}]]um [grid5 [expr {$array_top - 0.4}]]um [grid5 [expr {$t + 0.2}]]um [grid5 $array_top]um
                label $name c metal3
                port make
            } else {
                vwire metal3 $t [expr {$bus_y($name) - 0.225}] [expr {[lindex $ys end] + 0.3}] 0.4
                via23 $t $bus_y($name)
                reach $name $t
            }
        }
    }
}

draw_half p
draw_half n

# Strap the dummy ring's lower and upper rows across the whole array
set xl [expr {$column_x(-1) + ($tx1 + $tx2) / 2.0}]
foreach r [list -1 $rows] {
    rect metal4 $xl [expr {$row_y($r) - 0.5}] [mx n $xl] [expr {$row_y($r) + 0.5}]
}

# Tie the dummy ring to vrefn at both lower corners
foreach side {p n} {
    set xv [mx $side [expr {$column_x(-1) + ($px1 + $px2) / 2.0}]]
    vwire metal3 $xv [expr {$rail_y(vrefn) - 0.225}] [expr {$row_y(-1) + $py1 + 0.5}] 1.0
    via23 $xv $rail_y(vrefn)
    reach vrefn $xv
}

# Draw one inverter column: nfet below, flipped pfet above, gates joined between them.
# pfet_source and nfet_source are rails; output goes up to the bus band or down to an input bus.
proc column {side x input output pfet_source nfet_source} {
    global nfet pfet nfet_y pfet_y rail_y bus_y band_y0
    set s [expr {$side eq "n" ? -1 : 1}]
    set gate_y [expr {($nfet_y + $pfet_y) / 2.0 - 0.1}]
    place $nfet [expr {$s > 0 ? "" : "h"}] $x $nfet_y

    # Join the nfet's source and tap to their rails
    set xs [expr {$x - $s * 0.22}]
    vwire metal1 $xs $rail_y($nfet_source) [expr {$nfet_y - 0.3}] 0.23
    via12 $xs $rail_y($nfet_source)
    reach $nfet_source $xs
    set xb [expr {$x - $s * 0.79}]
    square mcon $xb [expr {$nfet_y - 0.84}] 0.17
    vwire metal1 $xb $rail_y(vssa) [expr {$nfet_y - 0.695}] 0.29
    via12 $xb $rail_y(vssa)
    reach vssa $xb

    # Bring the drain onto metal3
    set xd [expr {$x + $s * 0.30}]
    set low_y [expr {$nfet_y - 0.815}]
    vwire metal1 [expr {$x + $s * 0.22}] $low_y [expr {$nfet_y - 0.3}] 0.23
    via12 $xd $low_y
    via23 $xd $low_y
    set riser [list $low_y $low_y]

    # Join the gate to its input bus
    set xi [expr {$x - $s * 1.4}]
    set gate_top [expr {$pfet_source ne "" ? $pfet_y - 0.5 : $gate_y + 0.2}]
    vwire metal1 $x [expr {$nfet_y + 0.25}] $gate_top 0.29
    hwire metal1 $gate_y $xi $x 0.29
    via12 $xi $gate_y
    via23 $xi $gate_y
    vwire metal3 $xi [expr {$bus_y($input) - 0.225}] $gate_y 0.4
    via23 $xi $bus_y($input)
    reach $input $xi

    if {$pfet_source ne ""} {
        place $pfet [expr {$s > 0 ? "v" : "180"}] $x $pfet_y

        # Join the pfet's source and tap to their rails
        vwire metal1 $xs [expr {$pfet_y + 0.3}] $rail_y($pfet_source) 0.23
        via12 $xs $rail_y($pfet_source)
        reach $pfet_source $xs
        square mcon $xb [expr {$pfet_y + 1.075}] 0.17
        vwire metal1 $xb [expr {$pfet_y + 0.93}] $rail_y(vdda) 0.29
        via12 $xb $rail_y(vdda)
        reach vdda $xb

        # Bring the drain onto metal3 and join the two drains
        set high_y [expr {$pfet_y + 1.05}]
        vwire metal1 [expr {$x + $s * 0.22}] [expr {$pfet_y + 0.3}] $high_y 0.23
        via12 $xd $high_y
        via23 $xd $high_y
        set riser [list $low_y $high_y]
    }

    # Run the output down on metal3 to an input bus, or up on metal1 through the bus band,
    # where the array's tracks hold metal3
    set y $bus_y($output)
    lassign $riser y1 y2
    if {$y < $y1} {
        vwire metal3 $xd [expr {$y - 0.225}] [expr {$y2 + 0.225}] 0.4
        via23 $xd $y
    } else {
        set turn_y [expr {$band_y0 - 0.8}]
        vwire metal3 $xd [expr {$y1 - 0.225}] [expr {$turn_y + 0.225}] 0.4
        via23 $xd $turn_y
        via12 $xd $turn_y
        vwire metal1 $xd $turn_y $y 0.3
        via12 $xd $y
    }
    reach $output $xd
    return $xd
}

# Place the drivers: complement inverters in the middle, then each side's plate drivers and reset switch
set inverter_bits {4 3 2 1 0}
set i 0
foreach k $inverter_bits {
    set x [expr {$center_x + ($i - 2) * $column_pitch}]
    column p $x b$k bn$k vdda vssa
    incr i
}
foreach side {p n} {
    set i 0
    foreach k {0 1 2 3 4} {
        set x [mx $side [expr {$center_x - (3 + $i) * $column_pitch}]]
        set input [expr {$side eq "p" ? "b$k" : "bn$k"}]
        column $side $x $input [side_net $side dp$k] vrefp vrefn
        incr i
    }
    set x [mx $side [expr {$center_x - 8 * $column_pitch}]]
    column $side $x tie [side_net $side tp] "" vrefn
}

# Draw the buses and rails across their reach
foreach net [array names bus_reach] {
    set xs [lsort -real $bus_reach($net)]
    if {[info exists rail_y($net)]} {
        set y $rail_y($net)
    } else {
        set y $bus_y($net)
    }
    hwire metal2 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}

# Label the ports and the probed array nodes on metal2
foreach net {vdda vssa vrefp vrefn tie b4 b3 b2 b1 b0 tp tn} {
    set xs [lsort -real $bus_reach($net)]
    set y [expr {[info exists rail_y($net)] ? $rail_y($net) : $bus_y($net)}]
    set x [lindex $xs 0]
    box values [grid5 [expr {$x - 0.2}]]um [grid5 [expr {$y - 0.2}]]um [grid5 [expr {$x + 0.2}]]um [grid5 [expr {$y + 0.2}]]um
    label $net c metal2
    if {$net ni {tp tn}} { port make }
}

# Write the layout
puts "timarc_trim: [format %.1f $array_width] x [format %.1f $array_top] um"
save timarc_trim
select top cell
gds write timarc_trim.gds
puts "wrote $outdir/timarc_trim.mag and .gds"
quit -noprompt
