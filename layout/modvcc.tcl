# modvcc: the MO-DVCC leaf cell, drawn from the kit's Magic device generators.
# Run by `make build/layout/modvcc.gds` in build/layout/modvcc/; writes modvcc.mag and modvcc.gds.
#
# Floorplan, vss at the bottom and vdd at the top (um):
#   top row  y pair and ref pair in one 16-finger strip (ABBA per pair) with a dummy at each end;
#            the nmos mirror load, its cascodes, the kl replica and the nb load, in one p-tap ring
#   psb/psa  pb sources: 16/2 units as two 8/2 fingers about one drain, interleaved, a dummy at each end;
#            pkk (kl, kd half units) at the end of psb
#   pk       pc cascodes (48/1 as nf 4, drains inside) and the zn1 inverter pair PE PN PN PE (3.75/0.6 fingers);
#            the follower mf to the right in its own well, body on its source
#   nk       copy cascodes 48/1 as four 12/1 fingers, A..G G..A twice, a dummy at each end
#   nc       sense diode and copies 12/0.5 as two 6/0.5 fingers, A..G G..A, a dummy at each end
#   rr       their rppd 2/40 as two 2/20 halves in series, A..G G..A, a dummy at each end
# A = n5, B = nr, C = n4, D = n2, E = n3, F = n1, G = nd: the sense diode is at the centre of each row.
# Metal2 is the devices' own vertical strips, metal3 runs along the rows, metal4 between them.
# Rings are drawn 0.8 um off the diffusion: the generator's own ring, with no bottom gate contact,
# leaves the gates too close to the tap's implant (pSD.i, pSD.j). Rppd halves are 0.68 um apart so
# that the EXTBlock grown over each stays 0.31 um from the next (EXTB.b).

units microns
load modvcc -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {box values [g $x1] [g $y1] [g $x2] [g $y2]; paint $layer}
# a 0.2 um via with 0.045 um of both metals all round
proc via {n x y} {
    set lo [lindex {- metal1 metal2 metal3 metal4 metal5} $n]
    set hi [lindex {- metal2 metal3 metal4 metal5 metal6} $n]
    rect $lo [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $hi [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# a metal landing of minimum area (0.144 um2) in a via stack
proc land {layer x y} {rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]}
# via2 on a 0.5 um gate's pad, its metal2 grown away from the device to minimum area
proc gpad {x y} {rect metal2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.4}]; via 2 $x $y}
# TopVia1 (0.42 um cut) between a metal5 island and TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc hbus {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vbus {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
# one device definition from the kit, and its instances placed by their origin (the device centre)
proc mk {name type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}
proc put {def inst x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [g $x] [g $y]
    identify $inst
}
# a tap ring through the kit's guard-ring procedure, on the centre lines x1 y1 x2 y2, 0.4 um wide
# so that a lone side's thick-oxide marker is 0.86 um wide (TGO.f);
# an n ring also gets its well over the whole inside
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set p {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.62}
        rect nwell [expr {$x1 - 0.77}] [expr {$y1 - 0.77}] [expr {$x2 + 0.77}] [expr {$y2 + 0.77}]
    } else {
        set p {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub guard_sub_type psub}
    }
    set cx [g [expr {($x1 + $x2) / 2}]]; set cy [g [expr {($y1 + $y2) / 2}]]
    box values $cx $cy $cx $cy
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sg13g2::ruleset $p {full_metal 1 diff_width 0.4}]
}
# a metal1 tie from a device strip or gate pad to its ring (dummies, sources on a rail)
proc tie {x y1 y2 {hw 0.15}} {rect metal1 [expr {$x - $hw}] $y1 [expr {$x + $hw}] $y2}

