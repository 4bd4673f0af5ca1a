# KAHTO bias generator layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_bias -silent
snap internal

# Column of metal3 risers left of the rows, innermost first
# The bias lines leave here, on the side that faces the core. The held lines sit away from the logic nets.
set riser_order {
    pd pd_b boost_en ready vdd dac_feed pc_drain pc_level nc_feed pd_mid vbp_sink
    vbn_dac vbp_casc vbn_casc vbp vbn iref
}
set risers [dict create]
set index 0
foreach net $riser_order {
    dict set risers $net [expr {-1.2 - 0.8 * $index}]
    incr index
}
set riser_heights [dict create]

# Draw one row with its ring's top left corner at x top, its tracks reaching the risers
proc bias_row {x top devices gates drains ground kind {reach {}}} {
    set highest [lindex [row_offsets $kind] 1]
    dict for {net y} $gates { if {$y > $highest} { set highest $y } }
    set origin_y [expr {$top - $highest - 1.2}]
    foreach tracks [list $gates $drains] {
        dict for {net y} $tracks {
            if {[dict exists $::risers $net]} {
                dict lappend reach $net [expr {[dict get $::risers $net] - $x}]
                dict lappend ::riser_heights $net [expr {$origin_y + $y}]
            }
        }
    }
    row_origin $x $origin_y
    lassign [row_place $devices $gates $drains $ground $kind $reach 0.5] x0 y0 x1 y1
    row_origin 0 0
    return [list $origin_y [expr {$x + $x1}] [expr {$origin_y + $y0}]]
}

# Stack a via1 and a via2, from metal1 up to metal3
proc stack_via {x y} {
    row_via1 $x $y
    row_via2 $x $y
}

# List a stack of seven source units between two dummies, its drain end on net top at the left,
# with the drain tracks of its nodes
proc source_stack {node top dummies} {
    lassign $dummies left right
    set devices [list [list $left vdd vdd vdd 2 14] [list M${node}_7 vbp $top ${node}_6 2 14]]
    for {set k 6} {$k > 1} {incr k -1} {
        lappend devices [list M${node}_$k vbp ${node}_$k ${node}_[expr {$k - 1}] 2 14]
    }
    lappend devices [list M${node}_1 vbp ${node}_1 vdd 2 14] [list $right vdd vdd vdd 2 14]
    set drains [list $top -3.0]
    for {set k 1} {$k < 7} {incr k} { dict set drains ${node}_$k -3.0 }
    list $devices $drains
}

# DAC reference stack, drain end on the left
lassign [source_stack dr dac_feed {MD1 MD2}] devices drains
lassign [bias_row 0 0 $devices {vbp 1.0} $drains vdd pfet_01v8] r1_origin r1_right r1_bottom

# vbp diode units with the single M2 replicas between them
set devices {
    {MD3        vdd vdd      vdd      2 14}
    {Mp_diode_1 vbp vdd      pd_mid   2 14}
    {Mnc_source vbp vdd      nc_feed  2 14}
    {Mp_diode_2 vbp vdd      pd_mid   2 14}
    {Mpl_source vbp pc_level vdd      2 14}
    {Mp_diode_3 vbp pd_mid   vdd      2 14}
    {MD4        vdd vdd      vdd      2 14}
}
lassign [bias_row 0 $r1_bottom $devices {vbp 1.0} {pd_mid -3.0 nc_feed -3.8 pc_level -4.6} vdd pfet_01v8] \
    r2_origin r2_right r2_bottom

# Ready detector feed, a replica of the DAC reference stack, ready on the left
lassign [source_stack ready_feed ready {MD5 MD6}] devices drains
lassign [bias_row 0 $r2_bottom $devices {vbp 1.0} $drains vdd pfet_01v8] r3_origin r3_right r3_bottom

