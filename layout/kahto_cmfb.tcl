# KAHTO DDA amplifier layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_cmfb -silent
snap internal

# Draw the source units as one PMOS row between dummies: seven Ib units (a) and five balance
# units (b), b at 1 3 5 8 10 of twelve, so the two centroids sit 0.17 of a pitch apart.
# Each half turns its sources outward.
set devices [row_units {a b a b a b a a b a b a} {MIb MIs} {ref sense} MDs vbp vdd]
set source_pitch 15.0
set source_ring_x0 [expr {-[row_reach 14]}]
set edge [expr {$source_ring_x0 - 0.3}]
set source_bus [list $edge [expr {12 * $source_pitch + 7.26}]]
set vbp_y 2.6
set ref_y -2.6
set sense_y -5.0
row_origin 0 0
lassign [row_draw $devices 2 14 $source_pitch [list vbp $vbp_y] [list ref $ref_y sense $sense_y] vdd pfet_01v8 \
    $source_bus] - - a_ring_x0 a_ring_y0 - a_ring_y1

# Draw M12 and M11 side by side under the source row, sharing its bottom ring edge
# M12 drains into a vss track one step lower than the cmfb track of M11, so that cmfb can run
# through M12 to the left edge.
set b_y [expr {$a_ring_y0 - 4.8}]
set m12_x [expr {$a_ring_x0 + [row_reach 2]}]
set m11_x [expr {$m12_x + [row_reach 2] + [row_reach 1]}]
row_origin $m12_x $b_y
row_draw {{M12 vbp_casc sense vss}} 4.6 2 5.0 {vbp_casc 3.6} {sense -3.6 vss -5.2} vdd pfet_01v8_lvt \
    {-1.5 1.5}
row_origin $m11_x $b_y
lassign [row_draw {{M11 vbp_casc ref cmfb}} 5.35 1 5.0 {vbp_casc 3.6} {ref -3.6 cmfb -4.4} vdd \
    pfet_01v8_lvt {-1.5 1.5}] - - - - b_ring_x1
set b_ring_x1 [expr {$m11_x + $b_ring_x1}]
set vbp_casc_y [expr {$b_y + 3.6}]
set cmfb_y [expr {$b_y - 4.4}]
set vss_y [expr {$b_y - 5.2}]

# Lift the balance and fold nodes of M12 and M11 to the source row's tracks
row_origin 0 0
row_riser $m12_x [list [expr {$b_y - 3.6}] $sense_y]
row_riser $m11_x [list [expr {$b_y - 3.6}] $ref_y]
row_track $vbp_casc_y $edge [expr {$m11_x + 0.5}]

# Draw the park switch and the M10 pair right of the lvt well, the pair mirrored with its drains
# in the middle. The pair's drains are named cmfb_drain here only so that row_draw draws both
# cmfb buses, which a riser then joins.
set c_y [expr {$cmfb_y + 1.4}]
set park_ring_x0 [expr {$b_ring_x1 + 2.1}]
set park_x [expr {$park_ring_x0 + [row_reach 0.5]}]
set m10_x [expr {$park_x + [row_reach 0.5] + [row_reach 4.04]}]
row_origin $park_x $c_y
row_draw {{Mcmfb_park pd cmfb vss}} 0.42 0.5 5.0 {pd 1.6} {cmfb -1.4} vss nfet_01v8 \
    [list [expr {$edge - $park_x}] 0.51]
set m10_pitch 5.1
set devices {
    {MD10_1 vss  vss        vss}
    {M10_1  cmfb deg10_1    cmfb_drain}
    {M10_2  cmfb cmfb_drain deg10_2}
    {MD10_2 vss  vss        vss}
}
row_origin $m10_x $c_y
lassign [row_draw $devices 0.5 4.04 $m10_pitch {cmfb 1.6} {cmfb_drain -1.4 deg10_1 -2.2 deg10_2 -3.0} vss] \
    m10_bus_x0 m10_bus_x1 - c_ring_y0 c_ring_x1