# ---------------------------------------------------------------- rr: degeneration rppd
# 16 halves of 2/20 at a 2.7 um pitch: p0, p15 dummies; p1..p7 first halves A..G, p8..p14 second halves G..A.
set rrx 22.15; set rry 17.0
set rrd [mk RR rppd w 2 l 20 guard 0 bar 0]
proc px {p} {expr {$::rrx + ($p - 7.5) * 2.7}}
for {set p 0} {$p < 16} {incr p} {put $rrd XRR$p [px $p] $rry}
ring p 0.3 [expr {$rry - 11.03}] 44.0 [expr {$rry + 11.03}]
set rtop [expr {$rry + 10.28}]; set rbot [expr {$rry - 10.28}]
foreach p {0 15} {
    tie [px $p] $rtop [expr {$rry + 11.0}] 0.5
    tie [px $p] [expr {$rry - 11.0}] $rbot 0.5
}
# second halves' tops to the ring (vss); the halves of a letter meet at the bottom on nested metal2
for {set i 0} {$i < 7} {incr i} {
    set p1 [expr {$i + 1}]; set p2 [expr {14 - $i}]
    tie [px $p2] $rtop [expr {$rry + 11.0}] 0.5
    set ym [expr {1.6 + 0.6 * $i}]
    vbus metal2 [px $p1] [expr {$ym - 0.15}] $rbot 0.3
    vbus metal2 [px $p2] [expr {$ym - 0.15}] $rbot 0.3
    hbus metal2 $ym [expr {[px $p1] - 0.15}] [expr {[px $p2] + 0.15}]
}

# ---------------------------------------------------------------- nc: sense diode and copies
# 16 fingers of 6/0.5 at 1.39: f0, f15 dummies; f1..f7 A..G, f8..f14 G..A; sources outside, drains inside.
set ncx $rrx; set ncy 36.5
put [mk NC sg13_hv_nmos w 6 l 0.5 nf 16 doverlap 0 guard 0 botc 0] XNC $ncx $ncy
proc fc {i} {expr {$::ncx + ($i - 7.5) * 1.39}}
ring p [expr {$ncx - 11.815}] [expr {$ncy - 3.895}] [expr {$ncx + 11.815}] [expr {$ncy + 3.775}]
foreach i {0 15} {
    tie [expr {[fc $i] - 0.44}] [expr {$ncy - 3.9}] [expr {$ncy - 2.9}]
    tie [expr {[fc $i] + 0.44}] [expr {$ncy - 3.9}] [expr {$ncy - 2.9}]
    tie [fc $i] [expr {$ncy + 3.1}] [expr {$ncy + 3.8}] 0.215
    rect metal2 [expr {[fc $i] - 0.145}] [expr {$ncy + 2.98}] [expr {[fc $i] + 0.145}] [expr {$ncy + 3.525}]
}
# sources down on metal2 to a metal3 track per letter, with the top of the letter's first rppd half;
# tracks A (top) to G: a source stub never meets a rppd stub of a lower track
for {set i 0} {$i < 7} {incr i} {
    set yt [expr {32.0 - 0.55 * $i}]
    set xl [expr {[fc [expr {$i + 1}]] - 0.44}]
    set xr [expr {[fc [expr {14 - $i}]] + 0.44}]
    set xp [px [expr {$i + 1}]]
    vbus metal2 $xl [expr {$yt - 0.145}] [expr {$ncy - 3.0}]
    vbus metal2 $xr [expr {$yt - 0.145}] [expr {$ncy - 3.0}]
    vbus metal2 $xp $rtop [expr {$yt + 0.145}]
    hbus metal3 $yt [expr {$xp - 0.15}] [expr {$xr + 0.15}]
    via 2 $xl $yt; via 2 $xr $yt
    # G's two stubs are 0.2 um apart: joined on metal2, one via
    if {$i < 6} {via 2 $xp $yt} else {rect metal2 $xp [expr {$yt - 0.145}] $xl [expr {$yt + 0.145}]}
}
# drains: a metal3 bus per letter in the row, then metal4 up to the cascode sources
set ntr {-2.4 2.4 -1.6 1.6 -0.8 0.8 0}
# the nk row's buses by letter, 0.8 um apart; from the bottom B C A F G E D for the sources and again
# for the drains, so that zp1 and zp3 (and d1 and d3) lie alike on either side of dz (ds)
set nky {}; set ndy {}
foreach slot {2 0 1 6 5 3 4} {lappend nky [expr {42.5 + 0.8 * $slot}]; lappend ndy [expr {48.1 + 0.8 * $slot}]}
for {set i 0} {$i < 7} {incr i} {
    set y [expr {$ncy - 2.5 + 0.55 * $i}]
    set xl [expr {[fc [expr {$i + 1}]] + 0.44}]
    set xr [expr {[fc [expr {14 - $i}]] - 0.44}]
    hbus metal3 $y [expr {$xl - 0.15}] [expr {$xr + 0.15}]
    via 2 $xl $y; via 2 $xr $y
    set xt [expr {$ncx + [lindex $ntr $i]}]
    via 3 $xt $y; vbus metal4 $xt $y [lindex $nky $i]; via 3 $xt [lindex $nky $i]
}
# gates: dz on f3..f12, r on f1 f2 f13 f14
set ygp [expr {$ncy + 3.125}]
hbus metal3 $ygp [expr {[fc 3] - 0.2}] [expr {[fc 12] + 0.2}]
for {set i 3} {$i <= 12} {incr i} {gpad [fc $i] $ygp}
hbus metal3 $ygp [expr {[fc 1] - 0.2}] [expr {[fc 2] + 0.2}]
hbus metal3 $ygp [expr {[fc 13] - 0.2}] [expr {[fc 14] + 0.2}]
foreach i {1 2 13 14} {gpad [fc $i] $ygp}
set yr 40.9
vbus metal3 [fc 1] $ygp $yr 0.3
vbus metal3 [fc 14] $ygp $yr 0.3
hbus metal3 $yr [expr {[fc 1] - 0.15}] [expr {[fc 14] + 0.15}]

