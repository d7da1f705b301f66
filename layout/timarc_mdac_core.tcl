# Timarc MDAC core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist $root/build/cells/timarc_mdac_core.spice
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# Set pitches and spacings in um, items 1.4 apart to clear the 1.27 um n-well spacing
set track_pitch 0.6
set spine_pitch 0.8
set item_gap 1.4
set chan_margin 0.8

# Keep the summing plates two empty tracks from any other wire, because a femtofarad from
# another plate onto one of them moves the residue gain by about 0.1%. The input pair's drains
# and the x tie's gate are spread too: 8 fF from that gate onto one drain alone kicked the OTA
# as the offset storage opened, and left 1.6 LSB of offset at 27 C and 5 LSB at 85 C. The
# common-mode loop's control node and reference-capacitor plates are spread as well: side by side
# they coupled up to 18 fF onto each other and held the output common mode 0.2 V low.
set spread_nets {xsp_c1_s xsp_c2_s xsp_c3_s xsn_c1_s xsn_c2_s xsn_c3_s xota_hp xota_hn xota_d1 xota_d2 g_x_tie xota_cmfb
    xota_crpa xota_crpb xota_crpt xota_crna xota_crnb xota_crnt}
set spread_slots 2
set cell_spread {}

# Join the hold nodes and the reference-capacitor nets left of the rows, where their tracks stay short
set left_spines {xota_hp xota_hn xota_crpa xota_crpb xota_crpt xota_crna xota_crnb xota_crnt}

# Give each net of a channel or gap a slot, with empty slots around the spread nets
proc track_slots {nets} {
    global spread_nets spread_slots cell_spread
    set slots {}
    set next 0
    set last_spread 0
    foreach net $nets {
        set spread [expr {[lsearch -exact [concat $spread_nets $cell_spread] $net] >= 0}]
        if {($spread || $last_spread) && $next > 0} { incr next $spread_slots }
        lappend slots $next
        incr next
        set last_spread $spread
    }
    return [list $slots $next]
}

# Read the schematic netlist

proc read_netlist {file} {
    set text [read [set f [open $file]]]
    close $f
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckts [dict create]
    foreach line $lines {
        regsub -all {'[^']*'} $line {0} line
        regsub -all {\s*=\s*} $line {=} line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            set defaults {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] > 0} {
                    lassign [split $w =] k v
                    dict set defaults $k $v
                } else {
                    lappend ports $w
                }
            }
            dict set subckts $name [dict create ports $ports defaults $defaults body {}]
        } elseif {$key eq ".ends"} {
            set name ""
        } elseif {[string index $key 0] eq "x"} {
            dict with subckts $name { lappend body $words }
        }
    }
    return $subckts
}

# Flatten into devices with top-level net names, keeping the output-side switch whole

proc param_value {value params} {
    if {[regexp {^\{(\w+)\}$} $value -> name]} { return [dict get $params $name] }
    return $value
}

