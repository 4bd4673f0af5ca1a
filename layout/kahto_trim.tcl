# KAHTO trim DAC layout

source [file join [file dirname [file normalize [info script]]] row.tcl]
load kahto_trim -silent
snap internal

# Keep the metal3 wires for the spacing check, and the heights of each net's buses for its riser
set verticals {}
set heights [dict create]

proc note_height {net y} {
    dict lappend ::heights $net $y
}

# Draw a metal3 wire from low to high with a via2 at each height given
proc vertical {net x low high vias} {
    row_origin 0 0
    row_rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    foreach y $vias { row_via2 $x $y }
    lappend ::verticals [list $net $x $low $high]
}

# Stop if two wires of different nets come closer than the metal3 pitch
proc check_verticals {} {
    set count [llength $::verticals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::verticals $i] net x low high
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::verticals $j] other other_x other_low other_high
            if {$net eq $other} { continue }
            if {$low > $other_high + 0.8 || $other_low > $high + 0.8} { continue }
            if {abs($x - $other_x) < 0.8} {
                error "kahto_trim: metal3 of $net at $x runs too close to $other at $other_x"
            }
        }
    }
}

# Set the pitches
set unit_pitch 6.0
set logic_pitch 1.6
set cascode_pitch 3.2
set track_pitch 0.75

# Plan the unit array: five rows of 25 between end dummies, each half point-symmetric about the
# centre and mirrored about the centre column; tokens are bit and half (4a), compensating unit (C)
# and dummy (D)
set side_1 {4a 4b 3a 4a 4b 3b 4b 4a 3a 4b 4a 3b}
set side_2 {D C C C 2a C C C 2b C C}
set array_rows [list \
    [concat $side_2 1a C 1b [lreverse $side_2]] \
    [concat $side_1 0a [lreverse $side_1]] \
    [lrepeat 25 C] \
    [concat $side_1 0b [lreverse $side_1]] \
    [concat $side_2 1b C 1a [lreverse $side_2]]]
set array_tracks {
    {drain2a drain2b drain1a drain1b drain_ref dac_ground ref_ground}
    {drain4a drain4b drain3a drain3b drain0a dac_ground}
    {drain_ref ref_ground}
    {drain4a drain4b drain3a drain3b drain0b dac_ground}
    {drain2a drain2b drain1a drain1b drain_ref dac_ground ref_ground}
}
set columns 27
set unit_gate_y 1.7
set array_x1 [expr {($columns - 1) * $unit_pitch}]
set array_span [list -2.76 [expr {$array_x1 + 2.76}]]

# Name the dummies; the table's two are the end dummies of the middle row
set dummy_count 0
set counts [dict create]
proc dummy_name {} {
    incr ::dummy_count
    return MDX_$::dummy_count
}

# Draw the top dummy row
proc dummy_row {y} {
    row_origin 0 $y
    set devices {}
    for {set i 0} {$i < $::columns} {incr i} {
        lappend devices [list [dummy_name] vss vss vss 2 5 nfet_01v8 [expr {$i * $::unit_pitch}]]
    }
    return [row_place $devices {} {} vss nfet_01v8]
}
set top_dummy_y 0
lassign [dummy_row $top_dummy_y] array_ring_x0 dummy_ring_y0 array_ring_x1 dummy_ring_y1
set array_top [expr {$top_dummy_y + $dummy_ring_y1}]
set next_ring [expr {$top_dummy_y + $dummy_ring_y0}]

# Draw the five unit rows, each sharing its ring edges with its neighbours
# Every drain faces away from the centre column, so each point-symmetric pair is also mirrored.
foreach tokens $array_rows nets $array_tracks row {2 1 0 -1 -2} {
    set origin [expr {$next_ring - $unit_gate_y - 1.2}]
    set tracks [dict create]
    set index 0
    foreach net $nets {
        set y [expr {-1.75 - $index * $track_pitch}]
        dict set tracks $net $y
        note_height $net [expr {$origin + $y}]
        incr index
    }
    note_height vbn_dac [expr {$origin + $unit_gate_y}]

    set devices {}
    if {$row == 0} {
        lappend devices {MDU1 vss vss vss}
    } else {
        lappend devices [list [dummy_name] vss vss vss]
    }
    set column -12
    foreach token $tokens {
        if {$token eq "D"} {
            lappend devices [list [dummy_name] vss vss vss]
            incr column
            continue
        }
        if {$token eq "C"} {
            dict incr counts C
            set name MUC_[dict get $counts C]
            set drain drain_ref
            set source ref_ground
        } else {
            set half [string toupper [string index $token 1]]
            dict incr counts $token
            set name MU[string index $token 0]${half}_[dict get $counts $token]
            set drain drain$token
            set source dac_ground
        }
        if {$column > 0 || ($column == 0 && $row >= 0)} {
            lappend devices [list $name vbn_dac $source $drain]
        } else {
            lappend devices [list $name vbn_dac $drain $source]
        }
        incr column
    }
    if {$row == 0} {
        lappend devices {MDU2 vss vss vss}
    } else {
        lappend devices [list [dummy_name] vss vss vss]
    }

    row_origin 0 $origin
    lassign [row_draw $devices 2 5 $unit_pitch [list vbn_dac $unit_gate_y] $tracks vss nfet_01v8 $array_span] \
        bus_x0 bus_x1 ring_x0 ring_y0 ring_x1 ring_y1
    set next_ring [expr {$origin + $ring_y0}]
}

