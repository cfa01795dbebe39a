# CHIBIQ int1 slice layout

# Transistor sizes: type, finger width (um), length (um), fingers
set size {
    inpair   {nlvt 5    0.15 46}
    incas    {nlvt 1.5  0.25 65}
    tail     {nlvt 3    0.25 130}
    source   {p    3.45 0.35 94}
    pcas     {p    9.3  0.25 15}
    ncas     {nlvt 1.5  0.25 30}
    control  {nlvt 3    0.25 30}
    refcas   {nlvt 1.5  0.25 16}
    ref      {nlvt 3    0.25 3}
    kick     {nlvt 0.42 1    1}
    kickp    {n    0.42 1    1}
    start    {p    0.42 1    1}
    vcisrc   {p    3.45 0.35 1}
    vcndio   {nlvt 1.5  0.25 1}
    pref     {p    3.45 0.35 2}
    prefc    {p    9.3  0.25 1}
    psinkc   {nlvt 1.5  0.25 3}
    psink    {nlvt 3    0.25 2}
    vcpdio   {p    3.45 0.35 1}
    vcpsink  {nlvt 3    0.25 1}
    cmfbn    {nlvt 0.84 0.15 1}
    cmfbp    {plvt 1.68 0.35 1}
    clrn     {n    0.84 0.15 1}
    clrp     {p    1.68 0.15 1}
    yx       {nlvt 5    0.15 4}
    qv       {nlvt 5    0.15 2}
    qy       {nlvt 5    0.15 2}
    cv       {nlvt 5    0.15 16}
    ct       {nlvt 5    0.15 8}
    cy       {nlvt 5    0.15 8}
    l_p      {plvt 4.9  0.35 11}
    l_n      {nlvt 5    0.15 7}
    m_p      {plvt 4.5  0.35 3}
    m_n      {nlvt 3    0.15 3}
    bitinvn  {n    0.42 0.15 1}
    bitinvp  {p    0.84 0.15 1}
    bitn     {nlvt 0.42 0.15 1}
    bitp     {plvt 0.42 0.35 1}
    hold     {n    15   20   2}
}

# Bootstrapped switch of C (ip/bootsw.spice), and the sides of its MIMs (um)
set size [dict merge $size {
    boot_sw  {nlvt 5    0.15 10}
    boot_in  {nlvt 5    0.15 1}
    boot_bot {n    2    0.15 1}
    boot_chg {p    3    0.15 1}
    boot_gd1 {n    6    0.15 1}
    boot_gd2 {n    1.5  0.15 1}
    boot_mid {p    2    0.15 1}
    boot_tg  {p    5    0.15 1}
    boot_zup {p    1    0.15 1}
    boot_zc  {p    1    0.15 1}
    boot_zdn {n    1    0.15 1}
}]
set boot_mim {cb 20 cbot 6}

# Poly resistors: width, segment length, segments in series
set resistor {
    filter {0.69 10 2}
    vci    {0.69 13 4}
    vcp    {0.69 13 4}
}

# MIM units of each side, and of each CMFB capacitor. E also takes two 4.6 um
# units (Ef), which fill the one free slot of each side beside the trim bits.
set units {D 105 C 156 E 4 Ch 22}
set fine_units {Ef 2}
set cmfb_units {sense 3 switched 9}
set unit_side 5
set fine_side 4.6
set trim_side 1.91

# Layout pitches (um)
set max_fingers 24
set row_width 228
set slot_pitch 6.7
set columns_active 36
set track_pitch 0.44
set upper_pitch 0.64
set spine_pitch 0.64

set grid 0.005

# Work in a fresh build folder, since generated cells are saved there
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/integ1
file delete -force $out
file mkdir $out
cd $out

# Round to the manufacturing grid
proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one rectangle given in um
proc rect {layer x0 y0 x1 y1} {
    box [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

# Square pad of a layer around a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts between metal layers at a point
proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    pad metal3 $x $y 0.25
    pad via2 $x $y 0.14
}
proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.17
    pad via3 $x $y 0.16
}

# Read the rectangles of a saved cell, in um, by layer
proc shapes {cell} {
    global grid
    save $cell
    set file [open $cell.mag]
    set layer ""
    set result [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend result $layer [list [expr {$x0 * $grid}] [expr {$y0 * $grid}] \
                [expr {$x1 * $grid}] [expr {$y1 * $grid}]]
        }
    }
    close $file
    return $result
}

# Bounding box of the cell being edited, in um
proc cell_box {} {
    global grid
    select top cell
    return [lmap value [box values] {expr {$value * $grid}}]
}

# Bounding box of a list of rectangles
proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Draw a kit device with some of its defaults replaced
proc generate {type params} {
    set p [sky130::${type}_defaults]
    foreach {key value} $params {dict set p $key $value}
    sky130::${type}_draw $p
}

set generator {
    n    sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    p    sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
}