# Cascodes, vbp_casc diode, switches and the vbp_casc bypass at the core edge
# Mp_casc (W 27) and Mvbp_park (W 10) are drawn as parallel parts, which LVS merges.
set devices {
    {Cbyp_pc     vbp_casc vdd      vdd      10   10}
    {Mp_casc_a   vbp_casc pd_mid   vbp      9    6   pfet_01v8_lvt}
    {Mp_casc_b   vbp_casc vbp      pd_mid   9    6   pfet_01v8_lvt}
    {Mp_casc_c   vbp_casc pd_mid   vbp      9    6   pfet_01v8_lvt}
    {Mpc_diode   vbp_casc pc_level pc_drain 4.5  6   pfet_01v8_lvt}
    {Mpc_lift    pd_b     pc_drain vbp_casc 0.42 0.5}
    {Mnc_feed    boost_en nc_feed  vbn_casc 1    0.5}
    {Mvbp_park_a pd_b     vdd      vbp      5    0.5}
    {Mvbp_park_b pd_b     vbp      vdd      5    0.5}
}
# The empty height between vbp_casc and pd_b keeps the held line off the pd_b edges.
set gates {vbp_casc 1.0 pd_b 2.6 boost_en 3.4}
set drains {vbp_casc -2.0 nc_feed -2.8 vbn_casc -3.6 pc_drain -5.6 pc_level -6.4 pd_mid -10.0 vbp -10.8}

# vbp and pc_level run on past the row to the follower's risers, in the gap before its well
set r4_width [lindex [row_positions $devices pfet_01v8 0.5] 1]
set follower_vbp [expr {$r4_width + 1.2}]
set follower_level [expr {$r4_width + 2.0}]
set follower_ground [expr {$r4_width + 2.8}]
lassign [bias_row 0 $r3_bottom $devices $gates $drains vdd pfet_01v8 \
    [dict create vbp $follower_vbp pc_level $follower_level]] r4_origin r4_right r4_bottom
set follower_heights [dict create vbp [expr {$r4_origin - 10.8}] pc_level [expr {$r4_origin - 6.4}]]

# vbp_casc level follower in an n-well of its own on pc_level, 2.6 um below the well above
# Mpl_follower (W 48) is drawn as six parallel parts.
set devices {}
foreach part {a b c d e f} left {vss pc_level vss pc_level vss pc_level} {
    set right [expr {$left eq "vss" ? "pc_level" : "vss"}]
    lappend devices [list Mpl_follower_$part vbp $left $right 8 2]
}
set follower_x [expr {$r4_width + 4.2}]
set follower_top [expr {$r3_bottom - 2.6}]
set reach [dict create vbp [expr {$follower_vbp - $follower_x}] pc_level [expr {$follower_level - $follower_x}] \
    vss [expr {$follower_ground - $follower_x}]]
set origin [expr {$follower_top - 2.2}]
row_origin $follower_x $origin
row_place $devices {vbp 1.0} {pc_level -9.0 vss -9.8} pc_level pfet_01v8 $reach 0.5
row_origin 0 0
dict lappend follower_heights vbp [expr {$origin + 1.0}]
dict lappend follower_heights pc_level [expr {$origin - 9.0}]
set follower_vss [expr {$origin - 9.8}]

# vbn_casc diode, pin filter, sink cascodes and the vbn_casc bypass at the core edge
# Mp_sink_casc (W 40) is drawn as eight parallel parts.
set devices {
    {Cbyp_nc     vbn_casc vss      vss      10   10}
    {Mfilt       pd_b     vbn      iref     0.42 10}
    {Mpc_link    ready    pc_drain vbp_casc 0.42 0.5}
}
foreach part {a b c d e f g h} left {vbp vbp_sink vbp vbp_sink vbp vbp_sink vbp vbp_sink} {
    set right [expr {$left eq "vbp" ? "vbp_sink" : "vbp"}]
    lappend devices [list Mp_sink_casc_$part vbn $left $right 5 1 nfet_01v8_lvt]
}
lappend devices \
    {Mnc_1      vbn_casc vbn_casc nc_1 0.42 10} \
    {Mnc_2      vbn_casc nc_1     nc_2 0.42 10} \
    {Mnc_3      vbn_casc nc_2     nc_3 0.42 10} \
    {Mnc_4      vbn_casc nc_3     nc_4 0.42 10} \
    {Mnc_switch ready    nc_4     nc_5 2    0.5}