# Draw the bottom dummy row
set origin [expr {$next_ring - 1.435}]
lassign [dummy_row $origin] ring_x0 ring_y0 ring_x1 ring_y1
set array_bottom [expr {$origin + $ring_y0}]

# Plan the columns: the sign inverter, one column of logic and cascodes for each bit, then the
# compensating cascode and the source switches. Each cascode gate riser must fall on an odd
# riser slot of its bit's logic column, which fixes the offsets between the two rows.
set sign_x 28.4
set logic_x0 [expr {$sign_x + $logic_pitch}]
set logic_start [list $logic_x0 [expr {$logic_x0 + 16}] [expr {$logic_x0 + 32}] [expr {$logic_x0 + 48}] \
    [expr {$logic_x0 + 70.4}]]
set cascode_start {}
foreach bit {0 1 2 3} {
    lappend cascode_start [expr {[lindex $logic_start $bit] + 1.85}]
}
lappend cascode_start [expr {[lindex $logic_start 4] - 4.55}]

# Lay out the cascode row above the array
# Each half's two cascodes sit side by side around their shared source, and the halves of bit 4
# nest so that each local bus spans only its own devices.
set cascode_widths {0.5 1 2 4}
set devices {}
set gate_level_1 0.7
set gate_level_2 1.45
set local_y -4.7
set fold_n_y -5.45
set fold_p_y -6.2
set gate_tracks [dict create]
set drain_tracks [dict create fold_n $fold_n_y fold_p $fold_p_y]
set reach [dict create]
set riser_x [dict create]
set cascode_risers {}
foreach bit {0 1 2 3} {
    set base [lindex $cascode_start $bit]
    set w [lindex $cascode_widths $bit]
    foreach half {a a b b} side {n p p n} left [list fold_n drain${bit}a fold_p drain${bit}b] \
            right [list drain${bit}a fold_p drain${bit}b fold_n] j {0 1 2 3} {
        set x [expr {$base + $j * $cascode_pitch}]
        set gate casc_$half$side$bit
        lappend devices [list MC$bit[string toupper $half$side] $gate $left $right $w 2 nfet_01v8 $x]
        dict set gate_tracks $gate $gate_level_1
        dict set reach $gate [expr {$x + 0.55}]
        lappend cascode_risers $gate [expr {$x + 0.55}]
    }
    dict set drain_tracks drain${bit}a $local_y
    dict set drain_tracks drain${bit}b $local_y
    dict set riser_x drain${bit}a [expr {$base + 1.6}]
    dict set riser_x drain${bit}b [expr {$base + 8.0}]
}
set base [lindex $cascode_start 4]
foreach name {AN_1 AP_1 AP_2 AN_2 BN_1 BP_1 BP_2 BN_2} \
        left {fold_n drain4a fold_p drain4a fold_n drain4b fold_p drain4b} \
        right {drain4a fold_p drain4a fold_n drain4b fold_p drain4b fold_n} j {0 1 2 3 4 5 6 7} {
    set x [expr {$base + $j * $cascode_pitch}]
    set gate casc_[string tolower [string range $name 0 1]]4
    lappend devices [list MC4$name $gate $left $right 4 2 nfet_01v8 $x]
}
dict set gate_tracks casc_ap4 $gate_level_1
dict set gate_tracks casc_bp4 $gate_level_1
dict set gate_tracks casc_an4 $gate_level_2
dict set gate_tracks casc_bn4 $gate_level_2
foreach gate {casc_ap4 casc_an4 casc_bn4 casc_bp4} j {2 3 4 5} {
    set x [expr {$base + $j * $cascode_pitch + 0.55}]
    dict set reach $gate $x
    lappend cascode_risers $gate $x
}
dict set drain_tracks drain4a $local_y
dict set drain_tracks drain4b $local_y
dict set riser_x drain4a [expr {$base + 1.6}]
dict set riser_x drain4b [expr {$base + 20.8}]

