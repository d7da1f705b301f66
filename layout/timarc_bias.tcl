# Timarc bias layout

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/timarc_draw.tcl
set outdir $root/build/layout/timarc_bias
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# Floorplan, bottom to top, each row a line of devices with its own tap ring:
#   row 0  nfet mirror and multiplier, L 2 um: dummy M5 M2 M2 M1 M2 M2 M5 dummy, centred on M1
#   row 1  pfet mirror, L 2 um, each device as two 1 um fingers: dummy M3 M4 M4 M3 dummy
#   row 2  nfet triode resistor, start-up and power-down devices
#   row 3  pfet start-up and power-down devices
# Metal2 tracks run in the channel below and above each row, gates in the lower half of a channel
# and the sources and drains of the row above in its upper half, so that no two metal1 stubs meet.
# Metal3 spines left of the rows join each net's tracks and carry the port labels.
set gap 1.4
set track_pitch 0.6
set chan_margin 0.8
set spine_pitch 0.8

# Devices of each row: name, model, w, l, drain, gate, source
set rows {
    {
        {DN1 nfet 2 2 vssa vssa vssa}
        {M5a nfet 2 2 ibias n1 vssa}
        {M2a nfet 2 2 pg n1 nr}
        {M2b nfet 2 2 pg n1 nr}
        {M1 nfet 2 2 n1 n1 vssa}
        {M2c nfet 2 2 pg n1 nr}
        {M2d nfet 2 2 pg n1 nr}
        {M5b nfet 2 2 ibias n1 vssa}
        {DN2 nfet 2 2 vssa vssa vssa}
    }
    {
        {DP1 pfet 1 2 vdda vdda vdda}
        {M3a pfet 1 2 pg pg vdda}
        {M4a pfet 1 2 n1 pg vdda}
        {M4b pfet 1 2 n1 pg vdda}
        {M3b pfet 1 2 pg pg vdda}
        {DP2 pfet 1 2 vdda vdda vdda}
    }
    {
        {MR nfet 0.42 1.6 nr pdb vssa}
        {MSN nfet 1 0.5 su n1 vssa}
        {MSU nfet 0.42 0.15 su pd vssa}
        {MST nfet 0.42 1 pg su vssa}
        {MPN nfet 0.42 0.15 n1 pd vssa}
        {MEN nfet 0.42 0.5 pd en vssa}
        {MEK nfet 0.42 8 en pd vssa}
        {MON nfet 0.42 0.25 pdb pd vssa}
    }
    {
        {MSE pfet 0.42 0.15 sus pd vdda}
        {MSP pfet 0.42 8 su n1 sus}
        {MEP pfet 0.42 0.5 pd en vdda}
        {MOP pfet 0.84 0.25 pdb pd vdda}
        {MPP pfet 0.42 0.15 pg pdb vdda}
    }
}

# Tracks of each channel, bottom to top: the gates of the row below, then the sources, drains and
# taps of the row above; channel c lies below row c
set channels {
    {{} {ibias pg n1 nr vssa}}
    {{n1 vssa} {pg n1 vdda}}
    {{pg vdda} {nr su pg n1 pd en pdb vssa}}
    {{pdb n1 pd su en} {sus su pd pdb pg vdda}}
    {{n1 en pd pdb} {}}
}

# Spines left of the rows, from the outside in
set spines {vssa vdda ibias n1 pg nr su pd en pdb}
set ports {vdda vssa en pd pdb ibias}

# Generate a device and read its terminals relative to its origin
proc device_pins {cell model} {
    set diff [expr {$model eq "pfet" ? "pdiffc" : "ndiffc"}]
    set tap [expr {$model eq "pfet" ? "nsubdiffcont" : "psubdiffcont"}]
    set gates [lsort -real -index 0 [lmap r [mag_rects $cell polycont] {center $r}]]
    set strips [lsort -real -index 0 [mag_rects $cell $diff]]
    set taps [lmap r [mag_rects $cell $tap] {center $r}]
    set bx [lindex [lsort -real -index 0 $taps] 0 0]
    set by [lindex [lsort -real -index 1 $taps] 0 1]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    lassign [lindex $strips end] dx1 dy1 dx2 dy2
    return [dict create \
        gate [lindex $gates 0] gate_x1 [expr {[lindex $gates 0 0] - 0.145}] gate_x2 [expr {[lindex $gates end 0] + 0.145}] \
        source [list [expr {($sx1 + $sx2) / 2.0}] $sy1] drain [list [expr {($dx1 + $dx2) / 2.0}] $dy1] tap [list $bx $by]]
}

