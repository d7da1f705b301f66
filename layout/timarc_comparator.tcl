# Timarc comparator layout

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/timarc_draw.tcl
set outdir $root/build/layout/timarc_comparator
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag *.gds]

# Floorplan, rows from the bottom, the core rows mirrored about x = 0
#   0  n  tail switch halves outside, reference pair between dummies
#   1  n  input pair, D A B A B A D (A = M1 finger, B = M2 finger)
#   2  n  input pair, D B A B A B D, which puts both centroids on x = 0
#   3  n  latch pull-downs M3 | M4
#   4  p  precharge and latch pull-ups M9 M7 M5 | M6 M8 M10
#   5  n  set-reset latch pull-downs, set side left, reset side right
#   6  p  set-reset latch pull-ups
#   7  n  done latch, check gate at the centre, capture inverter, clock gate
#   8  p  the same, with the clock driver beside the check gate
# Sources, drains and taps drop on metal1 to metal2 tracks below their row, gates rise to
# tracks above it, and metal3 spines join a net's tracks across rows, over the devices they
# serve where they can, to keep the tracks short.

set track_pitch 0.6

# Describe rows as {type {device w l fingers drain gate source x mirrored}}
# A mirrored device takes its drain and source strips in the reverse order.
set rows {
    {n {
        {M13a 2 0.15 1 tail clk vssa -6.775 0}
        {DR1 1 0.4 1 vssa vssa vssa -4.14 0}
        {M12 1 0.4 1 drain_p refn tail -1.38 0}
        {M11 1 0.4 1 drain_n refp tail 1.38 1}
        {DR2 1 0.4 1 vssa vssa vssa 4.14 1}
        {M13b 2 0.15 1 tail clk vssa 6.775 1}
    }}
    {n {
        {DP1 1 0.4 1 vssa vssa vssa -8.28 0}
        {M1a 1 0.4 1 drain_p inp tail -5.52 0}
        {M2a 1 0.4 1 drain_n inn tail -2.76 0}
        {M1b 1 0.4 1 drain_p inp tail 0 0}
        {M2b 1 0.4 1 drain_n inn tail 2.76 1}
        {M1c 1 0.4 1 drain_p inp tail 5.52 1}
        {DP2 1 0.4 1 vssa vssa vssa 8.28 1}
    }}
    {n {
        {DP3 1 0.4 1 vssa vssa vssa -8.28 0}
        {M2c 1 0.4 1 drain_n inn tail -5.52 0}
        {M1d 1 0.4 1 drain_p inp tail -2.76 0}
        {M2d 1 0.4 1 drain_n inn tail 0 0}
        {M1e 1 0.4 1 drain_p inp tail 2.76 1}
        {M2e 1 0.4 1 drain_n inn tail 5.52 1}
        {DP4 1 0.4 1 vssa vssa vssa 8.28 1}
    }}
    {n {
        {M3 2 0.3 2 latch_p latch_n drain_p -1.625 0}
        {M4 2 0.3 2 latch_n latch_p drain_n 1.625 1}
    }}
    {p {
        {M9 1 0.25 1 drain_p clk vdda -7.165 0}
        {M7 1 0.25 1 latch_p clk vdda -4.555 0}
        {M5 2 0.3 2 latch_p latch_n vdda -1.625 0}
        {M6 2 0.3 2 latch_n latch_p vdda 1.625 1}
        {M8 1 0.25 1 latch_n clk vdda 4.555 1}
        {M10 1 0.25 1 drain_n clk vdda 7.165 1}
    }}
    {n {
        {M15 0.5 0.25 1 set latch_p vssa -6.525 0}
        {M24 0.5 0.25 1 qb set vssa -3.915 0}
        {M25 0.5 0.25 1 qb q vssa -1.305 0}
        {M21 0.5 0.25 1 q qb vssa 1.305 1}
        {M20 0.5 0.25 1 q reset vssa 3.915 1}
        {M17 0.5 0.25 1 reset latch_n vssa 6.525 1}
    }}
    {p {
        {M14 1 0.25 1 set latch_p vdda -6.525 0}
        {M22 2 0.25 1 stack_qb set vdda -3.915 0}
        {M23 2 0.25 1 qb q stack_qb -1.305 0}
        {M19 2 0.25 1 q qb stack_q 1.305 1}
        {M18 2 0.25 1 stack_q reset vdda 3.915 1}
        {M16 1 0.25 1 reset latch_n vdda 6.525 1}
    }}
    {n {
        {M38 1 0.25 1 stack_done done vssa -14.355 0}
        {M37 1 0.25 1 stack_done captured vssa -11.745 0}
        {M36 1 0.25 1 done_b strobe stack_done -9.135 0}
        {M42 0.5 0.25 1 done done_b vssa -6.525 0}
        {M26 1 0.25 1 captured_b set stack_set -3.915 0}
        {M27 1 0.25 1 stack_set q vssa -1.305 0}
        {M29 1 0.25 1 stack_reset qb vssa 1.305 0}
        {M28 1 0.25 1 captured_b reset stack_reset 3.915 0}
        {M34 0.5 0.25 1 captured captured_b vssa 6.525 0}
        {M48 1 0.15 1 clk clk_b vssa 9.135 0}
        {M44 1 0.25 1 clk_b strobe stack_clk 11.745 0}
        {M45 1 0.25 1 stack_clk done_b vssa 14.355 0}
    }}
    {p {
        {M43 1 0.25 1 done done_b vdda -16.965 0}
        {M41 2 0.25 1 done_b done stack_hold -14.355 0}
        {M40 2 0.25 1 stack_hold captured vdda -11.745 0}
        {M39 1 0.25 1 done_b strobe vdda -9.135 0}
        {M35 1 0.25 1 captured captured_b vdda -6.525 0}
        {M30 2 0.25 1 stack_check set vdda -3.915 0}
        {M31 2 0.25 1 stack_check q vdda -1.305 0}
        {M33 2 0.25 1 captured_b qb stack_check 1.305 0}
        {M32 2 0.25 1 captured_b reset stack_check 3.915 0}
        {M49a 1 0.25 1 clk clk_b vdda 6.525 0}
        {M49b 1 0.25 1 clk clk_b vdda 9.135 0}
        {M49c 1 0.25 1 clk clk_b vdda 11.745 0}
        {M46 1 0.25 1 clk_b strobe vdda 14.355 0}
        {M47 1 0.25 1 clk_b done_b vdda 16.965 0}
    }}
}