proc flatten {subckts name prefix netmap params} {
    set devices {}
    set body [dict get $subckts $name body]
    foreach words $body {
        set inst [lindex $words 0]
        set nets {}
        set values {}
        set model ""
        foreach w [lrange $words 1 end] {
            if {[string first = $w] > 0} {
                lassign [split $w =] k v
                dict set values [string tolower $k] [param_value $v $params]
            } elseif {$model eq "" && ([dict exists $subckts $w] || [string match sky130_* $w])} {
                set model $w
            } elseif {$model eq ""} {
                lappend nets $w
            }
        }
        # Map ports to the caller's nets and prefix inner nets
        set mapped {}
        foreach n $nets {
            if {[dict exists $netmap $n]} {
                lappend mapped [dict get $netmap $n]
            } else {
                lappend mapped ${prefix}$n
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            lappend devices [dict create name ${prefix}$inst model $model nets $mapped values $values]
        } elseif {$model eq "timarc_bootswitch_out"} {
            lappend devices [dict create name ${prefix}$inst model $model nets $mapped values {}]
        } else {
            set sub [dict get $subckts $model]
            set map [dict create]
            foreach p [dict get $sub ports] n $mapped { dict set map $p $n }
            set p [dict merge [dict get $sub defaults] $values]
            lappend devices {*}[flatten $subckts $model ${prefix}${inst}_ $map $p]
        }
    }
    return $devices
}

# Paint and place with the shared helpers
source $root/layout/timarc_draw.tcl

# Drop a stub onto a metal2 track
proc track_via {layer x y} {
    if {$layer eq "metal1"} {
        via1_pad $x $y
    } else {
        square metal3 $x $y 0.4
        square via2 $x $y 0.28
    }
}

proc stub_width {layer} { expr {$layer eq "metal1" ? 0.26 : 0.4} }

# Make items: a cell with pins {net x y side layer} and wires, relative to its origin

proc mos_item {dev piece pieces} {
    set model [dict get $dev model]
    set values [dict get $dev values]
    lassign [dict get $dev nets] d g s b
    set w [dict get $values w]
    set l [dict get $values l]
    set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
    set wf [expr {double($w) / $nf}]
    if {$nf == 1} {
        # Split a single finger by width
        set wf [expr {$wf / $pieces}]
    } elseif {$nf % $pieces} {
        error "[dict get $dev name]: $nf fingers do not split into $pieces"
    } else {
        set nf [expr {$nf / $pieces}]
    }
    set cell [kit_cell $model w $wf l $l nf $nf guard 1 topc 1 botc 0]
    set diff [expr {[string match *pfet* $model] ? "pdiffc" : "ndiffc"}]
    set tap [expr {[string match *pfet* $model] ? "nsubdiffcont" : "psubdiffcont"}]

    set pins {}
    set wires {}

    # Join the poly contacts with a gate bar
    set gates [lsort -real -index 0 [lmap r [mag_rects $cell polycont] {center $r}]]
    set gy [lindex $gates 0 1]
    set gx1 [expr {[lindex $gates 0 0] - 0.145}]
    set gx2 [expr {[lindex $gates end 0] + 0.145}]
    lappend wires [list metal1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]]
    lappend pins [list $g [lindex $gates [expr {[llength $gates] / 2}] 0] $gy N metal1]

    # Take sources and drains from alternate strips
    set strips [lsort -real -index 0 [mag_rects $cell $diff]]
    set i 0
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        set net [expr {$i % 2 ? $d : $s}]
        lappend pins [list $net [expr {($x1 + $x2) / 2.0}] $y1 S metal1]
        incr i
    }

    # Contact the tap ring at its lower left corner
    set taps [mag_rects $cell $tap]
    set bx [lindex [lsort -real -index 0 [lmap r $taps {center $r}]] 0 0]
    set by [lindex [lsort -real -index 1 [lmap r $taps {center $r}]] 0 1]
    lappend wires [list mcon [expr {$bx - 0.085}] [expr {$by - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]]
    lappend wires [list metal1 [expr {$bx - 0.115}] [expr {$by - 0.145}] [expr {$bx + 0.115}] [expr {$by + 0.145}]]
    lappend pins [list $b $bx $by S metal1]

    return [dict create name [dict get $dev name]_$piece cell $cell bbox [mag_bbox $cell] pins $pins wires $wires]
}

proc cap_item {dev} {
    lassign [dict get $dev nets] top bottom
    set values [dict get $dev values]
    set cell [kit_cell sky130_fd_pr__cap_mim_m3_1 w [dict get $values w] l [dict get $values l] nx 1 ny 1]
    lassign [lindex [mag_rects $cell mimcapcontact] 0] tx1 ty1 tx2 ty2
    set plate [lindex [lsort -real -index 3 [mag_rects $cell metal3]] end]
    set py2 [lindex $plate 3]
    set py1 [lindex [lsort -real -index 1 [mag_rects $cell metal3]] 0 1]
    set tx [expr {($tx1 + $tx2) / 2.0}]

    # Lift the top plate past the bottom plate's edge onto metal3
    set capm_top [tcl::mathfunc::max {*}[lmap r [mag_rects $cell mimcap] {lindex $r 3}]]
    set vy [expr {max($py2 + 0.7, $capm_top + 1.75)}]
    set wires [list [list metal4 [expr {$tx - 0.4}] [expr {$ty2 - 0.2}] [expr {$tx + 0.4}] [expr {$vy + 0.3}]] \
        [list via3 [expr {$tx - 0.16}] [expr {$vy - 0.16}] [expr {$tx + 0.16}] [expr {$vy + 0.16}]] \
        [list metal3 [expr {$tx - 0.2}] [expr {$vy - 0.2}] [expr {$tx + 0.2}] [expr {$vy + 0.2}]]]
    set pins [list [list $top $tx $vy N metal3] [list $bottom $tx [expr {$py1 + 0.3}] S metal3]]
    lassign [mag_bbox $cell] x1 y1 x2 y2
    return [dict create name [dict get $dev name] cell $cell bbox [list $x1 $y1 $x2 [expr {$vy + 0.5}]] pins $pins wires $wires]
}

