# wadtia_core layout: kit generators for the devices, wiring drawn by coordinates

set out build/layout
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
file mkdir $out

# power-down switches, one row: name, type, w, l, ng, then drain gate source bulk
set switches {
    {xmpdp pmos 1 0.13 1 holdb hold vdd vdd}
    {xmpdn nmos 0.5 0.13 1 holdb hold vss vss}
    {xmpo pmos 2 0.13 1 out holdb vdd vdd}
    {xmpi pmos 8 0.13 2 in holdb vdd vdd}
    {xmng nmos 1 0.13 1 vgate hold vss vss}
    {xmpn nmos 1 0.13 1 n1 hold vss vss}
    {xmrw nmos 1 0.13 1 replica holdb vgate vss}
    {xmtn nmos 1 0.13 1 tailgate holdb pbias vss}
    {xmtp pmos 2 0.13 1 tailgate hold pbias vdd}
    {xmtu pmos 1 0.13 1 tailgate holdb vdd vdd}
}

# nets of the large devices: drain gate source bulk
set fixed {
    xm1  {d1 vgate cs in}
    xm2  {n1 vgate cs vg}
    xmr  {replica vgate vg vg}
    xmrs {vgate nbias vss vss}
    xmt  {cs tailgate vdd vdd}
    xm3  {d1 d1 vss vss}
    xm4  {n1 d1 vss vss}
    xm6  {out n1 foot vss}
    xm7  {out pbias vdd vdd}
}

# nets that leave their channel; every other net must stay inside one channel
set bus {vdd vss hold nbias pbias vg trim[3] trim[2] trim[1] trim[0] in fb out cs vgate d1 n1 holdb t0 t1 t2 t3 replica tailgate}
set wide {vdd 0.8 vss 0.8 cs 0.6 out 0.6 foot 0.6}

load wadtia_core
box values 0 0 0 0
select clear
snap internal

proc net {device terminal} {
    return [lindex [dict get $::fixed $device] [lsearch {d g s b} $terminal]]
}

# drawing
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y {wx 0.4} {wy 0.4}} {
    rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# vias from metal a up to metal b, with a landing pad on every metal
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        patch metal$m $x $y
        patch metal[expr {$m + 1}] $x $y
        patch via$m $x $y 0.26 0.26
    }
}

proc width {net} {
    if {[dict exists $::wide $net]} {return [dict get $::wide $net]}
    return 0.3
}

# pins: net, x, y where its Metal4 starts, channel
set pins {}
proc pin {net x y channel} {
    lappend ::pins [list $net [q $x] [q $y] $channel]
}

# instance with the left edge of its fixed box at x, centred on y
proc place {cell name x y} {
    load $cell
    lassign [property FIXED_BBOX] fxl fyl fxh fyh
    load wadtia_core
    box values [q $x] [q [expr {$y - $fyh}]] [q $x] [q [expr {$y - $fyh}]]
    getcell $cell
    identify $name
    return [list $fxh $fyh]
}

# transistor from the kit's generator
#
# The guard ring sits 0.28 um further out than the generator puts it, whose ring implant
# comes within 0.3 um of the gates (pSD.i, pSD.j). Metal2 covers 90% of each source and
# drain stripe, so the stripes keep 0.21 um from the gate strap (M2.b).
proc mos {name type w l nf x y {vias {viasrc 90 viadrn 90}}} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 1 topc 1 botc 0 \
        conn_gates 1 set_y_to_guard 0.5 {*}$vias]
    lassign [place $cell $name $x $y] fx fy
    set pitch [expr {$l + 0.38}]
    set ox [expr {$x + $fx}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [q [expr {$ox + ($i - $nf / 2.0) * $pitch}]]}
    return [dict create x $ox y $y stripes $stripes left $x right [expr {$x + 2 * $fx}] \
        bottom [expr {$y - $fy}] top [expr {$y + $fy}] gate [expr {$y + $w / 2.0 + 0.125}]]
}

