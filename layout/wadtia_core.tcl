# wadtia_core layout: kit generators for the devices, wiring drawn by coordinates
#
# Devices sit in rows. Each row's pins rise in Metal4 to the channel above it, where every
# net has one Metal3 track; tracks of the nets in `bus` reach a Metal4 column at the left
# edge, which also carries the port labels. The passives sit on top and drop their pins
# into a channel of their own.

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out

# power-down switches, one row: name, type, w, l, ng, then drain gate source bulk
set switches {
    {xmpdp pmos 1 0.13 1 holdb hold vdd vdd}
    {xmpdn nmos 0.5 0.13 1 holdb hold vss vss}
    {xmpo pmos 2 0.13 1 out holdb vdd vdd}
    {xmpg pmos 2 0.13 1 vgate holdb vdd vdd}
    {xmpn nmos 1 0.13 1 n1 hold vss vss}
}

# nets that leave their channel; any other net must stay inside one channel
set bus {vdd vss hold nbias pbias vg trim[3] trim[2] trim[1] trim[0] in fb out cs vgate d1 n1 holdb t0 t1 t2 t3}
set wide {vdd 0.8 vss 0.8 cs 0.6 out 0.6}

load wadtia_core
box values 0 0 0 0
select clear
snap internal

# drawing
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}

proc patch {layer x y {wx 0.4} {wy 0.4}} {
    rect $layer [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}]
}

# via stack from metal a to metal b (1 to 4), with landing pads on the metals between
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        patch metal$m $x $y
        patch metal[expr {$m + 1}] $x $y
        patch via$m $x $y 0.26 0.26
    }
}

proc wire {net} {
    global wide
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.3
}

# pins: net, x, y where the Metal4 starts, channel
set pins {}
proc pin {net x y channel} {
    global pins
    lappend pins [list $net [q $x] [q $y] $channel]
}

proc place {cell name x y fx fy} {
    box values [q [expr {$x}]] [q [expr {$y - $fy}]] [q [expr {$x}]] [q [expr {$y - $fy}]]
    getcell $cell
    identify $name
}

proc fixed {cell} {
    load $cell
    set f [property FIXED_BBOX]
    load wadtia_core
    return [list [expr {[lindex $f 2]}] [expr {[lindex $f 3]}]]
}

# a transistor from the kit's generator, left guard-ring edge at x, centred on y
#
# The ring is pushed 0.28 um further out than the generator's own spacing, which leaves the
# implant of the ring too close to the gates (pSD.i, pSD.j). Shortened Metal2 on the
# source and drain stripes keeps them 0.21 um from the gate strap.
proc mos {name type w l nf x y {vias {viasrc 90 viadrn 90}}} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 1 topc 1 botc 0 \
        conn_gates 1 set_y_to_guard 0.5 {*}$vias]
    lassign [fixed $cell] fx fy
    place $cell $name $x $y $fx $fy
    set p [expr {$l + 0.38}]
    set ox [expr {$x + $fx}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [q [expr {$ox + ($i - $nf / 2.0) * $p}]]}
    return [dict create x $ox y $y w $w p $p nf $nf stripes $stripes left $x right [expr {$x + 2 * $fx}] \
        bottom [expr {$y - $fy}] top [expr {$y + $fy}] gate [expr {$y + $w / 2.0 + 0.125}]]
}

# Metal3 bars across the fingers, one per source/drain net, each with one pin
proc bars {dev nets channel} {
    set stripes [dict get $dev stripes]
    set order {}
    foreach net $nets {if {$net ni $order} {lappend order $net}}
    set count [llength $order]
    foreach net $order {
        set k [lsearch $order $net]
        set y [expr {[dict get $dev y] + ($k - ($count - 1) / 2.0) * 0.9}]
        set xs {}
        foreach sx $stripes sn $nets {if {$sn eq $net} {lappend xs $sx}}
        foreach sx $xs {rect via2 [expr {$sx - 0.1}] [expr {$y - 0.13}] [expr {$sx + 0.1}] [expr {$y + 0.13}]}
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
        set px [lindex $xs [expr {min(1, [llength $xs] - 1)}]]
        patch via3 $px $y 0.26 0.26
        pin $net $px [expr {$y - 0.2}] $channel
    }
}