# Add the compensating cascode and the source switches
set mcc_x [expr {$base + 8 * $cascode_pitch}]
set ground_x [expr {$base + 9 * $cascode_pitch}]
set ground_ref_x [expr {$base + 10 * $cascode_pitch}]
lappend devices [list MCC vbn_casc ref drain_ref 0.5 2 nfet_01v8 $mcc_x]
lappend devices [list MGROUND pd_b vss dac_ground 4 0.5 nfet_01v8 $ground_x]
lappend devices [list MGROUND_REF pd_b ref_ground vss 4 0.5 nfet_01v8 $ground_ref_x]
dict set gate_tracks vbn_casc $gate_level_1
dict set gate_tracks pd_b $gate_level_1
foreach net {ref drain_ref dac_ground ref_ground} { dict set drain_tracks $net $local_y }
set riser_x [dict merge $riser_x [dict create \
    ref [expr {$mcc_x - 1.6}] vbn_casc [expr {$mcc_x + 0.55}] drain_ref [expr {$mcc_x + 1.6}] \
    dac_ground [expr {$ground_x + 0.9}] pd_b [expr {$ground_x + 1.6}] ref_ground [expr {$ground_x + 2.3}] \
    vbn_dac [expr {$ground_ref_x + 1.6}] \
    fold_p [expr {[lindex $cascode_start 2] + 4.8}] fold_n [expr {[lindex $cascode_start 2] + 11.2}]]]
dict for {net x} $riser_x {
    if {$net ne "vbn_dac"} { dict lappend reach $net $x }
}

# Sit the cascode ring on the top dummy row's ring
set cascode_y [expr {$array_top - ($fold_p_y - 1.2)}]
row_origin 0 $cascode_y
lassign [row_place $devices $gate_tracks $drain_tracks vss nfet_01v8 $reach] \
    cascode_ring_x0 cascode_ring_y0 cascode_ring_x1 cascode_ring_y1
set top_edge [expr {$cascode_y + $cascode_ring_y1 + 1.5}]
dict for {net y} $drain_tracks { note_height $net [expr {$cascode_y + $y}] }
set cascode_gate_y [dict create]
dict for {net y} $gate_tracks { dict set cascode_gate_y $net [expr {$cascode_y + $y}] }

# Order the track bands of the logic rows from the devices outward; the local nets of the
# bit columns share a y
set gate_band {trim en_n_b en_p_b en_n en_p sign_b trim_sign}
set p_drain_band {en_n_b en_n en_p_b en_p casc_an casc_ap casc_bn casc_bp vbn_casc}
set n_drain_band {en_n_b en_n en_p_b en_p stack_n stack_p casc_an casc_ap casc_bn casc_bp}
set global_nets {sign_b trim_sign vbn_casc}

proc band_tracks {band first step bit_nets} {
    set tracks [dict create]
    set index 0
    foreach generic $band {
        set y [expr {$first + $step * $index}]
        foreach net [dict get $bit_nets $generic] { dict set tracks $net $y }
        incr index
    }
    return $tracks
}

# Map each band entry to the nets that use its y
set bit_nets [dict create]
foreach generic [lsort -unique [concat $gate_band $p_drain_band $n_drain_band]] {
    if {$generic in $global_nets} {
        dict set bit_nets $generic [list $generic]
        continue
    }
    set nets {}
    foreach bit {0 1 2 3 4} {
        if {$generic eq "trim"} {
            lappend nets trim$bit
        } elseif {[string match *_b $generic]} {
            lappend nets [string range $generic 0 end-2]${bit}_b
        } else {
            lappend nets $generic$bit
        }
    }
    dict set bit_nets $generic $nets
}

# Give the sign inverter's output, local to its column, the first drain track of each row
dict lappend bit_nets en_n_b sign_b_out

set p_gate_tracks [band_tracks $gate_band 0.74 $track_pitch $bit_nets]
set p_drain_tracks [band_tracks $p_drain_band -1.16 -$track_pitch $bit_nets]
set n_gate_tracks [band_tracks $gate_band 0.74 $track_pitch $bit_nets]
set n_drain_tracks [band_tracks $n_drain_band -1.16 -$track_pitch $bit_nets]
dict set p_drain_tracks sign_b [dict get $p_drain_tracks sign_b_out]
dict set n_drain_tracks sign_b [dict get $n_drain_tracks sign_b_out]
foreach band {p_gate_tracks p_drain_tracks n_gate_tracks n_drain_tracks} { dict unset $band sign_b_out }