# Size each row and channel
set spine_count [llength $spines]
set left [expr {$spine_count * $spine_pitch + 1.0}]
set y 0.0
set row_index 0
foreach row $rows {
    set chan_y($row_index) $y
    set y [expr {$y + 2 * $chan_margin + [llength [concat {*}[lindex $channels $row_index]]] * $track_pitch}]
    set row_y($row_index) $y
    set height 0.0
    foreach dev $row {
        lassign $dev name model w l
        set cell [kit_cell sky130_fd_pr__${model}_01v8 w $w l $l nf 1 guard 1 topc 1 botc 0]
        set cells($name) $cell
        lassign [mag_bbox $cell] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    set y [expr {$y + $height}]
    incr row_index
}
set chan_y($row_index) $y
set top [expr {$y + 2 * $chan_margin + [llength [concat {*}[lindex $channels $row_index]]] * $track_pitch}]

# Give every channel's nets their track heights
for {set c 0} {$c <= [llength $rows]} {incr c} {
    set i 0
    foreach half {lower upper} nets [lindex $channels $c] {
        foreach net $nets {
            set track($c,$half,$net) [expr {$chan_y($c) + $chan_margin + ($i + 0.5) * $track_pitch}]
            incr i
        }
    }
}

cellname create timarc_bias
load timarc_bias

# Drop a metal1 stub from a terminal onto its metal2 track
proc stub {c half net x y} {
    global track reach
    set t $track($c,$half,$net)
    set end [expr {$t > $y ? $t + 0.2 : $t - 0.2}]
    vwire metal1 $x $y $end 0.26
    via1_pad $x $t
    lappend reach($c,$half,$net) $x
}

# Place each row and wire its terminals, the gate bar joining the gate contacts
set row_index 0
set right 0.0
foreach row $rows {
    set x $left
    set above [expr {$row_index + 1}]
    set below $row_index
    foreach dev $row {
        lassign $dev name model w l drain gate source
        set cell $cells($name)
        lassign [mag_bbox $cell] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$row_y($row_index) - $by1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${ox}um ${oy}um
        identify $name
        set pins [device_pins $cell $model]

        lassign [dict get $pins gate] gx gy
        rect metal1 [expr {$ox + [dict get $pins gate_x1]}] [expr {$oy + $gy - 0.115}] [expr {$ox + [dict get $pins gate_x2]}] [expr {$oy + $gy + 0.115}]
        stub $above lower $gate [expr {$ox + $gx}] [expr {$oy + $gy}]
        lassign [dict get $pins source] sx sy
        stub $below upper $source [expr {$ox + $sx}] [expr {$oy + $sy}]
        lassign [dict get $pins drain] dx dy
        stub $below upper $drain [expr {$ox + $dx}] [expr {$oy + $dy}]

        # Tie the tap ring at its lower left corner
        lassign [dict get $pins tap] tx ty
        set tx [expr {$ox + $tx}]
        set ty [expr {$oy + $ty}]
        square mcon $tx $ty 0.17
        rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.145}] [expr {$tx + 0.115}] [expr {$ty + 0.145}]
        stub $below upper [expr {$model eq "pfet" ? "vdda" : "vssa"}] $tx $ty

        set x [expr {$x + ($bx2 - $bx1) + $gap}]
    }
    set right [expr {max($right, $x)}]
    incr row_index
}

# Draw the tracks and join them on the spines
set spine_index 0
foreach net $spines {
    set spine_x($net) [expr {0.6 + $spine_index * $spine_pitch}]
    incr spine_index
}
for {set c 0} {$c <= [llength $rows]} {incr c} {
    foreach half {lower upper} nets [lindex $channels $c] {
        foreach net $nets {
            set t $track($c,$half,$net)
            set xs [lsort -real $reach($c,$half,$net)]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            if {[info exists spine_x($net)]} {
                set x1 [expr {$spine_x($net) - 0.2}]
                square via2 $spine_x($net) $t 0.28
                lappend spine_y($net) $t
            }
            hwire metal2 $t $x1 [expr {[lindex $xs end] + 0.3}] 0.4
        }
    }
}
foreach net $spines {
    set ys [lsort -real $spine_y($net)]
    vwire metal3 $spine_x($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
}

# Label the ports on their spines
foreach net $ports {
    set y [lindex [lsort -real $spine_y($net)] 0]
    box values [grid5 [expr {$spine_x($net) - 0.2}]]um [grid5 [expr {$y - 0.2}]]um [grid5 [expr {$spine_x($net) + 0.2}]]um [grid5 [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# Write the layout
puts "timarc_bias: [format %.1f $right] x [format %.1f $top] um"
save timarc_bias
select top cell
gds write timarc_bias.gds
puts "wrote $outdir/timarc_bias.mag and .gds"
quit -noprompt
