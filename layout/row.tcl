# Matched device row

# Origin of the row being drawn, in microns; every procedure below draws relative to it
set row_x 0
set row_y 0

# Tracks drawn by row_place, {net y x0 x1} in absolute microns, for row_check_tracks
set row_tracks {}

# Move the drawing origin
proc row_origin {x y} {
    set ::row_x $x
    set ::row_y $y
}

# Paint one rectangle, corners in microns
proc row_rect {layer x0 y0 x1 y1} {
    box [expr {$x0 + $::row_x}]um [expr {$y0 + $::row_y}]um [expr {$x1 + $::row_x}]um [expr {$y1 + $::row_y}]um
    paint $layer
}

# Drop a via1 with its metal pads, centred at x y
proc row_via1 {x y} {
    row_rect metal1 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    row_rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    row_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with its metal pads, centred at x y
proc row_via2 {x y} {
    row_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    row_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    row_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a metal2 track at height y from x0 to x1
proc row_track {y x0 x1 {width 0.5}} {
    set half [expr {$width / 2.0}]
    row_rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Join metal2 tracks at the heights given with a vertical metal3 riser at x
proc row_riser {x heights} {
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    row_rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    foreach y $heights { row_via2 $x $y }
}

# Label a port on a metal rectangle
proc row_port {name index layer x0 y0 x1 y1} {
    box [expr {$x0 + $::row_x}]um [expr {$y0 + $::row_y}]um [expr {$x1 + $::row_x}]um [expr {$y1 + $::row_y}]um
    label $name c $layer
    port make $index
}

# Name an inner net on a metal rectangle, for the probes of a bench
proc row_label {name layer x0 y0 x1 y1} {
    box [expr {$x0 + $::row_x}]um [expr {$y0 + $::row_y}]um [expr {$x1 + $::row_x}]um [expr {$y1 + $::row_y}]um
    label $name c $layer
}

# Label the bus ports in the schematic's order, then the ring as the last
proc row_ports {nets tracks ground bus_x0 ring_x0 ring_y0} {
    set index 1
    foreach net $nets {
        set y [dict get $tracks $net]
        row_port $net $index metal2 $bus_x0 [expr {$y - 0.25}] [expr {$bus_x0 + 0.5}] [expr {$y + 0.25}]
        incr index
    }
    row_port $ground $index metal1 [expr {$ring_x0 - 0.3}] [expr {$ring_y0 - 0.3}] \
        [expr {$ring_x0 + 0.3}] [expr {$ring_y0 + 0.3}]
}

# Draw a tap ring on li and metal1, centre line on the box given
#   tap: psd for a substrate ring, nsd for an n-well ring (the well is drawn by the caller)
proc row_ring {x0 y0 x1 y1 {tap psd}} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    set half 0.3
    foreach side [list \
            [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] \
            [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]] {
        lassign $side a b c d
        set left [expr {$a - $half}]
        set bottom [expr {$b - $half}]
        set right [expr {$c + $half}]
        set top [expr {$d + $half}]
        row_rect $tap $left $bottom $right $top
        row_rect locali $left $bottom $right $top
        row_rect metal1 $left $bottom $right $top
    }

    # Inset the contact strips so that they stop short of the corners
    foreach side [list \
            [list [expr {$x0 + 0.5}] $y0 [expr {$x1 - 0.5}] $y0] \
            [list [expr {$x0 + 0.5}] $y1 [expr {$x1 - 0.5}] $y1] \
            [list $x0 [expr {$y0 + 0.5}] $x0 [expr {$y1 - 0.5}]] \
            [list $x1 [expr {$y0 + 0.5}] $x1 [expr {$y1 - 0.5}]]] {
        lassign $side a b c d
        row_rect $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        row_rect viali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# Offsets of the device generator's drawing for a kind: diffusion shift, gate strap lift and the
# corner of the placement box
proc row_offsets {kind} {
    if {[string match pfet* $kind]} {
        return {0.18 0.255 0.47 0.49}
    }
    return {0.155 0.235 0.29 0.285}
}

# Ring box of a row_draw row relative to its origin, from its highest and lowest track
proc row_ring_box {count l pitch top bottom} {
    set outer [expr {$l / 2.0 + 0.26}]
    list [expr {-$outer - 1.2}] [expr {$bottom - 1.2}] \
        [expr {($count - 1) * $pitch + $outer + 1.2}] [expr {$top + 1.2}]
}

# Reach of a row_draw ring to either side of a lone device of gate length l
proc row_reach {l} {
    lindex [row_ring_box 1 $l 0 0 0] 2
}

# Close a row's ring, with the n-well under it for a PMOS kind
proc row_enclose {kind x0 y0 x1 y1} {
    if {[string match pfet* $kind]} {
        row_rect nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
        row_ring $x0 $y0 $x1 $y1 nsd
    } else {
        row_ring $x0 $y0 $x1 $y1
    }
}

# List a common-centroid row of two unit groups between two dummies, each half's sources turned outward
#   order: a or b for each unit from left to right
#   names, nets: name prefix and drain net of group a, then of group b; dummy: the dummies' prefix
proc row_units {order names nets dummy gate ground} {
    set devices [list [list ${dummy}_1 $ground $ground $ground]]
    set counts {a 0 b 0}
    set half [expr {[llength $order] / 2}]
    set position 0
    foreach side $order {
        dict incr counts $side
        set group [expr {$side eq "a" ? 0 : 1}]
        set name [lindex $names $group]_[dict get $counts $side]
        set net [lindex $nets $group]
        if {$position < $half} {
            lappend devices [list $name $gate $ground $net]
        } else {
            lappend devices [list $name $gate $net $ground]
        }
        incr position
    }
    lappend devices [list ${dummy}_2 $ground $ground $ground]
}

# Place a row of equal transistors and strap them to metal2 buses
#   devices: {name gate left right} from left to right; a net equal to ground goes to the ring
#   gate_tracks, drain_tracks: net -> y of its metal2 bus above and below the row
#   kind: nfet_01v8 or nfet_01v8_lvt in a p+ ring on ground, pfet_01v8 or pfet_01v8_lvt in an
#         n-well with an n+ ring on ground (vdd)
#   bus_span: {x0 x1} to run the buses further than the second and last but one device
# The generator draws each device around its origin, with the diffusion below centre when only
# the top gate contact is drawn, so the straps are placed from w, l and the kind.
proc row_draw {devices w l pitch gate_tracks drain_tracks ground {kind nfet_01v8} {bus_span {}}} {
    lassign [row_offsets $kind] diff_shift strap_lift box_x box_y
    set half_l [expr {$l / 2.0}]
    set diff_bottom [expr {-$w / 2.0 - $diff_shift}]
    set diff_top [expr {$w / 2.0 - $diff_shift}]
    set strap_bottom [expr {$w / 2.0 + 0.005}]
    set strap_top [expr {$w / 2.0 + $strap_lift}]
    set stripe_inner [expr {$half_l + 0.03}]
    set stripe_outer [expr {$half_l + 0.26}]
    set stripe_centre [expr {$half_l + 0.145}]

    # Find the ring extents
    set count [llength $devices]
    set lowest 0
    dict for {net y} $drain_tracks { if {$y < $lowest} { set lowest $y } }
    set highest $strap_top
    dict for {net y} $gate_tracks { if {$y > $highest} { set highest $y } }
    lassign [row_ring_box $count $l $pitch $highest $lowest] ring_x0 ring_y0 ring_x1 ring_y1

    # Place the devices
    set index 0
    foreach device $devices {
        lassign $device name gate left right
        set x [expr {$index * $pitch + $::row_x}]
        set y [expr {-$w / 2.0 - $box_y + $::row_y}]
        box [expr {$x - $half_l - $box_x}]um ${y}um [expr {$x - $half_l - $box_x}]um ${y}um
        magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 guard 0 topc 1 botc 0
        incr index
    }

    # Strap gates, sources and drains
    set index 0
    foreach device $devices {
        lassign $device name gate left right
        set x [expr {$index * $pitch}]

        if {$gate eq $ground} {
            row_rect metal1 [expr {$x - $stripe_outer}] [expr {$diff_top - 0.05}] \
                [expr {$x - $half_l + 0.3}] $strap_top
        } else {
            set y [dict get $gate_tracks $gate]
            row_rect metal1 [expr {$x - 0.15}] $strap_bottom [expr {$x + 0.15}] [expr {$y + 0.21}]
            row_via1 $x $y
        }

        foreach net [list $left $right] side {-1 1} {
            set centre [expr {$x + $side * $stripe_centre}]
            set inner [expr {$centre - 0.115}]
            set outer [expr {$centre + 0.115}]
            if {$net eq $ground} {
                row_rect metal1 $inner $ring_y0 $outer $diff_bottom
            } else {
                set y [dict get $drain_tracks $net]
                row_rect metal1 $inner [expr {$y - 0.21}] $outer $diff_bottom
                row_via1 $centre $y
            }
        }
        incr index
    }

    # Run the buses across the row
    if {[llength $bus_span] == 2} {
        lassign $bus_span bus_x0 bus_x1
    } else {
        set bus_x0 [expr {$pitch - $stripe_outer}]
        set bus_x1 [expr {($count - 2) * $pitch + $stripe_outer}]
    }
    dict for {net y} [dict merge $gate_tracks $drain_tracks] {
        row_track $y $bus_x0 $bus_x1
    }

    # Close the well and its ring, or the substrate ring
    row_enclose $kind $ring_x0 $ring_y0 $ring_x1 $ring_y1
    return [list $bus_x0 $bus_x1 $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

# Draw a res_high_po_0p35 of length l as equal series segments side by side, bottom left at x y,
# joined alternately at top and bottom on metal1; returns the centres of its two end pads
#   first_pad: bottom or top, the end of the first segment left open as a pad
#   LVS merges the series segments back into one device of length l.
proc row_resistor {name l segments x y pitch {first_pad bottom}} {
    set part [expr {double($l) / $segments}]
    set height [expr {$part + 4.16}]
    set bottom [expr {$y + 1.04}]
    set top [expr {$y + $height - 1.04}]
    if {$first_pad eq "top"} {
        lassign [list $top $bottom] near far
    } else {
        lassign [list $bottom $top] near far
    }
    set pads {}
    for {set index 0} {$index < $segments} {incr index} {
        set left [expr {$x + $index * $pitch}]
        box [expr {$left + $::row_x}]um [expr {$y + $::row_y}]um [expr {$left + $::row_x}]um [expr {$y + $::row_y}]um
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}_[expr {$index + 1}] l $part nx 1 guard 0
        set centre [expr {$left + 0.175}]

        # Join each segment to the next, at the far end after an even one and the near end after an odd one
        if {$index < $segments - 1} {
            set next [expr {$centre + $pitch}]
            set joint [expr {$index % 2 == 0 ? $far : $near}]
            row_rect metal1 [expr {$centre - 0.125}] [expr {$joint - 0.3}] [expr {$next + 0.125}] [expr {$joint + 0.3}]
        }
        if {$index == 0} { lappend pads [list $centre $near] }
        if {$index == $segments - 1} {
            lappend pads [list $centre [expr {$segments % 2 == 1 ? $far : $near}]]
        }
    }
    return $pads
}

# Run a resistor pad on metal1 up or down to height y, a ring edge for example
proc row_pad_strap {pad y} {
    lassign $pad x end
    row_rect metal1 [expr {$x - 0.13}] [tcl::mathfunc::min $y $end] [expr {$x + 0.13}] [tcl::mathfunc::max $y $end]
}

# Join a resistor pad to a metal2 track at height y
proc row_pad_to_track {pad y} {
    row_pad_strap $pad $y
    row_via1 [lindex $pad 0] $y
}

# Centres of the devices of a row_place row, and the right side of its ring
proc row_positions {devices kind {gap 0.82} {lvt_gap 1.6}} {
    set centres {}
    set edge {}
    set previous {}
    foreach device $devices {
        lassign $device name gate left right w l device_kind
        if {$device_kind eq ""} { set device_kind $kind }
        set half_l [expr {$l / 2.0}]
        if {$edge eq ""} {
            set x [expr {1.46 + $half_l}]
        } else {
            set space [expr {[string match *lvt $previous] != [string match *lvt $device_kind] ? $lvt_gap : $gap}]
            set x [expr {$edge + $space + 0.29 + $half_l}]
        }
        lappend centres $x
        set edge [expr {$x + $half_l + 0.29}]
        set previous $device_kind
    }
    return [list $centres [expr {$edge - 0.03 + 1.2}]]
}

# Place a row of transistors of any size, each net on its own short metal2 track
#   devices: {name gate left right w l ?kind? ?x?} from left to right, tops aligned at y 0
#   gate_tracks, drain_tracks: net -> y of its track above and below the row
#   ground: the ring's net; kind: nfet_01v8 for a p+ ring, pfet_01v8 for an n-well with an n+ ring
#   reach: net -> x positions that its tracks must also reach, for risers and ports
#   gap: diffusion spacing between neighbours, grown to lvt_gap between an lvt and a plain device
# A track runs only between the devices and places on it, so nets whose spans do not overlap may
# share a height. A gate equal to its left or right net is strapped to that side, and a side whose
# net is the gate needs no track of its own. Without x the devices are spaced by gap from the ring's
# left side at x 0. With x on every device (kind then given, "" for the row's) they sit at those
# centres and the ring closes 1.2 um outside the outermost ones. Returns the ring's box.
proc row_place {devices gate_tracks drain_tracks ground kind {reach {}} {gap 0.82} {lvt_gap 1.6}} {
    set pmos [string match pfet* $kind]
    lassign [row_offsets $kind] diff_shift strap_lift box_x box_y
    set diff_top [expr {-$diff_shift}]

    # Take the centres given, or space the devices out from the ring's left side
    set given [lmap device $devices { expr {[llength $device] > 7} }]
    if {1 in $given} {
        if {0 in $given} { error "row_place: give x on every device of the row or on none" }
        set centres [lmap device $devices { lindex $device 7 }]
        set edges {}
        foreach device $devices x $centres {
            set half_l [expr {[lindex $device 5] / 2.0}]
            lappend edges [expr {$x - $half_l - 0.26}] [expr {$x + $half_l + 0.26}]
        }
        set ring_x0 [expr {[tcl::mathfunc::min {*}$edges] - 1.2}]
        set ring_x1 [expr {[tcl::mathfunc::max {*}$edges] + 1.2}]
    } else {
        lassign [row_positions $devices $kind $gap $lvt_gap] centres ring_x1
        set ring_x0 0
    }
    set placed {}
    set lowest 0
    foreach device $devices x $centres {
        lassign $device name gate left right w l device_kind
        if {$device_kind eq ""} { set device_kind $kind }
        if {[string match pfet* $device_kind] != $pmos} {
            error "row_place: $name is not of the same polarity as the row"
        }
        lappend placed [list $name $gate $left $right $w $l $device_kind $x]
        set bottom [expr {-$w - $diff_shift}]
        if {$bottom < $lowest} { set lowest $bottom }
    }
    set highest $strap_lift
    dict for {net y} $gate_tracks { if {$y > $highest} { set highest $y } }
    dict for {net y} $drain_tracks { if {$y < $lowest} { set lowest $y } }
    set ring_y0 [expr {$lowest - 1.2}]
    set ring_y1 [expr {$highest + 1.2}]

    # Place the devices
    foreach device $placed {
        lassign $device name gate left right w l device_kind x
        box [expr {$x - $l / 2.0 - $box_x + $::row_x}]um [expr {-$w - $box_y + $::row_y}]um \
            [expr {$x - $l / 2.0 - $box_x + $::row_x}]um [expr {-$w - $box_y + $::row_y}]um
        magic::gencell sky130::sky130_fd_pr__$device_kind $name w $w l $l nf 1 guard 0 topc 1 botc 0
    }

    # Strap gates, sources and drains, and note where each track is tapped
    set taps [dict create]
    foreach device $placed {
        lassign $device name gate left right w l device_kind x
        set half_l [expr {$l / 2.0}]
        set stripe_outer [expr {$half_l + 0.26}]
        set stripe_centre [expr {$half_l + 0.145}]
        set diff_bottom [expr {-$w - $diff_shift}]

        set joined 0
        if {[dict exists $gate_tracks $gate]} {
            set y [dict get $gate_tracks $gate]
            row_rect metal1 [expr {$x - 0.15}] 0.005 [expr {$x + 0.15}] [expr {$y + 0.21}]
            row_via1 $x $y
            dict lappend taps gate,$gate $x
            set joined 1
        }
        if {$gate eq $left} {
            row_rect metal1 [expr {$x - $stripe_outer}] [expr {$diff_top - 0.05}] [expr {$x - $half_l + 0.3}] $strap_lift
            set joined 1
        } elseif {$gate eq $right} {
            row_rect metal1 [expr {$x + $half_l - 0.3}] [expr {$diff_top - 0.05}] [expr {$x + $stripe_outer}] $strap_lift
            set joined 1
        }
        if {!$joined} { error "row_place: gate $gate of $name has no track" }

        foreach net [list $left $right] side {-1 1} {
            set centre [expr {$x + $side * $stripe_centre}]
            set inner [expr {$centre - 0.115}]
            set outer [expr {$centre + 0.115}]
            if {[dict exists $drain_tracks $net]} {
                set y [dict get $drain_tracks $net]
                if {$y > $diff_bottom - 0.5} { error "row_place: track $net runs through $name" }
                row_rect metal1 $inner [expr {$y - 0.21}] $outer $diff_bottom
                row_via1 $centre $y
                dict lappend taps drain,$net $centre
            } elseif {$net eq $ground} {
                row_rect metal1 $inner $ring_y0 $outer $diff_bottom
            } elseif {$net ne $gate} {
                error "row_place: $net of $name has no track"
            }
        }
    }

    # Tie the ring to the ground's own track, where it has one, on the ring's left side
    if {[dict exists $drain_tracks $ground]} {
        row_via1 $ring_x0 [dict get $drain_tracks $ground]
        dict lappend taps drain,$ground $ring_x0
    }

    # Run each track between its taps and the places it must reach, refusing two that touch
    set spans {}
    foreach {side tracks} [list gate $gate_tracks drain $drain_tracks] {
        dict for {net y} $tracks {
            set xs {}
            if {[dict exists $taps $side,$net]} { set xs [dict get $taps $side,$net] }
            if {[dict exists $reach $net]} { lappend xs {*}[dict get $reach $net] }
            if {[llength $xs] == 0} { error "row_place: track $net has no tap and nothing to reach" }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            foreach span $spans {
                lassign $span other other_y other_x0 other_x1
                if {abs($other_y - $y) < 0.75 && $x0 < $other_x1 + 0.3 && $other_x0 < $x1 + 0.3} {
                    error "row_place: tracks $net and $other touch"
                }
            }
            lappend spans [list $net $y $x0 $x1]
            lappend ::row_tracks [list $net [expr {$y + $::row_y}] [expr {$x0 + $::row_x}] [expr {$x1 + $::row_x}]]
            row_track $y $x0 $x1
        }
    }

    # Close the well and its ring, or the substrate ring
    row_enclose $kind $ring_x0 $ring_y0 $ring_x1 $ring_y1
    return [list $ring_x0 $ring_y0 $ring_x1 $ring_y1]
}

# Refuse two tracks of different nets that touch, across every row_place call so far
proc row_check_tracks {} {
    set count [llength $::row_tracks]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::row_tracks $i] net y x0 x1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::row_tracks $j] other other_y other_x0 other_x1
            if {$net ne $other && abs($other_y - $y) < 0.75 && $x0 < $other_x1 + 0.3 && $other_x0 < $x1 + 0.3} {
                error "row_check_tracks: tracks $net and $other touch at y $y"
            }
        }
    }
}