# gate pin on the poly-contact pad of finger `finger`
proc gatepin {dev net finger channel} {
    set stripes [dict get $dev stripes]
    set x [expr {([lindex $stripes $finger] + [lindex $stripes [expr {$finger + 1}]]) / 2.0}]
    set y [dict get $dev gate]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    patch metal3 $x $y
    stack $x $y 3 4
    pin $net $x [expr {$y - 0.2}] $channel
}

# bulk pin on a Metal1 tab left of the guard ring
proc bulkpin {dev net channel} {
    set x [expr {[dict get $dev left] - 0.6}]
    set y [expr {[dict get $dev bottom] + 0.7}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[dict get $dev left] + 0.08}] [expr {$y + 0.2}]
    stack $x $y 1 4
    pin $net $x [expr {$y - 0.2}] $channel
}

# a small device: stripes dropped below the ring to two Metal3 bars, gate led up and out to
# the right; the stripes get Metal2 only at their lower end, away from the gate pad
proc small {entry x y channel} {
    lassign $entry name type w l nf drain gate source body
    set dev [mos $name $type $w $l $nf $x $y {viasrc 0 viadrn 0}]
    set stripes [dict get $dev stripes]
    set ya [expr {[dict get $dev bottom] - 0.6}]
    set yb [expr {[dict get $dev bottom] - 1.3}]
    set low [expr {$y - 0.095 - $w / 2.0 + 0.07}]
    set i 0
    foreach sx $stripes {
        set yv [expr {$i % 2 ? $yb : $ya}]
        rect metal1 [expr {$sx - 0.13}] [expr {$low - 0.12}] [expr {$sx + 0.13}] [expr {$low + 0.26}]
        rect via1 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] [expr {$low + 0.26}]
        rect metal2 [expr {$sx - 0.1}] [expr {$yv - 0.2}] [expr {$sx + 0.1}] [expr {$low + 0.29}]
        rect via2 [expr {$sx - 0.1}] [expr {$yv - 0.13}] [expr {$sx + 0.1}] [expr {$yv + 0.13}]
        incr i
    }
    set evens {}
    set odds {}
    foreach sx $stripes {
        if {[llength $evens] > [llength $odds]} {lappend odds $sx} else {lappend evens $sx}
    }
    set xs [expr {[lindex $evens 0] - 0.45}]
    set xd [expr {[lindex $odds end] + 0.45}]
    rect metal3 [expr {$xs - 0.2}] [expr {$ya - 0.15}] [expr {[lindex $evens end] + 0.15}] [expr {$ya + 0.15}]
    rect metal3 [expr {[lindex $odds 0] - 0.15}] [expr {$yb - 0.15}] [expr {$xd + 0.2}] [expr {$yb + 0.15}]
    patch via3 $xs $ya 0.26 0.26
    patch metal4 $xs $ya 0.3 0.4
    patch via3 $xd $yb 0.26 0.26
    patch metal4 $xd $yb 0.3 0.4
    pin $source $xs [expr {$ya - 0.2}] $channel
    pin $drain $xd [expr {$yb - 0.2}] $channel

    set xc [dict get $dev x]
    set xg [expr {[dict get $dev right] + 0.6}]
    set yg [dict get $dev gate]
    rect metal2 [expr {$xc - 0.26}] [expr {$yg - 0.15}] $xg [expr {$yg + 0.45}]
    stack $xg [expr {$yg + 0.35}] 2 4
    pin $gate $xg [expr {$yg + 0.15}] $channel
    bulkpin $dev $body $channel
    return [expr {[dict get $dev right] + 2.4}]
}