# Draw a transistor and strap it: gate pin G, source pin S, drain pin D.
# Even diffusion stripes are sources, odd ones drains. Every pin ends in a
# via2 pad, from which the top cell runs metal3 up to the channel.
proc transistor {cell type w l nf} {
    global generator cells
    if {[info exists cells($cell)]} return
    load $cell
    generate [dict get $generator $type] [list w $w l $l nf $nf topc 1 botc 0 \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0]
    set geo [shapes $cell]

    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $geo $layer]} {set stripes [dict get $geo $layer]}
    }
    set stripes [lsort -real -index 0 $stripes]
    set gates [dict get $geo polycont]
    set ring {}
    foreach layer {psubdiff nsubdiff psubdiffcont nsubdiffcont} {
        if {[dict exists $geo $layer]} {lappend ring {*}[dict get $geo $layer]}
    }
    lassign [extent $ring] rx0 ry0 rx1 ry1
    set rail_bottom [expr {$ry0 - 0.03}]

    if {$nf == 1} {
        # Source out to the left, drain to the right, gate up
        lassign [lindex $stripes 0] ax0 ay0 ax1 ay1
        lassign [lindex $stripes 1] bx0 by0 bx1 by1
        set yc [expr {($ay0 + $ay1) / 2.0}]
        set xs [expr {$rx0 - 0.45}]
        set xd [expr {$rx1 + 0.45}]
        # Shift both vias outward, as the stripes are too close for two pads
        set xa [expr {($ax0 + $ax1) / 2.0 - 0.04}]
        set xb [expr {($bx0 + $bx1) / 2.0 + 0.04}]
        via1 $xa $yc
        via1 $xb $yc
        rect metal2 $xs [expr {$yc - 0.16}] $xa [expr {$yc + 0.16}]
        rect metal2 $xb [expr {$yc - 0.16}] $xd [expr {$yc + 0.16}]
        via2 $xs $yc
        via2 $xd $yc
        lassign [lindex $gates 0] gx0 gy0 gx1 gy1
        set xg [expr {($gx0 + $gx1) / 2.0}]
        set yg [expr {$ry1 + 0.45}]
        rect metal1 [expr {$xg - 0.115}] $gy0 [expr {$xg + 0.115}] $yg
        via1 $xg $yg
        via2 $xg $yg
        set pins [list G [list $xg $yg] S [list $xs $yc] D [list $xd $yc]]
    } else {
        # Source bus near the top of the stripes, drain bus near the bottom
        lassign [lindex $stripes 0] sx0 sy0 sx1 sy1
        set ys [expr {$sy1 - 0.25}]
        set yd [expr {$sy0 + 0.25}]
        set xg [expr {$rx0 - 0.45}]
        set xs [expr {$rx1 + 0.45}]
        set xd [expr {$rx1 + 1.25}]
        set index 0
        set first_s ""; set first_d ""
        foreach stripe $stripes {
            lassign $stripe x0 y0 x1 y1
            set xc [expr {($x0 + $x1) / 2.0}]
            if {$index % 2 == 0} {
                via1 $xc $ys
                if {$first_s eq ""} {set first_s $xc}
            } else {
                via1 $xc $yd
                if {$first_d eq ""} {set first_d $xc}
            }
            incr index
        }
        rect metal2 [expr {$first_s - 0.16}] [expr {$ys - 0.16}] $xs [expr {$ys + 0.16}]
        rect metal2 [expr {$first_d - 0.16}] [expr {$yd - 0.16}] $xd [expr {$yd + 0.16}]
        via2 $xs $ys
        via2 $xd $yd

        # Gate bars over the poly contacts, joined on the left
        set top {}; set bottom {}
        foreach g $gates {
            if {[lindex $g 1] > 0} {lappend top $g} else {lappend bottom $g}
        }
        set ytop ""
        foreach group [list $top $bottom] {
            if {[llength $group] == 0} continue
            lassign [extent $group] gx0 gy0 gx1 gy1
            rect metal1 $xg [expr {$gy0 - 0.03}] [expr {$gx1 + 0.06}] [expr {$gy1 + 0.03}]
            set yb [expr {($gy0 + $gy1) / 2.0}]
            via1 $xg $yb
            if {$ytop eq ""} {set ytop $yb} else {set ybottom $yb}
        }
        if {[info exists ybottom]} {
            rect metal2 [expr {$xg - 0.16}] $ybottom [expr {$xg + 0.16}] $ytop
        }
        via2 $xg $ytop
        set pins [list G [list $xg $ytop] S [list $xs $ys] D [list $xd $yd]]
    }
    set cells($cell) [dict create pins $pins box [cell_box] rail $rail_bottom type $type]
    save $cell
}

# Draw one poly resistor segment: pin A at the top end, pin B at the bottom
# end, brought out to the right so that both reach upward
proc resistor_segment {cell w l} {
    global cells
    if {[info exists cells($cell)]} return
    load $cell
    generate sky130_fd_pr__res_high_po_0p69 [list w $w l $l guard 0]
    set geo [shapes $cell]
    set ends [lsort -real -index 1 [dict get $geo xpolycontact]]
    lassign [lindex $ends 0] x0 y0 x1 y1
    set yb [expr {($y0 + $y1) / 2.0}]
    lassign [lindex $ends 1] x0 y0 x1 y1
    set ya [expr {($y0 + $y1) / 2.0}]
    set xb [expr {$x1 + 0.8}]
    via1 0 $ya
    via2 0 $ya
    rect metal1 0 [expr {$yb - 0.16}] $xb [expr {$yb + 0.16}]
    via1 $xb $yb
    via2 $xb $yb
    set cells($cell) [dict create pins [list A [list 0 $ya] B [list $xb $yb]] box [cell_box] \
        rail "" type res]
    save $cell
}

