# Timarc input-side bootstrapped switch layout

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/timarc_draw.tcl
set outdir $root/build/layout/timarc_bootswitch
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# Floorplan, bottom to top, with metal2 channels of tracks between the rows
#   channel 0   vssa vdda ctl_n reset
#   row 0       M10 M9 M12 M11 M14 M13 M15 on the substrate, then C2 and C3
#   channel 1   ctl vssa drive vdda bottom pass_mid pass_gate
#   row 1       M6 M7 M16 in the bottom-plate p-well, M2 M1 on the substrate between the two
#               deep n-wells over a short channel of in, out, bottom and vssa, M8 in the drive p-well
#   channel G   ctl vdda bottom top gate drive, the boosted gate on one track
#   row 2       M3 M5 M4 in their top-plate n-wells, above the bottom-plate p-well
#   channel 3   vdda pass_gate top
#   C1          above row 2, its top plate dropping onto the top track and its bottom plate on the
#               bottom spine
# Metal3 spines join a net's tracks across channels. Every device on the gate net faces channel G,
# so M16, M8, M3 and M5 are mirrored top to bottom, as are M12, M11 and M15 below.

cellname create scratch

# Make a device and note its pins, the source strip left, the drain strip right and the tap at the
# ring's lower corner, all mirrored with the device
proc mos {name model w l x y flip nets} {
    global pin place
    set c [kit_cell sky130_fd_pr__$model w $w l $l nf 1 guard 1 topc 1 botc 0]
    set sign [expr {$flip ? -1 : 1}]
    lassign [lindex [mag_rects $c polycont] 0] a b cc d
    set pin($name.g) [list [expr {$x + ($a + $cc) / 2.0}] [expr {$y + $sign * ($b + $d) / 2.0}]]
    set diff [expr {$model eq "pfet_01v8" ? "pdiffc" : "ndiffc"}]
    set strips [lsort -real -index 0 [mag_rects $c $diff]]
    foreach which {s d} r $strips {
        lassign $r a b cc d
        set pin($name.$which) [list [expr {$x + ($a + $cc) / 2.0}] [expr {$y + $sign * $b}]]
    }
    set tap [expr {$model eq "pfet_01v8" ? "nsubdiffcont" : "psubdiffcont"}]
    set centers [lmap r [mag_rects $c $tap] {list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}]
    set bx [lindex [lsort -real -index 0 $centers] 0 0]
    set by [lindex [lsort -real -index 1 $centers] 0 1]
    set pin($name.b) [list [expr {$x + $bx}] [expr {$y + $sign * $by}]]
    set place($name) [list $c $x $y $flip]
    foreach which {s d g b} net $nets { set pin($name.$which) [linsert $pin($name.$which) 0 $net] }
}

# Run a pin's stub to a track, ending on a via1 pad
proc drop {p ty} {
    global pin
    lassign $pin($p) net x y
    vwire metal1 $x $y [expr {$ty > $y ? $ty + 0.19 : $ty - 0.19}] 0.26
    via1_pad $x $ty
    return $x
}

# Draw a metal2 track through the given pins, reaching out to the x positions given
proc track {net ty pins {reach {}}} {
    global pin
    set xs $reach
    foreach p $pins {
        if {[lindex $pin($p) 0] ne $net} { error "$p is on [lindex $pin($p) 0], not $net" }
        lappend xs [drop $p $ty]
    }
    set xs [lsort -real $xs]
    hwire metal2 $ty [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}

# Drop a metal2 to metal3 via, its pad large enough to stand alone
proc via2 {x y} {
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

# Draw a metal3 spine with a via onto each listed track
proc spine {x ys} {
    set ys [lsort -real $ys]
    vwire metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
    foreach y $ys { via2 $x $y }
}

proc tap_contact {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Draw a p-well on deep n-well: the deep n-well 1.6 um round the devices, an n-well ring on its
# edge (0.4 um outside, 1.03 um inside) tapped along its lower side, contacted at the right end
proc deep_well {name x1 y1 x2 y2} {
    global pin
    set dx1 [expr {$x1 - 1.6}]
    set dy1 [expr {$y1 - 1.6}]
    set dx2 [expr {$x2 + 1.6}]
    set dy2 [expr {$y2 + 1.6}]
    rect dnwell $dx1 $dy1 $dx2 $dy2
    set o 0.4
    set i 1.03
    rect nwell [expr {$dx1 - $o}] [expr {$dy1 - $o}] [expr {$dx2 + $o}] [expr {$dy1 + $i}]
    rect nwell [expr {$dx1 - $o}] [expr {$dy2 - $i}] [expr {$dx2 + $o}] [expr {$dy2 + $o}]
    rect nwell [expr {$dx1 - $o}] [expr {$dy1 - $o}] [expr {$dx1 + $i}] [expr {$dy2 + $o}]
    rect nwell [expr {$dx2 - $i}] [expr {$dy1 - $o}] [expr {$dx2 + $o}] [expr {$dy2 + $o}]
    set ty [expr {$dy1 + ($i - $o) / 2.0}]
    set tx1 [expr {$dx1 + 0.6}]
    set tx2 [expr {$dx2 - 0.6}]
    rect nsubdiff [expr {$tx1 - 0.205}] [expr {$ty - 0.205}] [expr {$tx2 + 0.205}] [expr {$ty + 0.205}]
    rect locali [expr {$tx1 - 0.085}] [expr {$ty - 0.085}] [expr {$tx2 + 0.085}] [expr {$ty + 0.085}]
    rect nsc [expr {$tx1 + 0.085}] [expr {$ty - 0.085}] [expr {$tx2 - 0.085}] [expr {$ty + 0.085}]
    set cx [expr {$tx2 - 0.1}]
    tap_contact $cx $ty
    set pin($name) [list vdda $cx $ty]
}

# Make a MIM capacitor and note its plates' corners
proc mim {name w l x y} {
    global place mimcap
    set c [kit_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set place($name) [list $c $x $y 0]
    lassign [lindex [mag_rects $c mimcapcontact] 0] a b cc d
    set mimcap($name.contact) [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $cc}] [expr {$y + $d}]]
    lassign [mag_bbox $c] a b cc d
    set mimcap($name.plate) [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $cc}] [expr {$y + $d}]]
}

