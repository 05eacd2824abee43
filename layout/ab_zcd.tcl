# ab_zcd layout: zero-crossing comparator
#
# Magic batch script (sky130A), run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ab_zcd.tcl
# writes build/gds/ab_zcd.gds (override with AB_ZCD_GDS).
#
# Floorplan: above a horizontal channel, the PMOS row (tail with its reference, the input pair; one
# n-well with an n-tap ring, VDD) and the two MIM capacitors; below it the NMOS row: the
# thick-oxide sense switches and clamp (own p-tap ring, PGND, on an isolated substrate), then in
# VSS p-tap rings the bias mirror, the loads under the input pair, stage 2, an n-well island for
# the stage-2 PMOS mirror, the logic row of kit cells, the GNA follower and latch-enable devices
# and a second n-well island for the timer and blank PMOS. Devices are vertical-finger strips
# whose source/drain stripes leave on metal2 straight down (PMOS) or up (NMOS) to a metal1 track
# of their net in the channel (supply stripes run instead to a metal1 bar on their ring's far
# side); gates are joined on local-interconnect bars on the far side of each strip. A net with
# stubs on both sides has a track on each, joined by one metal2 column. Units: um.

set gds_out "build/gds/ab_zcd.gds"
if {[info exists env(AB_ZCD_GDS)]} { set gds_out $env(AB_ZCD_GDS) }