# Mirror an item top to bottom
proc flip_item {item} {
    lassign [dict get $item bbox] x1 y1 x2 y2
    dict set item bbox [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    dict set item pins [lmap p [dict get $item pins] {
        lassign $p net x y side layer
        list $net $x [expr {-$y}] [expr {$side eq "N" ? "S" : "N"}] $layer
    }]
    dict set item wires [lmap w [dict get $item wires] {
        lassign $w layer x1 y1 x2 y2
        list $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
    }]
    dict set item flip 1
    return $item
}

# Build a cell from rows of items, with a channel of metal2 tracks below and above each row,
# and join the tracks of a net through a metal3 spine right of the rows.
# A cell built for use inside another takes its ports to its lower edge.

# Find a pin's channel, 2r below row r and 2r+1 above it, where a merged row shares its upper
# channel with the row above
proc chan_of {r side merged} {
    if {$side eq "N"} { return [expr {2 * $r + 1}] }
    if {[lsearch -exact $merged [expr {$r - 1}]] >= 0} { return [expr {2 * $r - 1}] }
    return [expr {2 * $r}]
}

proc build_cell {name rows ports {export 0} {order {}} {merged {}} {ring {}} {inner {}}} {
    global track_pitch spine_pitch item_gap chan_margin left_spines
    puts "building $name"
    load $name

    # Place items left to right
    set width 0
    set r 0
    foreach row $rows {
        set x 0.0
        set placed {}
        foreach item $row {
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            dict set item ox [expr {$x - $bx1}]
            set x [expr {$x + $bx2 - $bx1 + $item_gap}]
            lappend placed $item
        }
        lset rows $r $placed
        set width [expr {max($width, $x)}]
        incr r
    }

    # Collect the nets of each channel
    set nchan [expr {2 * [llength $rows]}]
    for {set c 0} {$c < $nchan} {incr c} { set chan($c) {} }
    set r 0
    foreach row $rows {
        foreach item $row {
            foreach pin [dict get $item pins] {
                lassign $pin net x y side layer
                set c [chan_of $r $side $merged]
                if {[lsearch -exact $chan($c) $net] < 0} { lappend chan($c) $net }
            }
        }
        incr r
    }
    set count [dict create]
    for {set c 0} {$c < $nchan} {incr c} {
        set chan($c) [lsort $chan($c)]
        # Put preferred nets nearest the row
        foreach net [lreverse $order] {
            set i [lsearch -exact $chan($c) $net]
            if {$i >= 0} { set chan($c) [linsert [lreplace $chan($c) $i $i] 0 $net] }
        }
        foreach net $chan($c) { dict incr count $net }
    }
    set spines {}
    dict for {net n} $count {
        if {$n > 1 || ($export && [lsearch -exact $ports $net] >= 0)} { lappend spines $net }
    }
    foreach net $ports {
        if {![dict exists $count $net]} { error "port $net of $name has no pin" }
    }
    set spines [lsort $spines]
    set j 0
    set right_spines {}
    foreach net $spines {
        # A spine given its own place runs between the rows, next to the pins it joins
        if {[dict exists $inner $net]} {
            set spine_x($net) [dict get $inner $net]
            continue
        }
        if {[lsearch -exact $left_spines $net] >= 0} {
            set spine_x($net) [expr {-2.0 - $j * 2 * $spine_pitch}]
            incr j
            continue
        }
        lappend right_spines $net
    }
    # Spines run the height of the cell, so the spread nets keep empty slots beside them here too
    lassign [track_slots $right_spines] right_slots right_count
    foreach net $right_spines i $right_slots {
        set spine_x($net) [expr {$width + 1.0 + $i * $spine_pitch}]
    }

    # Stack rows and channels
    set y 0.0
    set r 0
    foreach row $rows {
        lassign [track_slots $chan([expr {2 * $r}])] below_slots n
        lassign [track_slots $chan([expr {2 * $r + 1}])] above_slots above_count
        set chan_y($r) $y
        if {[lsearch -exact $merged [expr {$r - 1}]] < 0} {
            set y [expr {$y + 2 * $chan_margin + $n * $track_pitch}]
        }
        set top 0
        foreach item $row {
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            set top [expr {max($top, $by2 - $by1)}]
        }
        set row_y($r) $y
        set row_top($r) [expr {$y + $top}]
        foreach net $chan([expr {2 * $r}]) i $below_slots {
            set track([expr {2 * $r}],$net) [expr {$y - $chan_margin - ($i + 0.5) * $track_pitch}]
        }
        foreach net $chan([expr {2 * $r + 1}]) i $above_slots {
            set track([expr {2 * $r + 1}],$net) [expr {$row_top($r) + $chan_margin + ($i + 0.5) * $track_pitch}]
        }
        set y [expr {$row_top($r) + 2 * $chan_margin + $above_count * $track_pitch}]
        incr r
    }
    set height $y

    # Draw items, their wires and their stubs to the tracks
    set r 0
    foreach row $rows {
        foreach item $row {
            lassign [dict get $item bbox] bx1 by1 bx2 by2
            set ox [dict get $item ox]
            set oy [expr {$row_y($r) - $by1}]
            # A raised item meets the channel above its row
            if {[dict exists $item raise]} { set oy [expr {$row_top($r) - $by2}] }
            box values 0 0 0 0
            if {[dict get $item cell] eq ""} continue
            if {[dict exists $item flip]} {
                getcell [dict get $item cell] v child 0 0 parent ${ox}um ${oy}um
            } else {
                getcell [dict get $item cell] child 0 0 parent ${ox}um ${oy}um
            }
            identify [dict get $item name]
            foreach w [dict get $item wires] {
                lassign $w layer x1 y1 x2 y2
                rect $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
            }
            foreach pin [dict get $item pins] {
                lassign $pin net x y side layer
                set c [chan_of $r $side $merged]
                set x [expr {$ox + $x}]
                set y [expr {$oy + $y}]
                set t $track($c,$net)
                set end [expr {$side eq "N" ? $t + 0.2 : $t - 0.2}]
                vwire $layer $x $y $end [stub_width $layer]
                track_via $layer $x $t
                lappend reach($c,$net) $x
            }
        }
        incr r
    }

    # Draw tracks, spines and their vias
    for {set c 0} {$c < $nchan} {incr c} {
        foreach net $chan($c) {
            set xs $reach($c,$net)
            if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
            set xs [lsort -real $xs]
            set t $track($c,$net)
            hwire metal2 $t [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
            if {[info exists spine_x($net)]} {
                square via2 $spine_x($net) $t 0.28
                lappend spine_y($net) $t
            }
        }
    }
    set pins {}
    foreach net $spines {
        set ys [lsort -real $spine_y($net)]
        set y1 [expr {[lindex $ys 0] - 0.3}]
        if {$export && [lsearch -exact $ports $net] >= 0} {
            set y1 0.0
            lappend pins [list $net $spine_x($net) 0.3 S metal3]
        }
        vwire metal3 $spine_x($net) $y1 [expr {[lindex $ys end] + 0.3}] 0.4
    }

    # Ring a group of rows with substrate taps, tied where the ring crosses the net's tracks
    if {$ring ne ""} {
        lassign $ring first last net
        set right 0
        for {set r $first} {$r <= $last} {incr r} {
            foreach item [lindex $rows $r] {
                lassign [dict get $item bbox] bx1 by1 bx2 by2
                set right [expr {max($right, [dict get $item ox] + $bx2)}]
            }
        }
        set x1 -1.0
        set x2 [expr {$right + 1.0}]
        set y1 [expr {$chan_y($first) + 0.3}]
        set y2 [expr {$row_top($last) + 0.5}]
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            rect psubdiff [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
            rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        }
        # Contacts stop short of the corners to keep the tap and li enclosures
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            set h [expr {$a == $c ? 0.085 : -0.4}]
            set v [expr {$b == $d ? 0.085 : -0.4}]
            rect psc [expr {$a - $h}] [expr {$b - $v}] [expr {$c + $h}] [expr {$d + $v}]
        }
        for {set c 0} {$c < $nchan} {incr c} {
            if {![info exists track($c,$net)]} continue
            set t $track($c,$net)
            if {$t < $y1 || $t > $y2} continue
            square mcon $x2 $t 0.17
            via1_pad $x2 $t
        }
    }

    # Label ports on their spine or track
    foreach net $ports {
        if {[info exists spine_x($net)]} {
            set y [lindex [lsort -real $spine_y($net)] 0]
            box values [grid5 [expr {$spine_x($net) - 0.2}]]um [grid5 $y]um [grid5 [expr {$spine_x($net) + 0.2}]]um [grid5 [expr {$y + 0.4}]]um
            label $net c metal3
        } else {
            for {set c 0} {$c < $nchan} {incr c} {
                if {[info exists track($c,$net)]} {
                    set x [lindex [lsort -real $reach($c,$net)] 0]
                    set t $track($c,$net)
                    box values [grid5 [expr {$x - 0.2}]]um [grid5 [expr {$t - 0.2}]]um [grid5 [expr {$x + 0.2}]]um [grid5 [expr {$t + 0.2}]]um
                    label $net c metal2
                    break
                }
            }
        }
        port make
    }

    set right [expr {$width + 1.0 + $right_count * $spine_pitch}]
    puts "$name: [format %.1f $right] x [format %.1f $height] um, [llength $spines] spines"
    save $name
    return [dict create name $name cell $name bbox [list 0 0 $right $height] pins $pins wires {}]
}

# Read the devices of the core and of the output-side switch

set subckts [read_netlist $netlist]
set top_ports [dict get $subckts timarc_mdac_core ports]
set identity [dict create]
foreach p $top_ports { dict set identity $p $p }
foreach dev [flatten $subckts timarc_mdac_core "" $identity {}] {
    set device([dict get $dev name]) $dev
}
set boot_ports [dict get $subckts timarc_bootswitch_out ports]
set boot_map [dict create]
foreach p $boot_ports { dict set boot_map $p $p }
foreach dev [flatten $subckts timarc_bootswitch_out "" $boot_map {}] {
    set boot_device([dict get $dev name]) $dev
}

# Split a device into parallel pieces where its fingers allow
proc pieces {name want} {
    global split device
    set nf [dict get $device($name) values nf]
    set split($name) [expr {$nf == 1 || $nf % $want == 0 ? $want : 1}]
    return $split($name)
}

# Order the pieces of two devices as ABBA
proc abba {a b want} {
    global split
    set n [expr {min([pieces $a $want], [pieces $b $want])}]
    set split($a) $n
    set split($b) $n
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lappend order {*}[expr {$i % 2 ? [list $b.$i $a.$i] : [list $a.$i $b.$i]}]
    }
    return $order
}