# Draw one MIM unit with both plates brought out below it (direction down)
# or above it (up): pin T (top plate, by a metal4 strap and via3) and pin B
# (bottom plate, metal3)
proc capacitor_unit {cell side direction} {
    global cells
    if {[info exists cells($cell)]} return
    load $cell
    generate sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    set geo [shapes $cell]
    lassign [extent [dict get $geo mimcap]] cx0 cy0 cx1 cy1

    # Remove the end contact, as the bottom plate is wired in metal3 itself
    set edge [expr {$cx1 + 0.2}]
    box [snapped $edge]um [snapped [expr {$cy0 - 1}]]um [snapped [expr {$cx1 + 3}]]um [snapped [expr {$cy1 + 1}]]um
    erase via3
    erase metal4
    erase metal3
    set my0 [expr {$cy0 - 0.2}]
    set my1 [expr {$cy1 + 0.2}]

    # Keep the top plate pad 1.2 um from the bottom plate and 1.34 um from the
    # MIM. Pins sit in fixed columns of the slot, whatever the unit size, and
    # upward units take other columns, so the stubs of facing rows never meet.
    set shift [expr {$direction eq "down" ? 0 : 1.0}]
    set xt [expr {-2.43 + $shift}]
    set xb [expr {1.72 - $shift}]
    set xv [expr {max($xt, $cx0 + 0.4)}]
    set xw [expr {min($xb, $edge - 0.25)}]
    if {$direction eq "down"} {
        set yp [expr {$my0 - 1.45}]
        set yv [expr {$cy0 + 0.4}]
        set yw [expr {$my0 + 0.25}]
    } else {
        set yp [expr {$my1 + 1.45}]
        set yv [expr {$cy1 - 0.4}]
        set yw [expr {$my1 - 0.25}]
    }
    rect metal4 [expr {$xv - 0.2}] [expr {min($yp, $yv) - 0.2}] [expr {$xv + 0.2}] [expr {max($yp, $yv) + 0.2}]
    rect metal4 [expr {$xt - 0.2}] [expr {$yp - 0.2}] [expr {$xv + 0.2}] [expr {$yp + 0.2}]
    rect metal3 [expr {$xw - 0.25}] [expr {min($yp, $yw) - 0.25}] [expr {$xw + 0.25}] [expr {max($yp, $yw) + 0.25}]
    rect metal3 [expr {$xw - 0.25}] [expr {$yp - 0.25}] [expr {$xb + 0.25}] [expr {$yp + 0.25}]
    via3 $xt $yp
    set cells($cell) [dict create pins [list T [list $xt $yp] B [list $xb $yp]] \
        box [list [expr {$cx0 - 0.2}] $my0 $edge $my1] rail "" type cap]
    save $cell
}

# Device list: instance, cell, pins and nets, and body; big devices split
# into blocks
set devices {}
proc mos {name kind gate source drain {scale 1} {body ""}} {
    global size devices max_fingers
    lassign [dict get $size $kind] type w l nf
    set w [expr {$w * $scale}]
    if {$body eq ""} {set body [expr {[string match p* $type] ? "vdd" : "vss"}]}
    set blocks [expr {($nf + $max_fingers - 1) / $max_fingers}]
    for {set b 0} {$b < $blocks} {incr b} {
        set fingers [expr {$nf / $blocks + ($b < $nf % $blocks ? 1 : 0)}]
        set cell [string map {. p} "${type}_${w}_${l}_$fingers"]
        transistor $cell $type $w $l $fingers
        lappend devices [list $name.$b $cell [list G $gate S $source D $drain] $body]
    }
}

# Transmission gate of a given size
proc tgate {name size a b en enb} {
    mos $name.n ${size}_n $en $a $b
    mos $name.p ${size}_p $enb $a $b
}

# Series poly resistor
proc poly_resistor {name kind a b} {
    global resistor devices
    lassign [dict get $resistor $kind] w l segments
    set cell [string map {. p} "res_${w}_$l"]
    resistor_segment $cell $w $l
    set node $a
    for {set s 1} {$s <= $segments} {incr s} {
        set next [expr {$s == $segments ? $b : "${name}_$s"}]
        lappend devices [list $name.$s $cell [list A $node B $next]]
        set node $next
    }
}

