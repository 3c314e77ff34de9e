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

# floorplan
set rail(w) 4.0
set rail(x) 29.5
set bus(h) 1.0
set band(h) 18.0
set center(w) 40.0
set spine(x) {-4.5 -1.5 1.5 4.5}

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

# gate bar to bus, in narrow stubs so that no wide Metal1 faces the contacts
proc stubs {x l nf y1 y2} {
    for {set k 1} {$k < $nf} {incr k 2} {
        set cx [contact_x $x $l $k]
        rect m1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
    }
}

# tank bus on Metal1 and Metal2, taken up to a TopMetal2 rail at x
proc rail_drop {x y1 y2 toward} {
    rect via1 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
    if {$toward eq "up"} { set y2 [expr {$y2 + 1.2}] } else { set y1 [expr {$y1 - 1.2}] }
    stack [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2 2 7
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

# the drain contacts cover half of each finger, and the tank buses are Metal1
# alone, because the full contacts and a doubled Metal2 bus put about 20 fF
# more on each tank net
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
rect m1 $pairx $y(tankn) $pairend [expr {$y(tankn) + $bus(h)}]
rect m1 $pairx $y(tankp) $pairend [expr {$y(tankp) + $bus(h)}]
rect m2 $pairx [expr {$ymid - 0.4}] $pairend [expr {$ymid + 0.4}]
rail_drop [expr {-$rail(x)}] $y(tankp) [expr {$y(tankp) + $bus(h)}] up
rail_drop $rail(x) $y(tankn) [expr {$y(tankn) + $bus(h)}] down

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
rect m2 $footx [expr {$ytmid - 0.6}] $footend [expr {$ytmid + 0.6}]

# tail drops from the pair's source strap to the tail bus
foreach x {-20 -8 8 20} {
    rect via2 [expr {$x - 0.3}] [expr {$ymid - 0.3}] [expr {$x + 0.3}] [expr {$ymid + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y(tailbus) + 0.2}] [expr {$x + 0.3}] $ymid
    stack [expr {$x - 0.3}] [expr {$y(tailbus) + 0.2}] [expr {$x + 0.3}] [expr {$y(tailbus) + 0.8}] 1 3
}

# varactor halves, gates up to the tank buses, both diffusions down to vtune
set varw [mos_width $var(l) $var(ng)]
set yvtop [expr {$y(var) + $vw}]
foreach x [list [expr {-1.0 - $varw}] 1.0] {
    nmos $x $y(var) $vw $var(l) $var(ng) top 0 $var(cov)
    strips $x $var(l) $var(ng) 0 [expr {$y(vtune) + $bus(h)}] [expr {$y(var) + $vw / 2.0}]
    strips $x $var(l) $var(ng) 1 [expr {$y(vtune) + $bus(h)}] [expr {$y(var) + $vw / 2.0}]
    stubs $x $var(l) $var(ng) [expr {$yvtop + 0.14}] $y(varbus)
    rect m1 $x $y(varbus) [expr {$x + $varw}] [expr {$y(varbus) + $bus(h)}]
}
set varend [expr {1.0 + $varw}]
rect m1 [expr {-$varend}] $y(vtune) $varend [expr {$y(vtune) + $bus(h)}]
rail_drop [expr {-$rail(x)}] $y(varbus) [expr {$y(varbus) + $bus(h)}] up
rail_drop $rail(x) $y(varbus) [expr {$y(varbus) + $bus(h)}] up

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

# vdd strap on TopMetal2 down the axis, from the vdd line in the top band to
# the two middle plates of each row; the band's TopMetal1 bridges leave room
# for the stack only between them
set strap [expr {$supply(strap) / 2.0}]
set b [expr {$y(bank) + 3 * $band(h)}]
stack [expr {-$strap}] [expr {$b + 8.4}] $strap [expr {$b + 10.3}] 3 7
rect m3 2.0 [expr {$b + 10.0}] 7.0 [expr {$b + 12.2}]
rect m7 [expr {-$strap}] [expr {$y(supply) + 6.0}] $strap [expr {$b + 10.3}]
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
    foreach side {-1 1} {
        set cx [expr {$side * $rail(x)}]
        gen cap_cmim [list w $bankcap(side) l $bankcap(side) doports 0] \
            [expr {$cx - $bankcell / 2.0}] [expr {$yc - $bankcell / 2.0}]
        stack [expr {$cx - 1.5}] [expr {$yc - 5.0}] [expr {$cx + 1.5}] [expr {$yc + 5.0}] 6 7
    }

    # switch: even diffusions swka on Metal2, odd ones down to swkb
    set ys [expr {$b + 9.5}]
    set yst [expr {$ys + $sw}]
    set swend [expr {-$swx}]
    nmos $swx $ys $sw $switch(l) $switch(ng) top 50
    strips $swx $switch(l) $switch(ng) 1 [expr {$b + 8.95}] [expr {$ys + 0.07}]
    stubs $swx $switch(l) $switch(ng) [expr {$yst + 0.14}] [expr {$yst + 0.8}]
    rect m1 $swx [expr {$yst + 0.55}] $swend [expr {$yst + 1.1}]
    rect m2 -21.6 [expr {$ys + $sw / 2.0 - 0.35}] $swend [expr {$ys + $sw / 2.0 + 0.35}]
    rect m1 $swx [expr {$b + 8.2}] 21.6 [expr {$b + 8.95}]

    # bottom plates down to the switch
    set capedge [expr {$rail(x) - $bankcell / 2.0}]
    rect m5 [expr {-$capedge - 0.5}] [expr {$b + 9.9}] -20.2 [expr {$b + 11.1}]
    stack -21.6 [expr {$b + 9.9}] -20.2 [expr {$b + 11.1}] 2 5
    rect m5 20.2 [expr {$b + 7.9}] [expr {$capedge + 0.5}] [expr {$b + 9.1}]
    stack 20.2 [expr {$b + 7.9}] 21.6 [expr {$b + 9.1}] 1 5

    # bias resistors, swka and swkb at the outer ends
    foreach yr [list [expr {$b + 5.5}] [expr {$b + 3.0}]] {
        gen rppd [list w $bias(w) l $bias(l) bar 0 guard 0 doports 0] $resx [expr {$yr - $bias(w) / 2.0}] 90
    }
    set pad [expr {-$resx - 0.01}]
    rect m2 -21.2 [expr {$b + 5.32}] -20.6 [expr {$b + 11.1}]
    rect m2 -21.2 [expr {$b + 5.32}] [expr {-$pad + 0.2}] [expr {$b + 5.68}]
    rect m2 20.6 [expr {$b + 2.82}] 21.2 [expr {$b + 9.1}]
    rect m2 [expr {$pad - 0.2}] [expr {$b + 2.82}] 21.2 [expr {$b + 3.18}]
    set bx [lindex $spine(x) [expr {$name == 0 ? 0 : 2}]]
    set gx [lindex $spine(x) [expr {$name == 0 ? 1 : 3}]]
    rect m2 [expr {$bx - 0.3}] [expr {$b + 5.32}] $pad [expr {$b + 5.68}]
    rect m2 [expr {-$pad}] [expr {$b + 2.82}] [expr {$bx + 0.3}] [expr {$b + 3.18}]
    foreach yv [list [expr {$b + 5.5}] [expr {$b + 3.0}]] {
        rect via2 [expr {$bx - 0.3}] [expr {$yv - 0.3}] [expr {$bx + 0.3}] [expr {$yv + 0.3}]
    }
    stack [expr {$gx - 0.3}] [expr {$yst + 0.55}] [expr {$gx + 0.3}] [expr {$yst + 1.1}] 1 3

    ptap -18 [expr {$b + 0.4}] 18 [expr {$b + 1.4}]
    foreach x {-12 12} {
        stack [expr {$x - 0.3}] [expr {$b + 0.6}] [expr {$x + 0.3}] [expr {$b + 1.2}] 1 3
    }
}

# fixed capacitors, each bottom plate bridged on Metal5 to the far top plate
set b [expr {$y(bank) + 3 * $band(h)}]
set yc [expr {$b + $band(h) / 2.0}]
set fixedge [expr {$rail(x) - $fixcell / 2.0}]
set plate [expr {$rail(x) - $fixcap(side) / 2.0 + 0.2}]
foreach side {-1 1} {
    set cx [expr {$side * $rail(x)}]
    gen cap_cmim [list w $fixcap(side) l $fixcap(side) doports 0] \
        [expr {$cx - $fixcell / 2.0}] [expr {$yc - $fixcell / 2.0}]
    stack [expr {$cx - 1.5}] [expr {$yc - 5.0}] [expr {$cx + 1.5}] [expr {$yc + 5.0}] 6 7
    set yb [expr {$side < 0 ? $b + 13.0 : $b + 3.5}]
    set near [expr {$side * ($fixedge + 0.5)}]
    set far [expr {-$side * 19.5}]
    set via [expr {-$side * 17.5}]
    set land [expr {-$side * ($plate + 0.9)}]
    rect m5 [expr {min($near, $far)}] $yb [expr {max($near, $far)}] [expr {$yb + 2.0}]
    rect via5 [expr {min($via, $far)}] $yb [expr {max($via, $far)}] [expr {$yb + 2.0}]
    rect m6 [expr {min($via, $far, $land) - 0.45}] [expr {$yb - 0.45}] \
        [expr {max($via, $far, $land) + 0.45}] [expr {$yb + 2.45}]
}

# band select inverters: b0, bias0, gate0 and b1, bias1, gate1
set yn [expr {$b + 7.2}]
set yp [expr {$b + 9.5}]
foreach sx $spine(x) input {b0 "" b1 ""} {
    set x [expr {$sx - 0.66}]
    gen sg13_lv_nmos [list w $inv(nw) l $inv(l) nf 1 m 1 guard 0 viasrc 100 viadrn 0 \
        viagate 0 topc 1 botc 0 doports 0] $x [expr {$yn - 0.18}]
    gen sg13_lv_pmos [list w $inv(pw) l $inv(l) nf 1 m 1 guard 0 viasrc 100 viadrn 0 \
        viagate 0 topc 0 botc 1 doports 0] [expr {$x - 0.31}] [expr {$yp - 0.37}]
    set gx [expr {$x + 0.405}]
    rect m1 [expr {$x - 1.2}] [expr {$yn + $inv(nw) + 0.14}] [expr {$gx + 0.13}] [expr {$yp - 0.14}]
    rect m1 [expr {$x + 0.02}] [expr {$b + 6.6}] [expr {$x + 0.28}] [expr {$yn + 0.07}]
    rect m1 [expr {$x + 0.02}] [expr {$yp + $inv(pw) - 0.07}] [expr {$x + 0.28}] [expr {$b + 12.0}]
    rect m2 [expr {$sx - 0.1}] [expr {$yn + 0.2}] [expr {$sx + 0.1}] [expr {$yp + $inv(pw) - 0.2}]
    rect via2 [expr {$sx - 0.3}] [expr {$yn + 0.2}] [expr {$sx + 0.3}] [expr {$yn + 0.8}]
    rect m3 [expr {$sx - 0.3}] [expr {$y(bank) + 2.5}] [expr {$sx + 0.3}] [expr {$yn + 0.8}]
    set ym [expr {($yn + $inv(nw) + $yp) / 2.0}]
    if {$input eq ""} {
        rect m2 [expr {$sx - 3.1}] [expr {$ym - 0.15}] [expr {$x - 0.9}] [expr {$ym + 0.15}]
        rect via1 [expr {$x - 1.2}] [expr {$ym - 0.15}] [expr {$x - 0.9}] [expr {$ym + 0.15}]
    } else {
        rect via1 [expr {$x - 1.2}] [expr {$ym - 0.15}] [expr {$x - 0.9}] [expr {$ym + 0.15}]
        rect m2 [expr {$x - 1.2}] [expr {$ym - 0.15}] [expr {$x - 0.9}] $y(top)
        pin $input m2 [expr {$x - 1.2}] [expr {$y(top) - 1.0}] [expr {$x - 0.9}] $y(top)
    }
}
ptap -13 [expr {$b + 5.6}] 13 [expr {$b + 6.6}]

# every tie joined in metal, up the sides and through the bank on Metal3
foreach x {-12 12} {
    stack [expr {$x - 0.3}] [expr {$b + 5.8}] [expr {$x + 0.3}] [expr {$b + 6.4}] 1 3
    stack [expr {$x - 0.3}] [expr {$y(tap3) + 0.2}] [expr {$x + 0.3}] [expr {$y(tap3) + 0.8}] 1 3
    rect m3 [expr {$x - 0.3}] [expr {$y(tap3) + 0.2}] [expr {$x + 0.3}] [expr {$b + 6.4}]
}
rect nwell -8 [expr {$yp - 0.31}] 8 [expr {$b + 13.4}]
rect nsd -7.5 [expr {$b + 12.0}] 7.5 [expr {$b + 13.0}]
rect nsc -7.35 [expr {$b + 12.15}] 7.35 [expr {$b + 12.85}]
rect m1 -7.5 [expr {$b + 12.0}] 7.5 [expr {$b + 13.0}]

# tank rails on TopMetal2 and the ports
foreach side {-1 1} name {tankp tankn} {
    set cx [expr {$side * $rail(x)}]
    set x1 [expr {$cx - $rail(w) / 2.0}]
    set x2 [expr {$cx + $rail(w) / 2.0}]
    rect m7 $x1 [expr {$y(varbus) - 1.2}] $x2 $y(top)
    pin $name m7 $x1 [expr {$y(top) - 2.0}] $x2 $y(top)
}

# vdd and b0, b1 at the top edge between the spiral's leads, vss along the
# bottom, vtune and vbt on the left and en on the right
stack 2.0 [expr {$b + 12.2}] 7.0 [expr {$b + 12.8}] 1 3
rect m3 2.0 [expr {$b + 12.2}] 7.0 $y(top)
pin vdd m3 2.0 [expr {$y(top) - 2.0}] 7.0 $y(top)
pin vss m1 [expr {-$tapend}] 0 $tapend 2.0
rect m2 [expr {-$tapend}] $y(vtune) [expr {-$varend + 2.0}] [expr {$y(vtune) + $bus(h)}]
rect via1 [expr {-$varend}] $y(vtune) [expr {-$varend + 2.0}] [expr {$y(vtune) + $bus(h)}]
pin vtune m2 [expr {-$tapend}] $y(vtune) [expr {-$tapend + 2.0}] [expr {$y(vtune) + $bus(h)}]
set yv [expr {$y(gatebus) + 0.6}]
stack -1.0 $yv 1.0 [expr {$y(gatebus) + $bus(h)}] 1 3
rect m3 [expr {-$tapend}] $yv 1.0 [expr {$y(gatebus) + $bus(h)}]
pin vbt m3 [expr {-$tapend}] $yv [expr {-$tapend + 2.0}] [expr {$y(gatebus) + $bus(h)}]
rect m2 $footend $y(gatebus) $tapend [expr {$y(gatebus) + $bus(h)}]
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