# List the logic of one bit as PMOS over NMOS: {name kind gate left right name gate left right}
proc logic_column {bit x0} {
    set n en_n$bit
    set nb en_n${bit}_b
    set p en_p$bit
    set pb en_p${bit}_b
    set t trim$bit
    set p_devices {}
    set n_devices {}
    foreach entry [list \
            [list MGN${bit}_PA pfet_01v8 $t vdd $nb MGN${bit}_NA $t $nb stack_n$bit] \
            [list MGN${bit}_PB pfet_01v8 sign_b $nb vdd MGN${bit}_NB sign_b stack_n$bit vss] \
            [list MIN${bit}_P pfet_01v8 $nb vdd $n MIN${bit}_N $nb vss $n] \
            [list MDBN${bit}_P pfet_01v8_lvt $nb vbn_casc casc_bn$bit MDBN${bit}_N $nb vss casc_bn$bit] \
            [list MDBP${bit}_P pfet_01v8_lvt $n casc_bp$bit vbn_casc MDBP${bit}_N $n casc_bp$bit vss] \
            [list MDAP${bit}_P pfet_01v8_lvt $pb vbn_casc casc_ap$bit MDAP${bit}_N $pb vss casc_ap$bit] \
            [list MDAN${bit}_P pfet_01v8_lvt $p casc_an$bit vbn_casc MDAN${bit}_N $p casc_an$bit vss] \
            [list MIP${bit}_P pfet_01v8 $pb $p vdd MIP${bit}_N $pb $p vss] \
            [list MGP${bit}_PB pfet_01v8 trim_sign vdd $pb MGP${bit}_NB trim_sign vss stack_p$bit] \
            [list MGP${bit}_PA pfet_01v8 $t $pb vdd MGP${bit}_NA $t stack_p$bit $pb]] \
            index {0 1 2 3 4 5 6 7 8 9} {
        lassign $entry p_name kind p_gate p_left p_right n_name n_gate n_left n_right
        set x [expr {$x0 + $index * $::logic_pitch}]
        lappend p_devices [list $p_name $p_gate $p_left $p_right 0.42 0.5 $kind $x]
        lappend n_devices [list $n_name $n_gate $n_left $n_right 0.42 0.5 nfet_01v8 $x]
    }
    return [list $p_devices $n_devices]
}

# Place the sign inverter, then the bit columns with their riser slots
set p_devices [list [list MSIGNP trim_sign sign_b vdd 0.42 0.5 pfet_01v8 $sign_x]]
set n_devices [list [list MSIGNN trim_sign sign_b vss 0.42 0.5 nfet_01v8 $sign_x]]
set logic_risers [dict create sign_b [expr {$sign_x - 0.8}] trim_sign [expr {$sign_x + 0.8}]]
foreach bit {0 1 2 3 4} {
    set x0 [lindex $logic_start $bit]
    lassign [logic_column $bit $x0] p_column n_column
    lappend p_devices {*}$p_column
    lappend n_devices {*}$n_column
    foreach net [list trim$bit en_n${bit}_b en_n$bit en_p$bit en_p${bit}_b] slot {0 2 4 6 8} {
        dict set logic_risers $net [expr {$x0 + 0.8 + $slot * $logic_pitch}]
    }
}
dict for {net x} $cascode_risers { dict set logic_risers $net $x }
dict set logic_risers vbn_casc [dict get $riser_x vbn_casc]
set logic_reach [dict create]
dict for {net x} $logic_risers { dict set logic_reach $net [list $x] }

# Place the PMOS row with its well clear of the array's ring, and the NMOS row below it
set p_ring_y1 [expr {[dict get $p_gate_tracks trim_sign] + 1.2}]
set p_y [expr {$array_bottom - 0.3 - 1.0 - 0.6 - $p_ring_y1}]
row_origin 0 $p_y
lassign [row_place $p_devices $p_gate_tracks $p_drain_tracks vdd pfet_01v8 $logic_reach] \
    p_ring_x0 p_ring_y0 p_ring_x1 p_ring_y1