# ---------------------------------------------------------------- nk: copy cascodes
# 30 fingers of 12/1 at 1.89: j0, j29 dummies; j1..j14 and j15..j28 each A..G G..A; source left, drain right.
set nkx 29.2; set nkc 48.1
put [mk NK sg13_hv_nmos w 12 l 1 nf 30 doverlap 0 guard 0 botc 0] XNK $nkx $nkc
proc fk {j} {expr {$::nkx + ($j - 14.5) * 1.89}}
ring p [expr {$nkx - 29.045}] [expr {$nkc - 6.895}] [expr {$nkx + 29.045}] [expr {$nkc + 6.775}]
foreach j {0 29} {
    tie [expr {[fk $j] - 0.69}] [expr {$nkc - 6.9}] [expr {$nkc - 5.9}]
    tie [expr {[fk $j] + 0.69}] [expr {$nkc - 6.9}] [expr {$nkc - 5.9}]
    tie [fk $j] [expr {$nkc + 6.1}] [expr {$nkc + 6.8}] 0.44
}
for {set i 0} {$i < 7} {incr i} {
    hbus metal3 [lindex $nky $i] 2.7 55.85
    hbus metal3 [lindex $ndy $i] 2.7 55.85
}
# the dz drain bus goes on to the follower
hbus metal3 [lindex $ndy 6] 55.85 61.05
for {set j 1} {$j <= 28} {incr j} {
    set k [expr {$j <= 14 ? $j - 1 : $j - 15}]
    set i [expr {$k < 7 ? $k : 13 - $k}]
    via 2 [expr {[fk $j] - 0.69}] [lindex $nky $i]
    via 2 [expr {[fk $j] + 0.69}] [lindex $ndy $i]
}
set ykd [expr {$nkc + 6.125}]
hbus metal3 $ykd [expr {[fk 1] - 0.4}] 56.15
for {set j 1} {$j <= 28} {incr j} {via 2 [fk $j] $ykd}
# r and dz down to the nc gates
set xr [expr {[fc 1] + 0.8}]
via 3 $xr $yr; vbus metal4 $xr $yr [lindex $ndy 1]; via 3 $xr [lindex $ndy 1]
set xd [expr {$ncx + 3.6}]
via 3 $xd $ygp; vbus metal4 $xd $ygp [lindex $ndy 6]; via 3 $xd [lindex $ndy 6]

