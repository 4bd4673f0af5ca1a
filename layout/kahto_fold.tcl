# KAHTO folded-cascode core layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_fold -silent
snap internal

# Set the heights of the track field under the rows, shared by rows side by side
set fold_n_y -25.6
set fold_p_y -26.4
set outn_y -27.2
set outp_y -28.0
set sink_n_y -28.8
set sink_p_y -29.6
set degeneration_y {-30.4 -31.2 -32.0 -32.8 -33.6 -34.4}
set cmfb_y -23.5

# Draw the PMOS cascodes as a mirrored pair between dummies, drains in the middle
row_origin 0 0
set devices {
    {MD4_1 vdd      vdd    vdd}
    {M4a   vbp_casc fold_n outn}
    {M4b   vbp_casc outp   fold_p}
    {MD4_2 vdd      vdd    vdd}
}
set cascode_tracks [dict create fold_n $fold_n_y fold_p $fold_p_y outn $outn_y outp $outp_y]
lassign [row_draw $devices 48 6 7.0 {vbp_casc 25.6} $cascode_tracks vdd pfet_01v8_lvt] \
    m4_bus_x0 m4_bus_x1 m4_ring_x0 m4_ring_y0 m4_ring_x1 m4_ring_y1
set edge [expr {$m4_ring_x0 - 0.3}]

# Draw the folding sources above, ABABAB B ABABABA between dummies, sharing the cascodes' ring edge
# Seven units a side cannot lie in a mirror image, so the doubled B left of centre keeps the two
# centroids within a seventh of a pitch. Each half turns its sources outward.
set devices [row_units {a b a b a b b a b a b a b a} {M2a M2b} {fold_n fold_p} MD2 vbp vdd]
lassign [row_ring_box 16 14 15.0 2.6 -3.4] x0 y0
set m2_x [expr {$m4_ring_x0 - $x0}]
set m2_y [expr {$m4_ring_y1 - $y0}]
row_origin $m2_x $m2_y
lassign [row_draw $devices 2 14 15.0 {vbp 2.6} {fold_n -2.6 fold_p -3.4} vdd pfet_01v8] m2_bus_x0

# Join the folding nodes of the sources and the cascodes with risers over M4b
row_origin 0 0
row_riser 12.6 [list [expr {$m2_y - 2.6}] $fold_n_y]
row_riser 15.4 [list [expr {$m2_y - 3.4}] $fold_p_y]

# Draw the NMOS cascodes as a mirrored pair, sources outward, right of the cascode well
lassign [row_ring_box 4 3 4.2 7.6 -10.0] x0
set m3_x [expr {$m4_ring_x1 + 0.6 + 1.5 - $x0}]
set m3_y [expr {$outn_y + 7.6}]
row_origin $m3_x $m3_y
set devices {
    {MD3_1 vss      vss    vss}
    {M3a   vbn_casc sink_n outn}
    {M3b   vbn_casc outp   sink_p}
    {MD3_2 vss      vss    vss}
}
set tracks [dict create outn [expr {$outn_y - $m3_y}] outp [expr {$outp_y - $m3_y}] \
    sink_n [expr {$sink_n_y - $m3_y}] sink_p [expr {$sink_p_y - $m3_y}]]
lassign [row_draw $devices 12 3 4.2 {vbn_casc 7.6} $tracks vss] \
    m3_bus_x0 m3_bus_x1 m3_ring_x0 m3_ring_y0 m3_ring_x1 m3_ring_y1

# Draw the sinks ABABBA between dummies, sharing the NMOS cascodes' ring edge
set order {a b a b b a}
set devices {{MD5_1 vss vss vss}}
set tracks [dict create sink_n [expr {$sink_n_y}] sink_p [expr {$sink_p_y}]]
set units {}
set count_a 0
set count_b 0
foreach side $order position {0 1 2 3 4 5} degeneration $degeneration_y {
    set index [expr {$side eq "a" ? [incr count_a] : [incr count_b]}]
    set unit 5${side}_$index
    lappend units $unit
    dict set tracks deg$unit $degeneration
    if {$position < 3} {
        lappend devices [list M$unit cmfb deg$unit sink_$side]
    } else {
        lappend devices [list M$unit cmfb sink_$side deg$unit]
    }
}
set devices [string map {sink_a sink_n sink_b sink_p} $devices]
lappend devices {MD5_2 vss vss vss}
lassign [row_ring_box 8 3.6 4.6 3.45 -7.45] x0
set m5_x [expr {$m3_x + $m3_ring_x1 - $x0}]
set m5_y [expr {$sink_n_y + 1.85}]
set relative {}
dict for {net y} $tracks { dict set relative $net [expr {$y - $m5_y}] }
row_origin $m5_x $m5_y
lassign [row_draw $devices 0.5 3.6 4.6 [list cmfb [expr {$cmfb_y - $m5_y}]] $relative vss] \
    m5_bus_x0 m5_bus_x1 m5_ring_x0 m5_ring_y0 m5_ring_x1 m5_ring_y1