# Lift a top plate on metal4 from the contact's edge to a via3 pad, 1.75 um clear of the
# capacitor metal, and carry it on metal3 to its track
proc top_plate {name side ty} {
    global mimcap
    lassign $mimcap($name.contact) cx1 cy1 cx2 cy2
    if {$side eq "left"} {
        set vx [expr {$cx1 - 0.2 - 1.75}]
        rect metal4 [expr {$vx - 0.3}] [expr {$ty - 0.4}] [expr {$cx1 + 0.6}] [expr {$ty + 0.4}]
        square via3 $vx $ty 0.32
        via2 $vx $ty
        return $vx
    }
    set vx [expr {($cx1 + $cx2) / 2.0}]
    if {$side eq "down"} {
        set vy [expr {$cy1 - 0.2 - 1.75}]
        rect metal4 [expr {$vx - 0.4}] [expr {$vy - 0.3}] [expr {$vx + 0.4}] [expr {$cy1 + 0.6}]
    } else {
        set vy [expr {$cy2 + 0.2 + 1.75}]
        rect metal4 [expr {$vx - 0.4}] [expr {$cy2 - 0.6}] [expr {$vx + 0.4}] [expr {$vy + 0.3}]
    }
    square via3 $vx $vy 0.32
    vwire metal3 $vx [expr {min($vy, $ty) - 0.2}] [expr {max($vy, $ty) + 0.2}] 0.4
    via2 $vx $ty
    return $vx
}

# Row 0: control and drive inverters, reset inverter and the bottom-plate ground, on the substrate
set y0 4.3
mos M10 nfet_01v8 0.42 0.15 1.055 [expr {$y0 + 1.105}] 0 {vssa ctl_n ctl vssa}
mos M9 pfet_01v8 0.84 0.15 4.565 [expr {$y0 + 1.34}] 0 {vdda ctl_n ctl vdda}
mos M12 nfet_01v8 0.42 0.3 8.15 [expr {$y0 + 1.105}] 1 {vssa drive ctl_n vssa}
mos M11 pfet_01v8 0.42 0.35 11.835 [expr {$y0 + 1.13}] 1 {vdda drive ctl_n vdda}
mos M14 nfet_01v8 0.42 0.15 15.445 [expr {$y0 + 1.105}] 0 {vssa reset drive vssa}
mos M13 pfet_01v8 0.84 0.15 18.955 [expr {$y0 + 1.34}] 0 {vdda reset drive vdda}
mos M15 nfet_01v8 2 0.15 22.465 [expr {$y0 + 1.895}] 1 {vssa bottom reset vssa}
mim C2 2 2 26.85 [expr {$y0 + 1.2}]
mim C3 2 2 32.11 [expr {$y0 + 1.2}]

# Row 1: the bottom-plate p-well and the drive p-well, 6.8 um apart, with M2 and M1 between them
set y1 13.4
mos M6 nfet_01v8 0.42 0.15 4.88 [expr {$y1 + 1.105}] 0 {bottom pass_mid ctl bottom}
mos M7 nfet_01v8 1 0.15 8.39 [expr {$y1 + 1.395}] 0 {pass_mid pass_gate vdda bottom}
mos M16 nfet_01v8 0.42 0.15 11.9 [expr {$y1 + 1.105}] 1 {bottom gate pass_gate bottom}
mos M2 nfet_01v8 0.42 0.15 16.51 18.6 0 {bottom in gate vssa}
mos M1 nfet_01v8 2 0.15 19.12 17.81 0 {out in gate vssa}
mos M8 nfet_01v8 4 0.15 24.0 18.1 1 {drive gate vdda drive}

# Row 2: the top-plate devices, 4.5 um clear of both deep n-wells
set y2 22.4
mos M3 pfet_01v8 0.42 0.5 8.5 [expr {$y2 + 1.13}] 1 {vdda top gate top}
mos M5 pfet_01v8 0.42 0.15 12.085 [expr {$y2 + 1.13}] 1 {top pass_gate gate top}
mos M4 pfet_01v8 0.42 0.3 15.57 [expr {$y2 + 1.13}] 0 {top gate pass_gate top}

