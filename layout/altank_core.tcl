# device sizes, one group per device (w is the total width, um)
set pair(w) 200;   set pair(l) 0.13;  set pair(ng) 100; set pair(unit) 10; set pair(cov) 50
set tail(w) 192;   set tail(l) 1.0;   set tail(ng) 48
set foot(w) 192;   set foot(l) 0.13;  set foot(ng) 48
set var(w) 192;    set var(l) 0.35;   set var(ng) 96;   set var(cov) 50
set decap(n) 8;    set decap(side) 43
set bankcap(side) 14.14
set fixcap(side) 12.0
set switch(w) 64;  set switch(l) 0.13; set switch(ng) 32
set bias(w) 0.5;   set bias(l) 38
set inv(pw) 2;     set inv(nw) 1;     set inv(l) 0.13
set supply(n) 16;  set supply(row) 4;   set supply(side) 43; set supply(strap) 14

# off-state bias divider from vdd to the en switch: rppd segments in all,
# the voff tap after this many from vdd, and the switch's width
set divider(n) 10; set divider(tap) 3
set divider(w) 1; set divider(l) 9;  set divider(switch) 4

# floorplan
set rail(w) 4.0
set rail(x) 29.5
set bus(h) 1.0
set band(h) 18.0
set center(w) 40.0
set spine(gate0) -4.5; set spine(bias0) -1.5; set spine(bias1) 1.5; set spine(gate1) 4.5
set drop(x) {-32.5 -20 -8 8 20 32.5}; set drop(w) 2.0

cellname rename (UNNAMED) altank_core
load altank_core
snap internal

# drawing helpers, coordinates in um
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}