# one Metal3 bar a source/drain net across the fingers, and its pin
proc bars {dev nets channel} {
    set order {}
    foreach n $nets {if {$n ni $order} {lappend order $n}}
    set count [llength $order]
    foreach n $order {
        set y [expr {[dict get $dev y] + ([lsearch $order $n] - ($count - 1) / 2.0) * 0.9}]
        set xs {}
        foreach sx [dict get $dev stripes] sn $nets {if {$sn eq $n} {lappend xs $sx}}
        foreach sx $xs {rect via2 [expr {$sx - 0.1}] [expr {$y - 0.13}] [expr {$sx + 0.1}] [expr {$y + 0.13}]}
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
        set px [lindex $xs [expr {min(1, [llength $xs] - 1)}]]
        patch via3 $px $y 0.26 0.26
        pin $n $px [expr {$y - 0.2}] $channel
    }
}

# gate pin on the poly-contact pad of one finger
proc gatepin {dev n finger channel} {
    set stripes [dict get $dev stripes]
    set x [expr {([lindex $stripes $finger] + [lindex $stripes [expr {$finger + 1}]]) / 2.0}]
    set y [dict get $dev gate]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stack $x $y 3 4
    patch metal3 $x $y
    pin $n $x [expr {$y - 0.2}] $channel
}

# bulk pin on a Metal1 tab left of the guard ring
proc bulkpin {dev n channel} {
    set x [expr {[dict get $dev left] - 0.6}]
    set y [expr {[dict get $dev bottom] + 0.7}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[dict get $dev left] + 0.08}] [expr {$y + 0.2}]
    stack $x $y 1 4
    pin $n $x [expr {$y - 0.2}] $channel
}

# small device: sources and drains dropped under the ring onto two Metal3 bars, gate pin
# straight up from the pad of the first finger. The stripes get Metal2 only at their lower
# end, because the generator's full stripes come within 0.12 um of the gate pad.
proc small {entry x y channel {bulk 1}} {
    lassign $entry name type total l nf drain gate source body
    set w [expr {$total / double($nf)}]
    set dev [mos $name $type $w $l $nf $x $y {viasrc 0 viadrn 0}]
    set stripes [dict get $dev stripes]
    set ya [expr {[dict get $dev bottom] - 0.6}]
    set yb [expr {[dict get $dev bottom] - 1.3}]
    set low [expr {$y - 0.095 - $w / 2.0 + 0.07}]
    set evens {}
    set odds {}
    foreach sx $stripes {
        if {[llength $evens] > [llength $odds]} {
            lappend odds $sx
            set yv $yb
        } else {
            lappend evens $sx
            set yv $ya
        }
        rect metal1 [expr {$sx - 0.13}] [expr {$low - 0.12}] [expr {$sx + 0.13}] [expr {$low + 0.26}]
        rect via1 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] [expr {$low + 0.26}]
        rect metal2 [expr {$sx - 0.1}] [expr {$yv - 0.2}] [expr {$sx + 0.1}] [expr {$low + 0.29}]
        rect via2 [expr {$sx - 0.1}] [expr {$yv - 0.13}] [expr {$sx + 0.1}] [expr {$yv + 0.13}]
    }
    set xs [expr {[lindex $evens 0] - 0.45}]
    set xd [expr {[lindex $odds end] + 0.45}]
    rect metal3 [expr {$xs - 0.2}] [expr {$ya - 0.15}] [expr {[lindex $evens end] + 0.15}] [expr {$ya + 0.15}]
    rect metal3 [expr {[lindex $odds 0] - 0.15}] [expr {$yb - 0.15}] [expr {$xd + 0.2}] [expr {$yb + 0.15}]
    foreach px [list $xs $xd] py [list $ya $yb] n [list $source $drain] {
        patch via3 $px $py 0.26 0.26
        patch metal4 $px $py 0.3 0.4
        pin $n $px [expr {$py - 0.2}] $channel
    }

    set xg [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2.0}]
    set yg [dict get $dev gate]
    if {$nf == 1} {patch metal2 $xg $yg 0.52 0.3}
    rect via2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    stack $xg $yg 3 4
    patch metal3 $xg $yg
    pin $gate $xg [expr {$yg - 0.2}] $channel
    if {$bulk} {bulkpin $dev $body $channel}
    return $dev
}

