# Wave equivalent of L1: four VDTAs, eight port resistors, Cd and the L1 to C1 dominant pole

# Coordinates are in um. Every wire is drawn by its own coordinates: M2 at the device
# terminals, M3 across and M4 along the cell, M5 and TopMetal1 only at the two MIMs.

drc off
snap internal

# drawing helpers
proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# wires: horizontal on M3, vertical on M2 and M4, all 0.3 um wide
proc m3 {y x1 x2} { rect metal3 [expr {min($x1,$x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1,$x2) + 0.15}] [expr {$y + 0.15}] }
proc m4 {x y1 y2} { rect metal4 [expr {$x - 0.15}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1,$y2) + 0.15}] }
proc m2 {x y1 y2} { rect metal2 [expr {$x - 0.15}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1,$y2) + 0.15}] }
proc m1 {x y1 y2 {half 0.15}} { rect metal1 [expr {$x - $half}] [expr {min($y1,$y2)}] [expr {$x + $half}] [expr {max($y1,$y2)}] }

# vias: one 0.2 um cut with 0.3 um pads, or 0.4 um pads where a pad stands alone in a stack
proc via {cut lower upper x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v1 {x y {pad 0.3}} { via via1 metal1 metal2 $x $y $pad }
proc v2 {x y {pad 0.3}} { via via2 metal2 metal3 $x $y $pad }
proc v3 {x y {pad 0.3}} { via via3 metal3 metal4 $x $y $pad }
proc v23 {x y} { v2 $x $y 0.4; v3 $x $y 0.4 }
proc v4 {x y {pad 0.3}} { via via4 metal4 metal5 $x $y $pad }

# kit devices: each size is generated once, in a scratch cell, and placed by its centre
proc device {name gencell params orient x y} {
    global devices
    set key "$gencell $params"
    if {![info exists devices($key)]} {
        load scratch_devices
        box 0 0 0 0
        set tmp tmp[array size devices]
        magic::gencell sg13g2::$gencell $tmp {*}$params
        set devices($key) [instance list celldef $tmp]
        load $::editing
    }
    box 0 0 0 0
    getcell $devices($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# substrate ties by the kit's procedure, and the n-well guard ring
proc ptap {x1 y1 x2 y2} { box [um $x1] [um $y1] [um $x2] [um $y2]; sg13g2::hvsubconn_draw }
proc ntap {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint hvnsc
    box grow c 0.07um
    paint hvnsd
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint metal1
}
# n-well ring of 0.4 um taps, wide enough for the thick-oxide marker around them
proc nring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.95}] [expr {$y1 - 0.95}] [expr {$x2 + 0.95}] [expr {$y2 + 0.95}]
    ntap [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    ntap [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    ntap [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    ntap [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

# VDTA cell
# The ports leave on M4 at the bottom edge, vdd on the M3 rail across the top, and vss on
# the substrate ring, so the four copies abut side by side.
# x of each port's drop in the cell, which the top level wires to
array set drop {p 3.9 n 4.6 nb 5.3 z 24.6 pd 43.9 vmid 44.6 x 45.3}

# resistor heads, rppd and rhigh alike: the via sits 0.24 um past the body's end
proc head {length} { return [expr {$length / 2 + 0.24}] }

proc vdta_cell {} {
    global drop
    set ::editing vdta_l1
    load vdta_l1

    set pair {sg13_hv_nmos {w 8 l 1 nf 1 m 1 guard 0}}
    set tail {sg13_hv_nmos {w 1.08 l 4 nf 1 m 1 guard 0}}
    set park {sg13_hv_nmos {w 0.5 l 0.45 nf 1 m 1 guard 0}}
    set load {sg13_hv_pmos {w 2 l 2 nf 1 m 1 guard 0}}
    set ldegen 37.09
    set lhigh 0.5
    set degen [list rppd [list w 1 l $ldegen m 1 nx 1 bar 0 guard 0]]
    set high [list rhigh [list w 1 l $lhigh m 1 nx 1 bar 0 guard 0]]

    # rows and tracks
    set yp 26.0
    set yt 4.2
    set ym 35.6
    # degeneration rows: the rppd bar from x 4.705, then its rhigh piece; each body's pSD
    # reaches 0.61 um past its end, so 1.72 um between the bodies leaves 0.5 um between the pSD
    set xc [expr {4.705 + $ldegen / 2}]
    set xh [expr {4.705 + $ldegen + 1.72 + $lhigh / 2}]
    array set track [list sb1 23.0 sa1 24.2 sb2 25.4 sa2 26.6 d1 27.8 d2 27.8 z 29.0 x 29.0 \
        g1 31.2 g2 32.0 dg 33.0 vdd 36.1 nb 3.0 pd 5.4 vmid 1.8 t1 7.2 t2 8.0]
    array set channel {sb1 1.1 sa1 1.8 sb2 2.5 sa2 3.2 t1 47.0 t2 47.7}

    # substrate ring, with a strip between the resistors and the pairs
    ptap 0.25 0.25 49.75 0.55
    ptap 0.25 31.45 49.75 31.75
    ptap 0.25 0.25 0.55 31.75
    ptap 49.45 0.25 49.75 31.75
    ptap 0.25 20.15 49.75 20.45

    # input pairs, common centroid ABBAABBA, one finger each
    set first {A B B A A B B A}
    foreach {stage x0 a b} {1 5.6 M1 M2 2 26.8 M5 M6} {
        for {set i 0} {$i < 8} {incr i} {
            set x [expr {$x0 + 2.4 * $i}]
            set side [lindex $first $i]
            device [expr {$side eq "A" ? $a : $b}]_$i {*}$pair 0 $x $yp
            set d [expr {$x - 0.69}]
            set s [expr {$x + 0.69}]
            if {$stage == 1} {
                set nets [expr {$side eq "A" ? {z sa1 g1} : {d1 sb1 g2}}]
            } else {
                set nets [expr {$side eq "A" ? {x sa2 g1} : {d2 sb2 g2}}]
            }
            lassign $nets dnet snet gnet
            v2 $d $track($dnet)
            v2 $s $track($snet)
            m2 $x [expr {$yp + 4.22}] $track($gnet)
            v2 $x $track($gnet)
        }
    }

    # pair tracks: sources to the resistor channel, drains to the loads
    m3 $track(sb1) $channel(sb1) 20.84
    m3 $track(sa1) $channel(sa1) 23.09
    m3 $track(sb2) $channel(sb2) 41.89
    m3 $track(sa2) $channel(sa2) 44.29
    foreach net {sb1 sa1 sb2 sa2} { v3 $channel($net) $track($net) }
    m3 $track(d1) 7.31 19.31
    m3 $track(z) 4.91 $drop(z)
    m3 $track(d2) 28.51 40.51
    m3 $track(x) 26.11 $drop(x)

    # gate tracks: p and n to their drops, z to the second pair, vmid to its drop
    m3 $track(g1) $drop(p) 22.4
    m3 $track(g2) $drop(n) 20.0
    m3 $track(g1) $drop(z) 43.6
    m3 $track(g2) 29.2 $drop(vmid)
    v3 $drop(p) $track(g1)
    v3 $drop(n) $track(g2)
    v3 $drop(z) $track(z)
    v3 $drop(z) $track(g1)
    v3 $drop(vmid) $track(g2)
    v3 $drop(x) $track(x)

    # mirror loads in their n-well ring
    nring 6.6 33.6 38.4 38.0
    foreach {name x dnet} {M4 9.0 z M3 13.0 d1 M7 31.0 d2 M8 35.0 x} {
        device $name {*}$load 0 $x $ym
        set d [expr {$x - 1.19}]
        v2 [expr {$x + 1.19}] $track(vdd)
        v23 $d [expr {$ym - 0.5}]
        m4 $d [expr {$ym - 0.5}] $track($dnet)
        v3 $d $track($dnet)
        m2 $x [expr {$ym - 1.22}] $track(dg)
        v2 $x $track(dg)
    }
    m3 $track(dg) 9.0 13.0
    m3 $track(dg) 29.81 35.0
    v3 11.81 $track(dg)
    v3 29.81 $track(dg)

    # vdd rail, tied to the n-well ring at both ends
    rect metal3 0 35.8 50.0 36.4
    foreach x {8.0 37.0} {
        v1 $x 38.0 0.4
        v2 $x 38.0 0.4
        m3 38.0 $x $x
        rect metal3 [expr {$x - 0.15}] $track(vdd) [expr {$x + 0.15}] 38.0
    }

    # degeneration, interdigitated R1 R3 R2 R4 between dummies; each row is an rppd bar and
    # its rhigh piece in series, joined on M2
    foreach {name y left right} {D0 9.0 vss vss R1 11.0 sa1 t1 R3 13.0 sa2 t2 R2 15.0 sb1 t1 R4 17.0 sb2 t2 D1 19.0 vss vss} {
        device $name {*}$degen 90 $xc $y
        device ${name}H {*}$high 90 $xh $y
        set xl [expr {$xc - [head $ldegen]}]
        set xm [expr {$xc + [head $ldegen]}]
        set xn [expr {$xh - [head $lhigh]}]
        set xr [expr {$xh + [head $lhigh]}]
        if {$left eq "vss"} {
            rect metal1 0.4 [expr {$y - 0.15}] $xl [expr {$y + 0.15}]
            rect metal1 $xm [expr {$y - 0.15}] $xn [expr {$y + 0.15}]
            rect metal1 $xr [expr {$y - 0.15}] 49.6 [expr {$y + 0.15}]
            # the rhigh dummy's two heads joined by a jog on the side of the active rows
            set side [expr {$name eq "D0" ? 1 : -1}]
            set y1 [expr {$y + $side * 0.75}]
            set y2 [expr {$y + $side * 1.05}]
            m1 $xn $y $y2
            m1 $xr $y $y2
            rect metal1 $xn [expr {min($y1, $y2)}] $xr [expr {max($y1, $y2)}]
            continue
        }
        rect metal2 $xm [expr {$y - 0.15}] $xn [expr {$y + 0.15}]
        v2 $xl $y
        m3 $y $xl $channel($left)
        v3 $channel($left) $y
        v2 $xr $y
        m3 $y $xr $channel($right)
        v3 $channel($right) $y
    }
    m4 $channel(sb1) 15.0 $track(sb1)
    m4 $channel(sa1) 11.0 $track(sa1)
    m4 $channel(sb2) 17.0 $track(sb2)
    m4 $channel(sa2) 13.0 $track(sa2)
    m4 $channel(t1) $track(t1) 15.0
    m4 $channel(t2) $track(t2) 17.0

    # tail units, common centroid, sources down to the ring
    set order {t1 t2 t2 t1 t1 t2 t2 t1}
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {6.4 + 2.3 * $i}]
        set net [lindex $order $i]
        device T$i {*}$tail 90 $x $yt
        m1 $x 0.4 [expr {$yt - 2.1}] 0.2
        v2 [expr {$x + 0.76}] $track(nb)
        if {$net eq "t1"} {
            v2 $x [expr {$yt + 2.19}]
            rect metal3 [expr {$x - 0.15}] [expr {$yt + 2.19}] [expr {$x + 0.15}] $track(t1)
        } else {
            v23 $x [expr {$yt + 2.19}]
            m4 $x [expr {$yt + 2.19}] $track(t2)
            v3 $x $track(t2)
        }
    }
    m3 $track(t1) 6.4 $channel(t1)
    m3 $track(t2) 8.7 $channel(t2)
    v3 $channel(t1) $track(t1)
    v3 $channel(t2) $track(t2)
    m3 $track(nb) $drop(nb) 23.26
    v3 $drop(nb) $track(nb)

    # park switches on z and x, each terminal brought out sideways on M2 for its via
    foreach {name x} {S1 25.35 S2 46.05} {
        device $name {*}$park 0 $x $yt
        set d [expr {$x - 0.75}]
        set s [expr {$x + 0.75}]
        rect metal2 [expr {$d - 0.15}] [expr {$yt - 0.15}] [expr {$x - 0.315}] [expr {$yt + 0.15}]
        rect metal2 [expr {$x + 0.315}] [expr {$yt - 0.15}] [expr {$s + 0.15}] [expr {$yt + 0.15}]
        v2 $d $yt
        v3 $d $yt 0.4
        v2 $s $yt
        rect metal3 [expr {$s - 0.15}] $track(vmid) [expr {$s + 0.15}] $yt
        rect metal2 [expr {$x - 0.115}] [expr {$yt + 0.5}] [expr {$x + 0.115}] $track(pd)
        rect metal2 [expr {$x - 0.115}] [expr {$yt - 1.2}] [expr {$x + 0.115}] [expr {$yt - 0.5}]
        v2 $x $track(pd)
    }
    m3 $track(pd) 25.35 46.05
    m3 $track(vmid) 26.1 46.8
    v3 $drop(pd) $track(pd)
    v3 $drop(vmid) $track(vmid)

    # port drops to the bottom edge
    m4 $drop(p) 0.15 $track(g1)
    m4 $drop(n) 0.15 $track(g2)
    m4 $drop(nb) 0.15 $track(nb)
    m4 $drop(z) 0.15 $track(g1)
    m4 $drop(pd) 0.15 $track(pd)
    m4 $drop(vmid) 0.15 $track(g2)
    m4 $drop(x) 0.15 $track(x)
}


# MIM capacitor: Metal5 bottom plate 0.6 um beyond the MIM, TopMetal1 top plate, and a
# TopMetal1 tab up to a TopVia1 landing at (tab, ytab). The kit's generator stops at 30 um
# a side, so the plates are painted here.
proc mim {x1 y1 side tab ytab} {
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]
    rect metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal6 [expr {$tab - 1.0}] [expr {$y2 - 2.0}] [expr {$tab + 1.0}] [expr {$ytab + 1.0}]
    rect metal5 [expr {$tab - 1.0}] [expr {$ytab - 1.0}] [expr {$tab + 1.0}] [expr {$ytab + 1.0}]
    rect via5 [expr {$tab - 0.5}] [expr {$ytab - 0.5}] [expr {$tab + 0.5}] [expr {$ytab + 0.5}]
    v4 $tab $ytab
}

# wave equivalent
proc wave_l1_cell {} {
    global drop
    set ::editing wave_l1
    load wave_l1

    # Each half is 0.14 um short of 38.33 um because the split adds two 35 Ohm heads.
    set lhalf 38.19
    set half [list rppd [list w 1 l $lhalf m 1 nx 1 bar 0 guard 0]]
    set pitch 49.2
    set yv 90.0
    set yr 57.0

    # VDTAs: integrator, summing inverter, summing subtraction, reflected wave
    set names {lis inv sub refl}
    foreach name $names k {0 1 2 3} {
        box 0 0 0 0
        getcell vdta_l1 child 0 0 parent [um [expr {$k * $pitch}]] [um $yv]
        identify x$name
        set x0($name) [expr {$k * $pitch}]
    }
    foreach {port dx} [array get drop] {
        foreach name $names { set at($name.$port) [expr {$x0($name) + $dx}] }
    }

    # channel tracks under the VDTAs, ports first
    set nets {vmid nb pd a b bs x1 bi fwd refl z_lis z_inv z_sub z_refl}
    foreach net $nets k [lsearch -all $nets *] { set track($net) [expr {$yv - 1.0 - 0.8 * $k}] }

    # port resistors: two 10 kOhm halves each, common centroid A..H H..A between dummies,
    # node ends at the top of the first half, vmid at the top of the second
    set order {z_lis x1 z_inv bi z_sub fwd z_refl refl}
    set xr 8.0
    set top [expr {$yr + [head $lhalf]}]
    set bottom [expr {$yr - [head $lhalf]}]
    for {set k 0} {$k < 18} {incr k} {
        set x [expr {$xr + 2.0 * $k}]
        device R$k {*}$half 0 $x $yr
        if {$k == 0 || $k == 17} {
            set ring [expr {$k == 0 ? 6.0 : 44.0}]
            foreach y [list $top $bottom] {
                rect metal1 [expr {min($x, $ring)}] [expr {$y - 0.15}] [expr {max($x, $ring)}] [expr {$y + 0.15}]
            }
            continue
        }
        set pair [expr {$k <= 8 ? $k : 17 - $k}]
        set node [lindex $order [expr {$pair - 1}]]
        set mid [expr {$bottom - 1.5 - 0.8 * ($pair - 1)}]
        v23 $x $bottom
        m4 $x $bottom $mid
        v3 $x $mid
        if {$k <= 8} {
            m3 $mid $x [expr {$xr + 2.0 * (17 - $k)}]
            v23 $x $top
            m4 $x $top $track($node)
            v3 $x $track($node)
            set at(r.$node) $x
        } else {
            v2 $x $top
        }
    }
    m3 $top [expr {$xr + 18.0}] [expr {$xr + 32.0}]
    v3 [expr {$xr + 32.0}] $top
    m4 [expr {$xr + 32.0}] $top $track(vmid)
    v3 [expr {$xr + 32.0}] $track(vmid)

    # substrate ring of the resistor array, strapped to the VDTAs' ring
    ptap 5.85 28.85 44.15 29.15
    ptap 5.85 77.45 44.15 77.75
    ptap 5.85 28.85 6.15 77.75
    ptap 43.85 28.85 44.15 77.75
    rect metal1 6.85 77.45 7.15 [expr {$yv + 0.55}]

    # Cd and the dominant-pole MIM, top plates on x1 and bi, bottom plates on vmid
    foreach {x y side tab landing net} {48.0 8.0 62.34 60.0 76.0 x1 118.0 50.0 20.0 128.0 76.0 bi} {
        mim $x $y $side $tab $landing
        m4 $tab $landing $track($net)
        v3 $tab $track($net)
        set plate [expr {$x + $side + 1.6}]
        rect metal5 [expr {$plate - 1.1}] 60.0 [expr {$plate + 1.0}] 62.0
        v4 $plate 61.0
        m4 $plate 61.0 $track(vmid)
        v3 $plate $track(vmid)
        lappend reach(vmid) $plate
        lappend reach($net) $tab
    }

    # VDTA ports down to their tracks
    set wiring {
        lis.p a lis.n b lis.nb nb lis.z z_lis lis.pd pd lis.vmid vmid lis.x x1
        inv.p vmid inv.n bs inv.nb nb inv.z z_inv inv.pd pd inv.vmid vmid inv.x bi
        sub.p x1 sub.n bi sub.nb nb sub.z z_sub sub.pd pd sub.vmid vmid sub.x fwd
        refl.p a refl.n x1 refl.z z_refl refl.vmid vmid refl.x refl
    }
    foreach {pin net} $wiring {
        m4 $at($pin) $yv $track($net)
        v3 $at($pin) $track($net)
        lappend reach($net) $at($pin)
    }
    foreach net {x1 bi fwd refl z_lis z_inv z_sub z_refl} { lappend reach($net) $at(r.$net) }
    lappend reach(vmid) [expr {$xr + 32.0}]
    set ports {vmid nb pd a b bs fwd refl}
    foreach net $ports { lappend reach($net) 0.15 }
    foreach net $nets {
        set xs [lsort -real $reach($net)]
        m3 $track($net) [lindex $xs 0] [lindex $xs end]
    }

    # The reflected-wave VDTA stays powered down: tails on vss, parks closed from vdd.
    set x $at(refl.nb)
    v1 $x [expr {$yv + 0.4}] 0.4
    v2 $x [expr {$yv + 0.4}] 0.4
    v3 $x [expr {$yv + 0.4}] 0.4
    set x $at(refl.pd)
    set edge [expr {$x0(refl) + 50.9}]
    set y [expr {$yv - 0.4}]
    m4 $x $y $yv
    v3 $x $y 0.4
    v2 $x $y 0.4
    rect metal2 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    v23 $edge $y
    m4 $edge $y [expr {$yv + 36.1}]
    rect metal3 [expr {$x0(refl) + 49.0}] [expr {$yv + 35.8}] [expr {$edge + 0.15}] [expr {$yv + 36.4}]
    v3 $edge [expr {$yv + 36.1}]

    # ports, on metal in this cell
    set index 1
    pin vdd metal3 1.0 [expr {$yv + 35.8}] 2.0 [expr {$yv + 36.4}] $index
    pin vss metal1 10.0 [expr {$yv + 0.25}] 11.0 [expr {$yv + 0.55}] [incr index]
    foreach net $ports {
        pin $net metal3 0.0 [expr {$track($net) - 0.15}] 0.3 [expr {$track($net) + 0.15}] [incr index]
    }
}

vdta_cell
wave_l1_cell
gds write wave_l1.gds
quit -noprompt
