set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# shared helpers

proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via from metal n to metal n+1; pads are left to the wires
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# from a metal2 terminal up to a metal4 stub that lands on a metal3 track
proc stub {x y ytrack} {
    via 2 $x $y
    pad m3 $x $y
    via 3 $x $y
    set low [expr {min($y, $ytrack) - 0.15}]
    set high [expr {max($y, $ytrack) + 0.15}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    via 3 $x $ytrack
}

# tie ring to a metal3 track through a metal1 patch on the ring
proc tie {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 2 $x $y
}

proc port_label {name x y layer} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# device cells

set devices {}

proc device {name kind params} {
    global devices top
    set cell ${top}_$name
    cellname create $cell
    load $cell -quiet
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    set bbox [property FIXED_BBOX]
    dict set devices $name [dict create cell $cell kind $kind params $params bbox $bbox]
    load $top -quiet
    return $bbox
}

proc place {name x y} {
    global devices
    set cell [dict get $devices $name cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x]um [um $y]um
    dict set devices $name x $x
    dict set devices $name y $y
}

proc get {name key} {
    global devices
    return [dict get $devices $name $key]
}

# tracks and columns

set tracks {}
set columns {}

proc track {row net y} {
    global tracks
    dict set tracks $row $net [list $y {}]
}

proc ty {row net} {
    global tracks
    return [lindex [dict get $tracks $row $net] 0]
}

proc reach {row net x} {
    global tracks
    lassign [dict get $tracks $row $net] y xs
    lappend xs $x
    dict set tracks $row $net [list $y $xs]
}

proc column {net x} {
    global columns
    dict set columns $net,$x [list $net $x {}]
}

proc columns_of {net} {
    global columns
    set found {}
    dict for {key entry} $columns {
        if {[lindex $entry 0] eq $net} {
            lappend found $key
        }
    }
    return $found
}

# the column of a net on one side, reached at y
proc creach {net side y} {
    global columns
    foreach key [columns_of $net] {
        lassign [dict get $columns $key] name x ys
        if {($side eq "left") == ($x < 0)} {
            lappend ys $y
            dict set columns $key [list $name $x $ys]
            return $x
        }
    }
    error "no column of $net on the $side"
}

proc draw_tracks {} {
    global tracks columns
    dict for {row nets} $tracks {
        dict for {net entry} $nets {
            lassign $entry y xs
            foreach key [columns_of $net] {
                lassign [dict get $columns $key] name x ys
                via 3 $x $y
                lappend xs $x
                lappend ys $y
                dict set columns $key [list $name $x $ys]
            }
            if {[llength $xs] == 0} continue
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
    }
    dict for {key entry} $columns {
        lassign $entry net x ys
        if {[llength $ys] == 0} continue
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }
}

# terminals

# mos: even strips to source, odd strips to drain, top gate bar to gate
proc mos_wire {row name source drain gate {mirror 0}} {
    set params [get $name params]
    set nf [dict get $params nf]
    set l [dict get $params l]
    set w [dict get $params w]
    set x0 [get $name x]
    set y0 [get $name y]
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + ($mirror ? -1 : 1) * ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        via 2 $x [ty $row $net]
        reach $row $net $x
    }
    set xg [expr {$nf % 2 ? $x0 : $x0 + ($mirror ? -1 : 1) * $pitch / 2.0}]
    set yg [expr {$y0 + $w / 2.0 + 0.22}]
    # the generator leaves each gate via on its own metal2, so the gates are joined
    # by a bar over the top of the ring, and under 1 um their pads are grown to area
    set half [expr {max(0.14, ($l - 0.22) / 2.0)}]
    foreach sign {1 -1} {
        if {$sign < 0 && $l >= 1} continue
        set yb [expr {$y0 + $sign * ($w / 2.0 + 0.22)}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + ($k - ($nf - 1) / 2.0) * $pitch}]
            rect m2 [expr {$x - $half}] [expr {$yb - $sign * 0.145}] [expr {$x + $half}] [expr {$yb + $sign * 0.55}]
        }
    }
    set yg [expr {$yg + 0.4}]
    set span [expr {($nf - 1) * $pitch / 2.0 + $half}]
    rect m2 [expr {$x0 - $span}] [expr {$yg - 0.1}] [expr {$x0 + $span}] [expr {$yg + 0.15}]
    stub $xg $yg [ty $row $gate]
    reach $row $gate $xg
}