# channel between rows: one Metal3 track a net, and each pin runs up or down to its track
# in Metal4; tracks of bus nets go on to their column at the left edge
set channels {}
proc channel {name y0} {
    set nets {}
    foreach p $::pins {
        lassign $p n x y ch
        if {$ch eq $name} {dict lappend nets $n $x}
    }
    set y $y0
    dict for {n xs} $nets {
        set w [width $n]
        set track($n) [q [expr {$y + $w / 2.0}]]
        set y [expr {$y + $w + 0.5}]
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {$n in $::bus} {
            set lo [busx $n]
            dict lappend ::busy $n $track($n)
            patch via3 $lo $track($n) 0.26 0.26
        } elseif {[dict exists $::channels $n]} {
            error "net $n leaves channel [dict get $::channels $n] but is not on the bus"
        }
        dict set ::channels $n $name
        rect metal3 [expr {$lo - 0.3}] [expr {$track($n) - $w / 2.0}] [expr {$hi + 0.3}] [expr {$track($n) + $w / 2.0}]
    }
    foreach p $::pins {
        lassign $p n x ys ch
        if {$ch ne $name} continue
        set yt $track($n)
        set end [expr {$ys < $yt ? $yt + 0.2 : $yt - 0.2}]
        rect metal4 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] $end
        patch via3 $x $yt 0.26 0.26
    }
    return [q [expr {$y + 0.5}]]
}

set busy {}
proc busx {n} {
    return [q [expr {-3.0 - [lsearch $::bus $n] * 0.9}]]
}

# multi-finger device with source and drain stripes alternating, gate pin on finger gate
proc striped {name device type w l nf x y channel gate {bulk 1}} {
    set dev [mos $name $type $w $l $nf $x $y]
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {lappend nets [expr {$i % 2 ? [net $device d] : [net $device s]}]}
    bars $dev $nets $channel
    gatepin $dev [net $device g] $gate $channel
    if {$bulk} {bulkpin $dev [net $device b] $channel}
    return $dev
}

# NMOS row: second stage and its foot switch, mirror interdigitated with its drains in ABBA
# order, replica sink
set y 4.0
set m6 [striped xm6 xm6 nmos 6 1 12 0 $y ch1 11]
set foot [small {xmf nmos 72 0.13 12 foot holdb vss vss} [expr {[dict get $m6 right] + 2.4}] $y ch1]

set x [expr {[dict get $foot right] + 2.4}]
set mirror [mos xm3 nmos 5 1 24 $x $y]
set nets {}
foreach k {3 4 4 3 3 4 4 3 3 4 4 3} {lappend nets [net xm3 s] [net xm$k d]}
lappend nets [net xm3 s]
bars $mirror $nets ch1
gatepin $mirror [net xm3 g] 23 ch1
bulkpin $mirror [net xm3 b] ch1

set x [expr {[dict get $mirror right] + 2.4}]
small [list xmrs nmos 2 1 1 {*}[dict get $fixed xmrs]] $x $y ch1
set y [channel ch1 [expr {$y + 4.5}]]

# PMOS row: pair halves A B B A in two wells, the replica between the B halves, a dummy
# at each end of the row with every terminal on its well; then the second-stage source
set y [expr {$y + 7.5}]
proc half {name device x y} {
    return [striped $name $device pmos 10 0.2 15 $x $y ch2 7 0]
}