proc finger_count {name} {
    global device
    dict get $device($name) values nf
}

# Turn device names, or name.piece, into items
proc items {table names} {
    global split
    upvar $table dev
    set row {}
    foreach entry $names {
        lassign [split $entry .] name piece
        if {$piece eq ""} { set piece 0 }
        set pieces [expr {[info exists split($name)] ? $split($name) : 1}]
        set d $dev($name)
        set values [dict get $d values]
        if {[string match *cap_mim* [dict get $d model]]} {
            lappend row [cap_item $d]
        } elseif {[dict get $values l] < 0.26 && [dict get $values nf] > $pieces} {
            # Short gates with several fingers get their gate contacts on alternate sides,
            # so such a piece is drawn as single fingers side by side.
            set fingers [expr {[dict get $values nf] / $pieces}]
            for {set f 0} {$f < $fingers} {incr f} {
                lappend row [mos_item $d [expr {$piece * $fingers + $f}] [dict get $values nf]]
            }
        } else {
            lappend row [mos_item $d $piece $pieces]
        }
    }
    return $row
}

cellname create scratch

# Put an item in its own p-well: deep n-well under it, an n-well ring on the deep n-well's edge
# (0.4 um outside, 1.03 um inside) tapped to vdda, and room around it. The room and the 1.4 um
# between items keep any other n-well 4.5 um from the deep n-well (nwell.7).
proc well_item {item} {
    lassign [dict get $item bbox] x1 y1 x2 y2
    set dx1 [expr {$x1 - 1.6}]
    set dy1 [expr {$y1 - 1.6}]
    set dx2 [expr {$x2 + 1.6}]
    set dy2 [expr {$y2 + 1.6}]
    set wires [dict get $item wires]
    lappend wires [list dnwell $dx1 $dy1 $dx2 $dy2]
    set o 0.4
    set i 1.03
    foreach {a b c d} [list \
        [expr {$dx1 - $o}] [expr {$dy1 - $o}] [expr {$dx2 + $o}] [expr {$dy1 + $i}] \
        [expr {$dx1 - $o}] [expr {$dy2 - $i}] [expr {$dx2 + $o}] [expr {$dy2 + $o}] \
        [expr {$dx1 - $o}] [expr {$dy1 - $o}] [expr {$dx1 + $i}] [expr {$dy2 + $o}] \
        [expr {$dx2 - $i}] [expr {$dy1 - $o}] [expr {$dx2 + $o}] [expr {$dy2 + $o}]] {
        lappend wires [list nwell $a $b $c $d]
    }

    # Tap the ring along its lower side
    set ty [expr {$dy1 + ($i - $o) / 2.0}]
    set tx1 [expr {$dx1 + 0.6}]
    set tx2 [expr {$dx2 - 0.6}]
    lappend wires [list nsubdiff [expr {$tx1 - 0.205}] [expr {$ty - 0.205}] [expr {$tx2 + 0.205}] [expr {$ty + 0.205}]]
    lappend wires [list locali [expr {$tx1 - 0.085}] [expr {$ty - 0.085}] [expr {$tx2 + 0.085}] [expr {$ty + 0.085}]]
    lappend wires [list nsc [expr {$tx1 + 0.085}] [expr {$ty - 0.085}] [expr {$tx2 - 0.085}] [expr {$ty + 0.085}]]
    # Contact at the right-hand end, clear of the stubs that leave the item downwards
    set cx [expr {$tx2 - 0.1}]
    lappend wires [list mcon [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]]
    lappend wires [list metal1 [expr {$cx - 0.115}] [expr {$ty - 0.145}] [expr {$cx + 0.115}] [expr {$ty + 0.145}]]
    dict set item wires $wires
    dict lappend item pins [list vdda $cx $ty S metal1]
    set room 3.2
    dict set item bbox [list [expr {$dx1 - $room}] [expr {$dy1 - $room}] [expr {$dx2 + $room}] [expr {$dy2 + $room}]]
    return $item
}