proc stack {x1 y1 x2 y2 low high} {
    global metals vias
    for {set k $low} {$k < $high} {incr k} {
        rect [lindex $vias [expr {$k - 1}]] $x1 $y1 $x2 $y2
    }
    # TopVia1 wants 0.42 um of TopMetal1 around it, more than the contact draws
    if {$low <= 5 && $high >= 6} {
        rect m6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
    if {$low == $high} { rect [lindex $metals [expr {$low - 1}]] $x1 $y1 $x2 $y2 }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

proc gen {device params x y {orient 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    set inst [magic::gencell_create $device sg13g2 $params $orient]
    select cell $inst
    move to [q $x]um [q $y]um
    select clear
}

proc pitch {l} { return [expr {$l + 0.38}] }
proc mos_width {l nf} { return [expr {$nf * [pitch $l] + 0.3}] }
proc contact_x {x l k} { return [expr {$x + 0.15 + $k * [pitch $l]}] }

# nmos with its active area's lower left corner at x, y; gate contacts on one side
# cover below 100 shortens the diffusion contacts about the finger's middle
proc nmos {x y w l nf side {vias 0} {cover 100}} {
    set params [list w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn $vias \
        diffcov $cover viagate 0 conn_gates 1 doports 0]
    if {$side eq "bottom"} {
        gen sg13_lv_nmos [concat $params topc 0 botc 1] $x [expr {$y - 0.37}]
    } else {
        gen sg13_lv_nmos [concat $params topc 1 botc 0] $x [expr {$y - 0.18}]
    }
}

# strips from every odd contact (or even) of a device to a y level
proc strips {x l nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set cx [contact_x $x $l $k]
        rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 $x1 $y1 $x2 $y2
}

proc mirror {x1 x2} { return [list [expr {-$x2}] [expr {-$x1}]] }

# shapes of a unit drawn as is (f 1) or mirrored about the axis (f -1)
proc frect {f layer x1 y1 x2 y2} {
    rect $layer [expr {min($f * $x1, $f * $x2)}] $y1 [expr {max($f * $x1, $f * $x2)}] $y2
}

proc fstack {f x1 y1 x2 y2 low high} {
    stack [expr {min($f * $x1, $f * $x2)}] $y1 [expr {max($f * $x1, $f * $x2)}] $y2 $low $high
}

# from a to b along x, at least w wide about a
proc span {layer a b y1 y2 {w 0.6}} {
    rect $layer [expr {min($a - $w / 2.0, $b)}] $y1 [expr {max($a + $w / 2.0, $b)}] $y2
}

# gate bar to bus, in narrow stubs so that no wide Metal1 faces the contacts
proc stubs {x l nf y1 y2} {
    for {set k 1} {$k < $nf} {incr k 2} {
        set cx [contact_x $x $l $k]
        rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }
}

# tank bus on Metal1 from x1 to x2, doubled on Metal2 for reach um either
# side of each feed, where its current would be near the Metal1 limit
proc tank_bus {x1 x2 y feeds reach} {
    global bus
    rect m1 $x1 $y $x2 [expr {$y + $bus(h)}]
    foreach x $feeds {
        rect via1 [expr {max($x1, $x - $reach)}] $y [expr {min($x2, $x + $reach)}] [expr {$y + $bus(h)}]
    }
}

# feed of a tank bus at x: arrays of every cut from the bus up to TopMetal1,
# the upper ones 0.5 um wider on the side away from the pair's source strap,
# and on to the TopMetal2 rail above when rail is set
proc feed {x y away {rail 0}} {
    global bus
    rect via1 [expr {$x - 1.5}] $y [expr {$x + 1.5}] [expr {$y + $bus(h)}]
    set y1 [expr {$away < 0 ? $y - 0.5 : $y}]
    stack [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] [expr {$y1 + $bus(h) + 0.5}] 2 6
    if {$rail} {
        rect via6 [expr {$x - 2.0}] [expr {$y - 0.6}] [expr {$x + 2.0}] [expr {$y + $bus(h) + 0.6}]
    }
}

set pw [expr {double($pair(w)) / $pair(ng)}]
set tw [expr {double($tail(w)) / $tail(ng)}]
set fw [expr {double($foot(w)) / $foot(ng)}]
set vw [expr {double($var(w)) / $var(ng)}]
set sw [expr {double($switch(w)) / $switch(ng)}]

# vertical plan, bottom up
set supplycell [expr {$supply(side) + 1.2}]
set supplypitch [expr {$supplycell + 2.0}]
set supplyrows [expr {$supply(n) / $supply(row)}]
set y(supply) 2.5
set capcell [expr {$decap(side) + 1.2}]
set y(decap) [expr {$y(supply) + $supplyrows * $supplypitch}]
set y(decap2) [expr {$y(decap) + $capcell + 2.0}]
set y(vtune) [expr {$y(decap2) + $capcell + 2.0}]
set y(var) [expr {$y(vtune) + $bus(h) + 0.55}]
set y(varbus) [expr {$y(var) + $vw + 0.55}]
set y(tap1) [expr {$y(varbus) + $bus(h) + 0.6}]
set y(gatebus) [expr {$y(tap1) + 1.0 + 0.6}]
set y(tail) [expr {$y(gatebus) + $bus(h) + 0.55}]
set y(tailbus) [expr {$y(tail) + $tw + 0.55}]
set y(tap2) [expr {$y(tailbus) + $bus(h) + 0.6}]
set y(tankn) [expr {$y(tap2) + 1.0 + 0.6}]
set y(pair) [expr {$y(tankn) + $bus(h) + 0.55}]
set y(tankp) [expr {$y(pair) + $pw + 0.55}]
set y(tap3) [expr {$y(tankp) + $bus(h) + 0.6}]
set y(bank) [expr {$y(tap3) + 1.5}]
set y(top) [expr {$y(bank) + 4 * $band(h)}]

# pair, units in ABBA order with a dummy at each end
set units [expr {2 * $pair(ng) / $pair(unit)}]
set unitw [mos_width $pair(l) $pair(unit)]
set unitpitch [expr {$unitw + 0.6}]
set pairx [expr {-($units * $unitpitch - 0.6) / 2.0}]
set dummyw [mos_width $pair(l) 2]
set ytop [expr {$y(pair) + $pw}]
set ymid [expr {$y(pair) + $pw / 2.0}]

# the drain contacts cover half of each finger, and the tank buses are
# doubled on Metal2 only near their feeds, because the full contacts and a
# doubled Metal2 bus put about 20 fF more on each tank net
for {set i 0} {$i < $units} {incr i} {
    set x [expr {$pairx + $i * $unitpitch}]
    if {[lsearch {0 3} [expr {$i % 4}]] >= 0} {
        # device 1: drain tankp upward, gate tankn below
        nmos $x $y(pair) $pw $pair(l) $pair(unit) bottom 50 $pair(cov)
        strips $x $pair(l) $pair(unit) 1 $ymid $y(tankp)
        stubs $x $pair(l) $pair(unit) [expr {$y(tankn) + $bus(h)}] [expr {$y(pair) - 0.14}]
    } else {
        nmos $x $y(pair) $pw $pair(l) $pair(unit) top 50 $pair(cov)
        strips $x $pair(l) $pair(unit) 1 [expr {$y(tankn) + $bus(h)}] $ymid
        stubs $x $pair(l) $pair(unit) [expr {$ytop + 0.14}] $y(tankp)
    }
}
set pairend [expr {-$pairx}]
foreach side {-1 1} {
    if {$side < 0} {
        set x [expr {$pairx - 0.6 - $dummyw}]
    } else {
        set x [expr {$pairend + 0.6}]
    }
    nmos $x $y(pair) $pw $pair(l) 2 bottom
    rect m1 $x [expr {$y(tap2) + 0.5}] [expr {$x + $dummyw}] [expr {$ytop + 0.18}]
}
set tapx [expr {$pairend + 0.6 + $dummyw + 0.6}]
rect m2 $pairx [expr {$ymid - 0.4}] $pairend [expr {$ymid + 0.4}]

# pair buses, each fed under both rails from a TopMetal1 strip that takes
# its own rail down; the two strips are each other's image about the row
foreach net {tankp tankn} side {-1 1} away {1 -1} {
    set yb $y($net)
    tank_bus $pairx $pairend $yb [list [expr {-$rail(x)}] $rail(x)] 15.0
    rect m6 [expr {-$rail(x) - 1.5}] [expr {$yb + $bus(h) / 2.0 - 0.82}] [expr {$rail(x) + 1.5}] [expr {$yb + $bus(h) / 2.0 + 0.82}]
    feed [expr {$side * $rail(x)}] $yb $away 1
    feed [expr {-$side * $rail(x)}] $yb $away
}

# tail and foot, mirrored halves with the foot switches outside
set half [expr {$tail(ng) / 2}]
set fhalf [expr {$foot(ng) / 2}]
set tailw [mos_width $tail(l) $half]
set footw [mos_width $foot(l) $fhalf]
set tailx [expr {-0.5 - $tailw}]
set footx [expr {$tailx - 0.6 - $footw}]
set ytail [expr {$y(tail) + $tw}]
foreach {x l n kind} [list $tailx $tail(l) $half tail 0.5 $tail(l) $half tail \
        $footx $foot(l) $fhalf foot [expr {0.5 + $tailw + 0.6}] $foot(l) $fhalf foot] {
    nmos $x $y(tail) $tw $l $n bottom 50
    strips $x $l $n 1 [expr {$ytail - 0.07}] $y(tailbus)
    stubs $x $l $n [expr {$y(gatebus) + $bus(h)}] [expr {$y(tail) - 0.14}]
    set x2 [expr {$x + [mos_width $l $n]}]
    rect m1 $x $y(gatebus) $x2 [expr {$y(gatebus) + $bus(h)}]
    if {$kind eq "foot"} {
        rect m1 $x $y(tailbus) $x2 [expr {$y(tap2) + 0.5}]
        rect via1 $x $y(gatebus) $x2 [expr {$y(gatebus) + $bus(h)}]
    }
}
set tailend [expr {-$tailx}]
set footend [expr {-$footx}]
rect m1 $tailx $y(gatebus) $tailend [expr {$y(gatebus) + $bus(h)}]
rect m1 $tailx $y(tailbus) $tailend [expr {$y(tailbus) + $bus(h)}]
rect m2 $footx $y(gatebus) $footend [expr {$y(gatebus) + 0.35}]
set ytmid [expr {$y(tail) + $tw / 2.0}]
rect m2 $footx [expr {$ytmid - 1.0}] $footend [expr {$ytmid + 1.0}]

# tail drops from the pair's source strap to the tail bus in via arrays;
# each runs on past the strap as far again, so that both tank buses of the
# row cross the same Metal3
foreach x $drop(x) {
    set x1 [expr {$x - $drop(w) / 2.0}]
    set x2 [expr {$x + $drop(w) / 2.0}]
    rect via2 $x1 [expr {$ymid - 0.4}] $x2 [expr {$ymid + 0.4}]
    rect m3 $x1 $y(tailbus) $x2 [expr {2 * $ymid - $y(tailbus)}]
    stack $x1 $y(tailbus) $x2 [expr {$y(tailbus) + $bus(h)}] 1 3
}

# the foot's vss taken down on Metal5 to the plates of the vtune decoupling,
# which reach the vss pin, so that the tail current does not return through
# the 1 um substrate ties
foreach side {-1 1} {
    set x1 [expr {$side * 36.0}]
    set x2 [expr {$side * 45.0}]
    stack [expr {min($x1, $x2)}] [expr {$y(tailbus) + 0.2}] [expr {max($x1, $x2)}] [expr {$y(tap2) + 0.3}] 1 5
    rect m5 [expr {min($x1, $x2)}] [expr {$y(decap2) + $capcell - 0.5}] [expr {max($x1, $x2)}] [expr {$y(tap2) + 0.3}]
}

# varactor halves, gates up to the tank buses, both diffusions down to vtune
set varw [mos_width $var(l) $var(ng)]
set yvtop [expr {$y(var) + $vw}]
foreach x [list [expr {-1.0 - $varw}] 1.0] {
    nmos $x $y(var) $vw $var(l) $var(ng) top 0 $var(cov)
    strips $x $var(l) $var(ng) 0 [expr {$y(vtune) + $bus(h)}] [expr {$y(var) + $vw / 2.0}]
    strips $x $var(l) $var(ng) 1 [expr {$y(vtune) + $bus(h)}] [expr {$y(var) + $vw / 2.0}]
    stubs $x $var(l) $var(ng) [expr {$yvtop + 0.14}] $y(varbus)
    tank_bus $x [expr {$x + $varw}] $y(varbus) [list [expr {$x + $varw / 4.0}] [expr {$x + 3.0 * $varw / 4.0}]] 10.0
}
set varend [expr {1.0 + $varw}]
rect m1 [expr {-$varend}] $y(vtune) $varend [expr {$y(vtune) + $bus(h)}]

# each varactor bus fed at its quarter points from a TopMetal2 bar at the
# foot of its rail
foreach side {-1 1} {
    set near [expr {$side * (1.0 + $varw / 4.0)}]
    set far [expr {$side * (1.0 + 3.0 * $varw / 4.0)}]
    foreach x [list $near $far] {
        rect via1 [expr {$x - 1.5}] $y(varbus) [expr {$x + 1.5}] [expr {$y(varbus) + $bus(h)}]
        stack [expr {$x - 2.0}] $y(varbus) [expr {$x + 2.0}] [expr {$y(varbus) + $bus(h) + 1.2}] 2 7
    }
    rect m7 [expr {min($near, $far) - 2.0}] [expr {$y(varbus) - 1.2}] \
        [expr {max($near, $far) + 2.0}] [expr {$y(varbus) + $bus(h) + 1.2}]
}

# vtune decoupling in two equal rows, top plates joined on TopMetal1 and
# taken up to the vtune bus in wide stacks, bottom plates joined on Metal5
set cappitch [expr {$capcell + 2.0}]
set row [expr {$decap(n) / 2}]
set capx [expr {-($row * $cappitch - 2.0) / 2.0}]
for {set i 0} {$i < $decap(n)} {incr i} {
    set x [expr {$capx + ($i % $row) * $cappitch}]
    set yd [expr {$i < $row ? $y(decap) : $y(decap2)}]
    set cx [expr {$x + $capcell / 2.0}]
    gen cap_cmim [list w $decap(side) l $decap(side) wmax $decap(side) lmax $decap(side) doports 0] $x $yd
    if {$i < $row} {
        rect m6 [expr {$cx - 10.0}] [expr {$yd + $capcell - 2.0}] [expr {$cx + 10.0}] [expr {$y(decap2) + 2.0}]
        foreach dx {-16.0 12.0} {
            rect m5 [expr {$cx + $dx}] [expr {$yd + $capcell - 0.5}] [expr {$cx + $dx + 4.0}] [expr {$y(decap2) + 0.5}]
        }
    } else {
        rect m6 [expr {$cx - 10.45}] [expr {$yd + $capcell - 2.0}] [expr {$cx + 10.45}] [expr {$y(vtune) + $bus(h)}]
        stack [expr {$cx - 10.0}] [expr {$y(vtune) - 1.0}] [expr {$cx + 10.0}] [expr {$y(vtune) + $bus(h)}] 1 6
    }
}

# supply decoupling from vdd to vss under the vtune decoupling, in rows:
# bottom plates on Metal5 down to the vss strip and up to the vtune row's
# plates, top plates joined on TopMetal1
set supplyx [expr {-($supply(row) * $supplypitch - 2.0) / 2.0}]
for {set i 0} {$i < $supply(n)} {incr i} {
    set column [expr {$i % $supply(row)}]
    set level [expr {$i / $supply(row)}]
    set x [expr {$supplyx + $column * $supplypitch}]
    set yd [expr {$y(supply) + $level * $supplypitch}]
    set cx [expr {$x + $supplycell / 2.0}]
    set ym [expr {$yd + $supplycell / 2.0}]
    gen cap_cmim [list w $supply(side) l $supply(side) wmax $supply(side) lmax $supply(side) doports 0] $x $yd
    if {$column < $supply(row) - 1} {
        rect m6 [expr {$cx + 10.0}] [expr {$ym - 5.0}] [expr {$cx + $supplypitch - 10.0}] [expr {$ym + 5.0}]
    }
    if {$level < $supplyrows - 1} {
        set ynext [expr {$yd + $supplypitch}]
        rect m6 [expr {$cx - 10.0}] [expr {$yd + $supplycell - 2.0}] [expr {$cx + 10.0}] [expr {$ynext + 2.0}]
        foreach dx {-16.0 12.0} {
            rect m5 [expr {$cx + $dx}] [expr {$yd + $supplycell - 0.5}] [expr {$cx + $dx + 4.0}] [expr {$ynext + 0.5}]
        }
    }
    if {$level == 0} {
        rect m5 [expr {$cx - 4.0}] 0.1 [expr {$cx + 4.0}] [expr {$yd + 1.0}]
        stack [expr {$cx - 4.0}] 0.1 [expr {$cx + 4.0}] 1.1 1 5
    }
}
set platesend [expr {max(-$supplyx, -$capx)}]
rect m5 [expr {-$platesend}] [expr {$y(decap) - 2.5}] $platesend [expr {$y(decap) + 0.5}]

# vdd strap on TopMetal2 down the axis, from the vdd pin at the top edge to
# the two middle plates of each row
set strap [expr {$supply(strap) / 2.0}]
rect m7 [expr {-$strap}] [expr {$y(supply) + 6.0}] $strap $y(top)
for {set level 0} {$level < $supplyrows} {incr level} {
    set yd [expr {$y(supply) + $level * $supplypitch}]
    foreach side {-1 1} {
        set x1 [expr {$side * 2.5}]
        set x2 [expr {$side * ($strap - 0.5)}]
        rect via6 [expr {min($x1, $x2)}] [expr {$yd + 6.0}] [expr {max($x1, $x2)}] [expr {$yd + $supplycell - 6.0}]
    }
}

# substrate ties
set tapend [expr {max($varend, $platesend) + 1.0}]
ptap [expr {-$tapend}] 0 $tapend 2.0
foreach level {tap1 tap2 tap3} {
    ptap [expr {-$tapend}] $y($level) $tapend [expr {$y($level) + 1.0}]
}
foreach side {-1 1} {
    set x [expr {$side * ($tapend - 0.5)}]
    ptap [expr {$x - 0.5}] 2.0 [expr {$x + 0.5}] [expr {$y(tap3) + 1.0}]
}

# bank units and the fixed capacitors, caps under the rails
set bankcell [expr {$bankcap(side) + 1.2}]
set fixcell [expr {$fixcap(side) + 1.2}]
set swx [expr {-[mos_width $switch(l) $switch(ng)] / 2.0}]
set resx [expr {-($bias(l) + 0.86) / 2.0}]
foreach name {0 1 2} {
    set b [expr {$y(bank) + $name * $band(h)}]
    set yc [expr {$b + $band(h) / 2.0}]
    set bit [expr {$name == 0 ? 0 : 1}]
    foreach side {-1 1} {
        set cx [expr {$side * $rail(x)}]
        gen cap_cmim [list w $bankcap(side) l $bankcap(side) doports 0] \
            [expr {$cx - $bankcell / 2.0}] [expr {$yc - $bankcell / 2.0}]
        stack [expr {$cx - 1.5}] [expr {$yc - 5.0}] [expr {$cx + 1.5}] [expr {$yc + 5.0}] 6 7
    }

    # the middle unit is drawn mirrored, so that the plates of bit 1 lead
    # out to each tank net in both ways
    set f [expr {$name == 1 ? -1 : 1}]

    # switch: even diffusions on Metal2 to the plate on the left, odd ones
    # down to the plate on the right (mirrored in the middle unit)
    set ys [expr {$b + 9.5}]
    set yst [expr {$ys + $sw}]
    set swend [expr {-$swx}]
    nmos $swx $ys $sw $switch(l) $switch(ng) top 50
    strips $swx $switch(l) $switch(ng) 1 [expr {$b + 8.95}] [expr {$ys + 0.07}]
    stubs $swx $switch(l) $switch(ng) [expr {$yst + 0.14}] [expr {$yst + 0.8}]
    rect m1 $swx [expr {$yst + 0.55}] $swend [expr {$yst + 1.1}]
    frect $f m2 -21.6 [expr {$ys + $sw / 2.0 - 0.35}] $swend [expr {$ys + $sw / 2.0 + 0.35}]
    frect $f m1 $swx [expr {$b + 8.2}] 21.6 [expr {$b + 8.95}]

    # bottom plates down to the switch
    set capedge [expr {$rail(x) - $bankcell / 2.0}]
    frect $f m5 [expr {-$capedge - 0.5}] [expr {$b + 9.9}] -20.2 [expr {$b + 11.1}]
    fstack $f -21.6 [expr {$b + 9.9}] -20.2 [expr {$b + 11.1}] 2 5
    frect $f m5 20.2 [expr {$b + 7.9}] [expr {$capedge + 0.5}] [expr {$b + 9.1}]
    fstack $f 20.2 [expr {$b + 7.9}] 21.6 [expr {$b + 9.1}] 1 5

    # bias resistors, switch nodes at the outer ends
    foreach yr [list [expr {$b + 5.5}] [expr {$b + 3.0}]] {
        gen rppd [list w $bias(w) l $bias(l) bar 0 guard 0 doports 0] $resx [expr {$yr - $bias(w) / 2.0}] 90
    }
    set pad [expr {-$resx - 0.01}]
    frect $f m2 -21.2 [expr {$b + 5.32}] -20.6 [expr {$b + 11.1}]
    frect $f m2 -21.2 [expr {$b + 5.32}] [expr {-$pad + 0.2}] [expr {$b + 5.68}]
    frect $f m2 20.6 [expr {$b + 2.82}] 21.2 [expr {$b + 9.1}]
    frect $f m2 [expr {$pad - 0.2}] [expr {$b + 2.82}] 21.2 [expr {$b + 3.18}]
    set bx $spine(bias$bit)
    set gx $spine(gate$bit)
    span m2 $bx [expr {$f * $pad}] [expr {$b + 5.32}] [expr {$b + 5.68}]
    span m2 $bx [expr {-$f * $pad}] [expr {$b + 2.82}] [expr {$b + 3.18}]
    foreach yv [list [expr {$b + 5.5}] [expr {$b + 3.0}]] {
        rect via2 [expr {$bx - 0.3}] [expr {$yv - 0.3}] [expr {$bx + 0.3}] [expr {$yv + 0.3}]
    }
    stack [expr {$gx - 0.3}] [expr {$yst + 0.55}] [expr {$gx + 0.3}] [expr {$yst + 1.1}] 1 3

    ptap -18 [expr {$b + 0.4}] 18 [expr {$b + 1.4}]
    foreach x {-12 12} {
        stack [expr {$x - 0.3}] [expr {$b + 0.6}] [expr {$x + 0.3}] [expr {$b + 1.2}] 1 3
    }
}

# fixed capacitors, each bottom plate taken up to TopMetal1 beside its own
# top plate and bridged on TopMetal1 to the far top plate
set b [expr {$y(bank) + 3 * $band(h)}]
set yc [expr {$b + $band(h) / 2.0}]
set fixedge [expr {$rail(x) - $fixcell / 2.0}]
set plate [expr {$rail(x) - $fixcap(side) / 2.0 + 0.2}]
foreach side {-1 1} {
    set cx [expr {$side * $rail(x)}]
    gen cap_cmim [list w $fixcap(side) l $fixcap(side) doports 0] \
        [expr {$cx - $fixcell / 2.0}] [expr {$yc - $fixcell / 2.0}]
    stack [expr {$cx - 1.5}] [expr {$yc - 5.0}] [expr {$cx + 1.5}] [expr {$yc + 5.0}] 6 7
    set yb [expr {$side < 0 ? $b + 8.4 : $b + 4.0}]
    set near [expr {$side * ($fixedge + 0.5)}]
    set via [expr {$side * 18.5}]
    set inner [expr {$side * 20.5}]
    set land [expr {-$side * ($plate + 1.35)}]
    rect m5 [expr {min($near, $via)}] $yb [expr {max($near, $via)}] [expr {$yb + 2.0}]
    rect via5 [expr {min($via, $inner)}] $yb [expr {max($via, $inner)}] [expr {$yb + 2.0}]
    rect m6 [expr {min($via, $inner) - 0.45}] [expr {$yb - 0.45}] [expr {max($via, $inner) + 0.45}] [expr {$yb + 2.45}]
    rect m6 [expr {min($inner, $land)}] $yb [expr {max($inner, $land)}] [expr {$yb + 2.0}]
}

# band select drivers about the axis, bit 0 on the left and bit 1 mirrored
# on the right, each made of b to bn, bn to the switch gate, and b to the
# bias line; the bias inverter's PMOS has its source on voff
set yn [expr {$b + 7.2}]
set yp [expr {$b + 9.5}]
set ym [expr {($yn + $inv(nw) + $yp) / 2.0}]
set yvoff [expr {$b + 11.65}]
set ylink [expr {$b + 11.7}]
set yntap [expr {$b + 12.5}]
foreach s {-1 1} bit {0 1} {
    set orient [expr {$s < 0 ? 0 : "h"}]
    foreach u {7.5 4.5 1.5} role {bn gate bias} {
        set sx [expr {$s * $u}]
        gen sg13_lv_nmos [list w $inv(nw) l $inv(l) nf 1 m 1 guard 0 viasrc 100 viadrn 0 \
            viagate 0 topc 1 botc 0 doports 0] [expr {$sx - 0.405 + $s * 0.255}] [expr {$yn - 0.18}] $orient
        gen sg13_lv_pmos [list w $inv(pw) l $inv(l) nf 1 m 1 guard 0 viasrc 100 viadrn 0 \
            viagate 0 topc 0 botc 1 doports 0] [expr {$sx - 0.715 + $s * 0.255}] [expr {$yp - 0.37}] $orient
        span m1 [expr {$sx + $s * 0.125}] [expr {$sx + $s * 1.86}] [expr {$yn + $inv(nw) + 0.14}] [expr {$yp - 0.14}] 0
        set top [expr {$role eq "bias" ? $yvoff + 0.3 : $yntap}]
        span m1 [expr {$sx + $s * 0.38}] [expr {$sx + $s * 0.64}] [expr {$b + 6.6}] [expr {$yn + 0.07}] 0
        span m1 [expr {$sx + $s * 0.38}] [expr {$sx + $s * 0.64}] [expr {$yp + $inv(pw) - 0.07}] $top 0
        rect m2 [expr {$sx - 0.1}] [expr {$yn + 0.2}] [expr {$sx + 0.1}] [expr {$yp + $inv(pw) - 0.2}]
        span via1 [expr {$sx + $s * 1.56}] [expr {$sx + $s * 1.86}] [expr {$ym - 0.15}] [expr {$ym + 0.15}] 0
        if {$role eq "gate"} {
            span m2 [expr {$sx + $s * 1.56}] [expr {$sx + $s * 3.1}] [expr {$ym - 0.15}] [expr {$ym + 0.15}] 0
        } else {
            span m2 [expr {$sx + $s * 1.56}] [expr {$sx + $s * 1.86}] [expr {$ym - 0.15}] [expr {$ylink + 0.3}] 0
        }
        if {$role ne "bn"} {
            set line $spine($role$bit)
            rect via2 [expr {$line - 0.3}] [expr {$yn + 0.2}] [expr {$line + 0.3}] [expr {$yn + 0.8}]
            rect m3 [expr {$line - 0.3}] [expr {$y(bank) + 2.5}] [expr {$line + 0.3}] [expr {$yn + 0.8}]
        }
    }

    # b into both of its inverters, and up to the pin
    span m2 [expr {$s * 3.06}] [expr {$s * 9.36}] $ylink [expr {$ylink + 0.3}] 0
    span m2 [expr {$s * 6.05}] [expr {$s * 6.35}] $ylink $y(top) 0
    set x1 [expr {min($s * 6.05, $s * 6.35)}]
    pin b$bit m2 $x1 [expr {$y(top) - 1.0}] [expr {$x1 + 0.3}] $y(top)
}
ptap -13 [expr {$b + 5.6}] 13 [expr {$b + 6.6}]

# voff joins the two bias PMOS sources above the drivers and drops down the
# axis to the gap below the fixed capacitors
rect m1 -2.14 $yvoff 2.14 [expr {$yvoff + 0.3}]
rect via1 -0.25 [expr {$yvoff - 0.1}] 0.25 [expr {$yvoff + 0.4}]
rect m2 -0.3 [expr {$b - 1.3}] 0.3 [expr {$yvoff + 0.4}]
stack -0.3 [expr {$b - 1.3}] 0.3 [expr {$b - 0.7}] 2 4

# nwell tie, which is vdd, taken up to the TopMetal2 strap
rect nwell -9.5 [expr {$yp - 0.31}] 9.5 [expr {$yntap + 1.4}]
rect nsd -9.0 $yntap 9.0 [expr {$yntap + 1.0}]
rect nsc -8.85 [expr {$yntap + 0.15}] 8.85 [expr {$yntap + 0.85}]
rect m1 -9.0 $yntap 9.0 [expr {$yntap + 1.0}]
stack -2.0 [expr {$yntap + 0.1}] 2.0 [expr {$yntap + 2.3}] 1 7

# off-state bias divider on the right of band 2, a segment a row, running in
# a zigzag from vdd at the outer end to the en switch; vdd and voff reach it
# on Metal4 through the gap under the tankn rail, and both lines run on as
# far past the tankp rail, so that each rail crosses the same metal
set xout 87.74
set divx [expr {$xout - $divider(l) / 2.0 - 0.24}]
set ends [list [expr {2 * $divx - $xout}] $xout]
set divider(pitch) [expr {$divider(w) + 1.1}]
set row0 [expr {$b - 3.0}]
for {set k 0} {$k < $divider(n)} {incr k} {
    set yr [expr {$row0 - $k * $divider(pitch)}]
    gen rppd [list w $divider(w) l $divider(l) bar 0 guard 0 doports 0] \
        [expr {$divx - ($divider(l) + 0.86) / 2.0}] [expr {$yr - $divider(w) / 2.0}] 90
    set xk($k) [lindex $ends [expr {$k % 2 == 0 ? 0 : 1}]]
    if {$k < $divider(n) - 1} {
        set xj $xk($k)
        rect m2 [expr {$xj - 0.2}] [expr {$yr - $divider(pitch) - 0.18}] [expr {$xj + 0.2}] [expr {$yr + 0.18}]
    }
}

# risers to the Metal4 lines: vdd just outside the divider, voff 1 um in from
# its tap
set xvdd [expr {$xout + 1.0}]
set ytap [expr {$row0 - ($divider(tap) - 1) * $divider(pitch)}]
set xtap $xk([expr {$divider(tap) - 1}])
set xvoff [expr {$xtap == $xout ? $xtap - 1.0 : $xtap + 1.0}]
foreach {xpad xr yr y1 y2} [list $xout $xvdd $row0 [expr {$b + 0.1}] [expr {$b + 0.9}] \
        $xtap $xvoff $ytap [expr {$b - 1.3}] [expr {$b - 0.7}]] {
    span m2 $xr $xpad [expr {$yr - 0.3}] [expr {$yr + 0.3}]
    rect via2 [expr {$xr - 0.3}] [expr {$yr - 0.3}] [expr {$xr + 0.3}] [expr {$yr + 0.3}]
    rect m3 [expr {$xr - 0.3}] [expr {$yr - 0.3}] [expr {$xr + 0.3}] $y2
    rect via3 [expr {$xr - 0.3}] $y1 [expr {$xr + 0.3}] $y2
    rect m4 -45.0 $y1 [expr {$xr + 0.3}] $y2
}
stack -6.5 [expr {$b - 0.4}] -3.5 [expr {$b + 1.8}] 4 7

# the en switch under the divider's last node, drawn mirrored so that its
# drain faces the node and its source the tie at the right edge, which the
# side tie reaches; its gate comes from en up the right edge
set last [expr {$divider(n) - 1}]
set xfoot $xk($last)
set yfoot [expr {$row0 - $last * $divider(pitch)}]
set ysw [expr {$yfoot - 1.5 - $divider(switch)}]
gen sg13_lv_nmos [list w $divider(switch) l $inv(l) nf 1 m 1 guard 0 viasrc 100 viadrn 0 \
    viagate 0 topc 0 botc 1 doports 0] [expr {$xfoot - 0.15}] [expr {$ysw - 0.37}] h
rect m2 [expr {$xfoot - 0.1}] [expr {$ysw + 0.2}] [expr {$xfoot + 0.1}] $yfoot
set xgate [expr {$xfoot + 0.255}]
rect m1 [expr {$xgate - 0.13}] [expr {$ysw - 1.25}] [expr {$xgate + 0.13}] [expr {$ysw - 0.14}]
rect via1 [expr {$xgate - 0.25}] [expr {$ysw - 1.25}] [expr {$xgate + 0.25}] [expr {$ysw - 0.75}]
set xen 89.6
span m2 $xgate $xen [expr {$ysw - 1.25}] [expr {$ysw - 0.75}] 0.5
rect m2 [expr {$xen - 0.2}] $y(gatebus) [expr {$xen + 0.2}] [expr {$ysw - 0.75}]
rect m1 [expr {$xfoot + 0.38}] [expr {$ysw + 0.3}] [expr {$tapend - 2.0}] [expr {$ysw + 0.7}]
ptap [expr {$tapend - 2.0}] [expr {$ysw - 0.5}] $tapend [expr {$ysw + $divider(switch) + 0.5}]
ptap [expr {$tapend - 1.0}] [expr {$y(tap3) + 1.0}] $tapend [expr {$ysw - 0.5}]

# every tie joined in metal, up the sides and through the bank on Metal3
foreach x {-12 12} {
    stack [expr {$x - 0.3}] [expr {$b + 5.8}] [expr {$x + 0.3}] [expr {$b + 6.4}] 1 3
    stack [expr {$x - 0.3}] [expr {$y(tap3) + 0.2}] [expr {$x + 0.3}] [expr {$y(tap3) + 0.8}] 1 3
    rect m3 [expr {$x - 0.3}] [expr {$y(tap3) + 0.2}] [expr {$x + 0.3}] [expr {$b + 6.4}]
}

# tank rails on TopMetal2 and the ports
foreach side {-1 1} name {tankp tankn} {
    set cx [expr {$side * $rail(x)}]
    set x1 [expr {$cx - $rail(w) / 2.0}]
    set x2 [expr {$cx + $rail(w) / 2.0}]
    rect m7 $x1 [expr {$y(varbus) - 1.2}] $x2 $y(top)
    pin $name m7 $x1 [expr {$y(top) - 2.0}] $x2 $y(top)
}

# vdd and b0, b1 at the top edge between the spiral's leads, vss along the
# bottom, vtune and vbt on the left and en on the right; the vtune, vbt and
# en wires run out to both edges, so that each rail crosses the same ones
pin vdd m7 [expr {-$strap}] [expr {$y(top) - 2.0}] $strap $y(top)
pin vss m1 [expr {-$tapend}] 0 $tapend 2.0
foreach side {-1 1} {
    set x1 [expr {$side * $tapend}]
    set x2 [expr {$side * ($varend - 2.0)}]
    rect m2 [expr {min($x1, $x2)}] $y(vtune) [expr {max($x1, $x2)}] [expr {$y(vtune) + $bus(h)}]
    rect via1 [expr {min($x2, $side * $varend)}] $y(vtune) [expr {max($x2, $side * $varend)}] [expr {$y(vtune) + $bus(h)}]
}
pin vtune m2 [expr {-$tapend}] $y(vtune) [expr {-$tapend + 2.0}] [expr {$y(vtune) + $bus(h)}]
set yv [expr {$y(gatebus) + 0.6}]
stack -1.0 $yv 1.0 [expr {$y(gatebus) + $bus(h)}] 1 3
rect m3 [expr {-$tapend}] $yv $tapend [expr {$y(gatebus) + $bus(h)}]
pin vbt m3 [expr {-$tapend}] $yv [expr {-$tapend + 2.0}] [expr {$y(gatebus) + $bus(h)}]
foreach side {-1 1} {
    rect m2 [expr {min($side * $footend, $side * $tapend)}] $y(gatebus) \
        [expr {max($side * $footend, $side * $tapend)}] [expr {$y(gatebus) + $bus(h)}]
}
pin en m2 [expr {$tapend - 2.0}] $y(gatebus) $tapend [expr {$y(gatebus) + $bus(h)}]

# write the GDS; Magic leaves EXTBlock off the rppd resistors, so it is
# added here as a copy of their salicide block. Magic ignores a failed exec,
# so the error is caught and turned into a nonzero exit.
select top cell
gds write altank_core_raw
set post {
import klayout.db as db
layout = db.Layout()
layout.read("altank_core_raw.gds")
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(salblock))
layout.write("altank_core.gds")
}
if {[catch {exec $::env(PYTHON_EXE) -c $post} message]} {
    puts stderr "GDS post-processing failed: $message"
    exit 1
}
file delete altank_core_raw.gds
quit -noprompt