proc dummy {name x y} {
    set well [net xm1 b]
    set dev [mos $name pmos 10 0.2 2 $x $y]
    bars $dev [list $well $well $well] ch2
    set sx [lindex [dict get $dev stripes] 0]
    rect metal2 [expr {$sx - 0.1}] [expr {$y + 3.0}] [expr {$sx + 0.2}] [expr {[dict get $dev gate] + 0.1}]
    return $dev
}

set left [dummy xdl 0 $y]
bulkpin $left [net xm1 b] ch2
set a1 [half xm1a xm1 [dict get $left right] $y]
set b1 [half xm2a xm2 [expr {[dict get $a1 right] + 3.0}] $y]
bulkpin $b1 [net xm2 b] ch2
set replica [small [list xmr pmos 10 0.2 1 {*}[dict get $fixed xmr]] [dict get $b1 right] $y ch2 0]
set b2 [half xm2b xm2 [dict get $replica right] $y]
set a2 [half xm1b xm1 [expr {[dict get $b2 right] + 3.0}] $y]
bulkpin $a2 [net xm1 b] ch2
set right [dummy xdr [dict get $a2 right] $y]

set m7 [striped xm7 xm7 pmos 4 1 36 [expr {[dict get $right right] + 3.0}] $y ch2 35]
set y [channel ch2 [expr {$y + 7.0}]]

# tail, two halves of 30 fingers
set y [expr {$y + 4.0}]
set x 0
foreach name {xmta xmtb} {
    set dev [striped $name xmt pmos 4 1 30 $x $y ch3 29]
    set x [expr {[dict get $dev right] + 2.4}]
}
set y [channel ch3 [expr {$y + 4.0}]]

# power-down switches
set y [expr {$y + 4.0}]
set x 0
foreach entry $switches {
    set x [expr {[dict get [small $entry $x $y ch4] right] + 2.4}]
}
set y [channel ch4 [expr {$y + 4.0}]]

# trim switches, one transmission gate a branch and two on the largest
set y [expr {$y + 4.0}]
set x 0
foreach {tg bit a} {xtg0 0 t0 xtg1 1 t1 xtg2 2 t2 xtg3a 3 t3 xtg3b 3 t3} {
    foreach entry [list \
        [list $tg.xinvp pmos 1 0.13 1 ${tg}_enb trim\[$bit\] vdd vdd] \
        [list $tg.xinvn nmos 0.5 0.13 1 ${tg}_enb trim\[$bit\] vss vss] \
        [list $tg.xmn nmos 8 0.13 4 in trim\[$bit\] $a vss] \
        [list $tg.xmp pmos 16 0.13 4 in ${tg}_enb $a vdd]] {
        set x [expr {[dict get [small $entry $x $y ch5] right] + 2.4}]
    }
}
set y [channel ch5 [expr {$y + 4.0}]]

# passives, with their pins dropping into channel ch6 under them
set ych6 $y
set ybase [expr {$y + 13.0}]

proc rppd {name w l x} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 1]
    load $cell
    set fy [lindex [property FIXED_BBOX] 3]
    load wadtia_core
    set y [expr {$::ybase + $fy}]
    lassign [place $cell $name $x $y] fx
    return [dict create x [expr {$x + $fx}] left $x right [expr {$x + 2 * $fx}] bottom $::ybase \
        lo [expr {$y - $l / 2.0 - 0.24}] hi [expr {$y + $l / 2.0 + 0.24}]]
}

proc endpin {dev n} {
    set x [dict get $dev x]
    set y [dict get $dev lo]
    stack $x $y 2 4
    pin $n $x [expr {$y + 0.2}] ch6
}

proc jumper {a b side} {
    set y [dict get $a $side]
    rect metal2 [dict get $a x] [expr {$y - 0.15}] [dict get $b x] [expr {$y + 0.15}]
}

# top end of a lone piece, led along Metal2 to the ring's edge and down in Metal4
proc toppin {dev n} {
    set x [expr {[dict get $dev right] + 0.05}]
    set y [dict get $dev hi]
    rect metal2 [dict get $dev x] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack $x $y 2 4
    pin $n $x [expr {$y + 0.2}] ch6
}