# List the tracks of each row, nearest the row first, a net of each half sharing a track
# A supply listed twice, or where no pin of its own reaches, is a shield from spine to spine.
# Give drain_p and drain_n, the latch nodes and the inputs like neighbours, because a few
# femtofarads more on one of them moved the extracted threshold by 10 mV. The pair rows
# exchange the order of their tracks for the same reason.
set below(0) {{drain_p drain_n} tail vssa}
set above(0) {vssa refn vssa refp vssa clk}
set below(1) {drain_p tail drain_n vssa}
set above(1) {inp inn vssa}
set below(2) {drain_n tail drain_p vssa}
set above(2) {inn inp vssa}
set below(3) {{drain_p drain_n} {latch_p latch_n} vssa}
set above(3) {vssa latch_n latch_p vssa}
set below(4) {{latch_p latch_n} {drain_p drain_n} vdda}
set above(4) {vdda latch_n latch_p vdda clk}
set below(5) {{set reset} {qb q} vssa}
set above(5) {{latch_p latch_n} {set reset} q qb}
set below(6) {{set reset} {stack_qb stack_q} {qb q} vdda}
set above(6) {{latch_p latch_n} {set reset} q qb}
set below(7) {captured_b stack_set stack_reset captured done_b stack_done done clk_b stack_clk clk vssa}
set above(7) {set q reset qb captured_b strobe captured done done_b clk_b}
set below(8) {stack_check captured_b captured done_b stack_hold done clk_b clk vdda}
set above(8) {set q reset qb captured_b strobe captured done done_b clk_b}

# Place the spines, mirrored pairs at the same distance from the centre line
set spine_x(clk) 0
set spine_x(tail) {-0.8 0.8}
set spine_x(latch_p) -3.0
set spine_x(latch_n) 3.0
set spine_x(drain_p) -5.2
set spine_x(drain_n) 5.2
set spine_x(set) -6.0
set spine_x(reset) 6.0
set spine_x(qb) -6.8
set spine_x(q) 6.8
set spine_x(inp) -9.8
set spine_x(inn) 9.8
set spine_x(refn) -10.6
set spine_x(refp) 10.6
set spine_x(vssa) {-13.0 13.0}
set spine_x(vdda) {-13.8 13.8}

# Join the capture, done and clock gate nets over rows 7 and 8 only
set spine_x(captured_b) -2.0
set spine_x(strobe) -9.6
set spine_x(captured) -10.4
set spine_x(done) -11.2
set spine_x(done_b) -12.0
set spine_x(clk_b) 10.4
set ports {vdda vssa strobe inp inn refp refn q qb clk}

# Generate one kit cell for each device size, guard ring included
foreach row $rows {
    lassign $row type devices
    foreach dev $devices {
        lassign $dev name w l nf
        set cell($name) [kit_cell sky130_fd_pr__${type}fet_01v8 w [expr {double($w) / $nf}] l $l nf $nf guard 1 topc 1 botc 0]
    }
}