set gates {vbn_casc 1.0 vbn 1.8 pd_b 2.6 ready 3.4}
set drains {vbn -1.4 iref -2.2 pc_drain -3.0 vbp_casc -3.8 vbp -6.0 vbp_sink -6.8
    nc_1 -1.4 nc_2 -1.4 nc_3 -1.4 nc_4 -3.0 nc_5 -8.8}

# Rnc sits right of the row, its first pad on the nc_5 track
set segments 32
set segment_pitch 1.4
set r5_width [lindex [row_positions $devices nfet_01v8 0.5] 1]
set resistor_x [expr {$r5_width + 1.5}]
set r5_top [expr {$r4_bottom - 2.4}]
lassign [bias_row 0 $r5_top $devices $gates $drains vss nfet_01v8 [dict create nc_5 [expr {$resistor_x + 0.175}]]] \
    r5_origin r5_right r5_bottom
row_origin 0 [expr {$r5_origin - 8.8 - 1.04}]
lassign [row_resistor Rnc 780 $segments $resistor_x 0 $segment_pitch] first_pad last_pad
row_via1 {*}$first_pad
row_rect metal1 [expr {[lindex $last_pad 0] - 0.125}] [expr {$r5_bottom - $::row_y}] \
    [expr {[lindex $last_pad 0] + 0.125}] [lindex $last_pad 1]
row_origin 0 0
set resistor_right [expr {$resistor_x + ($segments - 1) * $segment_pitch + 0.35 + 1.5}]
set resistor_top [expr {$r5_origin - 9.84 + 780.0 / $segments + 4.16 + 1.5}]
row_ring $r5_right $r5_bottom $resistor_right $resistor_top

# Tie the follower's drains to the substrate ring below
row_riser $follower_ground [list $follower_vss $r5_top]
stack_via $follower_ground $r5_top
dict for {net heights} $follower_heights {
    row_riser [expr {$net eq "vbp" ? $follower_vbp : $follower_level}] $heights
}

# Reference diode, vbp sinks and the vbp_casc sink in one common-centroid row
#   B A A B A A B A C A B A A B A A B between dummies, sources turned outward
set pattern {B A A B A A B A C A B A A B A A B}
set devices {{MD7 vss vss vss 2 5}}
set count [dict create A 0 B 0]
set position 0
foreach unit $pattern {
    set half [expr {$position < 8 ? "left" : "right"}]
    switch $unit {
        A {
            dict incr count A
            set name Mref_[dict get $count A]
            set gate iref
            set drain iref
        }
        B {
            dict incr count B
            set name Mp_sink_[dict get $count B]
            set gate vbn
            set drain vbp_sink
        }
        C {
            set name Mpc_sink
            set gate vbn
            set drain pc_drain
        }
    }
    if {$half eq "left"} {
        lappend devices [list $name $gate vss $drain 2 5]
    } else {
        lappend devices [list $name $gate $drain vss 2 5]
    }
    incr position
}
lappend devices {MD8 vss vss vss 2 5}
lassign [bias_row 0 $r5_bottom $devices {vbn 1.0 iref 1.8} {vbp_sink -3.0 pc_drain -3.8} vss nfet_01v8] \
    r6_origin r6_right r6_bottom

# DAC diode, nineteen units between dummies, its feed and source switches on the core side
# The switches sit first, so that ready and dac_feed stay off the held vbn_dac track.
set devices {
    {Mdac_feed   ready dac_feed vbn_dac    0.42 0.5}
    {Mdac_source ready vss      dac_source 4    0.5}
    {MD9         vss   vss      vss        2    5}
}
for {set k 1} {$k <= 19} {incr k} {
    if {$k % 2} {
        lappend devices [list Mdac_$k vbn_dac dac_source vbn_dac 2 5]
    } else {
        lappend devices [list Mdac_$k vbn_dac vbn_dac dac_source 2 5]
    }
}
lappend devices {MD10 vss vss vss 2 5}
lassign [bias_row 0 $r6_bottom $devices {ready 1.0} {vbn_dac -3.0 dac_feed -3.8 dac_source -5.4} vss nfet_01v8] \
    r7_origin r7_right r7_bottom