drc off
load ab_zcd -force
snap internal

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
set DRY 0
set WHATX {}
proc R {layer x1 y1 x2 y2} {
    if {$::DRY} { return }
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# supply nets of the rows (their regions join the ring's far-side bar) and those stripes
set RAIL {P VDD N VSS}
set RAILX {}
# terminals: net, side (P: stub runs down, N: stub runs up), x, y of the stub's start
set TERMS {}
# metal2 shapes for the short check: net x1 y1 x2 y2
set M2 {}
set DTERMS {}
proc term {net side x y} {
    if {$::DRY} { lappend ::DTERMS [list $net $side $x $y] } else { lappend ::TERMS [list $net $side $x $y] }
}
proc m2 {net x1 y1 x2 y2} {
    if {$::DRY} { return }
    R m2 $x1 $y1 $x2 $y2
    lappend ::M2 [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
# via1 with its metal1 and metal2 pads, centred at (x, y); Magic's via types are drawn at the size
# of the cut with its minimum enclosure (via1 0.26, via2 0.28, via3 0.32)
proc v1 {net x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    m2 $net [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# via1 on a track (metal1 0.26 high): the extra metal1 enclosure lies along the track
proc v1t {net x y} {
    R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    m2 $net [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# li to metal1 contact with a via1 on top, centred at (x, y)
proc lv1 {net x y} {
    R li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    v1 $net $x $y
}

# ---------------- device strip ----------------
# A strip of fingers on one diffusion. regions: the nets of the source/drain regions left to right
# (one more than fingers); gates: each finger's gate net. ybase: the near (channel-side) edge of
# the diffusion; s = +1 for a PMOS-row strip (far side up), -1 for an NMOS-row strip.
# eoff: extra distance of the gate stubs from the strip's ends.
# Returns {xleft xright far_edge} of the strip with its gate stubs.
proc strip {type x0 ybase s W L regions gates {eoff 0} {side ""}} {
    switch $type {
        n   { set dif ndiff;   set dc ndc;   set rw 0.40 }
        p   { set dif pdiff;   set dc pdc;   set rw 0.40 }
        mvn { set dif mvndiff; set dc mvndc; set rw 0.50 }
    }
    if {$side eq ""} { set side [expr {$s > 0 ? "P" : "N"}] }
    set nf [llength $gates]
    set pitch [expr {$rw + $L}]
    set xr [expr {$x0 + ($nf + 1) * $rw + $nf * $L}]
    R $dif $x0 $ybase $xr [expr {$ybase + $s * $W}]
    # source/drain stripes, each with its own stub
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + $i * $pitch + $rw / 2.0}]
        set net [lindex $regions $i]
        R $dc [expr {$xc-0.085}] [expr {$ybase + $s*0.06}] [expr {$xc+0.085}] [expr {$ybase + $s*($W-0.06)}]
        R li [expr {$xc-0.085}] [expr {$ybase - $s*0.02}] [expr {$xc+0.085}] [expr {$ybase + $s*($W+0.02)}]
        R mcon [expr {$xc-0.085}] [expr {$ybase + $s*0.06}] [expr {$xc+0.085}] [expr {$ybase + $s*($W-0.06)}]
        R m1 [expr {$xc-0.115}] [expr {$ybase}] [expr {$xc+0.115}] [expr {$ybase + $s*$W}]
        if {[dict exists $::RAIL $side] && [dict get $::RAIL $side] eq $net && $type ne "mvn"} {
            # a supply region: its stripe runs on to the ring's metal1 bar on the far side
            if {!$::DRY} { lappend ::RAILX [list $side $xc [expr {$ybase + $s*$W}]] }
            continue
        }
        v1 $net $xc [expr {$ybase + $s*0.125}]
        term $net $side $xc [expr {$ybase + $s*0.125}]
    }
    # gate nets in order of appearance, each on its own level (bar) on the far side
    set gnets {}
    foreach g $gates { if {[lsearch -exact $gnets $g] < 0} { lappend gnets $g } }
    set ends {}
    for {set k 0} {$k < [llength $gnets]} {incr k} {
        set g [lindex $gnets $k]
        set yk [expr {$ybase + $s * ($W + 0.35 + 0.6 * $k)}]
        set xs {}
        for {set i 0} {$i < $nf} {incr i} {
            if {[lindex $gates $i] ne $g} { continue }
            set xg [expr {$x0 + $i * $pitch + $rw}]
            set xgc [expr {$xg + $L / 2.0}]
            lappend xs $xgc
            R poly $xg [expr {$ybase - $s*0.13}] [expr {$xg + $L}] [expr {$yk + $s*0.165}]
            set hw [expr {max($L / 2.0, 0.135)}]
            R poly [expr {$xgc-$hw}] [expr {$yk-0.165}] [expr {$xgc+$hw}] [expr {$yk+0.165}]
            R pc [expr {$xgc-0.085}] [expr {$yk-0.085}] [expr {$xgc+0.085}] [expr {$yk+0.085}]
        }
        # stub beside the strip: even levels right, odd levels left
        set idx [expr {$k / 2}]
        if {$k % 2 == 0} {
            set xe [expr {$xr + 0.45 + $eoff + 0.5 * $idx}]
            set xa [expr {[lindex [lsort -real $xs] 0] - 0.165}]
            R li $xa [expr {$yk-0.085}] [expr {$xe+0.085}] [expr {$yk+0.085}]
        } else {
            set xe [expr {$x0 - 0.45 - $eoff - 0.5 * $idx}]
            set xa [expr {[lindex [lsort -real $xs] end] + 0.165}]
            R li [expr {$xe-0.085}] [expr {$yk-0.085}] $xa [expr {$yk+0.085}]
        }
        lv1 $g $xe $yk
        term $g $side $xe $yk
        lappend ends $xe
    }
    set xl [expr {min($x0, [tcl::mathfunc::min {*}$ends]) - 0.13}]
    set xh [expr {max($xr, [tcl::mathfunc::max {*}$ends]) + 0.13}]
    set top [expr {$ybase + $s * ($W + 0.35 + 0.6 * ([llength $gnets] - 1) + 0.165)}]
    return [list $xl $xh $top]
}

# ---------------- tap ring ----------------
# A ring of tap diffusion (width 0.45) with contacts and li, inner box x1 y1 x2 y2; one stub on the
# ring's near side, in its left column.
proc ring {tap tc net side x1 y1 x2 y2 {bar ""}} {
    set w 0.45
    set X1 [expr {$x1 - $w}]; set Y1 [expr {$y1 - $w}]; set X2 [expr {$x2 + $w}]; set Y2 [expr {$y2 + $w}]
    R $tap $X1 $Y1 $X2 $y1
    R $tap $X1 $y2 $X2 $Y2
    R $tap $X1 $Y1 $x1 $Y2
    R $tap $x2 $Y1 $X2 $Y2
    set c [expr {$w / 2.0}]
    R $tc [expr {$X1+0.14}] [expr {$Y1+0.14}] [expr {$X2-0.14}] [expr {$Y1+0.31}]
    R $tc [expr {$X1+0.14}] [expr {$Y2-0.31}] [expr {$X2-0.14}] [expr {$Y2-0.14}]
    R $tc [expr {$X1+0.14}] [expr {$Y1+0.14}] [expr {$X1+0.31}] [expr {$Y2-0.14}]
    R $tc [expr {$X2-0.31}] [expr {$Y1+0.14}] [expr {$X2-0.14}] [expr {$Y2-0.14}]
    R li [expr {$X1+0.06}] [expr {$Y1+0.14}] [expr {$X2-0.06}] [expr {$Y1+0.31}]
    R li [expr {$X1+0.06}] [expr {$Y2-0.31}] [expr {$X2-0.06}] [expr {$Y2-0.14}]
    R li [expr {$X1+0.14}] [expr {$Y1+0.06}] [expr {$X1+0.31}] [expr {$Y2-0.06}]
    R li [expr {$X2-0.31}] [expr {$Y1+0.06}] [expr {$X2-0.14}] [expr {$Y2-0.06}]
    if {$bar ne ""} {
        # metal1 bar over the far side; supply stripes of the strips inside end on it
        if {$side eq "P"} { set yb [expr {$Y2 - $c}] } else { set yb [expr {$Y1 + $c}] }
        R mcon [expr {$X1+0.14}] [expr {$yb-0.085}] [expr {$X2-0.14}] [expr {$yb+0.085}]
        R m1 [expr {$X1+0.08}] [expr {$yb-0.145}] [expr {$X2-0.08}] [expr {$yb+0.145}]
        foreach r $::RAILX {
            lassign $r sd xc yf
            if {$sd ne $side || $xc < $X1 || $xc > $X2} { continue }
            R m1 [expr {$xc-0.115}] $yf [expr {$xc+0.115}] $yb
        }
    }
    if {$side eq "P"} { set yt [expr {$Y1 + $c}] } else { set yt [expr {$Y2 - $c}] }
    set xt [expr {$X1 + $c}]
    lv1 $net $xt $yt
    term $net $side $xt $yt
    return [list $X1 $Y1 $X2 $Y2]
}

# ---------------- PMOS row: channel below, near edge at y = 0 ----------------
set yP 0.0
set x 0.0
# tail xmpt (10 fingers W=4) beside its reference diode xmp0, a dummy at each end with all its
# terminals on the net beside it (VDD, PB)
set e [strip p [expr {$x + 0.6}] $yP 1 4 0.5 \
    {VDD VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD TAIL VDD PB PB} \
    {VDD PB PB PB PB PB PB PB PB PB PB PB PB}]
set x [expr {[lindex $e 1] + 0.6}]
# input pair: 16 fingers W=5 on one diffusion, M1 (A, drain X) and M2 (B, drain Y) in drain-sharing
# pairs ordered A B B A B A A B (common centroid: both centroids at the strip's middle), with a
# dummy (all terminals on TAIL) at each end
set xpair [expr {$x + 1.0}]
set e1 [strip p $xpair $yP 1 5 0.5 \
    {TAIL TAIL X TAIL Y TAIL Y TAIL X TAIL Y TAIL X TAIL X TAIL Y TAIL TAIL} \
    {TAIL INP INP PGND PGND PGND PGND INP INP PGND PGND INP INP INP INP PGND PGND TAIL}]
set x [expr {[lindex $e1 1] + 0.6}]
set ptop [lindex $e1 2]
set pxr $x
# n-tap ring (VDD) and the n-well
set rP [ring nsd nsc VDD P -0.9 -0.9 [expr {$pxr + 0.3}] [expr {$ptop + 0.5}] bar]
R nwell [expr {[lindex $rP 0]-0.2}] [expr {[lindex $rP 1]-0.2}] [expr {[lindex $rP 2]+0.2}] [expr {[lindex $rP 3]+0.2}]

# MIM capacitors on the PMOS side of the channel: C_LD 3x3 (top LD) and C_D 8.5x8.5 (top ZD),
# bottoms at VSS; placed once the NMOS row is known, above the devices they load
proc mim {x y w l top} {
    R mimcap $x $y [expr {$x+$w}] [expr {$y+$l}]
    R m3 [expr {$x-0.2}] [expr {$y-1.0}] [expr {$x+$w+0.2}] [expr {$y+$l+0.2}]
    R mimcc [expr {$x+0.4}] [expr {$y+0.4}] [expr {$x+$w-0.4}] [expr {$y+$l-0.4}]
    R m4 [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$l-0.2}]
    # bottom plate down to metal2
    set xb [expr {$x + 0.4}]; set yb [expr {$y - 0.6}]
    R via2 [expr {$xb-0.14}] [expr {$yb-0.14}] [expr {$xb+0.14}] [expr {$yb+0.14}]
    m2 VSS [expr {$xb-0.14}] [expr {$yb-0.185}] [expr {$xb+0.14}] [expr {$yb+0.185}]
    term VSS P $xb $yb
    # top plate: metal4 out to a metal3 island, down to metal2
    set xt [expr {$x + $w + 1.8}]; set yt [expr {$y + 0.3}]
    R m4 [expr {$x+0.2}] [expr {$y+0.2}] [expr {$xt+0.3}] [expr {$y+1.2}]
    R m3 [expr {$xt-0.3}] [expr {$yt-0.9}] [expr {$xt+0.3}] [expr {$yt+0.9}]
    R via3 [expr {$xt-0.16}] [expr {$yt+0.14}] [expr {$xt+0.16}] [expr {$yt+0.46}]
    R via2 [expr {$xt-0.14}] [expr {$yt-0.64}] [expr {$xt+0.14}] [expr {$yt-0.36}]
    m2 $top [expr {$xt-0.14}] [expr {$yt-0.685}] [expr {$xt+0.14}] [expr {$yt-0.315}]
    term $top P $xt [expr {$yt-0.5}]
    return [expr {$xt + 0.3}]
}

# ---------------- NMOS row: channel above, near edge at y = yN ----------------
# (drawn once the channel's height is known). Entries left to right after the thick-oxide block:
# {type spare W L regions gates what}; "well" closes the ring so far and opens one of the tap
# kind in the second field (nsd: an n-well island for PMOS, psd: a VSS ring); "cells" places the
# logic row between two rings. The stage-2 mirror and the small PMOS sit in islands beside the
# devices and logic they drive, so OUT1, D9, F and LD stay short.
set NLIST {
    {n 1 0.42 0.15 {INP PGND} {BLANK} "xmib: blank switch, INP to PGND"}
    {n 1 2 0.15 {IB NB} {EN} "xmen: IB enable switch"}
    {n 1 0.42 0.15 {NB VSS} {ENB} "xmnoff: NB off"}
    {n 1 4 1 {PB VSS NB} {NB NB} "xmn1 / xmn0: NB mirror, 10 uA"}
    {n 1 0.75 0.5 {VSS VSS X VSS Y VSS X VSS Y VSS Y VSS X VSS VSS} {VSS X X Y Y Y Y X X Y Y X X VSS} "loads"}
    {n 1 1.2 1 {HS VSS} {NB} "xmh1: 3 uA hysteresis sink"}
    {n 1 0.42 0.15 {X HS Y} {HYS COMPB} "xmh2 / xmh3: hysteresis steering pair"}
    {n 1 6 0.5 {D9 VSS OUT1} {Y X} "xm7 / xm8: stage 2"}
    {n 1 0.42 0.15 {OUT1 VSS Y} {ENB BLANK} "xmo1off / xmyb"}
    {well nsd 0 0 {} {} "stage-2 mirror island"}
    {p 1 6 0.3 {OUT1 VDD D9} {D9 D9} "xm10 / xm9 (diode): stage-2 mirror, W=6 L=0.3"}
    {p 1 0.42 0.15 {D9 VDD PB} {EN EN} "xmd9off / xmpoff: EN-low pull-ups"}
    {cells 0 0 0 {} {} "logic row"}
    {mvn 1 1 0.5 {VDD F} {GNA} "xmf: thick-oxide GNA follower (bulk VSS), beside the nand it drives"}
    {n 1 4 1 {LDS VSS F VSS LDS} {NB NB NB NB} "xmldi / xmfs / xmldi: LD's 20 uA sink outside, the follower's inside (sharing F)"}
    {n 1 1 0.15 {ZD VSS} {ZCB} "xmdn: timer reset"}
    {n 1 1 0.15 {LDS LD VSS BLANK} {SVB ENB LD} "xmldn / xmldoff / xmbn"}
    {n 1 0.42 0.15 {LDB VSS LDS} {LD LDB} "xmlbn / xmlf: LD's inverter, the sink's short"}
    {well nsd 0 0 {} {} "timer and blank island"}
    {p 1 1 0.15 {ZD ZS} {ZCB} "xmds2: timer switch"}
    {p 1 1 0.5 {LD VDD ZS VDD LD} {PB PB PB PB} "xmld / xmds1 / xmds1 / xmld (each W=2 as two W=1 fingers): PB copies"}
    {p 1 0.42 4 {BLANK VDD} {LD} "xmbp: weak pull-up of BLANK"}
    {p 1 0.42 0.15 {LDB VDD} {LD} "xmlbp: LD's inverter"}
}





# ---------------- logic row (kit cells) ----------------
# cell, instance, pin -> net map, pin points (x y in the cell)
set CELLS {
    {sky130_fd_sc_hd__tapvpwrvgnd_1 tap0 {} {}}
    {sky130_fd_sc_hd__tapvpwrvgnd_1 tap1 {} {}}
    {sky130_fd_sc_hd__inv_1 xicmp {A OUT1 Y COMPB} {A {0.42 1.195} Y {0.885 1.9}}}
    {sky130_fd_sc_hd__nand2_1 xnset {A OUT1 B LD Y SETB} {A {1.105 1.2} B {0.265 1.19} Y {0.7 1.9}}}
    {sky130_fd_sc_hd__nand2_1 xnc {A SETB B HOLDB Y C} {A {1.105 1.2} B {0.265 1.19} Y {0.7 1.9}}}
    {sky130_fd_sc_hd__nand2_1 xnz {A C B EN Y ZCB} {A {1.105 1.2} B {0.265 1.19} Y {0.7 1.9}}}
    {sky130_fd_sc_hd__inv_2 xiz {A ZCB Y ZC} {A {0.27 1.2} Y {0.69 1.9}}}
    {sky130_fd_sc_hd__nand2_1 xnh {A ZC B KEEP Y HOLDB} {A {1.105 1.2} B {0.265 1.19} Y {0.7 1.9}}}
    {sky130_fd_sc_hd__nand3_1 xnk {A ZD B LD C COMPB Y KEEP} {A {1.6 1.16} B {1.1 1.0} C {0.22 1.0} Y {0.68 2.0}}}
    {sky130_fd_sc_hd__inv_1 xihys {A COMPB Y HYS} {A {0.42 1.195} Y {0.885 1.9}}}
    {sky130_fd_sc_hd__inv_1 xien {A EN Y ENB} {A {0.42 1.195} Y {0.885 1.9}}}
    {sky130_fd_sc_hd__nand2_1 xnsv {A F B EN Y SVB} {A {1.105 1.2} B {0.265 1.19} Y {0.7 1.9}}}
}




# kit cells in a row from x = xc, rails at yc (VGND) and yc + 2.72 (VPWR); returns the row's width
set CELLW {sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 sky130_fd_sc_hd__inv_1 1.38 sky130_fd_sc_hd__inv_2 1.38
    sky130_fd_sc_hd__nand2_1 1.38 sky130_fd_sc_hd__nand3_1 1.84}
proc cellrow {xc yc} {
    set x0 $xc
    foreach c $::CELLS {
        lassign $c cname inst pins pts
        if {!$::DRY} {
            box values [q $xc]um [q $yc]um [q $xc]um [q $yc]um
            getcell $cname child 0 0
            identify $inst
        }
        if {$inst eq "tap0"} {
            # VGND rail: stub up through the tap cell
            v1 VSS [expr {$xc + 0.23}] $yc
            term VSS N [expr {$xc + 0.23}] $yc
        } elseif {$inst eq "tap1"} {
            v1 VDD [expr {$xc + 0.23}] [expr {$yc + 2.72}]
            term VDD N [expr {$xc + 0.23}] [expr {$yc + 2.72}]
        }
        foreach {p n} $pins {
            lassign [dict get $pts $p] px py
            set X [expr {$xc + $px}]; set Y [expr {$yc + $py}]
            R mcon [expr {$X-0.085}] [expr {$Y-0.085}] [expr {$X+0.085}] [expr {$Y+0.085}]
            v1 $n $X $Y
            term $n N $X $Y
        }
        set xc [expr {$xc + [dict get $::CELLW $cname]}]
    }
    return [expr {$xc - $x0}]
}

# closes a ring of the row: p-taps (VSS, with the far-side bar) or n-taps (VDD) in an n-well
proc closering {tap sx nbot x} {
    global yN
    if {$tap eq "psd"} {
        ring psd psc VSS N [expr {$sx - 0.4}] [expr {$nbot - 0.5}] [expr {$x + 0.3}] [expr {$yN + 0.7}] bar
    } else {
        set r [ring nsd nsc VDD N [expr {$sx - 0.4}] [expr {$nbot - 0.5}] [expr {$x + 0.3}] [expr {$yN + 0.7}]]
        R nwell [expr {[lindex $r 0]-0.2}] [expr {[lindex $r 1]-0.2}] [expr {[lindex $r 2]+0.2}] [expr {[lindex $r 3]+0.2}]
    }
}
# the NMOS row from x0: thick-oxide block, its PGND ring and the isolated substrate, then the
# entries of NLIST; returns {{} centre_of_the_loads}
proc nrow {x0} {
    global yN NLIST
    set x $x0
    # sense path: SN | MS2 | SW | MS | SN | MC | INP | MC | SN | MS | SW | MS2 | SN, W=10 as two W=5
    # fingers each
    set e [strip mvn $x $yN -1 5 0.5 {SN SW SN INP SN SW SN} {LD GNA VDD VDD GNA LD}]
    set rT [ring mvpsd mvpsc PGND N [expr {[lindex $e 0] - 0.2}] [expr {[lindex $e 2] - 0.5}] \
        [expr {[lindex $e 1] + 0.2}] [expr {$yN + 0.7}]]
    R isosub [expr {[lindex $rT 0]-0.5}] [expr {[lindex $rT 1]-0.5}] [expr {[lindex $rT 2]+0.5}] [expr {[lindex $rT 3]+0.5}]
    set x [expr {[lindex $rT 2] + 2.5}]
    set sx $x
    set tap psd
    set nbot [expr {$yN - 1.0}]
    set lc 0
    foreach d $NLIST {
        lassign $d t s W L regs gs what
        if {$t eq "well"} {
            closering $tap $sx $nbot $x
            set x [expr {$x + 2.2}]
            set sx $x
            set tap $s
            set nbot [expr {$yN - 1.0}]
            continue
        }
        if {$t eq "cells"} {
            # the logic row between two rings (its tap cells tie the substrate and its n-well), raised
            # close to the channel for short stubs
            closering $tap $sx $nbot $x
            set x [expr {$x + ($tap eq "nsd" ? 2.5 : 1.6)}]
            set x [expr {$x + [cellrow $x [expr {$yN - 1.8}]] + 1.7}]
            set sx $x
            set tap psd
            set nbot [expr {$yN - 1.0}]
            continue
        }
        if {$t eq "mvn"} {
            # a thick-oxide device in the thin ring, kept clear of the thin strips
            set e [strip mvn [expr {$x + 1.0}] $yN -1 $W $L $regs $gs]
            set nbot [expr {min($nbot, [lindex $e 2])}]
            set x [expr {[lindex $e 1] + 1.5}]
            continue
        }
        set e [strip $t [expr {$x + 0.6}] $yN -1 $W $L $regs $gs]
        dict set ::WHATX $what [lindex $e 0]
        if {$what eq "loads"} { set lc [expr {([lindex $e 0] + [lindex $e 1]) / 2.0}] }
        set nbot [expr {min($nbot, [lindex $e 2])}]
        set x [expr {[lindex $e 1] + 0.6}]
    }
    closering $tap $sx $nbot $x
    return [list {} $lc]
}
# ---------------- channel: tracks packed from the nets' extents ----------------
# A dry pass of the NMOS row gives its stubs' x (and where the loads fall: the row is then drawn
# with the loads under the input pair). Each net gets one metal1 track (0.26 high, pitch 0.40) on
# each side where it has stubs, reserved over its whole extent; nets in priority order take the
# first row (from the devices outwards) where their extent is free, so nets that never overlap in
# x share a row and the channel stays short.
set DRY 1
set yN 0.0
set lc0 [lindex [nrow 0.0] 1]
set DRY 0
set pc [expr {([lindex $e1 0] + [lindex $e1 1]) / 2.0}]
set dx [expr {round(100.0 * ($pc - $lc0)) / 100.0}]
# MIMs above the latch-enable and timer devices (short LD and ZD), clear of the n-well
set xm [expr {max([lindex $rP 2] + 1.5, [dict get $WHATX "xmldn / xmldoff / xmbn"] + $dx - 3.0)}]
set xm [mim $xm 1.5 3 3 LD]
set xm [mim [expr {$xm + 1.5}] 1.5 8.5 8.5 ZD]
set LO {}; set HI {}
set SIDES {}
foreach t [concat $TERMS [lmap t $DTERMS {lreplace $t 2 2 [expr {[lindex $t 2] + $dx}]}]] {
    lassign $t n side x y
    if {![dict exists $LO $n] || $x < [dict get $LO $n]} { dict set LO $n $x }
    if {![dict exists $HI $n] || $x > [dict get $HI $n]} { dict set HI $n $x }
    dict lappend SIDES $n $side
}
proc ordered {nets first} {
    set out {}
    foreach n $first { if {[lsearch -exact $nets $n] >= 0} { lappend out $n } }
    foreach n [lsort $nets] { if {[lsearch -exact $out $n] < 0} { lappend out $n } }
    return $out
}
set pnets {}; set nnets {}
dict for {n sd} $SIDES {
    if {[lsearch -exact $sd P] >= 0} { lappend pnets $n }
    if {[lsearch -exact $sd N] >= 0} { lappend nnets $n }
}
# priority: the comparator's fast nodes nearest their devices
set pnets [ordered $pnets {X VDD Y TAIL PB PGND INP LD VSS ZD}]
set nnets [ordered $nnets {OUT1 VSS D9 VDD X NB Y SETB C ZCB ZC COMPB HYS PGND INP}]
set APART {Y X D9 OUT1}
proc pack {nets} {
    set rows {}
    set out {}
    foreach n $nets {
        set a [expr {[dict get $::LO $n] - 0.6}]; set b [expr {[dict get $::HI $n] + 0.6}]
        set r 0
        while 1 {
            if {$r >= [llength $rows]} { lappend rows {} }
            set ok 1
            # nets that swing against each other keep a row between them
            if {[dict exists $::APART $n] && [dict exists $out [dict get $::APART $n]] &&
                abs($r - [dict get $out [dict get $::APART $n]]) < 2} { set ok 0 }
            foreach iv [lindex $rows $r] {
                lassign $iv c d
                if {$a < $d && $c < $b} { set ok 0; break }
            }
            if {$ok} { break }
            incr r
        }
        lset rows $r [concat [lindex $rows $r] [list [list $a $b]]]
        dict set out $n $r
    }
    return [list $out [llength $rows]]
}
set TP 0.40
lassign [pack $pnets] RP nrp
lassign [pack $nnets] RN nrn
set ychtop [expr {[lindex $rP 1] - 0.45}]
set TRACK_P {}
dict for {n r} $RP { dict set TRACK_P $n [expr {$ychtop - $r * $TP}] }
set ychbot [expr {$ychtop - ($nrp + $nrn - 1) * $TP - 0.2}]
set TRACK_N {}
dict for {n r} $RN { dict set TRACK_N $n [expr {$ychbot + $r * $TP}] }
puts "channel: $nrp PMOS-side rows, $nrn NMOS-side rows"
# NMOS strips: near edge yN below the channel (ring inside)
set yN [expr {$ychbot - 1.45}]
nrow $dx


# ---------------- stubs, tracks and links ----------------
set XMIN {}; set XMAX {}
proc span {n x} {
    if {![dict exists $::XMIN $n] || $x < [dict get $::XMIN $n]} { dict set ::XMIN $n $x }
    if {![dict exists $::XMAX $n] || $x > [dict get $::XMAX $n]} { dict set ::XMAX $n $x }
}
foreach t $TERMS {
    lassign $t n side x y
    if {$side eq "P"} { set yt [dict get $TRACK_P $n] } else { set yt [dict get $TRACK_N $n] }
    m2 $n [expr {$x-0.13}] $y [expr {$x+0.13}] $yt
    v1t $n $x $yt
    span "$side:$n" $x
}
# links: one metal2 column per net present on both sides, at the free place nearest the middle
# of the net's stubs (clear of every other net's metal2 by 0.14 um)
set LINKS {}
proc m2free {net x1 y1 x2 y2} {
    # links keep 0.6 um from each other (less coupling between the comparator's nodes)
    foreach r $::LINKS {
        lassign $r nb bx1 by1 bx2 by2
        if {$x1 < $bx2 + 0.6 && $bx1 < $x2 + 0.6 && $y1 < $by2 && $by1 < $y2} { return 0 }
    }
    foreach r $::M2 {
        lassign $r nb bx1 by1 bx2 by2
        # the same net may overlap, but not come closer than the spacing without touching
        if {$nb eq $net && $x1 <= $bx2 && $bx1 <= $x2 && $y1 <= $by2 && $by1 <= $y2} { continue }
        if {$x1 < $bx2 + 0.15 && $bx1 < $x2 + 0.15 && $y1 < $by2 + 0.15 && $by1 < $y2 + 0.15} { return 0 }
    }
    return 1
}
foreach n $pnets {
    if {![dict exists $TRACK_N $n]} { continue }
    set ya [dict get $TRACK_P $n]; set yb [dict get $TRACK_N $n]
    set xs {}
    foreach t $TERMS { if {[lindex $t 0] eq $n} { lappend xs [lindex $t 2] } }
    set xmid [expr {round(50.0 * ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])) / 100.0}]
    set found 0
    for {set k 0} {$k < 4000} {incr k} {
        set xl [expr {$xmid + (($k % 2) ? 1 : -1) * 0.05 * (($k + 1) / 2)}]
        if {$xl < [dict get $LO $n] - 0.3 || $xl > [dict get $HI $n] + 0.3} { continue }
        if {[m2free $n [expr {$xl-0.13}] [expr {$yb-0.16}] [expr {$xl+0.13}] [expr {$ya+0.16}]]} { set found 1; break }
    }
    if {!$found} { puts "NO LINK for $n"; continue }
    m2 $n [expr {$xl-0.13}] $ya [expr {$xl+0.13}] $yb
    lappend LINKS [list $n [expr {$xl-0.13}] [expr {min($ya,$yb)}] [expr {$xl+0.13}] [expr {max($ya,$yb)}]]
    v1t $n $xl $ya
    v1t $n $xl $yb
    span "P:$n" $xl
    span "N:$n" $xl
}
foreach key [dict keys $XMIN] {
    lassign [split $key :] side n
    if {$side eq "P"} { set yt [dict get $TRACK_P $n] } else { set yt [dict get $TRACK_N $n] }
    R m1 [expr {[dict get $XMIN $key] - 0.2}] [expr {$yt-0.13}] [expr {[dict get $XMAX $key] + 0.2}] [expr {$yt+0.13}]
}

# ---------------- labels: every net on its track, ports made ----------------
set PORTS {SW PGND GNA EN IB VDD VSS ZC}
set done {}
foreach key [lsort [dict keys $XMIN]] {
    lassign [split $key :] side n
    if {[lsearch -exact $done $n] >= 0} { continue }
    lappend done $n
    if {$side eq "P"} { set yt [dict get $TRACK_P $n] } else { set yt [dict get $TRACK_N $n] }
    set x0 [expr {[dict get $XMIN $key] - 0.2}]
    box values [q $x0]um [q [expr {$yt-0.16}]]um [q [expr {$x0+0.3}]]um [q [expr {$yt+0.16}]]um
    label $n c m1
    set pi [lsearch -exact $PORTS $n]
    if {$pi >= 0} { port make [expr {$pi + 1}]; port use [expr {$n eq "VDD" ? "power" : ($n eq "VSS" || $n eq "PGND" ? "ground" : "signal")}] }
}

# ---------------- metal2 short check (different nets closer than 0.14 um) ----------------
set bad 0
set n2 [llength $M2]
for {set a 0} {$a < $n2} {incr a} {
    lassign [lindex $M2 $a] na ax1 ay1 ax2 ay2
    for {set b [expr {$a+1}]} {$b < $n2} {incr b} {
        lassign [lindex $M2 $b] nb bx1 by1 bx2 by2
        if {$na eq $nb && $ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} { continue }
        if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
            puts "M2 CONFLICT $na ($ax1 $ay1 $ax2 $ay2) vs $nb ($bx1 $by1 $bx2 $by2)"
            incr bad
        }
    }
}
puts "metal2 conflicts: $bad"

select top cell
set bb [box values]
puts "BBOX $bb"
file mkdir [file dirname $gds_out]
gds write $gds_out
if {[info exists env(AB_ZCD_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        foreach b [lrange $boxes 0 5] { puts "DRC: $why :: [lmap v $b {expr {$v * 0.005}}]" }
        incr n [llength $boxes]
    }
    puts "DRC errors: $n"
}
quit -noprompt
