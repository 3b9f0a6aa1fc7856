# shared helpers, all coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# one via cut between two metals, centred at x y, with its landing pads
proc via {level x y} {
    if {$level == 5} {
        set cut 0.62
        set lower 0.9
        set upper 1.64
    } else {
        set cut 0.26
        set lower 0.5
        set upper 0.5
    }
    set h [expr {$lower / 2.0}]
    rect m$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$upper / 2.0}]
    rect m[expr {$level + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$cut / 2.0}]
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal lower up to metal upper
proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        via $level $x $y
    }
}

# wire of the given width along a path of points, on one layer
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# port label on a metal rectangle, numbered in the schematic's order
proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
    select area label
    port make $index
    select clear
}

# the kit's generators draw at the origin, so every device gets its own
# cell and is placed as an instance
proc place {device x y} {
    box values $x $y $x $y
    getcell $device child 0 0
    select clear
}

# magic only takes a loaded cell as the edit cell after a selection in it
proc open_cell {name} {
    load $name
    select top cell
    select clear
    box values 0 0 0 0
}

proc device_cell {name} {
    set parent [cellname list self]
    open_cell $name
    return $parent
}

# mosfet from the kit's generator (sg13_hv_nmos, sg13_hv_pmos), origin at its centre
proc mos {device name x y params} {
    set parent [device_cell $name]
    set defaults [dict merge [sg13g2::${device}_defaults] \
        {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}]
    set params [dict merge $defaults $params]
    sg13g2::${device}_draw $params
    trim_channel $params
    open_cell $parent
    place $name $x $y
}

# the generator rounds either side of the channel to the 5 nm grid, so a finger
# of 6.325 um comes out 6.33 um wide. the excess is erased along the edge
# without a gate contact, where the contacts keep their enclosure
proc trim_channel {params} {
    box values -1000 -1000 1000 1000
    select area hvnfet,hvpfet
    lassign [select bbox] left bottom right top
    select clear
    set excess [expr {round(($top - $bottom - [dict get $params w]) * 1000)}]
    if {$excess <= 0} {
        return
    }
    set excess [expr {$excess / 1000.0}]
    if {[dict get $params botc]} {
        box values [expr {$left - 1}] [expr {$top - $excess}] [expr {$right + 1}] $top
    } else {
        box values [expr {$left - 1}] $bottom [expr {$right + 1}] [expr {$bottom + $excess}]
    }
    erase hvndiff,hvpdiff
}

# bare diffusion in place of part of a diffusion contact, in the edit cell
proc uncontact {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase hvndc,m1
    paint hvndiff
}

# w and l in um of one device line of a schematic
proc device_size {path name} {
    set deck [open $path]
    set text [read $deck]
    close $deck
    if {![regexp -nocase -line "^$name\\s.*\$" $text line]
            || ![regexp {\sw=([0-9.]+)u} $line -> w]
            || ![regexp {\sl=([0-9.]+)u} $line -> l]} {
        error "no w and l in um for $name in $path"
    }
    return [list $w $l]
}

# cmim unit from the kit's generator, origin at its centre
proc cmim {name x y side} {
    if {[cellname list exists $name] == 0} {
        set parent [device_cell $name]
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
            [list w $side l $side doports 0]]
        open_cell $parent
    }
    place $name $x $y
}

# substrate tie ring with its metal1, contact centres width by height
proc tie_ring {x y width height} {
    box values $x $y $x $y
    set params [dict merge $sg13g2::ruleset {
        plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
    }]
    sg13g2::guard_ring $width $height $params
}

# straight substrate tie bar with its metal1
proc tie_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc write_cell {name} {
    select top cell
    gds write build/layout/$name.gds
}