# Ready detector reference stack and the boost units, then the boost switch
set devices {{MD11 vss vss vss 2 5}}
lappend devices {Mready_ref_1 vbn ready ready_ref_1 2 5}
for {set k 2} {$k < 8} {incr k} {
    lappend devices [list Mready_ref_$k vbn ready_ref_[expr {$k - 1}] ready_ref_$k 2 5]
}
lappend devices {Mready_ref_8 vbn ready_ref_7 vss 2 5}
for {set k 1} {$k <= 12} {incr k} {
    if {$k % 2} {
        lappend devices [list Mboost_$k vbn vss boost 2 5]
    } else {
        lappend devices [list Mboost_$k vbn boost vss 2 5]
    }
}
lappend devices {MD12 vss vss vss 2 5} {Mboost_switch boost_en boost vbp 2 0.5}
set drains {ready -3.0 boost -3.8 vbp -4.6}
for {set k 1} {$k < 8} {incr k} { dict set drains ready_ref_$k -3.0 }
lassign [bias_row 0 $r7_bottom $devices {vbn 1.0 boost_en 1.8} $drains vss nfet_01v8] r8_origin r8_right r8_bottom

# Logic row at the bottom edge: pd inverter, parks, ready clear and the boost NOR
set logic_top [expr {$r8_bottom - 2.0}]
set devices {
    {Mpd_n        pd    pd_b     vss      0.42 0.5}
    {Mvbn_park    pd    vbn      vss      0.42 0.5}
    {Mready_clear pd    ready    vss      0.42 0.5}
    {Mboost_en_na pd    boost_en vss      0.42 0.5}
    {Mboost_en_nb ready vss      boost_en 0.42 0.5}
}
set gates {pd 1.0 ready 1.8}
lassign [bias_row 0 $logic_top $devices $gates {pd_b -1.6 vbn -2.4 ready -3.2 boost_en -4.0} vss nfet_01v8] \
    n_origin n_right n_bottom
row_rect metal1 0.9 $logic_top 1.5 $r8_bottom
set devices {
    {Mpd_p        pd    vdd         pd_b        0.84 0.5}
    {Mboost_en_pa pd    vdd         boost_en_pm 0.42 0.5}
    {Mboost_en_pb ready boost_en_pm boost_en    0.42 0.5}
}
lassign [bias_row [expr {$n_right + 2.5}] $logic_top $devices $gates \
    {pd_b -1.6 boost_en_pm -2.4 boost_en -4.0 vdd -4.8} vdd pfet_01v8] p_origin p_right p_bottom

# Tie the vdd riser to the rings of the PMOS rows
set tie $r4_bottom
dict lappend riser_heights vdd $tie
row_track $tie [dict get $risers vdd] 0
lappend row_tracks [list vdd $tie [dict get $risers vdd] 0]
row_via1 0 $tie
row_check_tracks

# Join each net's tracks across the rows
dict for {net heights} $riser_heights {
    row_riser [dict get $risers $net] $heights
}

# Label the ports in the schematic's order, the rails on their rings and the rest on their risers
row_port vdd 1 metal1 -0.3 -0.3 0.3 0.3
row_port vss 2 metal1 -0.3 [expr {$r8_bottom - 0.3}] 0.3 [expr {$r8_bottom + 0.3}]
set index 3
foreach net {iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b} {
    set x [dict get $risers $net]
    set y [tcl::mathfunc::min {*}[dict get $riser_heights $net]]
    row_port $net $index metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    incr index
}

# Name the nets that the benches probe, on their risers
foreach net {ready boost_en pd_mid vbp_sink} {
    set x [dict get $risers $net]
    set y [tcl::mathfunc::min {*}[dict get $riser_heights $net]]
    row_label $net metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Name boost at the left end of its track, which has no riser
foreach track $row_tracks {
    lassign $track net y x0 x1
    if {$net eq "boost"} {
        row_label boost metal2 $x0 [expr {$y - 0.25}] [expr {$x0 + 0.5}] [expr {$y + 0.25}]
        break
    }
}

select top cell
writeall force
gds write kahto_bias
quit -noprompt