# ---------------------------------------------------------------- pk row: pc cascodes and the zn1 inverter pair
set pky 63.7
set pkd [mk PK sg13_hv_pmos w 12 l 1 nf 4 guard 0 botc 0]
set pkn {XPEK XPNK XPRK XP1K XP2K XP3K XPSK}
for {set i 0} {$i < 7} {incr i} {
    set pkx($i) [expr {9.4 + 6.6 * $i}]
    put $pkd [lindex $pkn $i] $pkx($i) $pky
}
# pe pn: 3.75/0.6 fingers at 0.98, high enough for the es and s4 buses
set penx 3.75; set peny 60.65
put [mk PEN sg13_hv_pmos w 3.75 l 0.6 nf 4 guard 0 botc 0] XPEN $penx $peny
proc cpe {k} {expr {$::penx + ($k - 2) * 0.98}}
set pkb [expr {$pky - 6.895}]; set pkt [expr {$pky + 6.775}]
ring n 0.55 $pkb 52.71 $pkt
foreach k {1 3} {tie [cpe $k] [expr {$pkb - 0.05}] [expr {$peny - 1.775}]}
# drains (ypd) down to the nk drain buses; sources (yps) up to the pb sources
set ypd 59.1; set yps 68.7
set nkdrain {2 0 1 5 3 4}
for {set i 0} {$i < 7} {incr i} {
    set c $pkx($i)
    hbus metal3 $ypd [expr {$c - 1.53}] [expr {$c + 1.53}]
    via 2 [expr {$c - 1.38}] $ypd; via 2 [expr {$c + 1.38}] $ypd
    if {$i < 6} {
        set xt [expr {$c - 0.69}]
        set yb [lindex $ndy [lindex $nkdrain $i]]
        via 3 $xt $ypd; vbus metal4 $xt $yb $ypd; via 3 $xt $yb
    }
    if {$i >= 2} {
        hbus metal3 $yps [expr {$c - 2.91}] [expr {$c + 2.91}]
        foreach k {0 2 4} {via 2 [expr {$c + ($k - 2) * 1.38}] $yps}
        via 3 [expr {$c + 0.69}] $yps
    }
}
# es: pen c0 c4 to the pe cascode sources; s4: pen c2 to the pn cascode sources
hbus metal3 61.1 [expr {[cpe 0] - 0.15}] [expr {$pkx(0) + 2.91}]
foreach x [list [cpe 0] [cpe 4] [expr {$pkx(0) - 2.76}] $pkx(0) [expr {$pkx(0) + 2.76}]] {via 2 $x 61.1}
hbus metal3 62.1 [expr {[cpe 2] - 0.15}] [expr {$pkx(1) + 2.91}]
foreach x [list [cpe 2] [expr {$pkx(1) - 2.76}] $pkx(1) [expr {$pkx(1) + 2.76}]] {via 2 $x 62.1}
# e: the pe/pn gates to the pe cascode drain
set yeg [expr {$peny + 2.0}]
hbus metal3 $yeg [expr {$penx - 1.7}] [expr {$pkx(0) - 1.23}]
for {set k 0} {$k < 4} {incr k} {gpad [expr {$penx + ($k - 1.5) * 0.98}] $yeg}
via 2 [expr {$pkx(0) - 1.38}] $yeg
# pc on every cascode gate, out to the left edge
set ypc [expr {$pky + 6.125}]
hbus metal3 $ypc 0.0 [expr {$pkx(6) + 2.27}]
for {set i 0} {$i < 7} {incr i} {for {set k 0} {$k < 4} {incr k} {via 2 [expr {$pkx($i) + ($k - 1.5) * 1.38}] $ypc}}
# the copy outputs out to the left edge: zn1, zp1, zp2, zp3
foreach i {1 3 4 5} yz {55.4 55.95 56.5 57.05} {
    set xt [expr {$pkx($i) - 0.69}]
    hbus metal3 $yz 0.0 [expr {$xt + 0.15}]
    via 3 $xt $yz
}