proc mos_pair {} {
    open_cell mos_pair

    # each device as two halves, one in either row
    lassign [device_size cells/mos_pair.spice xma] w l
    set half [expr {$w / 2.0}]

    # half a finger as the generator draws it, rounded up to 5 nm
    set reach [expr {(round($w * 100) + 1) / 2 * 0.005}]

    # cross-quad, each row ya|A|x|B|yb or yb|B|x|A|ya with x shared
    set row [expr {$reach + 2.5}]
    mos sg13_hv_nmos mos_pair_upper 0 $row [list w $half l $l nf 2 topc 1 botc 0]
    mos sg13_hv_nmos mos_pair_lower 0 -$row [list w $half l $l nf 2 topc 0 botc 1]

    # outer pads sit on the end contacts, just clear of the gate poly
    set outer [expr {$l + 0.45}]
    set contact_end [expr {$row - $reach - 0.025}]
    set gate_bar [expr {$row + $reach + 0.125}]

    # the x contacts keep only their inner 4.5 um. their metal1 couples to both
    # gates along its length, and x would otherwise grow with the width
    set x_contact 4.5
    set cut_from [expr {-$reach - 0.025 + $x_contact}]
    set cut_to [expr {$reach - 0.165}]
    if {$cut_to > $cut_from} {
        open_cell mos_pair_upper
        uncontact -0.13 $cut_from 0.13 $cut_to
        open_cell mos_pair_lower
        uncontact -0.13 -$cut_to 0.13 -$cut_from
        open_cell mos_pair
    }

    # x, the shared middle diffusions, brought up to metal4
    rect m1 -0.13 -$contact_end 0.13 $contact_end
    stack 0 0 1 4

    # ya on metal3, upper left to lower right
    set landing [expr {$contact_end + 0.25}]
    stack -$outer $landing 1 3
    stack $outer -$landing 1 3
    wire m3 0.5 -$outer $landing -$outer 1.2 $outer 1.2 $outer -$landing

    # yb on metal2, upper right to lower left
    stack $outer $landing 1 2
    stack -$outer -$landing 1 2
    wire m2 0.5 $outer $landing $outer -1.2 -$outer -1.2 -$outer -$landing

    # gate pads over the poly contact bars
    set gate [expr {$l / 2.0}]
    foreach {x y} [list -$gate $gate_bar $gate $gate_bar -$gate -$gate_bar $gate -$gate_bar] {
        set sign [expr {$y > 0 ? 1 : -1}]
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.08 * $sign}] [expr {$x + 0.25}] [expr {$y + 0.42 * $sign}]
    }
    set gate_via [expr {$gate_bar + 0.17}]

    # va on metal2 round the right side, vb on metal3 round the left
    set loop_x [expr {$l + 3}]
    set loop_y [expr {$gate_bar + 1.375}]
    stack -$gate $gate_via 1 2
    stack $gate -$gate_via 1 2
    wire m2 0.5 -$gate $gate_via -$gate $loop_y $loop_x $loop_y $loop_x -$loop_y $gate -$loop_y $gate -$gate_via
    stack $gate $gate_via 1 3
    stack -$gate -$gate_via 1 3
    wire m3 0.5 $gate $gate_via $gate $loop_y -$loop_x $loop_y -$loop_x -$loop_y -$gate -$loop_y -$gate -$gate_via

    set ring_x [expr {$loop_x + 2}]
    set ring_y [expr {$loop_y + 2.2}]
    tie_ring 0 0 [expr {2 * $ring_x}] [expr {2 * $ring_y}]

    pin x 1 m4 -0.25 -0.25 0.25 0.25
    pin ya 2 m3 -1 0.95 1 1.45
    pin yb 3 m2 -1 -1.45 1 -0.95
    pin va 4 m2 [expr {$loop_x - 0.25}] -1 [expr {$loop_x + 0.25}] 1
    pin vb 5 m3 [expr {-$loop_x - 0.25}] -1 [expr {-$loop_x + 0.25}] 1
    pin vss 6 m1 -1 [expr {-$ring_y - 0.08}] 1 [expr {-$ring_y + 0.08}]
    write_cell mos_pair
}