# Folded-cascode OTA; the input pair is split ABBA for a common centroid
proc ota {inp inn outp outn cmfb vbref ibias} {
    global size
    lassign [dict get $size inpair] type w l nf
    set half [expr {$nf / 2}]
    dict set size inhalf [list $type $w $l $half]
    foreach {name gate drain} [list inp1 $inp drain_inp inn1 $inn drain_inn \
            inn2 $inn drain_inn inp2 $inp drain_inp] {
        mos ota.$name inhalf $gate tail $drain
    }
    mos ota.cinp incas vci drain_inp fold_n
    mos ota.cinn incas vci drain_inn fold_p
    mos ota.tail tail $vbref vss tail
    mos ota.srcp source vbp vdd fold_p
    mos ota.srcn source vbp vdd fold_n
    mos ota.cpp pcas vcp fold_p $outp
    mos ota.cpn pcas vcp fold_n $outn
    mos ota.cnp ncas vcn sink_p $outp
    mos ota.cnn ncas vcn sink_n $outn
    mos ota.ctlp control $cmfb vss sink_p
    mos ota.ctln control $cmfb vss sink_n
    mos ota.refc refcas $ibias ref_mid $ibias
    mos ota.ref ref $ibias vss ref_mid
    mos ota.kick kick $ibias vcn vdd
    mos ota.kickp kickp vbp vcn vdd
    mos ota.vcisrc vcisrc vbp vdd vci
    mos ota.vcndio vcndio vcn tail vcn
    mos ota.pref pref vbp vdd pref_mid
    mos ota.prefc prefc vcp pref_mid vbp
    mos ota.psinkc psinkc vcn psink_mid vbp
    mos ota.psink psink $vbref vss psink_mid
    mos ota.vcpdio vcpdio vcp_top vdd vcp_top
    mos ota.vcpsink vcpsink $vbref vss vcp
    mos ota.startp start fold_p vdd start_mid
    mos ota.startn start fold_n start_mid vcn
    poly_resistor ota.rfilt filter $ibias $vbref
    poly_resistor ota.rvci vci vci vcn
    poly_resistor ota.rvcp vcp vcp_top vcp
}

# Switched-capacitor CMFB switches
proc cmfb_switches {outp outn vcm vbref cmfb ph1 ph1b ph2 ph2b} {
    foreach {side out} [list p $outp n $outn] {
        foreach {name plate node ph phb} [list 1 bot $vcm $ph1 $ph1b 2 top $vbref $ph1 $ph1b \
                3 bot $out $ph2 $ph2b 4 top $cmfb $ph2 $ph2b] {
            mos cmfb.n$name$side cmfbn $ph ${plate}_$side $node
            mos cmfb.p$name$side cmfbp $phb ${plate}_$side $node
        }
    }
}

# Trim switches of one side
proc trim_switches {side drv vcm} {
    for {set bit 0} {$bit < 5} {incr bit} {
        set scale [expr {1 << $bit}]
        set t t$bit
        set clear clear_$side$bit
        set bottom bottom_$side$bit
        mos trim$side$bit.invn bitinvn $t vss $clear
        mos trim$side$bit.invp bitinvp $t vdd $clear
        mos trim$side$bit.drvn bitn $clear $drv $bottom $scale
        mos trim$side$bit.drvp bitp $t $drv $bottom $scale
        mos trim$side$bit.vcmn bitn $t $vcm $bottom $scale
        mos trim$side$bit.vcmp bitp $clear $vcm $bottom $scale
    }
}

# Single MIM of a given side, drawn with its pins above it
proc mim {name side top bottom} {
    global devices
    set cell [string map {. p} "mim_$side"]
    capacitor_unit $cell $side up
    lappend devices [list $name $cell [list T $top B $bottom] vss]
}

# Bootstrapped switch with its capacitors. The pfets on top take top as
# their body, so they need an n-well of their own away from every well at vdd.
proc bootsw {name in out en enb} {
    global boot_mim
    foreach node {top bot gate mid z zc} {set $node ${name}_$node}
    mim $name.cb [dict get $boot_mim cb] $top $bot
    mim $name.cbot [dict get $boot_mim cbot] $bot vss
    mos $name.sw boot_sw $gate $in $out
    mos $name.in boot_in $gate $bot $in
    mos $name.bot boot_bot $enb vss $bot
    mos $name.gd1 boot_gd1 vdd $mid $gate
    mos $name.gd2 boot_gd2 $enb vss $mid
    mos $name.zdn boot_zdn $en $bot $z
    mos $name.mid boot_mid $enb vdd $mid
    mos $name.zup boot_zup $en vdd $zc
    mos $name.zc boot_zc vss $zc $z
    mos $name.chg boot_chg $gate vdd $top 1 $top
    mos $name.tg boot_tg $z $top $gate 1 $top
}

# Switches and hold load of one side
proc side_switches {side vc out} {
    set y y$side; set x x$side; set q q$side
    set cl cl$side; set cr cr$side; set hl hl$side
    mos yx$side yx p1ch $y $x
    mos qv$side qv p1ceh $q vcmiq
    mos qy$side qy p1kh $q $y
    bootsw cs$side $vc $cl p2 p2b
    mos cv$side cv p2eh $cr vcmi
    mos ct$side ct p1h $cl vcm
    mos cy$side cy p1h $cr $y
    tgate clry$side m $y vcmi clr clrb
    tgate hs$side l $out $hl p2 p2b
    mos hold$side hold $hl vss vss
}