row_riser [expr {1.5 * $m10_pitch}] {1.6 -1.4}
set pd_y [expr {$c_y + 1.6}]
set deg_y [list [expr {$c_y - 2.2}] [expr {$c_y - 3.0}]]
set c_ring_x1 [expr {$m10_x + $c_ring_x1}]
set c_ring_y0 [expr {$c_y + $c_ring_y0}]

# Join cmfb from the park switch to the pair, and tie the M12 drain track to the park ring
row_origin 0 0
row_track $cmfb_y [expr {$park_x + 0.3}] [expr {$m10_x + $m10_bus_x0 + 0.1}] 0.2
row_track $vss_y $edge $park_ring_x0
row_via1 $park_ring_x0 $vss_y

# Draw the degeneration resistors beside the pair, ten segments each between dummy segments,
# with their end pads at the top under the pair's degeneration tracks
set segment 52.7
set r_ring_x0 $c_ring_x1
set r_ring_y1 [expr {$cmfb_y + 0.8}]
set pad_y [expr {[lindex $deg_y 1] - 1.2}]
set r_bottom [expr {$pad_y + 1.04 - $segment - 4.16}]
set r_ring_y0 [expr {$r_bottom - 1.5}]
set first [expr {$r_ring_x0 + 1.5}]
foreach name {RD10_1 RD10_2} x [list $first [expr {$first + 21 * 1.2}]] {
    box [expr {$x}]um ${r_bottom}um ${x}um ${r_bottom}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $segment nx 1 guard 0
    row_pad_strap [list [expr {$x + 0.175}] [expr {$r_bottom + 1.04}]] $r_ring_y0
    row_pad_strap [list [expr {$x + 0.175}] $pad_y] $r_ring_y1
}
foreach name {R10_1 R10_2} position {0 1} y $deg_y {
    set x [expr {$first + 1.2 + $position * 12}]
    lassign [row_resistor $name [expr {10 * $segment}] 10 $x $r_bottom 1.2 top] near far
    row_track $y [expr {$m10_x + $m10_bus_x1 - 0.1}] [expr {[lindex $near 0] + 0.21}]
    row_pad_to_track $near $y
    row_pad_strap $far $r_ring_y1
}
set r_ring_x1 [expr {$first + 21 * 1.2 + 0.35 + 1.5}]
row_ring $r_ring_x0 $r_ring_y0 $r_ring_x1 $r_ring_y1

# Draw the DDA tail units ABABAB B ABABABA between dummies, right of the resistors, their tracks
# running left under the lvt well and the pair to the edge
set devices [row_units {a b a b a b b a b a b a b a} {M7a M7b} {tail1 tail2} MD7 vbn vss]
set tail_pitch 6.0
set d_x [expr {$r_ring_x1 + [row_reach 5]}]
set d_y [expr {$c_ring_y0 - 0.9 - 2.6}]
row_origin $d_x $d_y
row_draw $devices 2 5 $tail_pitch {vbn 2.6} {tail1 -2.6 tail2 -3.4} vss nfet_01v8 \
    [list [expr {$edge - $d_x}] [expr {14 * $tail_pitch + 2.76}]]

# Label the ports in the schematic's order, on the left edge
# No device of this cell uses vbn_casc, so its port is a short stub at the edge.
row_origin 0 0
set vbn_casc_y [expr {$d_y - 0.2}]
row_track $vbn_casc_y $edge [expr {$edge + 1.0}]
row_port vdd 1 metal1 $edge [expr {$a_ring_y1 - 0.3}] [expr {$edge + 0.6}] [expr {$a_ring_y1 + 0.3}]
set ports [dict create vss $vss_y sense $sense_y ref $ref_y cmfb $cmfb_y \
    tail1 [expr {$d_y - 2.6}] tail2 [expr {$d_y - 3.4}] vbn [expr {$d_y + 2.6}] vbp $vbp_y \
    vbp_casc $vbp_casc_y vbn_casc $vbn_casc_y pd $pd_y]
set index 2
dict for {net y} $ports {
    row_port $net $index metal2 $edge [expr {$y - 0.25}] [expr {$edge + 0.5}] [expr {$y + 0.25}]
    incr index
}

select top cell
writeall force
gds write kahto_cmfb
quit -noprompt