# ---------------------------------------------------------------- mf: the x follower in its own well, ring on x
# 16/0.4 fingers at 0.78, their bottom on the pk devices' bottom; the well grows up under cc
set mfx 59.0; set mfy 65.7
put [mk MF sg13_hv_pmos w 16 l 0.4 nf 4 guard 0 botc 0] XMF $mfx $mfy
proc cmf {k} {expr {$::mfx + ($k - 2) * 0.78}}
ring n [expr {$mfx - 2.71}] [expr {$mfy - 8.895}] [expr {$mfx + 2.71}] [expr {$mfy + 8.775}]
foreach k {1 3} {tie [cmf $k] [expr {$mfy - 8.95}] [expr {$mfy - 7.9}]}
# x: the x cascode drain bus runs on to the follower source, and out to the right edge
hbus metal3 $ypd [expr {$pkx(6) + 1.5}] 65.0
foreach k {1 3} {via 2 [cmf $k] $ypd}
hbus metal3 60.1 [expr {[cmf 0] - 0.15}] 61.05
foreach k {0 2 4} {via 2 [cmf $k] 60.1}
set ymg [expr {$mfy + 8.125}]
hbus metal3 $ymg [expr {[cmf 0] + 0.24}] 61.95
for {set k 0} {$k < 4} {incr k} {gpad [expr {$mfx + ($k - 1.5) * 0.78}] $ymg}

# ---------------------------------------------------------------- psa, psb: pb sources
# psa: dummy, ta sx s1 s2 s3 sr sx s1 ta, dummy; psb: dummy, tb s2 s3 sr sx s1 s2 s3 sr tb, dummy; pkk: kl vdd kd
set psay 75.37; set psby 85.04
put [mk PSA sg13_hv_pmos w 8 l 2 nf 20 guard 0 botc 0] XPSA 25.3 $psay
put [mk PSB sg13_hv_pmos w 8 l 2 nf 22 guard 0 botc 0] XPSB 27.7 $psby
put [mk PKK sg13_hv_pmos w 8 l 2 nf 2 guard 0 botc 0] XPKK 57.16 $psby
ring n 0.55 $pkt 50.05 [expr {$psay + 4.775}]
ring n 0.55 [expr {$psay + 4.775}] 60.49 [expr {$psby + 4.775}]
set trunk(sx) 49.69; set trunk(s1) 29.89; set trunk(s2) 36.49; set trunk(s3) 43.09; set trunk(sr) 23.29
set trunk(ta) 9.0; set trunk(tb) 24.5
foreach {row cx cy nf units nets} {
    a 25.3 75.37 20 {ta sx s1 s2 s3 sr sx s1 ta} {ta sx s1 s2 s3 sr}
    b 27.7 85.04 22 {tb s2 s3 sr sx s1 s2 s3 sr tb} {tb s2 s3 sr sx s1}
} {
    set half [expr {$nf / 2}]
    foreach k [list 0 $nf] {tie [expr {$cx + ($k - $half) * 2.38}] [expr {$cy - 4.9}] [expr {$cy - 3.9}]}
    foreach gi [list 0 [expr {$nf - 1}]] {tie [expr {$cx + ($gi - $half + 0.5) * 2.38}] [expr {$cy + 4.1}] [expr {$cy + 4.8}] 0.5}
    for {set k 1} {$k < $nf} {incr k 2} {tie [expr {$cx + ($k - $half) * 2.38}] [expr {$cy - 4.9}] [expr {$cy - 3.9}]}
    set m 0
    foreach n $nets {
        set y [expr {$cy - 3.4 + 0.55 * $m}]
        set xs [list $trunk($n)]
        set u 1
        foreach un $units {
            if {$un eq $n} {
                set x [expr {$cx + (2 * $u - $half) * 2.38}]
                lappend xs $x
                via 2 $x $y
            }
            incr u
        }
        set xs [lsort -real $xs]
        hbus metal3 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
        via 3 $trunk($n) $y
        set ybus($row,$n) $y
        incr m
    }
    set ypb($row) [expr {$cy + 4.125}]
    for {set gi 1} {$gi < $nf - 1} {incr gi} {via 2 [expr {$cx + ($gi - $half + 0.5) * 2.38}] $ypb($row)}
}
foreach n {sx s1 s2 s3 sr} {vbus metal4 $trunk($n) $yps $ybus(b,$n)}
# pb: both pad rows, the pkk gates, out to the left edge
hbus metal3 $ypb(a) 4.8 48.0
hbus metal3 $ypb(b) 0.0 58.6
foreach x {55.97 58.35} {via 2 $x $ypb(b)}
via 3 5.6 $ypb(a); vbus metal4 5.6 $ypb(a) $ypb(b); via 3 5.6 $ypb(b)
# pkk: its vdd source (c1) to the ring; kl (c0) and kd (c2) on the psb row's first two tracks
tie 57.16 [expr {$psby - 4.9}] [expr {$psby - 3.9}]
set ykl $ybus(b,s2); set ykk $ybus(b,tb)
hbus metal3 $ykl 46.15 54.93; via 2 54.78 $ykl; via 3 46.3 $ykl
hbus metal3 $ykk 55.85 59.69; via 2 59.54 $ykk; via 3 56.0 $ykk
# kd: down to the nk gates and the kd replica
vbus metal4 56.0 38.8 $ykk
via 3 56.0 $ykd