proc item_width {item} {
    lassign [dict get $item bbox] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# Hold a place in a row
proc spacer {width} {
    dict create name spacer cell "" bbox [list 0 0 $width 0] pins {} wires {}
}

# Draw the output-side bootstrapped switch. The devices with their bodies on the bottom plate
# share one p-well, and the gate cascode has its own with its body on drive.
# The boot capacitor charges the boosted gate and the top plate at every turn-on, so their
# wiring is what costs gate drive. The gate is kept to the one channel between the rows of the
# two p-wells and of the devices on it, with empty tracks beside it. The top plate joins that
# row's upper channel under the capacitor's contact and reaches M4 through a short spine, and
# pass_gate has a short spine of its own. Drive is spread too, because 60 fF of wiring on it
# took 0.12 V of gate-source voltage at tt.
cellname create timarc_bootswitch_out_bottom
set bottom_well [well_item [build_cell timarc_bootswitch_out_bottom [list \
    [items boot_device {XM6 XM7 XM16}]] {bottom ctl gate pass_gate vdda} 1]]
set drive_well [well_item [lindex [items boot_device {XM8}] 0]]
dict set drive_well raise 1
set cell_spread {gate top drive pass_gate}
lassign [items boot_device {XM1 XM2 XM3 XM4 XM5 XC1}] xm1 xm2 xm3 xm4 xm5 xc1

# Put M4 between the p-wells' pins, the switches and M5 and M3 to its left
set well_gap [expr {[item_width $bottom_well] + $item_gap}]
set xm4_left [expr {$well_gap + 2.0}]
set row_left [expr {$xm4_left - 4 * $item_gap - [item_width $xm3] - [item_width $xm5] - [item_width $xm1] - [item_width $xm2]}]
set pass_gate_x [expr {$xm4_left - 1.5 * $item_gap - [item_width $xm3]}]
set top_x [expr {$xm4_left + [lindex [dict get $xm4 pins] 1 1] - [lindex [dict get $xm4 bbox] 0]}]

# Put the capacitor's top-plate contact over M4's source
set xc1 [flip_item $xc1]
set cap_pin [lindex [lsearch -index 0 -inline [dict get $xc1 pins] top] 1]
set cap_left [expr {$top_x - $cap_pin + [lindex [dict get $xc1 bbox] 0]}]

cellname create timarc_bootswitch_out
set boot [build_cell timarc_bootswitch_out [list \
    [items boot_device {XM9 XM10 XC2 XM11 XM12 XC3 XM13 XM14 XM15}] \
    [list [flip_item $bottom_well] [flip_item $drive_well]] \
    [list [spacer [expr {$row_left - $item_gap}]] [flip_item $xm2] [flip_item $xm1] [flip_item $xm5] [flip_item $xm3] $xm4] \
    [list [spacer [expr {$cap_left - $item_gap}]] $xc1]] \
    $boot_ports 1 {} {1 2} {} [dict create top $top_x pass_gate $pass_gate_x]]
set cell_spread {}

# Place the 24 sampling units of both sides in 4 rows of 6, each unit paired with the one
# opposite the centre, inside a ring of dummy units tied to vrefn.
# Each top plate reaches a metal3 track in the gap to its left that leaves at the bottom,
# each bottom plate one in the gap to its right that leaves at the top.

set array_units {
    {p_c3 n_c1a p_c2a n_c2b p_c1b n_c3}
    {n_c3 p_c1a n_c2a p_c2b n_c1b p_c3}
    {p_c3 n_c1b p_c2b n_c2a p_c1a n_c3}
    {n_c3 p_c1b n_c2b p_c2a n_c1a p_c3}
}

proc unit_nets {unit} {
    lassign [split $unit _] side cap
    set s [expr {$side eq "p" ? "xsp_" : "xsn_"}]
    set o [expr {$side eq "p" ? "p" : "n"}]
    set top ${s}[string range $cap 0 1]_s
    switch $cap {
        c1a { set bottom c1a_o$o }
        c1b { set bottom c1b_o$o }
        c3 { set bottom c3_o$o }
        default { set bottom ${s}${cap}_o }
    }
    return [list $top $bottom]
}

proc cap_array {name units} {
    # Metal3 tracks need a wider pitch than the metal2 tracks of the rows
    set track_pitch 0.8
    # Unrelated metal3 keeps 1.34 um from a MIM plate
    set gap_margin 1.5
    puts "building $name"
    cellname create $name
    global device
    set size [dict get $device(xsp_xc1a0) values]
    set unit [kit_cell sky130_fd_pr__cap_mim_m3_1 w [dict get $size w] l [dict get $size l] nx 1 ny 1]
    load $name
    lassign [layer_bbox $unit metal3] px1 py1 px2 py2
    lassign [lindex [mag_rects $unit mimcapcontact] 0] tx1 ty1 tx2 ty2
    set strip [lindex [lsort -real -index 0 [mag_rects $unit metal4]] end]
    set sx1 [lindex $strip 0]
    set sx2 [lindex $strip 2]
    set rows [llength $units]
    set cols [llength [lindex $units 0]]

    # Assign tracks to the gaps, gap c lying left of column c
    for {set c 0} {$c <= $cols} {incr c} { set gap($c) {} }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lassign [unit_nets [lindex $units $r $c]] top bottom
            if {[lsearch -exact $gap($c) $top] < 0} { lappend gap($c) $top }
            set g [expr {$c + 1}]
            if {[lsearch -exact $gap($g) $bottom] < 0} { lappend gap($g) $bottom }
        }
    }

    # Place columns and rows, the dummies first and last
    set x 0.0
    for {set c -1} {$c <= $cols} {incr c} {
        set ux($c) [expr {$x - $px1}]
        set x [expr {$x + $px2 - $px1}]
        set g [expr {$c + 1}]
        if {$g <= $cols} {
            set gx($g) $x
            set gap($g) [concat [lsearch -all -inline -not $gap($g) *_s] [lsearch -all -inline $gap($g) *_s]]
            lassign [track_slots $gap($g)] gap_slots($g) count
            set x [expr {$x + 2 * $gap_margin + $count * $track_pitch}]
        }
    }
    set width $x
    set pitch_y [expr {$py2 - $py1 + 1.2}]
    for {set r -1} {$r <= $rows} {incr r} {
        set uy($r) [expr {1.5 - $py1 + ($r + 1) * $pitch_y}]
    }
    set height [expr {$uy($rows) + $py2 + 1.5}]
    for {set g 0} {$g <= $cols} {incr g} {
        foreach net $gap($g) i $gap_slots($g) {
            set tx($g,$net) [expr {$gx($g) + $gap_margin + ($i + 0.5) * $track_pitch}]
        }
    }

    # Draw units and their fingers onto the tracks
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $cols} {incr c} {
            box values 0 0 0 0
            getcell $unit child 0 0 parent $ux($c)um $uy($r)um
            set x0 $ux($c)
            set y0 $uy($r)
            if {$r < 0 || $c < 0 || $r == $rows || $c == $cols} {
                identify dummy_[expr {$r + 1}]_[expr {$c + 1}]
                # Short the dummy's plates and chain it to its neighbours
                rect metal4 [expr {$x0 + $tx2 - 0.3}] [expr {$y0 - 0.5}] [expr {$x0 + $sx1 + 0.2}] [expr {$y0 + 0.5}]
                if {($r < 0 || $r == $rows) && $c < $cols} {
                    rect metal4 [expr {$x0 + $sx1}] [expr {$y0 - 0.5}] [expr {$ux([expr {$c + 1}]) + $tx1 + 0.3}] [expr {$y0 + 0.5}]
                }
                if {($c < 0 || $c == $cols) && $r < $rows} {
                    set xm [expr {$x0 + ($tx1 + $tx2) / 2.0}]
                    rect metal4 [expr {$xm - 0.5}] [expr {$y0 + $ty2 - 0.3}] [expr {$xm + 0.5}] [expr {$uy([expr {$r + 1}]) + $ty1 + 0.3}]
                }
                continue
            }
            set u [lindex $units $r $c]
            identify x$u\_$r\_$c
            lassign [unit_nets $u] top bottom
            set t $tx($c,$top)
            set y [expr {$y0 + 1.5}]
            rect metal4 [expr {$t - 0.3}] [expr {$y - 0.3}] [expr {$x0 + $tx1 + 0.5}] [expr {$y + 0.3}]
            square via3 $t $y 0.32
            lappend fy($c,$top) $y
            set g [expr {$c + 1}]
            set t $tx($g,$bottom)
            set y [expr {$y0 - 1.5}]
            rect metal4 [expr {$x0 + $sx1}] [expr {$y - 0.3}] [expr {$t + 0.3}] [expr {$y + 0.3}]
            square via3 $t $y 0.32
            lappend fy($g,$bottom) $y
        }
    }

    # Run top-plate tracks out at the bottom and bottom-plate tracks out at the top
    set pins {}
    for {set g 0} {$g <= $cols} {incr g} {
        foreach net $gap($g) {
            set ys [lsort -real $fy($g,$net)]
            if {[string match *_s $net]} {
                vwire metal3 $tx($g,$net) 0 [expr {[lindex $ys end] + 0.3}] 0.4
                lappend pins [list $net $tx($g,$net) 0.3 S metal3]
            } else {
                vwire metal3 $tx($g,$net) [expr {[lindex $ys 0] - 0.3}] $height 0.4
                lappend pins [list $net $tx($g,$net) [expr {$height - 0.3}] N metal3]
            }
        }
    }

    # Tie the dummy ring to vrefn below the corner unit
    set xv [expr {$ux(-1) + ($px1 + $px2) / 2.0}]
    rect metal3 [expr {$xv - 0.5}] 0 [expr {$xv + 0.5}] [expr {$uy(-1) + $py1 + 0.5}]
    lappend pins [list vrefn $xv 0.3 S metal3]

    puts "$name: [format %.1f $width] x [format %.1f $height] um"
    save $name
    return [dict create name $name cell $name bbox [list 0 0 $width $height] pins $pins wires {}]
}