# channel: one Metal3 track a net, pins of the row below (or above, for "down") stop on it
set busy {}
proc channel {name y0 {direction up}} {
    global pins bus busy
    set nets {}
    foreach p $pins {
        lassign $p net x y ch
        if {$ch ne $name} continue
        if {![dict exists $nets $net]} {dict set nets $net {}}
        dict lappend nets $net $x
    }
    set y $y0
    dict for {net xs} $nets {
        set width [wire $net]
        set y [expr {$y + $width / 2.0}]
        set track($net) [q $y]
        set y [expr {$y + $width / 2.0 + 0.5}]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$net in $bus} {
            set lo [busx $net]
            dict lappend busy $net $track($net)
        } elseif {[lsearch -exact [dict keys [dict get $::channels]] $net] >= 0} {
            error "net $net is in two channels but not on the bus"
        }
        dict set ::channels $net $name
        rect metal3 [expr {$lo - 0.3}] [expr {$track($net) - $width / 2.0}] [expr {$hi + 0.3}] [expr {$track($net) + $width / 2.0}]
        if {$net in $bus} {patch via3 $lo $track($net) 0.26 0.26}
    }
    foreach p $pins {
        lassign $p net x ys ch
        if {$ch ne $name} continue
        set yt $track($net)
        if {$direction eq "up"} {
            rect metal4 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] [expr {$yt + 0.2}]
        } else {
            rect metal4 [expr {$x - 0.15}] [expr {$yt - 0.2}] [expr {$x + 0.15}] $ys
        }
        patch via3 $x $yt 0.26 0.26
    }
    return [q [expr {$y + 0.5}]]
}
set channels {}

proc busx {net} {
    global bus
    return [q [expr {-3.0 - [lsearch $bus $net] * 0.9}]]
}

# NMOS row: second stage, interdigitated mirror (drains ABBA), replica sink
set y 4.0
set m6 [mos xm6 nmos 6 1 12 0 $y]
set nets {}
for {set i 0} {$i <= 12} {incr i} {lappend nets [expr {$i % 2 ? "out" : "vss"}]}
bars $m6 $nets ch1
gatepin $m6 n1 11 ch1
bulkpin $m6 vss ch1

set x [expr {[dict get $m6 right] + 2.4}]
set mirror [mos xm3 nmos 5 1 24 $x $y]
set nets {}
foreach k {0 1 1 0 0 1 1 0 0 1 1 0} {lappend nets vss [lindex {d1 n1} $k]}
lappend nets vss
bars $mirror $nets ch1
gatepin $mirror d1 23 ch1
bulkpin $mirror vss ch1

set x [expr {[dict get $mirror right] + 2.4}]
small {xmrs nmos 2 1 1 vgate nbias vss vss} $x $y ch1

set y [channel ch1 [expr {$y + 4.5}]]

# PMOS row: pair halves A B B A in their own wells, replica between the B halves, a dummy
# at each end of the row with every terminal on the well; then the second-stage source
set y [expr {$y + 7.5}]
proc half {name drain x y} {
    set dev [mos $name pmos 10 0.2 15 $x $y]
    set nets {}
    for {set i 0} {$i <= 15} {incr i} {lappend nets [expr {$i % 2 ? $drain : "cs"}]}
    bars $dev $nets ch2
    gatepin $dev vgate 7 ch2
    return $dev
}
proc dummy {name x y} {
    set dev [mos $name pmos 10 0.2 2 $x $y]
    bars $dev {in in in} ch2
    set sx [lindex [dict get $dev stripes] 0]
    rect metal2 [expr {$sx - 0.1}] [expr {$y + 3.0}] [expr {$sx + 0.2}] [expr {[dict get $dev gate] + 0.1}]
    return $dev
}
set dl [dummy xdl 0 $y]
bulkpin $dl in ch2
set a1 [half xm1a d1 [dict get $dl right] $y]
set x [expr {[dict get $a1 right] + 3.0}]
set b1 [half xm2a n1 $x $y]
bulkpin $b1 vg ch2
set x [dict get $b1 right]
set replica [mos xmr pmos 10 0.2 1 $x $y]
set x [dict get $replica right]
set b2 [half xm2b n1 $x $y]
set x [expr {[dict get $b2 right] + 3.0}]
set a2 [half xm1b d1 $x $y]
bulkpin $a2 in ch2
set dr [dummy xdr [dict get $a2 right] $y]