# ---------------------------------------------------------------- top row: input pairs
# c0..c16: na ta g ta na ta g ta na | tb g tb na tb g tb na; gates y1 y2 y2 y1 y1 y2 y2 y1 | ref xfb xfb ref ref xfb xfb ref
set prx 15.17; set pry 94.7
put [mk PAIR sg13_hv_pmos w 8 l 1 nf 16 guard 0] XPAIR $prx $pry
set pdd [mk PDUM sg13_hv_pmos w 8 l 1 nf 1 guard 0 botc 0]
put $pdd XPDUM1 [expr {$prx - 12.63}] $pry
put $pdd XPDUM2 [expr {$prx + 12.63}] $pry
set prb [expr {$psby + 4.775}]; set prt 99.7
ring n 0.55 $prb 29.3 $prt
foreach x [list [expr {$prx - 12.63}] [expr {$prx + 12.63}]] {
    tie [expr {$x - 0.69}] [expr {$prb - 0.05}] [expr {$pry - 3.9}]
    tie [expr {$x + 0.69}] [expr {$prb - 0.05}] [expr {$pry - 3.9}]
    tie $x [expr {$pry + 4.1}] [expr {$prt + 0.05}] 0.44
}
proc cp {k} {expr {$::prx + ($k - 8) * 1.38}}
proc gp {i} {expr {$::prx + ($i - 7.5) * 1.38}}
set yna 93.0; set yg 94.0; set yt 95.0
hbus metal3 $yna [expr {[cp 0] - 0.15}] 36.79
foreach k {0 4 8 12 16} {via 2 [cp $k] $yna}
hbus metal3 $yg [expr {[cp 2] - 0.15}] 61.95
foreach k {2 6 10 14} {via 2 [cp $k] $yg}
hbus metal3 $yt [expr {[cp 1] - 0.15}] [expr {[cp 7] + 0.15}]
hbus metal3 $yt [expr {[cp 9] - 0.15}] [expr {[cp 15] + 0.15}]
foreach k {1 3 5 7 9 11 13 15} {via 2 [cp $k] $yt}
via 3 $trunk(ta) $yt; vbus metal4 $trunk(ta) $ybus(a,ta) $yt
via 3 $trunk(tb) $yt; vbus metal4 $trunk(tb) $ybus(b,tb) $yt
set ytp [expr {$pry + 4.22}]; set ybp [expr {$pry - 4.22}]
foreach {y i0 i1 gl} [list $ytp 0 7 {0 3 4 7} $ytp 8 15 {8 11 12 15} $ybp 1 6 {1 2 5 6} $ybp 9 14 {9 10 13 14}] {
    hbus metal3 $y [expr {[gp $i0] - 0.2}] [expr {[gp $i1] + 0.2}]
    foreach i $gl {via 2 [gp $i] $y}
}
# ports y1 and ref on metal3, y2 and xfb on metal4, all to the top edge
set ytop 101.6
vbus metal3 [gp 0] $ytp $ytop 0.3
vbus metal3 [gp 15] $ytp $ytop 0.3
via 3 [gp 5] $ybp; vbus metal4 [gp 5] $ybp $ytop
via 3 [gp 10] $ybp; vbus metal4 [gp 10] $ybp $ytop