proc zero_cap {} {
    open_cell zero_cap

    # 2 x 4 units, 4 in the corners, 2 on one diagonal, base and 1 in the middle
    #   g2 g1 g0 g2
    #   g2 base g1 g2
    set side 21.03
    set plate 10.315
    set bottom 11.115
    set columns {0 26 52 78}
    set rows {0 24}
    foreach x $columns {
        foreach y $rows {
            cmim zero_cap_unit $x $y $side
        }
    }

    # bottom plates, node a, joined between the rows and along the top row
    foreach x $columns {
        rect m5 [expr {$x - 2}] 10 [expr {$x + 2}] 14
    }
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        rect m5 [expr {$left + $bottom - 0.5}] 28 [expr {$right - $bottom + 0.5}] 32
    }

    # top plates of the corner pairs
    rect m6 -$plate 10 [expr {-$plate + 4}] 14
    rect m6 [expr {78 + $plate - 4}] 10 [expr {78 + $plate}] 14

    # top row g1 and g0 come down the channels beside them
    rect m6 12.18 14 [expr {26 - $plate}] 16
    rect m6 [expr {52 + $plate}] 14 65.82 16
    set drop -14
    wire m6 1.64 13 15 13 $drop
    wire m6 1.64 65 15 65 $drop

    # bottom row plates straight down
    foreach x $columns {
        wire m6 1.64 $x -$plate $x $drop
    }

    # every terminal down to metal2 below the bottom plates
    foreach x {0 13 26 52 65 78} {
        stack $x $drop 2 6
    }

    # joins and feeds to the switches, metal3 across and metal2 down
    set join_g1 -17
    set join_g2 -19
    set feed -21
    set pitch 4
    set drop_base 30
    set drop_g2 [expr {$drop_base + $pitch}]
    set drop_g1 [expr {$drop_base + 2 * $pitch}]
    set drop_g0 [expr {$drop_base + 3 * $pitch}]
    foreach {x y} [list 13 $join_g1 52 $join_g1 0 $join_g2 78 $join_g2 26 $feed 65 $feed] {
        wire m2 0.5 $x $drop $x $y
        via 2 $x $y
    }
    wire m3 0.5 13 $join_g1 52 $join_g1
    wire m3 0.5 0 $join_g2 78 $join_g2
    wire m3 0.5 26 $feed $drop_base $feed
    wire m3 0.5 $drop_g0 $feed 65 $feed

    # switch rows, series above and hold below, drains on the feeds
    set series_edge -27
    set hold_edge -29.5
    set hold_y [expr {$hold_edge - 0.525}]
    set b_rail -28
    set a_rail -29
    set edge -35.5
    set groups [list \
        base $drop_base $feed 0.5 -0.275 0.375 \
        g2 $drop_g2 $join_g2 2 -1.025 1.125 \
        g1 $drop_g1 $join_g1 1 -0.525 0.625 \
        g0 $drop_g0 $feed 0.5 -0.275 0.375]
    foreach {group x y width low gate} $groups {
        set series_y [expr {$series_edge - $low}]
        mos sg13_hv_nmos zero_cap_series_$group [expr {$x - 0.69}] $series_y [list w $width l 1 nf 1 topc 1 botc 0]
        mos sg13_hv_nmos zero_cap_hold_$group [expr {$x - 0.44}] $hold_y {w 1 l 0.5 nf 1 topc 0 botc 1}
        via 2 $x $y
        wire m2 0.5 $x $y $x [expr {$hold_edge - 0.5}]
        via 1 $x [expr {$series_edge + 0.05}]
        via 1 $x [expr {$hold_edge - 0.5}]
        rect m1 [expr {$x - 1.51}] [expr {$b_rail - 0.2}] [expr {$x - 1.25}] $series_edge
        rect m1 [expr {$x - 1.01}] $hold_edge [expr {$x - 0.75}] [expr {$a_rail + 0.2}]

        # gates down to the bottom edge on metal2
        set bar [expr {$series_y + $gate}]
        rect m1 [expr {$x - 2.25}] [expr {$bar - 0.08}] [expr {$x - 0.69}] [expr {$bar + 0.08}]
        rect m1 [expr {$x - 2.25}] [expr {$bar - 0.08}] [expr {$x - 1.75}] [expr {$bar + 0.42}]
        via 1 [expr {$x - 2}] [expr {$bar + 0.17}]
        wire m2 0.5 [expr {$x - 2}] [expr {$bar + 0.17}] [expr {$x - 2}] [expr {$edge + 0.25}]
        set bar [expr {$hold_y - 0.795}]
        rect m1 [expr {$x - 0.69}] [expr {$bar - 0.25}] [expr {$x - 0.19}] [expr {$bar + 0.25}]
        via 1 [expr {$x - 0.44}] $bar
        wire m2 0.5 [expr {$x - 0.44}] $bar [expr {$x - 0.44}] [expr {$edge + 0.25}]
    }
    wire m1 0.4 [expr {$drop_base - 1.51}] $b_rail [expr {$drop_g0 - 1.25}] $b_rail
    set b_x [expr {$drop_base + 1.05}]
    via 1 $b_x $b_rail
    wire m2 0.5 $b_x $b_rail $b_x [expr {$edge + 0.25}]

    # node a from the rail up to the bottom plates
    set a_x -6
    wire m1 0.4 $a_x $a_rail [expr {$drop_g0 - 0.75}] $a_rail
    stack $a_x $a_rail 1 5
    wire m5 1 $a_x $a_rail $a_x -$bottom

    tie_bar [expr {$drop_base - 4}] -32.6 [expr {$drop_g0 + 3}] -32.1
    wire m1 0.4 -8 -34 90 -34

    # pins, gates and b on the bottom edge
    set top [expr {$edge + 0.5}]
    pin a 1 m5 [expr {$a_x - 0.5}] -20 [expr {$a_x + 0.5}] -19
    pin b 2 m2 [expr {$b_x - 0.25}] $edge [expr {$b_x + 0.25}] $top
    set index 3
    foreach {name group offset} {zon base 2 z0 g0 2 z1 g1 2 z2 g2 2 zonb base 0.44 z0b g0 0.44 z1b g1 0.44 z2b g2 0.44} {
        set x [expr {[dict get $groups $group] - $offset}]
        pin $name $index m2 [expr {$x - 0.25}] $edge [expr {$x + 0.25}] $top
        incr index
    }
    pin vdd 11 m1 -8 -34.2 -6 -33.8
    pin vss 12 m1 [expr {$drop_base - 3}] -32.53 [expr {$drop_base - 1}] -32.17
    write_cell zero_cap
}

# magic would drop to its prompt on an error, so leave with a status instead
file mkdir build/layout
if {[catch {
    mos_pair
    zero_cap
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