proc head {name end} {
    set params [get $name params]
    set l [dict get $params l]
    set sign [expr {$end eq "top" ? 1 : -1}]
    return [expr {[get $name y] + $sign * ($l / 2.0 + 0.28)}]
}

proc res_wire {row name top bottom} {
    set x [get $name x]
    if {$top ne ""} {
        pad m2 $x [head $name top]
        stub $x [head $name top] [ty $row $top]
        reach $row $top $x
    }
    if {$bottom ne ""} {
        pad m2 $x [head $name bottom]
        stub $x [head $name bottom] [ty $row $bottom]
        reach $row $bottom $x
    }
}

# series link between the heads of two resistor segments
proc link {first second end} {
    set y [head $first $end]
    rect m2 [get $first x] [expr {$y - 0.14}] [get $second x] [expr {$y + 0.14}]
}

# segments joined end to end, from the top of the first to the far end of the last
proc chain {row name count first last} {
    set names [parts $name $count]
    res_wire $row [lindex $names 0] $first ""
    for {set k 1} {$k < $count} {incr k} {
        link [lindex $names [expr {$k - 1}]] [lindex $names $k] [expr {$k % 2 ? "bottom" : "top"}]
    }
    if {$count % 2} {
        res_wire $row [lindex $names end] "" $last
    } else {
        res_wire $row [lindex $names end] $last ""
    }
    ties $row $names vss
}

proc ring_tie {row name side net} {
    lassign [get $name bbox] x1 y1 x2 y2
    set x [expr {[get $name x] + ($side eq "left" ? $x1 : $x2)}]
    tie $x [ty $row $net]
    reach $row $net $x
}

# every ring of a row of abutted devices
proc ties {row names net} {
    foreach name $names {
        ring_tie $row $name left $net
    }
    ring_tie $row [lindex $names end] right $net
}

# rows of abutted devices, centred on x = 0; returns the half width
proc row {y names} {
    global devices
    set width 0
    foreach name $names {
        if {[string is double $name]} {
            set width [expr {$width + $name}]
            continue
        }
        lassign [get $name bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1}]
    }
    set x [expr {-$width / 2.0}]
    foreach name $names {
        if {[string is double $name]} {
            set x [expr {$x + $name}]
            continue
        }
        lassign [get $name bbox] x1 y1 x2 y2
        place $name [expr {$x - $x1}] $y
        set x [expr {$x + $x2 - $x1}]
    }
    return [expr {$width / 2.0}]
}

set top otra
load $top -quiet

# sizes from the schematic

set sizes {}
set deck [open [file join $root cells otra.spice]]
foreach line [split [read $deck] "\n"] {
    if {![regexp {^x(\w+)\s} $line -> name]} continue
    set fields [dict create]
    foreach {all key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
        dict set fields $key $value
    }
    dict set sizes $name $fields
}
close $deck

proc size {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

# names of the parts of a device drawn in more than one piece
proc parts {name count} {
    if {$count == 1} {
        return [list $name]
    }
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names $name$k
    }
    return $names
}

# a mos of the schematic drawn as parallel parts of equal fingers
proc mos {name kind {count 1}} {
    set nf [expr {[size $name ng] / $count}]
    set finger [expr {double([size $name w]) / [size $name ng]}]
    foreach part [parts $name $count] {
        device $part sg13_hv_$kind [list w $finger l [size $name l] nf $nf guard 1]
    }
}

# a resistor of the schematic drawn as series segments
proc res {name {count 1}} {
    set l [expr {double([size $name l]) / $count}]
    foreach part [parts $name $count] {
        device $part rppd [list w [size $name w] l $l bar 0]
    }
}

# devices

mos mpap pmos
mos mpb pmos
mos mpr pmos
mos mpu pmos
mos mpn pmos
mos mpan pmos