# Draw the sampling array
set array_item [cap_array timarc_mdac_core_array $array_units]

# Map the output-side switch's pins onto the core's nets
proc boot_item {dev} {
    global boot boot_ports
    set map [dict create]
    foreach p $boot_ports n [dict get $dev nets] { dict set map $p $n }
    set item $boot
    dict set item name [dict get $dev name]
    dict set item pins [lmap p [dict get $boot pins] {
        lassign $p net x y side layer
        list [dict get $map $net] $x $y $side $layer
    }]
    return $item
}

proc tgate_items {side} {
    global device
    items device [concat {*}[lmap n {xt1ah xt1al xt1bh xt1bl xt2ah xt2bl} {
        list ${side}_${n}_xmn ${side}_${n}_xmp
    }]]
}

proc boot_items {side} {
    global device
    lmap n {xb1a xb1b xb2a xb2b xb3} { boot_item $device(${side}_$n) }
}

# Summing-side switches mirrored so that x, the input pair's gates and the top plates share
# one channel below the array, with the switch gates on the far side of the row
set pair [items device [abba xota_XM1 xota_XM2 [finger_count xota_XM1]]]
set summing_p [lmap item [items device {xsp_xmxt xsp_xm1r xsp_xm1x xsp_xm2r xsp_xm2x xsp_xm3r xsp_xm3x}] {flip_item $item}]
set summing_n [lmap item [items device {xsn_xm3x xsn_xm3r xsn_xm2x xsn_xm2r xsn_xm1x xsn_xm1r xsn_xmxt}] {flip_item $item}]