# Build every device of the slice
ota xa xb v1p v1n cmfb vbref ibias
cmfb_switches v1p v1n vcm vbref cmfb p1 p1b p2 p2b
mos clrn clrn clr vss clrb
mos clrp clrp clr vdd clrb
tgate clro m v1p v1n clr clrb
side_switches a v2p v1n
side_switches b v2n v1p
trim_switches a v1n vcm
trim_switches b v1p vcm

# Capacitor units
foreach direction {down up} {
    capacitor_unit unit5$direction $unit_side $direction
    capacitor_unit unit2$direction $fine_side $direction
    capacitor_unit unitt$direction $trim_side $direction
}

# Rows of devices, packed left to right into rows of even width; the input
# pair blocks come first and the tall devices last. The bootstrapped switches
# take a row of their own.
set tall {}; set nrow {}; set prow {}; set boot_row {}
foreach device $devices {
    lassign $device name cell
    set type [dict get $cells($cell) type]
    if {[string match {cs[ab].*} $name]} {
        lappend boot_row $device
    } elseif {$type eq "res" || [string match hold* $name]} {
        lappend tall $device
    } elseif {[string match n* $type]} {
        lappend nrow $device
    } else {
        lappend prow $device
    }
}
set nrow [concat $nrow $tall]

proc pack {list} {
    global cells row_width
    set total 0
    foreach device $list {
        lassign [dict get $cells([lindex $device 1]) box] x0 y0 x1 y1
        set total [expr {$total + $x1 - $x0 + 0.6}]
    }
    set count [expr {int(ceil($total / $row_width))}]
    set limit [expr {min($row_width, $total / $count + 8)}]
    set rows {}; set row {}; set x 0
    foreach device $list {
        lassign [dict get $cells([lindex $device 1]) box] x0 y0 x1 y1
        set width [expr {$x1 - $x0}]
        if {$x + $width > $limit && [llength $row] > 0} {
            lappend rows $row
            set row {}; set x 0
        }
        lappend row $device
        set x [expr {$x + $width + 0.6}]
    }
    if {[llength $row] > 0} {lappend rows $row}
    return $rows
}

# Device rows, nfet rows first
set device_rows {}
foreach {power list} [list vss $nrow vdd $prow] {
    foreach row [pack $list] {
        lappend device_rows [list $power $row]
    }
}
lappend device_rows [list vss $boot_row]

# Plate nets and cell of one MIM unit
proc plates {kind side} {
    set out [dict get {a v1n b v1p} $side]
    set ve [dict get {a v2n b v2p} $side]
    switch -glob $kind {
        D {return [list y$side $out unit5]}
        C {return [list cr$side cl$side unit5]}
        E {return [list y$side $ve unit5]}
        Ef {return [list y$side $ve unit2]}
        Ch {return [list x$side q$side unit5]}
        T* {return [list y$side bottom_$side[string index $kind 1] unitt]}
        dummy {return {vss vss unit5}}
    }
}

# Nets of the capacitor array, whose spines stand outside those of the
# device rows
set ports {v2p v2n v1p v1n vcm vcmi vcmiq ibias clr t0 t1 t2 t3 t4 p1 p1b p2 p2b p1h p2eh
    p1kh p1ch p1ceh vdd vss}
set array_nets {cmfb top_p bot_p top_n bot_n}
foreach kind {D C E Ef Ch T0 T1 T2 T3 T4 dummy} {
    foreach side {a b} {lappend array_nets {*}[lrange [plates $kind $side] 0 1]}
}
set array_nets [lsort -unique $array_nets]

# Tracks of one channel: metal2 at the track pitch, and a share of the nets
# on metal4 above them at a wider pitch. Returns the tracks and the height.
proc channel_tracks {nets base share} {
    global track_pitch upper_pitch
    set upper [expr {int([llength $nets] * $share)}]
    set lower [expr {[llength $nets] - $upper}]
    set tracks {}
    set index 0
    foreach net $nets {
        if {$index < $lower} {
            lappend tracks [list $net metal2 [expr {$base + 0.3 + $index * $track_pitch}]]
        } else {
            lappend tracks [list $net metal4 [expr {$base + 0.35 + ($index - $lower) * $upper_pitch}]]
        }
        incr index
    }
    return [list $tracks [expr {max($lower * $track_pitch, $upper * $upper_pitch)}]]
}