mos mfp pmos 2
mos mkp pmos 2
mos mfn pmos 2
mos mkn pmos 2

mos mfcp pmos
mos mkcp pmos
mos mkcn pmos
mos mfcn pmos

res rsp
res rcp
res rcn
res rsn

mos mcp nmos
mos mnr nmos
mos mcn nmos

mos msp nmos
mos mnb nmos
mos msn nmos

mos mdc nmos
mos md nmos 2
mos mm nmos 2
mos mmc nmos
mos mo nmos

res rd 2
res rm 2

res rz 2
res rx 14
res rb 4

# floorplan, top to bottom

set rows [subst {
    bias {mpap mpb mpr mpu mpn mpan}
    degeneration {rsp rcp rcn rsn}
    supply {mfp1 mkp1 mkp2 mfp2 mfn2 mkn2 mkn1 mfn1}
    cascode {mfcp mkcp mkcn mfcn}
    gate {mcp mnr mcn}
    sink {msp mnb msn}
    mirror {mdc md1 mm1 mm2 md2 mmc mo 1.5 rz1 rz2}
    emitter {rd1 rm1 rm2 rd2}
    ladder {[concat [parts rx 14] 1.5 [parts rb 4]]}
}]
set gap 3.0
set y 0
set half 0
set widest 0
set previous ""
foreach {row names} $rows {
    set height 0
    foreach name $names {
        if {[string is double $name]} continue
        lassign [get $name bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2)}]
    }
    if {$previous ne ""} {
        set y [expr {$y - $half - $gap - $height}]
    }
    set widest [expr {max($widest, [row $y $names])}]
    set center($row) $y
    set half $height
    set previous $row
}

# tracks, listed from the top of each row's core

proc tracks {row pitch nets} {
    global center
    set count [llength $nets]
    set k 0
    foreach group $nets {
        set y [expr {$center($row) + (($count - 1) / 2.0 - $k) * $pitch}]
        foreach net $group {
            track $row $net $y
        }
        incr k
    }
}

tracks bias 0.9 {vdd ib {ap an} g1 out bc}
tracks degeneration 0.9 {vdd vss {sp sn} {cp cn}}
tracks supply 0.9 {vdd {sp sn} {cp cn} {fp fn} {kp kn} {ap an}}
tracks cascode 0.9 {vdd nb {fp fn} {kp kn} {p n} {z d4}}
tracks gate 0.9 {vss g1 {p n} {ap an} r}
tracks sink 0.8 {vss nb {p n}}
tracks mirror 0.75 {vss bc d4 h4 h5 e4 e5 z out m}
tracks emitter 0.52 {vss e4 e5 e4m e5m}
tracks ladder 0.9 {r bc nb vss}

# columns, p side on the left and n side on the right

set k 0
foreach {left right} {z d4 p n ap an vss vss out bc g1 g1 nb nb vdd vdd sp sn cp cn fp fn kp kn r r e4 e5 m -} {
    set x [expr {$widest + 2.0 + 0.8 * $k}]
    column $left [expr {-$x}]
    if {$right ne "-"} {
        column $right $x
    }
    incr k
}

# wiring

mos_wire bias mpap vdd ap ib
mos_wire bias mpb vdd ib ib
mos_wire bias mpr vdd g1 ib
mos_wire bias mpu vdd out ib
mos_wire bias mpn vdd bc ib
mos_wire bias mpan vdd an ib 1
ties bias {mpap mpb mpr mpu mpn mpan} vdd

res_wire degeneration rsp vdd sp
res_wire degeneration rcp vdd cp
res_wire degeneration rcn vdd cn
res_wire degeneration rsn vdd sn
ties degeneration {rsp rcp rcn rsn} vss

foreach part {1 2} {
    mos_wire supply mfp$part sp fp ap
    mos_wire supply mkp$part cp kp ap
    mos_wire supply mfn$part sn fn an 1
    mos_wire supply mkn$part cn kn an 1
}
ties supply {mfp1 mkp1 mkp2 mfp2 mfn2 mkn2 mkn1 mfn1} vdd