# replica: source on vg (left stripe), drain and gate on vgate
set rs [lindex [dict get $replica stripes] 0]
set rd [lindex [dict get $replica stripes] 1]
set yr [expr {[dict get $replica y] - 2.0}]
rect via2 [expr {$rs - 0.1}] [expr {$yr - 0.13}] [expr {$rs + 0.1}] [expr {$yr + 0.13}]
patch metal3 $rs $yr
patch via3 $rs $yr 0.26 0.26
pin vg $rs [expr {$yr - 0.2}] ch2
set yr [expr {[dict get $replica y] + 2.0}]
rect via2 [expr {$rd - 0.1}] [expr {$yr - 0.13}] [expr {$rd + 0.1}] [expr {$yr + 0.13}]
patch metal3 $rd $yr
patch via3 $rd $yr 0.26 0.26
pin vgate $rd [expr {$yr - 0.2}] ch2
set yg [dict get $replica gate]
rect metal2 [expr {[dict get $replica x] - 0.26}] [expr {$yg - 0.15}] [expr {$rd + 0.1}] [expr {$yg + 0.15}]
rect metal2 [expr {$rd - 0.1}] [expr {$yg - 1.5}] [expr {$rd + 0.1}] $yg

set x [expr {[dict get $dr right] + 3.0}]
set m7 [mos xm7 pmos 4 1 36 $x $y]
set nets {}
for {set i 0} {$i <= 36} {incr i} {lappend nets [expr {$i % 2 ? "out" : "vdd"}]}
bars $m7 $nets ch2
gatepin $m7 pbias 35 ch2
bulkpin $m7 vdd ch2

set y [channel ch2 [expr {$y + 7.0}]]

# tail, two halves of 30 fingers
set y [expr {$y + 4.0}]
set x 0
foreach name {xmta xmtb} {
    set dev [mos $name pmos 4 1 30 $x $y]
    set nets {}
    for {set i 0} {$i <= 30} {incr i} {lappend nets [expr {$i % 2 ? "cs" : "vdd"}]}
    bars $dev $nets ch3
    gatepin $dev pbias 29 ch3
    bulkpin $dev vdd ch3
    set x [expr {[dict get $dev right] + 2.4}]
}
set y [channel ch3 [expr {$y + 4.0}]]

# power-down switches
set y [expr {$y + 4.0}]
set x 0
foreach entry $switches {set x [small $entry $x $y ch4]}
set y [channel ch4 [expr {$y + 4.0}]]

# trim switches, one transmission gate a branch (two on the largest)
set y [expr {$y + 4.0}]
set x 0
foreach {tg bit a} {xtg0 0 t0 xtg1 1 t1 xtg2 2 t2 xtg3a 3 t3 xtg3b 3 t3} {
    set x [small [list $tg.xinvp pmos 1 0.13 1 enb$tg trim\[$bit\] vdd vdd] $x $y ch5]
    set x [small [list $tg.xinvn nmos 0.5 0.13 1 enb$tg trim\[$bit\] vss vss] $x $y ch5]
    set x [small [list $tg.xmn nmos 2 0.13 1 fb trim\[$bit\] $a vss] $x $y ch5]
    set x [small [list $tg.xmp pmos 4 0.13 1 fb enb$tg $a vdd] $x $y ch5]
}
set y [channel ch5 [expr {$y + 4.0}]]

# passives: pins drop to channel ch6, which sits under them
set ych6 $y
set ybase [expr {$y + 20.0}]

# rppd pieces; each chain starts and ends at the bottom
proc rppd {name w l x} {
    global ybase
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 1]
    lassign [fixed $cell] fx fy
    set y [expr {$ybase + $fy}]
    place $cell $name $x $y $fx $fy
    set ox [expr {$x + $fx}]
    return [dict create x $ox left $x right [expr {$x + 2 * $fx}] bottom $ybase \
        lo [expr {$y - $l / 2.0 - 0.24}] hi [expr {$y + $l / 2.0 + 0.24}]]
}

proc endpin {dev net} {
    set x [dict get $dev x]
    set y [dict get $dev lo]
    stack $x $y 2 4
    pin $net $x [expr {$y + 0.2}] ch6
}

proc jumper {a b side} {
    set y [dict get $a $side]
    rect metal2 [dict get $a x] [expr {$y - 0.15}] [dict get $b x] [expr {$y + 0.15}]
}

# top end of a lone piece: out along Metal2 to the ring's edge, down in Metal4
proc toppin {dev net} {
    set x [expr {[dict get $dev right] + 0.05}]
    set y [dict get $dev hi]
    rect metal2 [dict get $dev x] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack $x $y 2 4
    pin $net $x [expr {$y + 0.2}] ch6
}