# Stack the rows, each band a track deeper than its list
set y [expr {$track_pitch * ([llength $below(0)] + 1)}]
set r 0
foreach row $rows {
    lassign $row type devices
    set height 0
    foreach dev $devices {
        lassign [mag_bbox $cell([lindex $dev 0])] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set row_bottom($r) $y
    set row_top($r) [expr {$y + $height}]
    for {set i 0} {$i < [llength $below($r)]} {incr i} {
        foreach net [lindex $below($r) $i] { lappend slots($r,below,$net) [expr {$y - $track_pitch * ($i + 1)}] }
    }
    for {set i 0} {$i < [llength $above($r)]} {incr i} {
        foreach net [lindex $above($r) $i] { lappend slots($r,above,$net) [expr {$row_top($r) + $track_pitch * ($i + 1)}] }
    }
    set y [expr {$row_top($r) + $track_pitch * ([llength $above($r)] + 1)}]
    incr r
    if {$r < [llength $rows]} { set y [expr {$y + $track_pitch * [llength $below($r)]}] }
}
foreach key [array names slots] { set track($key) [lindex $slots($key) 0] }

load timarc_comparator

# Drop a pin onto its track with a via
proc stub {r band net x y} {
    global track reach
    if {![info exists track($r,$band,$net)]} { error "row $r has no $band track for $net" }
    set t $track($r,$band,$net)
    set end [expr {$band eq "above" ? $t + 0.2 : $t - 0.2}]
    vwire metal1 $x $y $end 0.26
    via1_pad $x $t
    lappend reach($r,$band,$net) $x
}

# Place the devices and their stubs
set r 0
foreach row $rows {
    lassign $row type devices
    set diff [expr {$type eq "p" ? "pdiffc" : "ndiffc"}]
    set tap [expr {$type eq "p" ? "nsubdiffcont" : "psubdiffcont"}]
    set bulk [expr {$type eq "p" ? "vdda" : "vssa"}]
    set row_left 0
    set row_right 0
    foreach dev $devices {
        lassign $dev name w l nf d g s x mirrored
        set c $cell($name)
        lassign [mag_bbox $c] bx1 by1 bx2 by2
        set oy [expr {$row_bottom($r) - $by1}]
        box values 0 0 0 0
        getcell $c child 0 0 parent ${x}um ${oy}um
        identify $name
        set row_left [expr {min($row_left, $x + $bx1)}]
        set row_right [expr {max($row_right, $x + $bx2)}]

        # Join the gates with a bar and raise it
        set gates [lsort -real -index 0 [lmap p [mag_rects $c polycont] {center $p}]]
        set gy [expr {$oy + [lindex $gates 0 1]}]
        set gx1 [expr {$x + [lindex $gates 0 0] - 0.145}]
        set gx2 [expr {$x + [lindex $gates end 0] + 0.145}]
        rect metal1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
        stub $r above $g [expr {($gx1 + $gx2) / 2.0}] $gy

        # Take sources and drains from alternate strips
        set strips [lsort -real -index 0 [mag_rects $c $diff]]
        set nets {}
        for {set i 0} {$i < [llength $strips]} {incr i} { lappend nets [expr {$i % 2 ? $d : $s}] }
        if {$mirrored} { set nets [lreverse $nets] }
        foreach strip $strips net $nets {
            lassign $strip x1 y1 x2 y2
            stub $r below $net [expr {$x + ($x1 + $x2) / 2.0}] [expr {$oy + $y1}]
        }

        # Contact the tap ring at its lower outer corner
        set taps [lmap p [mag_rects $c $tap] {center $p}]
        set tx [lindex [lsort -real -index 0 $taps] [expr {$mirrored ? "end" : 0}] 0]
        set ty [expr {$oy + [lindex [lsort -real -index 1 $taps] 0 1]}]
        set tx [expr {$x + $tx}]
        square mcon $tx $ty 0.17
        rect metal1 [expr {$tx - 0.115}] [expr {$ty - 0.145}] [expr {$tx + 0.115}] [expr {$ty + 0.145}]
        stub $r below $bulk $tx $ty
    }

    # Merge the n-wells of a p row
    if {$type eq "p"} { rect nwell $row_left $row_bottom($r) $row_right $row_top($r) }
    incr r
}

# Draw the tracks out to their spines, and the spines
foreach key [array names reach] {
    lassign [split $key ,] r band net
    set xs $reach($key)
    if {[info exists spine_x($net)]} {
        foreach sx $spine_x($net) {
            lappend xs $sx
            square via2 $sx $track($key) 0.28
            lappend spine_y($net) $track($key)
        }
    }
    set xs [lsort -real $xs]
    hwire metal2 $track($key) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
}
foreach key [array names slots] {
    set net [lindex [split $key ,] 2]
    set shields [lrange $slots($key) [expr {[info exists reach($key)] ? 1 : 0}] end]
    foreach t $shields {
        set xs [lsort -real $spine_x($net)]
        hwire metal2 $t [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.4
        foreach sx $xs {
            square via2 $sx $t 0.28
            lappend spine_y($net) $t
        }
    }
}
foreach net [array names spine_x] {
    set ys [lsort -real $spine_y($net)]
    foreach sx $spine_x($net) {
        vwire metal3 $sx [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
    }
}

# Label the ports and the clock on the lowest end of their first spine
foreach net $ports {
    set sx [lindex $spine_x($net) 0]
    set sy [lindex [lsort -real $spine_y($net)] 0]
    box values [grid5 [expr {$sx - 0.2}]]um [grid5 [expr {$sy - 0.2}]]um [grid5 [expr {$sx + 0.2}]]um [grid5 [expr {$sy + 0.2}]]um
    label $net c metal3
    if {$net ne "clk"} { port make }
}

# Write the layout
save timarc_comparator
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "timarc_comparator: %.1f x %.1f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
gds write timarc_comparator.gds
puts "wrote $outdir/timarc_comparator.mag and .gds"
quit -noprompt