# Place one row of devices from x = 0, standing on its rail at height y.
# Devices on another body than the row's supply form runs with their own rail
# and well, which reach the channel through a contact in the gap before them.
proc place_devices {items power y} {
    global cells rails
    set x 0
    set top $y
    set channel_pins {}
    set runs {}
    set body $power
    set start 0
    set placed {}
    set previous ""
    foreach device $items {
        lassign $device name cell nets item_body
        if {$item_body eq ""} {set item_body $power}
        set info $cells($cell)
        set type [dict get $info type]
        lassign [dict get $info box] x0 y0 x1 y1

        # Widen the gap to a new body or next to a MIM, which keeps unrelated metal3 1.34 um away
        if {$previous ne ""} {
            set gap 0.6
            if {$type eq "cap" || $previous eq "cap"} {set gap 2.0}
            if {$item_body ne $body} {
                lappend runs [list $body $start $x $placed]
                set gap [expr {$gap + 2.4}]
                set start [expr {$x - 0.6 + ($previous eq "cap" ? 2.0 : 1.2)}]
                set body $item_body
                set placed {}
            }
            set x [expr {$x - 0.6 + $gap}]
        }

        set ox [expr {$x - $x0}]
        if {$type in {res cap}} {
            set oy [expr {$y + 1.4 - $y0}]
        } else {
            set oy [expr {$y + 0.3 - [dict get $info rail]}]
        }
        getcell $cell child 0 0 parent [snapped $ox]um [snapped $oy]um
        dict for {pin point} [dict get $info pins] {
            lassign $point px py
            lappend channel_pins [list [dict get $nets $pin] [expr {$ox + $px}] [expr {$oy + $py}] up]
            set top [expr {max($top, $oy + $py + 0.25)}]
        }
        set top [expr {max($top, $oy + $y1)}]
        lappend placed [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
        set x [expr {$x + $x1 - $x0 + 0.6}]
        set previous $type
    }
    lappend runs [list $body $start $x $placed]

    # Rails and wells of the runs: the first run on the row's supply reaches the spine
    foreach run $runs {
        lassign $run body start end placed
        if {$start == 0 && $body eq $power} {
            lappend rails [list $power $y $end]
        } else {
            rect metal1 [expr {$start - 0.2}] $y $end [expr {$y + 0.5}]
            via1 $start [expr {$y + 0.25}]
            via2 $start [expr {$y + 0.25}]
            lappend channel_pins [list $body $start [expr {$y + 0.25}] up]
        }
        if {$body ne "vss"} {
            lassign [extent $placed] nx0 ny0 nx1 ny1
            rect nwell $nx0 $ny0 $nx1 $ny1
        }
    }
    return [list $top $channel_pins]
}

# Pack spine columns: nets whose spans do not overlap share a column.
# Every port and every net of two or more channels gets a spine.
proc pack_spines {nets} {
    global channels ports
    set count [dict create]
    set span [dict create]
    foreach channel $channels {
        foreach track [lindex $channel 0] {
            lassign $track net layer yt
            dict incr count $net
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] low high
                dict set span $net [list [expr {min($low, $yt)}] [expr {max($high, $yt)}]]
            } else {
                dict set span $net [list $yt $yt]
            }
        }
    }
    set order {}
    foreach net $nets {
        if {$net in $ports || [dict get $count $net] > 1} {
            lappend order [list $net {*}[dict get $span $net]]
        }
    }
    set columns [dict create]
    set column_end {}
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net low high
        set column 0
        while {$column < [llength $column_end] && [lindex $column_end $column] > $low - 1.5} {incr column}
        if {$column == [llength $column_end]} {lappend column_end $high} else {lset column_end $column $high}
        dict set columns $net $column
    }
    return [list $columns [llength $column_end]]
}

# Place the device rows bottom to top, each with its channel above it
load integ1
set rails {}
set channels {}
set y 0
foreach row $device_rows {
    lassign $row power items
    lassign [place_devices $items $power $y] top channel_pins
    set nets [lsort -unique [lmap p $channel_pins {lindex $p 0}]]

    # Move the clear lines to the end of the channel, beside the supplies, because in
    # name order they sit next to cmfb and kick the output common mode when CLR falls.
    set clear [lsearch -all -inline -regexp $nets {^clrb?$}]
    set nets [concat [lsearch -all -inline -not -regexp $nets {^clrb?$}] $clear]
    set base [expr {$top + 0.6}]
    lassign [channel_tracks $nets $base 0.4] tracks height
    set y [expr {$base + $height + 0.6}]
    lappend channels [list $tracks $channel_pins]
}

# Spines of the device rows, inside those of the array: vdd, then the packed
# columns. The array reaches over them, since they end below it.
set device_nets {}
foreach channel $channels {
    foreach track [lindex $channel 0] {
        set net [lindex $track 0]
        if {$net ni $array_nets && $net ne "vdd"} {lappend device_nets $net}
    }
}
lassign [pack_spines [lsort -unique $device_nets]] columns inner
set spine_x [dict create vdd -3.0]
dict for {net column} $columns {
    dict set spine_x $net [expr {-5.0 - $column * $spine_pitch}]
}
set inner_edge [expr {-5.0 - ($inner - 1) * $spine_pitch - 0.17}]
dict set spine_x vss [expr {$inner_edge - 1.4}]
set array_left [expr {$inner_edge + 1.0}]

# Capacitor array in a ring of dummies. Slot (r, c) pairs with its mirror
# through the centre, (rows - 1 - r, columns - 1 - c), on the same side and
# capacitor, so that every capacitor of both sides has its centroid at the
# centre. In the lower half, even columns are side a and odd columns side b.
# A capacitor with an odd count gives one pair to both sides, next to the
# centre, which leaves its centroid half a slot off.
set half [expr {$columns_active / 2}]

