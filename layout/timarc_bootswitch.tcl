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
#   channel 1   ctl vssa drive vdda bottom pass_mid pass_gate gate
#   row 1       M6 M7 M16 in the bottom-plate p-well, M8 in the drive p-well, each on deep n-well
#   channel 2   ctl pass_gate vdda top bottom vssa out in
#   row 2       M2 M1 M3 M5 M4, then C1 beside M4, above the drive p-well
#   channel 3   top (M4 to C1) and the boosted gate
# Metal3 spines join a net's tracks across channels. M12, M11, M15 and M4 are mirrored top to
# bottom, so that their nets meet the channel where the rest of each net lies.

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
    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.19}] [expr {$x + 0.13}] [expr {$ty + 0.19}]
    square via1 $x $ty 0.26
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

# Row 1: the bottom-plate p-well and the drive p-well, 6.4 um apart for the deep n-well spacing
set y1 13.4
mos M6 nfet_01v8 0.42 0.15 4.88 [expr {$y1 + 1.105}] 0 {bottom pass_mid ctl bottom}
mos M7 nfet_01v8 1 0.15 8.39 [expr {$y1 + 1.395}] 0 {pass_mid pass_gate vdda bottom}
mos M16 nfet_01v8 0.42 0.15 11.9 [expr {$y1 + 1.105}] 0 {bottom gate pass_gate bottom}
mos M8 nfet_01v8 4 0.15 24.61 [expr {$y1 + 2.895}] 0 {drive gate vdda drive}

# Row 2: the switches and the top-plate devices, each p-fet in an n-well of its own on top
set y2 25.4
mos M2 nfet_01v8 0.42 0.15 1.055 [expr {$y2 + 1.105}] 0 {bottom in gate vssa}
mos M1 nfet_01v8 2 0.15 4.565 [expr {$y2 + 1.895}] 0 {out in gate vssa}
mos M3 pfet_01v8 0.42 0.5 8.25 [expr {$y2 + 1.13}] 0 {vdda top gate top}
mos M5 pfet_01v8 0.42 0.15 11.935 [expr {$y2 + 1.13}] 0 {top pass_gate gate top}
mos M4 pfet_01v8 0.42 0.3 15.52 [expr {$y2 + 1.13}] 1 {top gate pass_gate top}

# Put the boot capacitor beside M4, its top plate leaving on the left at the top track and its
# bottom plate dropping straight onto the bottom spine
mim C1 18 18 28.5 33.4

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
deep_well ring_drive 23.555 $y1 25.665 19.19

# Join the capacitors: C1's bottom plate drops on the bottom spine, C2 leaves downwards, C3 upwards
lassign $mimcap(C1.plate) px1 py1
spine 19.0 {10.0 22.8}
vwire metal3 19.0 22.8 [expr {$py1 + 0.3}] 0.4
set c1_top [top_plate C1 left 28.3]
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
track vssa 8.2 {M12.s M12.b M15.s M15.b} {0.5 33.11}
track drive 8.8 {M12.d M11.d M14.g M13.g M8.s M8.b} [list $c3_top]
track vdda 9.4 {M11.s M11.b ring_bottom ring_drive} {6.3}
track bottom 10.0 {M15.d M6.s M6.b M7.b M16.s M16.b} {19.0}
track pass_mid 10.6 {M6.d M7.s}
track pass_gate 11.2 {M7.d} {10.0}
track gate 11.8 {M16.d M8.d} {16.2}

# Channel 2
track ctl 20.4 {M6.g} {3.0}
track pass_gate 21.0 {M16.g M5.d M4.g} {10.0}
track vdda 21.6 {M7.g M8.g M3.s} {6.3}
track top 22.2 {M3.d M3.b M5.s M5.b} {13.7}
track bottom 22.8 {M2.s} {19.0}
track vssa 23.4 {M2.b M1.b} {0.5}
track out 24.0 {M1.s} {5.3}
track in 24.6 {M2.d M1.d} {2.6}

# Channel 3
track top 28.3 {M4.s M4.b} [list 13.7 $c1_top]
track gate 29.7 {M2.g M1.g M3.g M5.g M4.d} {16.2}

# Spines
spine 0.5 {0.6 8.2 23.4}
spine 3.0 {7.6 20.4}
spine 6.3 {1.2 9.4 21.6}
spine 10.0 {11.2 21.0}
spine 13.7 {22.2 28.3}
spine 16.2 {11.8 29.7}
via2 5.3 24.0
via2 2.6 24.6

# Label the ports on metal3, and the probed inner nets on their tracks
foreach {net x y} {vssa 0.5 12.0 vdda 6.3 15.0 ctl 3.0 14.0 out 5.3 24.0 in 2.6 24.6} {
    box values [grid5 [expr {$x - 0.2}]]um [grid5 [expr {$y - 0.2}]]um [grid5 [expr {$x + 0.2}]]um [grid5 [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}
foreach {net x y} {gate 10.0 29.7 top 14.5 28.3 bottom 17.0 10.0 pass_gate 9.5 11.2 pass_mid 6.0 10.6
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