proc rbulk {dev} {
    set x [expr {[dict get $dev left] - 0.6}]
    set y [expr {[dict get $dev bottom] + 1.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {[dict get $dev left] + 0.08}] [expr {$y + 0.2}]
    stack $x $y 1 4
    pin vss $x [expr {$y + 0.2}] ch6
}

# trim branches in series pieces of one length a group, so that abutted rings line up;
# each branch starts and ends at the bottom unless it is a single piece
set x 0
foreach group {{{xrt0 8 t0} {xrt1 4 t1}} {{xrt2 2 t2} {xrt3 1 t3}}} length {33.45 33.4} {
    set first 1
    foreach branch $group {
        lassign $branch name count a
        set chain {}
        for {set k 0} {$k < $count} {incr k} {
            set dev [rppd $name.$k 0.5 $length $x]
            if {$first} {
                rbulk $dev
                set first 0
            }
            lappend chain $dev
            set x [dict get $dev right]
        }
        endpin [lindex $chain 0] fb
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

foreach {name w l a b} {xrf 1 28 in fb xrz 1 1.2 out ncc} {
    set dev [rppd $name $w $l $x]
    rbulk $dev
    endpin $dev $a
    toppin $dev $b
    set x [expr {[dict get $dev right] + 2.4}]
}

# MIM capacitors: a Metal5 tab off the bottom plate, a TopMetal1 strap off the top plate
proc mim {name size x top bottom} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load $cell
    set fy [lindex [property FIXED_BBOX] 3]
    load wadtia_core
    set y [expr {$::ybase + 4.0 + $fy}]
    lassign [place $cell $name $x $y] fx
    set ox [expr {$x + $fx}]
    set half [expr {$size / 2.0}]
    rect metal6 [expr {$ox - $half + 0.6}] [expr {$y - $half + 0.6}] [expr {$ox + $half - 0.6}] [expr {$y + $half - 0.6}]

    set xb [expr {$x + 1.0}]
    set yb [expr {$::ybase + 1.3}]
    rect metal5 [expr {$xb - 0.5}] [expr {$yb - 0.3}] [expr {$xb + 0.5}] [expr {$y - $fy + 0.3}]
    patch via4 $xb $yb 0.26 0.26
    patch metal4 $xb $yb
    pin $bottom $xb [expr {$yb + 0.2}] ch6

    set xt [expr {$ox + $half - 4.0}]
    set yt [expr {$::ybase + 0.5}]
    rect metal6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$y - $half + 2.0}]
    patch metal5 $xt $yt 1.4 1.4
    patch via5 $xt $yt 1.0 1.0
    patch via4 $xt $yt 0.26 0.26
    patch metal4 $xt $yt
    pin $top $xt [expr {$yt + 0.2}] ch6
    return [expr {$x + 2 * $fx}]
}
set x [mim xcc 45 [expr {$x + 0.6}] ncc n1]
mim xcf 68 [expr {$x + 3.0}] in fb

channel ch6 [expr {$ych6 + 0.5}]

# bus columns, with the labels at their top ends
foreach n $bus {
    if {![dict exists $busy $n]} continue
    set ys [dict get $busy $n]
    set xb [busx $n]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$xb - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$xb + 0.15}] [expr {$hi + 1.0}]
    box values [q [expr {$xb - 0.1}]] [q [expr {$hi + 0.5}]] [q [expr {$xb + 0.1}]] [q [expr {$hi + 0.7}]]
    label $n c metal4
}

select top cell
gds write $out/wadtia_core_magic.gds

# Magic leaves EXTBlock out of its rppd, so it is drawn here over each resistor's poly and
# heads, grown by the pSD overlap as in the kit's own cell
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
        cell.shapes(ext).insert(resistor.merged().sized(round(0.18 / layout.dbu)))
layout.write(sys.argv[2])
} $out/wadtia_core_magic.gds $out/wadtia_core.gds
quit -noprompt