mos_wire cascode mfcp fp p nb
mos_wire cascode mkcp kp z nb
mos_wire cascode mkcn kn d4 nb 1
mos_wire cascode mfcn fn n nb 1
ties cascode {mfcp mkcp mkcn mfcn} vdd

mos_wire gate mcp p ap g1
mos_wire gate mnr r g1 g1
mos_wire gate mcn n an g1 1
ties gate {mcp mnr mcn} vss

mos_wire sink msp vss p nb
mos_wire sink mnb vss nb nb
mos_wire sink msn vss n nb 1
ties sink {msp mnb msn} vss

mos_wire mirror mdc h4 d4 bc
foreach part {1 2} {
    mos_wire mirror md$part e4 h4 d4
    mos_wire mirror mm$part e5 h5 d4
}
mos_wire mirror mmc h5 z bc
mos_wire mirror mo vss out z
ties mirror {mdc md1 mm1 mm2 md2 mmc mo} vss
res_wire mirror rz1 m ""
link rz1 rz2 bottom
res_wire mirror rz2 z ""
ties mirror {rz1 rz2} vss

res_wire emitter rd1 e4 e4m
res_wire emitter rd2 vss e4m
res_wire emitter rm1 e5 e5m
res_wire emitter rm2 vss e5m
ties emitter {rd1 rm1 rm2 rd2} vss

chain ladder rx 14 r vss
chain ladder rb 4 bc nb

# mim capacitors over the devices, each in its own band

proc cap {name x y} {
    device $name cap_cmim [list w [size $name w] l [size $name l]]
    place $name $x $y
}

# bottom plate: a metal5 spur out to the column
proc cap_bottom {name net side dy} {
    lassign [get $name bbox] x1 y1 x2 y2
    set y [expr {[get $name y] + $dy}]
    set x [creach $net $side $y]
    set edge [expr {[get $name x] + ($side eq "left" ? $x1 : $x2)}]
    rect m5 [expr {$edge + ($side eq "left" ? 0.3 : -0.3)}] [expr {$y - 0.2}] [expr {$x + ($side eq "left" ? -0.3 : 0.3)}] [expr {$y + 0.2}]
    via 4 $x $y
}

# top plate: a topmetal1 spur out to a topvia1 beside the column
proc cap_top {name net side dy} {
    set y [expr {[get $name y] + $dy}]
    set x [creach $net $side [expr {$y + 0.9}]]
    set reach [expr {$x + ($side eq "left" ? -1.0 : 1.0)}]
    rect m6 [get $name x] [expr {$y - 1.0}] $reach [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 1.2}]
    via 4 $x [expr {$y + 0.9}]
}

proc plate {name} {
    return [expr {[size $name w] / 2.0 + 0.6}]
}

# centre of the band below the one of the capacitor above
proc band {center above name} {
    return [expr {$center - [plate $above] - 2.0 - [plate $name]}]
}

set band [expr {[lindex [get mpap bbox] 3] + 1.0 - [plate cap]}]
cap cap -12 $band
cap can 12 $band
cap_top cap vdd left 4
cap_bottom cap ap left -4
cap_top can vdd right 4
cap_bottom can an right -4

set band [band $band cap cg1]
cap cg1 0 $band
cap_top cg1 g1 left 10
cap_bottom cg1 vss right -10

set band [band $band cg1 cnb]
cap cnb 0 $band
cap_top cnb nb right 5
cap_bottom cnb vss left -5

set band [band $band cnb cc]
cap cc 0 $band
cap_top cc out left 3
cap_bottom cc m left -3

draw_tracks

# ports on the metal3 tracks
foreach {net row} {p cascode n cascode out bias ib bias vdd bias vss mirror} {
    lassign [dict get $tracks $row $net] y xs
    port_label $net [tcl::mathfunc::min {*}$xs] $y metal3
}

select top cell
puts "otra [box values]"
drc check
drc catchup
puts "drc [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc error $why at [lindex $boxes 0]"
}
gds write otra.gds
quit -noprompt