# Pairs of each side, centre rows first: trim bits and split pairs, then Ch
# and E, then D and C in alternate pairs of rows
set counts $units
for {set bit 0} {$bit < 5} {incr bit} {dict set counts T$bit [expr {1 << $bit}]}
set splits {}
dict for {kind count} $counts {
    if {$count % 2} {lappend splits $kind}
}
foreach side {a b} {set pairs($side) {}}
for {set i 1} {$i < 16} {incr i} {
    set bit 4
    for {set k $i} {$k % 2 == 0} {set k [expr {$k / 2}]} {incr bit -1}
    foreach side {a b} {lappend pairs($side) [list T$bit whole]}
}
dict for {kind count} $fine_units {
    if {$count % 2} {error "integ1: $kind needs an even count of units, has $count"}
    for {set i 0} {$i < $count / 2} {incr i} {
        foreach side {a b} {lappend pairs($side) [list $kind whole]}
    }
}
set index 0
foreach kind $splits {
    set side [expr {$index % 2 ? "b" : "a"}]
    set at [expr {$side eq "a" ? $half / 2 : $half / 2 - 1}]
    set pairs($side) [linsert $pairs($side) $at [list $kind split]]
    incr index
}
foreach side {a b} {
    while {[llength $pairs($side)] % $half} {lappend pairs($side) {dummy whole}}
}
set big {}
foreach kind {Ch E} {
    for {set i 0} {$i < [dict get $counts $kind] / 2} {incr i} {lappend big $kind}
}
set d [expr {[dict get $counts D] / 2}]
set c [expr {[dict get $counts C] / 2}]
set turn D
while {$d + $c > 0} {
    if {($turn eq "D" && $d > 0) || $c == 0} {
        lappend big D
        incr d -1
    } else {
        lappend big C
        incr c -1
    }
    if {[llength $big] % (2 * $half) == $half} {set turn [expr {$turn eq "D" ? "C" : "D"}]}
}
foreach side {a b} {
    foreach kind $big {lappend pairs($side) [list $kind whole]}
    while {[llength $pairs($side)] % $half} {lappend pairs($side) {dummy whole}}
}
set rows_active [expr {2 * max([llength $pairs(a)], [llength $pairs(b)]) / $half}]

# Fill the lower half from the centre outward, and mirror every slot
for {set k 0} {$k < $rows_active / 2} {incr k} {
    set r [expr {$rows_active / 2 - 1 - $k}]
    for {set c 0} {$c < $columns_active} {incr c} {
        set side [expr {$c % 2 ? "b" : "a"}]
        lassign [lindex $pairs($side) [expr {$k * $half + $c / 2}]] kind share
        set other $side
        if {$share eq "split"} {set other [expr {$side eq "a" ? "b" : "a"}]}
        set slot($r,$c) [plates $kind $side]
        set slot([expr {$rows_active - 1 - $r}],[expr {$columns_active - 1 - $c}]) [plates $kind $other]
    }
}

# Report how far each capacitor's centroid lies from the array centre
set centre_r [expr {($rows_active - 1) / 2.0}]
set centre_c [expr {($columns_active - 1) / 2.0}]
foreach name [array names slot] {
    lassign [split $name ,] r c
    set key [lrange $slot($name) 0 1]
    dict lappend members $key [list $r $c]
}
dict for {key places} $members {
    if {$key eq "vss vss"} continue
    set sr 0; set sc 0
    foreach place $places {
        set sr [expr {$sr + [lindex $place 0]}]
        set sc [expr {$sc + [lindex $place 1]}]
    }
    set n [llength $places]
    set offset [expr {hypot(double($sr) / $n - $centre_r, double($sc) / $n - $centre_c)}]
    puts "integ1: [format %-20s [join $key /]] [format %3d $n] units, centroid [format %.3f $offset] slots off centre"
}

# Array rows, dummy ring included, above the CMFB capacitors. Rows face
# each other in pairs across one channel: the lower row is wired upward.
set dummy {vss vss unit5}
set cap_rows {}
set row {}
foreach {top bottom kind} {cmfb v1p sense cmfb v1n sense top_p bot_p switched top_n bot_n switched} {
    for {set u 0} {$u < [dict get $cmfb_units $kind]} {incr u} {lappend row [list $top $bottom unit5]}
}
lappend cap_rows $row
for {set r -1} {$r <= $rows_active} {incr r} {
    set row {}
    for {set c -1} {$c <= $columns_active} {incr c} {
        if {$r < 0 || $r >= $rows_active || $c < 0 || $c >= $columns_active} {
            lappend row $dummy
        } else {
            lappend row $slot($r,$c)
        }
    }
    lappend cap_rows $row
}
lappend cap_rows {}

# Place one row of capacitor slots, facing up or down; return its pins and the top of the pins
proc place_cap_row {slots facing oy} {
    global cells array_left slot_pitch
    set pins {}
    set pins_top $oy
    set c 0
    foreach s $slots {
        lassign $s top bottom cell
        set cell $cell$facing
        set ox [expr {$array_left + $c * $slot_pitch + 3.5}]
        getcell $cell child 0 0 parent [snapped $ox]um [snapped $oy]um
        foreach {pin net} [list T $top B $bottom] {
            lassign [dict get $cells($cell) pins $pin] px py
            lappend pins [list $net [expr {$ox + $px}] [expr {$oy + $py}] $facing]
            set pins_top [expr {max($pins_top, $oy + $py + 0.25)}]
        }
        incr c
    }
    return [list $pins $pins_top]
}