# Place rows from the bottom: common-mode switches, OTA capacitors, bias and offset storage,
# the cascode boosters, current sources, cascodes, tail and top current sources, input pair
# with the summing-side switches, sampling array, reference taps, and the switches onto out
# of each side
set tail [expr {[pieces xota_XMT 2] == 2 ? {xota_XMT.0 xota_XMT.1} : {xota_XMT}}]
set rows [list \
    [items device {
        xota_XS1paN xota_XS1paP xota_XS2paN xota_XS2paP xota_XS1pbN xota_XS1pbP xota_XS2pbN xota_XS2pbP
        xota_XS1ptN xota_XS1ptP xota_XS2ptN xota_XS2ptP xota_XS1ntN xota_XS1ntP xota_XS2ntN xota_XS2ntP
        xota_XS1naN xota_XS1naP xota_XS2naN xota_XS2naP xota_XS1nbN xota_XS1nbP xota_XS2nbN xota_XS2nbP}] \
    [items device {xota_XCRpa xota_XCRpb xota_XCSp xota_XCHp xota_XCHn xota_XCSn xota_XCRna xota_XCRnb}] \
    [items device [concat {
        xota_XMB1 xota_XMB2 xota_XMB4 xota_XMB8 xota_XMB9 xota_XMD1 xota_XMD2
        xota_XMB3 xota_XMB5 xota_XMB6 xota_XMB7 xota_XMD3 xota_XMD4 xota_XMD5
        xota_XSApN xota_XSDpN xota_XSApP xota_XSDpP} [abba xota_XMAp xota_XMAn 2] {xota_XSDnP xota_XSAnP xota_XSDnN xota_XSAnN
        xota_XMATp xota_XMAR xota_XMATn}]] \
    [items device {
        xota_XMGNTn xota_XMGNSn xota_XMGNRn xota_XMGNDn xota_XMGNMn xota_XMGNZn
        xota_XMGNZp xota_XMGNMp xota_XMGNDp xota_XMGNRp xota_XMGNSp xota_XMGNTp}] \
    [items device {
        xota_XMGPTn xota_XMGPSn xota_XMGPRn xota_XMGPUn xota_XMGPVn xota_XMGPCn xota_XMGPKn xota_XMGPDn xota_XMGPMn xota_XMGPZn
        xota_XMGPZp xota_XMGPMp xota_XMGPDp xota_XMGPKp xota_XMGPCp xota_XMGPVp xota_XMGPUp xota_XMGPRp xota_XMGPSp xota_XMGPTp}] \
    [items device [concat [abba xota_XMNBn xota_XMNBp 5] [abba xota_XMNFn xota_XMNFp 2]]] \
    [items device [concat [abba xota_XMNCn xota_XMNCp 2] [abba xota_XMK1 xota_XMK2 [finger_count xota_XMK1]]]] \
    [items device [concat [lindex $tail 0] [abba xota_XMPTn xota_XMPTp 2] [abba xota_XMPCn xota_XMPCp 2] [lrange $tail 1 end]]] \
    [concat $summing_p $pair $summing_n] \
    [list $array_item] \
    [concat [tgate_items xsp] [tgate_items xsn]] \
    [boot_items xsp] \
    [boot_items xsn]]

cellname create timarc_mdac_core
# The input pair's drains and the tail lie nearest their row, so that the switch gates of the
# summing side, which share that channel, cross both drains alike and run beside neither
build_cell timarc_mdac_core $rows $top_ports 0 {xota_hp xota_hn xp vrefn xn vssa xota_d1 xota_d2 xota_tail xota_cmfb vdda} {8} {0 8 vssa}

# Write the layout
load timarc_mdac_core
select top cell
gds write timarc_mdac_core.gds
puts "wrote $outdir/timarc_mdac_core.mag and .gds"
quit -noprompt