# Put the boot capacitor over row 2, its top plate dropping onto the top track. It is 18 um square,
# as in the schematic, since at 14 um the wells and wiring of gate and top cost too much gate drive.
mim C1 18 18 12.0 37.2

# Place everything in the top cell
cellname create timarc_bootswitch
load timarc_bootswitch
foreach name [lsort [array names place]] {
    lassign $place($name) c x y flip
    box values 0 0 0 0
    if {$flip} {
        getcell $c v child 0 0 parent ${x}um ${y}um
    } else {
        getcell $c child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
foreach p [array names pin *.b] {
    lassign $pin($p) net x y
    tap_contact $x $y
}
deep_well ring_bottom 3.825 $y1 12.955 16.19
deep_well ring_drive 22.945 15.205 25.055 20.995

# Join the capacitors: C1's bottom plate sits on the bottom spine, C2 leaves downwards, C3 upwards
lassign $mimcap(C1.plate) px1 py1
spine 15.2 {10.0 14.2 20.2}
vwire metal3 15.2 20.2 [expr {$py1 + 0.3}] 0.4
set c1_top [top_plate C1 down 26.4]
set c2_top [top_plate C2 down 1.8]
lassign $mimcap(C2.plate) px1 py1 px2 py2
vwire metal3 27.85 0.4 [expr {$py1 + 0.3}] 0.4
via2 27.85 0.6
set c3_top [top_plate C3 up 8.8]
lassign $mimcap(C3.plate) px1 py1 px2 py2
vwire metal3 33.11 [expr {$py2 - 0.3}] 8.4 0.4
via2 33.11 8.2

# Channel 0
track vssa 0.6 {M10.s M10.b M14.s M14.b} {0.5 27.85}
track vdda 1.2 {M9.s M9.b M13.s M13.b} {6.3}
track ctl_n 1.8 {M10.d M9.d M12.g M11.g} [list $c2_top]
track reset 2.4 {M14.d M13.d M15.g}

# Channel 1
track ctl 7.6 {M10.g M9.g} {3.0}
track vssa 8.2 {M12.s M12.b M15.s M15.b} {0.5 20.4 33.11}
track drive 8.8 {M12.d M11.d M14.g M13.g} [list 26.4 $c3_top]
track vdda 9.4 {M11.s M11.b ring_bottom ring_drive M8.g} {6.3}
track bottom 10.0 {M15.d M6.s M6.b M7.b} {15.2}
track pass_mid 10.6 {M6.d M7.s}
track pass_gate 11.2 {M7.d M16.g} {10.0}

# Channel under M2 and M1
track vssa 13.6 {M2.b M1.b} {20.4}
track bottom 14.2 {M2.s} {15.2}
track out 14.8 {M1.s} {19.2}
track in 15.4 {M2.d M1.d} {17.3}

# Channel G
track ctl 19.0 {M6.g} {3.0}
track vdda 19.0 {M7.g} {6.3}
track bottom 20.2 {M16.s M16.b} {15.2}
track top 20.8 {M4.s M4.b} {13.9}
track gate 21.4 {M16.d M2.g M1.g M8.d M3.g M5.g M4.d}
track drive 22.0 {M8.s M8.b} {26.4}

# Channel 3
track vdda 25.2 {M3.s} {6.3}
track pass_gate 25.8 {M5.d M4.g} {10.0}
track top 26.4 {M3.d M3.b M5.s M5.b} [list $c1_top 13.9]

# Spines
spine 0.5 {0.6 8.2}
spine 3.0 {7.6 19.0}
spine 6.3 {1.2 9.4 19.0 25.2}
spine 10.0 {11.2 25.8}
spine 13.9 {20.8 26.4}
spine 20.4 {8.2 13.6}
spine 26.4 {8.8 22.0}
via2 19.2 14.8
via2 17.3 15.4

# Label the ports on metal3, and the probed inner nets on their tracks
foreach {net x y} {vssa 0.5 4.0 vdda 6.3 15.0 ctl 3.0 14.0 out 19.2 14.8 in 17.3 15.4} {
    box values [grid5 [expr {$x - 0.2}]]um [grid5 [expr {$y - 0.2}]]um [grid5 [expr {$x + 0.2}]]um [grid5 [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}
foreach {net x y} {gate 18.0 21.4 top 9.5 26.4 bottom 13.0 20.2 pass_gate 9.5 11.2 pass_mid 6.0 10.6
    drive 20.0 8.8 reset 16.0 2.4 ctl_n 6.0 1.8} {
    box values [grid5 [expr {$x - 0.2}]]um [grid5 [expr {$y - 0.2}]]um [grid5 [expr {$x + 0.2}]]um [grid5 [expr {$y + 0.2}]]um
    label $net c metal2
}

# Write the layout
save timarc_bootswitch
select top cell
puts "timarc_bootswitch: [box size]"
gds write timarc_bootswitch.gds
puts "wrote $outdir/timarc_bootswitch.mag and .gds"
quit -noprompt