# Place the capacitor rows in facing pairs above the device rows
foreach {lower upper} $cap_rows {
    set channel_pins {}
    set base [expr {$y + 0.3}]
    if {[llength $lower] > 0} {
        set oy [expr {$y + 1.3 - [lindex [dict get $cells(unit5up) box] 1]}]
        lassign [place_cap_row $lower up $oy] pins pins_top
        lappend channel_pins {*}$pins
        set base [expr {$pins_top + 0.3}]
    }
    set nets [lsort -unique [concat {*}[lmap s [concat $lower $upper] {lrange $s 0 1}]]]

    # In the channel of the trim bits, name order stacked ya and yb on metal4 over the bottom
    # plates' metal2 tracks, which made bit 2 2.5% heavy and bit 1 2.4% light. The summing nodes
    # now run last on metal2, between the outputs and beyond vss, with no metal above them.
    # channel_tracks puts the last int(share x count) nets on metal4, so the share is set to
    # take exactly the nets of on_metal4 there.
    set share 0.4
    if {[lsearch -glob $nets bottom_*] >= 0} {
        set lower_last {vss v1n ya yb v1p}
        set on_metal4 {v2n v2p}
        set rest {}
        foreach net $nets {
            if {![string match bottom_* $net] && $net ni [concat $lower_last $on_metal4]} {lappend rest $net}
        }
        set order [concat [lsearch -all -inline -glob $nets bottom_*] $rest $lower_last $on_metal4]
        if {[lsort $order] ne [lsort $nets]} {error "integ1: the trim channel holds $nets"}
        set nets $order
        set share [expr {([llength $on_metal4] + 0.5) / [llength $nets]}]
    }
    lassign [channel_tracks $nets $base $share] tracks height
    set y [expr {$base + $height + 0.6}]
    if {[llength $upper] > 0} {
        set lowest 0
        foreach s $upper {
            set lowest [expr {min($lowest, [lindex [dict get $cells([lindex $s 2]down) pins T] 1])}]
        }
        set oy [expr {$base + $height + 0.5 - $lowest}]
        lassign [place_cap_row $upper down $oy] pins
        lappend channel_pins {*}$pins
        set y [expr {$oy + [lindex [dict get $cells(unit5down) box] 3] + 1.3}]
    }
    lappend channels [list $tracks $channel_pins]
}
set height $y

# Spines of the array nets, outside vss
lassign [pack_spines [lsearch -all -inline -not $array_nets vss]] columns outer
dict for {net column} $columns {
    dict set spine_x $net [expr {[dict get $spine_x vss] - 1.57 - $column * $spine_pitch}]
}
set spine_nets [dict keys $spine_x]

# Tracks, with metal3 drops from every pin
set spine_y [dict create]
foreach channel $channels {
    lassign $channel tracks channel_pins
    foreach track $tracks {
        lassign $track net layer yt
        set contact [dict get {metal2 via2 metal4 via3} $layer]
        set xs {}
        foreach p $channel_pins {
            lassign $p pnet px py direction
            if {$pnet ne $net} continue
            lappend xs $px
            if {$direction eq "up"} {
                rect metal3 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$yt + 0.25}]
            } else {
                rect metal3 [expr {$px - 0.25}] [expr {$yt - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
            }
            $contact $px $yt
        }
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            lappend xs $sx
            pad $contact $sx $yt [dict get {via2 0.14 via3 0.16} $contact]
            dict lappend spine_y $net $yt
        }
        set width [expr {$layer eq "metal2" ? 0.3 : 0.34}]
        rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - $width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + $width / 2}]
    }
}

# Supply rails under the device rows
foreach rail $rails {
    lassign $rail power yr xend
    set sx [dict get $spine_x $power]
    rect metal1 [expr {$sx - 0.2}] $yr $xend [expr {$yr + 0.5}]
    via1 $sx [expr {$yr + 0.25}]
    via2 $sx [expr {$yr + 0.25}]
    dict lappend spine_y $power [expr {$yr + 0.25}]
}

# Spines, with the port labels at their upper ends
dict for {net ys} $spine_y {
    set sx [dict get $spine_x $net]
    set width [expr {$net in {vss vdd} ? 2.0 : 0.34}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 0.2, $y0 + 1.0)}]
    rect metal3 [expr {$sx - $width / 2}] $y0 [expr {$sx + $width / 2}] $y1
    if {$net in $ports} {
        box [snapped [expr {$sx - 0.15}]]um [snapped [expr {$y1 - 0.4}]]um \
            [snapped [expr {$sx + 0.15}]]um [snapped $y1]um
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# Write the slice
select top cell
puts "integ1: [llength $devices] device blocks, spines [llength $spine_nets], height [snapped $height] um"
save integ1
gds write integ1.gds
quit -noprompt