# Draw the tail units above both NMOS rows, sharing the cascodes' top ring edge
set devices {{MD0_1 vss vss vss}}
foreach index {1 2 3 4 5 6 7} {
    if {$index <= 4} { lappend devices [list M0_$index vbn vss tail] } else { lappend devices [list M0_$index vbn tail vss] }
}
lappend devices {MD0_2 vss vss vss}
lassign [row_ring_box 9 5 6.0 2.6 -2.6] x0 y0
set m0_x [expr {$m3_x + $m3_ring_x0 - $x0}]
set m0_y [expr {$m3_y + $m3_ring_y1 - $y0}]
row_origin $m0_x $m0_y
lassign [row_draw $devices 2 5 6.0 {vbn 2.6} {tail -2.6} vss] m0_bus_x0

# Bridge the shared tracks between rows side by side
row_origin 0 0
foreach y [list $outn_y $outp_y] { row_track $y [expr {$m4_bus_x1 - 0.1}] [expr {$m3_x + $m3_bus_x0 + 0.1}] }
foreach y [list $sink_n_y $sink_p_y] { row_track $y [expr {$m3_x + $m3_bus_x1 - 0.1}] [expr {$m5_x + $m5_bus_x0 + 0.1}] }

# Draw the degeneration resistors in the sinks' order, one segment of dummy at each end
# Ten segments put both ends of a resistor at the bottom: the left one goes to its sink's track,
# the right one down to the ring.
set ring_x0 [expr {$m5_x + $m5_ring_x1}]
set ring_y0 [expr {$m5_y + $m5_ring_y0}]
set first [expr {$ring_x0 + 1.5}]
set bottom -29.0
set segment 47
set top [expr {$bottom + $segment + 4.16 - 1.04}]
set ring_y1 [expr {$bottom + $segment + 4.16 + 1.5}]
foreach name {RD5_1 RD5_2} x [list $first [expr {$first + 61 * 1.2}]] {
    box [expr {$x}]um ${bottom}um ${x}um ${bottom}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $segment nx 1 guard 0
    row_pad_strap [list [expr {$x + 0.175}] [expr {$bottom + 1.04}]] $ring_y0
    row_pad_strap [list [expr {$x + 0.175}] $top] $ring_y1
}
foreach unit $units position {0 1 2 3 4 5} {
    set x [expr {$first + 1.2 + $position * 12}]
    lassign [row_resistor R$unit 470 10 $x $bottom 1.2] left right
    set y [dict get $tracks deg$unit]
    row_track $y [expr {$m5_x + $m5_bus_x1 - 0.1}] [expr {[lindex $left 0] + 0.21}]
    row_pad_to_track $left $y
    row_pad_strap $right $ring_y0
}
set ring_x1 [expr {$first + 61 * 1.2 + 0.35 + 1.5}]
row_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

# Run the port tracks out to the left edge
set ports [dict create \
    fold_n $fold_n_y fold_p $fold_p_y outn $outn_y outp $outp_y \
    tail [expr {$m0_y - 2.6}] cmfb $cmfb_y vbn [expr {$m0_y + 2.6}] vbp [expr {$m2_y + 2.6}] \
    vbn_casc [expr {$m3_y + 7.6}] vbp_casc 25.6]
set ends [dict create \
    fold_n $m4_bus_x0 fold_p $m4_bus_x0 outn $m4_bus_x0 outp $m4_bus_x0 \
    tail [expr {$m0_x + $m0_bus_x0}] cmfb [expr {$m5_x + $m5_bus_x0}] vbn [expr {$m0_x + $m0_bus_x0}] \
    vbp [expr {$m2_x + $m2_bus_x0}] vbn_casc [expr {$m3_x + $m3_bus_x0}] vbp_casc $m4_bus_x0]
dict for {net y} $ports {
    row_track $y $edge [expr {[dict get $ends $net] + 0.1}] [expr {$net eq "cmfb" ? 0.2 : 0.5}]
}

# Label the ports in the schematic's order, supplies on the outer ring edges
set supply_top [expr {$m2_y + 3.8}]
row_port vdd 1 metal1 $edge [expr {$supply_top - 0.3}] [expr {$edge + 0.6}] [expr {$supply_top + 0.3}]
row_port vss 2 metal1 [expr {$ring_x0 - 0.3}] [expr {$ring_y0 - 0.3}] [expr {$ring_x0 + 0.3}] [expr {$ring_y0 + 0.3}]
set index 3
foreach net {fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc} {
    set y [dict get $ports $net]
    row_port $net $index metal2 $edge [expr {$y - 0.25}] [expr {$edge + 0.5}] [expr {$y + 0.25}]
    incr index
}

# Name the inner nets that the ac bench reads
set middle [expr {($m3_x + $m3_bus_x1 + $m5_x + $m5_bus_x0) / 2.0}]
foreach net {sink_n sink_p} y [list $sink_n_y $sink_p_y] {
    row_label $net metal2 [expr {$middle - 0.25}] [expr {$y - 0.25}] [expr {$middle + 0.25}] [expr {$y + 0.25}]
}
set middle [expr {$m5_x + $m5_bus_x1 + 0.5}]
foreach net {deg5a_1 deg5b_1} {
    set y [dict get $tracks $net]
    row_label $net metal2 [expr {$middle - 0.25}] [expr {$y - 0.25}] [expr {$middle + 0.25}] [expr {$y + 0.25}]
}

select top cell
writeall force
gds write kahto_fold
quit -noprompt