proc rbulk {dev} {
    set x [expr {[dict get $dev left] - 0.6}]
    set y [expr {[dict get $dev bottom] + 1.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[dict get $dev left] + 0.08}] [expr {$y + 0.2}]
    stack $x $y 1 4
    pin vss $x [expr {$y + 0.2}] ch6
}

set x 0
foreach group {{{xrt0 8 t0} {xrt1 4 t1}} {{xrt2 2 t2} {xrt3 1 t3}}} length {33.45 33.4} {
    set first 1
    foreach branch $group {
        lassign $branch name count a
        set chain {}
        for {set k 0} {$k < $count} {incr k} {
            set dev [rppd $name.$k 0.5 $length $x]
            if {$first} {rbulk $dev; set first 0}
            lappend chain $dev
            set x [dict get $dev right]
        }
        endpin [lindex $chain 0] in
        if {$count == 1} {
            toppin $dev $a
        } else {
            endpin [lindex $chain end] $a
        }
        for {set k 0} {$k < $count - 1} {incr k} {
            jumper [lindex $chain $k] [lindex $chain [expr {$k + 1}]] [expr {$k % 2 ? "lo" : "hi"}]
        }
    }
    set x [expr {$x + 2.4}]
}

set dev [rppd xrf 1 27.55 $x]
rbulk $dev
endpin $dev in
toppin $dev fb
set x [expr {[dict get $dev right] + 2.4}]

set dev [rppd xrz 1 1.2 $x]
rbulk $dev
endpin $dev out
toppin $dev ncc
set x [expr {[dict get $dev right] + 3.0}]

# MIM capacitors: bottom plate (Metal5) tab and top plate (TopMetal1) tab, both led down
proc mim {name size x top bottom} {
    global ybase
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    lassign [fixed $cell] fx fy
    set y [expr {$ybase + 4.0 + $fy}]
    place $cell $name $x $y $fx $fy
    set ox [expr {$x + $fx}]
    set half [expr {$size / 2.0}]
    rect metal6 [expr {$ox - $half + 0.6}] [expr {$y - $half + 0.6}] [expr {$ox + $half - 0.6}] [expr {$y + $half - 0.6}]

    set xb [expr {$x + 1.0}]
    rect metal5 [expr {$xb - 0.5}] [expr {$ybase + 1.0}] [expr {$xb + 0.5}] [expr {$y - $fy + 0.3}]
    stack $xb [expr {$ybase + 1.3}] 4 4
    patch via4 $xb [expr {$ybase + 1.3}] 0.26 0.26
    patch metal4 $xb [expr {$ybase + 1.3}]
    pin $bottom $xb [expr {$ybase + 1.5}] ch6

    set xt [expr {$ox + $half - 4.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {$ybase - 0.5}] [expr {$xt + 1.0}] [expr {$y - $half + 2.0}]
    patch metal5 $xt [expr {$ybase + 0.5}] 1.4 1.4
    patch via5 $xt [expr {$ybase + 0.5}] 1.0 1.0
    patch via4 $xt [expr {$ybase + 0.5}] 0.26 0.26
    patch metal4 $xt [expr {$ybase + 0.5}]
    pin $top $xt [expr {$ybase + 0.7}] ch6
    return [expr {$x + 2 * $fx}]
}
set x [mim xcc 45 $x ncc n1]
set x [mim xcf 68 [expr {$x + 3.0}] in fb]

channel ch6 [expr {$ych6 + 0.5}] down

# bus columns and labels
set top [expr {$ybase + 80.0}]
foreach net $bus {
    if {![dict exists $busy $net]} continue
    set ys [dict get $busy $net]
    set xb [busx $net]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$xb - 0.15}] [expr {$lo - 0.3}] [expr {$xb + 0.15}] [expr {$hi + 1.0}]
    box values [q [expr {$xb - 0.1}]] [q [expr {$hi + 0.5}]] [q [expr {$xb + 0.1}]] [q [expr {$hi + 0.7}]]
    label $net c metal4
}

select top cell
gds write $out/wadtia_core.gds

# Magic leaves EXTBlock out of its rppd, so it is added over each resistor's poly and heads,
# grown by the pSD overlap as the kit's own cell draws it
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly, body, ext = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(ext).insert(resistor.merged().sized(180))
layout.write(sys.argv[1])
} $out/wadtia_core.gds
quit -noprompt