# ---------------------------------------------------------------- top row: mirror load, its cascodes, kl, nb
set nly 96.7
put [mk NLM sg13_hv_nmos w 4 l 0.5 nf 2 guard 0 botc 0] XNLM 33.08 $nly
put [mk NLK sg13_hv_nmos w 8 l 1 nf 2 doverlap 0 guard 0 botc 0] XNLK 36.895 $nly
put [mk NKL sg13_hv_nmos w 2 l 1 nf 1 guard 0 botc 0] XNKL 40.52 $nly
put [mk NKF sg13_hv_nmos w 1 l 3 nf 1 guard 0 botc 0] XNKF 44.2 $nly
put [mk TN sg13_hv_nmos w 4 l 2 nf 1 guard 0 botc 0] XTN 48.38 $nly
set nlb [expr {$nly - 4.895}]
ring p 31.25 $nlb 50.52 [expr {$nly + 4.775}]
foreach x {33.08 45.89 47.19 49.57} {tie $x [expr {$nlb - 0.05}] [expr {$nly - 0.4}]}
# na: nlk f0 drain and the nlm gates
hbus metal3 [expr {$nly + 2.125}] 32.44 33.72
gpad 32.64 [expr {$nly + 2.125}]; gpad 33.52 [expr {$nly + 2.125}]
via 3 33.08 [expr {$nly + 2.125}]; vbus metal4 33.08 $yna [expr {$nly + 2.125}]; via 3 33.08 $yna
via 2 36.64 $yna
# g: nlk f1 drain, then down to the follower gate and cc
via 2 37.15 $yg
via 3 61.8 $yg; vbus metal4 61.8 $ymg $yg; via 3 61.8 $ymg
# ma, mg
hbus metal3 95.2 32.05 35.41; via 2 32.2 95.2; via 2 35.26 95.2
hbus metal3 96.2 33.81 38.68; via 2 33.96 96.2; via 2 38.53 96.2
# kl: nlk gates, nkl diode, nkf gate, from pkk
set ykg [expr {$nly + 4.125}]
hbus metal3 $ykg 35.75 46.45
via 2 35.95 $ykg; via 2 37.84 $ykg
via 3 46.3 $ykg; vbus metal4 46.3 $ykl $ykg
set ynl [expr {$nly + 1.125}]
via 3 40.52 $ykg; vbus metal4 40.52 $ynl $ykg
rect metal3 39.68 [expr {$nly + 0.45}] 40.67 [expr {$ynl + 0.145}]
via 2 39.83 [expr {$nly + 0.6}]; via 2 40.52 $ynl; via 3 40.52 $ynl
set ynf [expr {$nly + 0.625}]
via 3 44.2 $ykg; vbus metal4 44.2 $ynf $ykg
land metal3 44.2 $ynf; via 2 44.2 $ynf; via 3 44.2 $ynf
# kf
hbus metal3 [expr {$nly - 0.3}] 41.06 42.66; via 2 41.21 [expr {$nly - 0.3}]; via 2 42.51 [expr {$nly - 0.3}]
# nb to the top edge
via 2 48.38 [expr {$nly + 2.125}]; vbus metal3 48.38 [expr {$nly + 2.0}] $ytop 0.3