set n_ring_y1 [expr {[dict get $n_gate_tracks trim_sign] + 1.2}]
set n_y [expr {$p_y + $p_ring_y0 - 0.6 - 1.0 - 0.3 - $n_ring_y1}]
row_origin 0 $n_y
lassign [row_place $n_devices $n_gate_tracks $n_drain_tracks vss nfet_01v8 $logic_reach] \
    n_ring_x0 n_ring_y0 n_ring_x1 n_ring_y1
set bottom_edge [expr {$n_y + $n_ring_y0 - 1.5}]

foreach tracks [list $p_gate_tracks $p_drain_tracks] {
    dict for {net y} $tracks { note_height $net [expr {$p_y + $y}] }
}
foreach tracks [list $n_gate_tracks $n_drain_tracks] {
    dict for {net y} $tracks { note_height $net [expr {$n_y + $y}] }
}

# Join the NMOS row's ring to the array's ring beside the well
row_origin 0 0
set strap_x [expr {$p_ring_x0 - 0.6 - 1.0 - 0.6}]
set n_top [expr {$n_y + $n_ring_y1}]
row_rect metal1 [expr {$strap_x - 0.3}] [expr {$n_top - 0.3}] [expr {$n_ring_x0 + 0.3}] [expr {$n_top + 0.3}]
row_rect metal1 [expr {$strap_x - 0.3}] [expr {$n_top - 0.3}] [expr {$strap_x + 0.3}] [expr {$array_bottom + 0.3}]

# Run the logic risers: bit inputs down to the bottom edge, gate nets between the rows,
# cascode gates up to the cascode row
dict for {net x} $logic_risers {
    set ys [lsort -real [dict get $heights $net]]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {[string match trim* $net]} { set low $bottom_edge }
    if {[dict exists $cascode_gate_y $net]} {
        set high [dict get $cascode_gate_y $net]
        lappend ys $high
    }
    if {$net eq "vbn_casc"} { set high $top_edge }
    vertical $net $x $low $high $ys
}

# Run the array risers: drain nets and unit sources up to the cascode row, unit gates to the top edge
foreach net {drain0a drain0b drain1a drain1b drain2a drain2b drain3a drain3b drain4a drain4b
        drain_ref dac_ground ref_ground} {
    set ys [lsort -real [dict get $heights $net]]
    vertical $net [dict get $riser_x $net] [lindex $ys 0] [lindex $ys end] $ys
}
set ys [lsort -real [dict get $heights vbn_dac]]
vertical vbn_dac [dict get $riser_x vbn_dac] [lindex $ys 0] $top_edge $ys

# Run stubs from the cascode row to the top edge
foreach net {fold_n fold_p ref} {
    set y [expr {$cascode_y + [dict get $drain_tracks $net]}]
    vertical $net [dict get $riser_x $net] $y $top_edge [list $y]
}
set y [dict get $cascode_gate_y pd_b]
vertical pd_b [dict get $riser_x pd_b] $y $top_edge [list $y]
check_verticals

# Label the ports in the schematic's order: rings, top edge, bottom edge
row_origin 0 0
set p_ring_mid [expr {($p_ring_x0 + $p_ring_x1) / 2.0}]
row_port vdd 1 metal1 [expr {$p_ring_mid - 0.3}] [expr {$p_y + $p_ring_y0 - 0.3}] \
    [expr {$p_ring_mid + 0.3}] [expr {$p_y + $p_ring_y0 + 0.3}]
row_port vss 2 metal1 [expr {$array_ring_x0 - 0.3}] [expr {$array_top - 0.3}] \
    [expr {$array_ring_x0 + 0.3}] [expr {$array_top + 0.3}]
set index 3
foreach net {fold_n fold_p ref} {
    set x [dict get $riser_x $net]
    row_port $net $index metal3 [expr {$x - 0.25}] [expr {$top_edge - 0.25}] [expr {$x + 0.25}] [expr {$top_edge + 0.25}]
    incr index
}
foreach net {trim_sign trim4 trim3 trim2 trim1 trim0} {
    set x [dict get $logic_risers $net]
    row_port $net $index metal3 [expr {$x - 0.25}] [expr {$bottom_edge - 0.25}] [expr {$x + 0.25}] [expr {$bottom_edge + 0.25}]
    incr index
}
foreach net {vbn_dac vbn_casc pd_b} {
    set x [dict get $riser_x $net]
    row_port $net $index metal3 [expr {$x - 0.25}] [expr {$top_edge - 0.25}] [expr {$x + 0.25}] [expr {$top_edge + 0.25}]
    incr index
}

select top cell
writeall force
gds write kahto_trim
quit -noprompt