# ---------------------------------------------------------------- kd replica, its rppd lift and clamp, the compensation capacitor
put [mk NKD sg13_hv_nmos w 8 l 1 nf 1 guard 0 botc 0] XNKD 47.0 35.0
# nkc, the clamp on kdf, beside it in the same ring: drain and gate on kdf, source to the ring
put [mk NKC sg13_hv_nmos w 2.6 l 2 nf 1 guard 0 botc 0] XNKC 50.6 32.8
ring p 45.36 30.105 52.8 39.775
via 2 49.41 32.0; gpad 50.6 34.225; vbus metal3 50.6 32.0 34.225 0.3
tie 51.79 30.05 31.7
# rkd 0.5/200 as ten 0.5/20 segments in series at 1.2 um, joined at alternate ends; both ends at the top
set rkd [mk RKD rppd w 0.5 l 20 guard 0 bar 0]
for {set k 0} {$k < 10} {incr k} {put $rkd XRKD$k [expr {45.8 + 1.2 * $k}] 17.0}
for {set k 0} {$k < 9} {incr k} {
    set xa [expr {45.8 + 1.2 * $k}]
    if {$k % 2 == 0} {set y1 6.615} else {set y1 27.095}
    rect metal1 [expr {$xa - 0.23}] $y1 [expr {$xa + 1.2 + 0.23}] [expr {$y1 + 0.29}]
}
# the 0.5 um rppd's contact pads grown outwards to minimum metal2 area
foreach x [list 45.8 47.0 48.2 49.4 50.6 51.8 53.0 54.2 55.4 56.6] {
    rect metal2 [expr {$x - 0.18}] 6.4 [expr {$x + 0.18}] 6.945
    rect metal2 [expr {$x - 0.18}] 27.055 [expr {$x + 0.18}] 27.6
}
# kd: the nkd diode (drain and gate) from the kd trunk
rect metal3 46.16 38.35 56.15 39.27
via 2 46.31 38.55; gpad 47.0 39.125; via 3 56.0 38.8
# kdf: rkd to the nkd source; rkd's other end to vss on the nkd ring
vbus metal2 56.6 27.2 32.15 0.3
hbus metal3 32.0 47.54 56.75; via 2 56.6 32.0; via 2 47.69 32.0
tie 45.8 27.3 30.15 0.23
# dz: nk drain bus, follower drains, cc bottom plate
via 3 60.9 [lindex $ndy 6]; via 3 60.9 60.1; vbus metal4 60.9 [lindex $ndy 6] 74.0
land metal4 60.9 74.0; via 4 60.9 74.0
put [mk CC cap_cmim w 3 l 3] XCC 59.0 74.0
rect metal6 59.0 73.18 62.5 74.82
topvia 61.8 74.0; land metal4 61.8 74.0; via 4 61.8 74.0; vbus metal4 61.8 73.7 $yg

# ---------------------------------------------------------------- supplies
# vss: bottom rail, right rail and ties between the p-tap rings; the n-tap rings (vdd) share their edges
rect metal1 0.0 0.0 64.0 1.0
rect metal1 63.0 0.0 64.0 97.0
rect metal1 0.2 0.5 0.6 6.0
rect metal1 43.8 0.5 44.2 6.0
foreach x {10.5 33.4} {rect metal1 $x 28.0 [expr {$x + 0.4}] 32.6}
foreach x {10.8 33.5} {rect metal1 $x 40.3 [expr {$x + 0.4}] 41.2}
rect metal1 58.2 47.9 64.0 48.3
rect metal1 43.92 27.75 45.6 28.11
rect metal1 50.5 96.5 64.0 96.9

# ---------------------------------------------------------------- ports, in the subcircuit's order
proc pin {name layer x y} {box values [g $x] [g $y] [g $x] [g $y]; label $name c $layer; port make}
pin vdd metal1 0.55 $prt
pin vss metal1 0.5 0.5
pin ref metal3 [gp 15] [expr {$ytop - 0.2}]
pin y1 metal3 [gp 0] [expr {$ytop - 0.2}]
pin y2 metal4 [gp 5] [expr {$ytop - 0.2}]
pin x metal3 64.8 $ypd
pin xfb metal4 [gp 10] [expr {$ytop - 0.2}]
pin zp1 metal3 0.2 55.95
pin zp2 metal3 0.2 56.5
pin zp3 metal3 0.2 57.05
pin zn1 metal3 0.2 55.4
pin nb metal3 48.38 [expr {$ytop - 0.2}]
pin pb metal3 0.2 $ypb(b)
rect metal3 0.0 66.35 1.0 66.65
pin nc metal3 0.2 66.5
pin pc metal3 0.2 $ypc

select top cell
writeall force
gds write modvcc.gds
quit -noprompt
