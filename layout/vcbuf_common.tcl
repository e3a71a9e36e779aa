# vcbuf_common: what the two control buffers' layouts share (sourced by layout/vcbufp.tcl and
# layout/vcbufn.tcl; make builds no cell of its own from it).
#
# A buffer is drawn in rows of the kit's transistor generators, every device with its gates
# contacted at the bottom only, so that its source and drain strips (the generator's metal2)
# are free above. Wiring has one layer for each direction:
#   metal2  the devices' own vertical strips, and stubs from a strip up (or a gate pad down) to a track
#   metal3  horizontal tracks: over a wide device, or in a band above (strips) or below (gates) its row
#   metal4  vertical risers between the rows' tracks
# Supplies are the tap rings (metal1); a track reaches its ring through a via stack (tap).
# Every track, riser and stub is recorded with its net, and the script stops before it writes
# the layout if two nets' shapes on one layer come closer than the spacing below.

units microns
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
proc hbus {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vbus {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
# TopVia1 (0.42 um cut) between a metal5 island and TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
# one device definition from the kit, and its instance placed by its origin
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
# a tap ring through the kit's guard-ring procedure on the centre lines x1 y1 x2 y2, 0.4 um wide
# (a lone side's thick-oxide marker 0.86 um, TGO.f); an n ring gets its well over the whole inside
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

# ---------------------------------------------------------------- devices
# mos NAME TYPE W L NF X YBOT ?OV?: a kit transistor centred on X, its diffusion from YBOT up, its
# gates contacted at the bottom (pads 0.22 um under the diffusion). Strips and gates are numbered
# from the left; with OV 0 each finger has its own two strips (2i left, 2i + 1 right of finger i).
proc mos {name type w l nf x ybot {ov 1}} {
    set yc [expr {$ybot - 0.095 + $w / 2.0}]
    put [mk $name $type w $w l $l nf $nf guard 0 topc 0 botc 1 doverlap $ov] $name $x $yc
    set ::D($name) [list $x $ybot $w $l $nf $ov]
}
proc sx {name k} {
    lassign $::D($name) x ybot w l nf ov
    if {$ov} {return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]}
    set xf [expr {$x + ($k / 2 - ($nf - 1) / 2.0) * ($l + 0.89)}]
    return [expr {$xf + (($k % 2) ? 1 : -1) * ($l / 2.0 + 0.19)}]
}
proc gx {name i} {
    lassign $::D($name) x ybot w l nf ov
    if {$ov} {return [expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}]}
    return [expr {$x + ($i - ($nf - 1) / 2.0) * ($l + 0.89)}]
}
# a dummy of one finger beside a matched strip, its strips and gate on the rail:
# 0.9 um of gap to the strip's outer diffusion strip, the same w and l
proc dummy {name type w l x ybot rail ysd ygate} {
    mos $name $type $w $l 1 $x $ybot
    sd $name 0 $rail $ysd; sd $name 1 $rail $ysd; gt $name 0 $rail $ygate
}
proc dpitch {l nf} {expr {$nf / 2.0 * ($l + 0.38) + 0.9 + $l / 2.0 + 0.19}}

proc ytop {name} {lassign $::D($name) x ybot w; expr {$ybot + $w}}
proc ybot {name} {lindex $::D($name) 1}

# ---------------------------------------------------------------- wiring, recorded by net
# at NET Y X: the track of NET at Y reaches X
proc at {net y x} {
    set k "$net,[g $y]"
    if {[info exists ::T($k)]} {
        lassign $::T($k) a b
        set ::T($k) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::T($k) [list $x $x]
    }
}
proc m2 {net x y1 y2 {w 0.2}} {
    rect metal2 [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
    lappend ::S [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}
# sd DEV K NET Y: strip K onto the track at Y, over the diffusion or by a stub above it
proc sd {dev k net y} {
    set x [sx $dev $k]
    set yt [ytop $dev]
    if {$y < [ybot $dev] + 0.25} {error "sd $dev $k $net: track $y under the strip"}
    if {$y > $yt - 0.25} {m2 $net $x [expr {$yt - 0.3}] $y}
    via 2 $x $y
    at $net $y $x
}
# gt DEV I NET Y: gate I's pad down to the track at Y (at least 0.4 um under the pad, for metal2 area);
# the stub is as wide as the via's landing, so that no notch is left between landing and pad (M2.b)
proc gt {dev i net y} {
    set x [gx $dev $i]
    set yg [expr {[ybot $dev] - 0.22}]
    if {$y > $yg - 0.4} {error "gt $dev $i $net: track $y too close under the pad"}
    m2 $net $x $y $yg 0.29
    via 2 $x $y
    at $net $y $x
}
# riser NET X {Y ...} ?{Y ...}?: metal4 at X from the lowest to the highest track, a via3 onto each;
# it also runs through the second list's points (a capacitor's island, which has its own via4)
proc riser {net x ys {thru {}}} {
    set all [lsort -real [concat $ys $thru]]
    set y1 [lindex $all 0]; set y2 [lindex $all end]
    vbus metal4 $x [expr {$y1 - 0.145}] [expr {$y2 + 0.145}] 0.3
    foreach y $ys {via 3 $x $y; at $net $y $x}
    lappend ::R [list $net $x $y1 $y2]
}
# tap NET X Y: a track down to its tap ring's metal1 (via1 and via2 on the ring's centre line)
# (its metal2 grown along the ring to minimum area, M2.d)
proc tap {net x y} {
    via 1 $x $y; via 2 $x $y; at $net $y $x
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
}
# pad4 NET X Y: a metal4 landing that is no riser (a via4 above it), recorded as one
proc pad4 {net x y} {lappend ::R [list $net $x $y $y]}

# draw every track (0.3 um metal3, at least 0.6 um long), after checking that no two nets'
# tracks, risers or stubs come within 0.3 um of each other
proc tracks {} {
    set bad 0
    set ts {}
    foreach k [array names ::T] {
        lassign [split $k ,] net y
        lassign $::T($k) a b
        if {$b - $a < 0.3} {set m [expr {($a + $b) / 2}]; set a [expr {$m - 0.15}]; set b [expr {$m + 0.15}]}
        lappend ts [list $net $y [expr {$a - 0.15}] [expr {$b + 0.15}]]
    }
    foreach t1 $ts {
        foreach t2 $ts {
            lassign $t1 n1 y1 a1 b1; lassign $t2 n2 y2 a2 b2
            if {$n1 ne $n2 && abs($y1 - $y2) < 0.6 - 1e-6 && $a1 < $b2 + 0.3 && $a2 < $b1 + 0.3 && [string compare $n1 $n2] < 0} {
                puts "CLASH metal3: $n1 at $y1 ($a1..$b1) and $n2 at $y2 ($a2..$b2)"; incr bad
            }
        }
    }
    foreach r1 $::R {
        foreach r2 $::R {
            lassign $r1 n1 x1 a1 b1; lassign $r2 n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.6 - 1e-6 && $a1 < $b2 + 0.6 && $a2 < $b1 + 0.6 && [string compare $n1 $n2] < 0} {
                puts "CLASH metal4: $n1 at $x1 ($a1..$b1) and $n2 at $x2 ($a2..$b2)"; incr bad
            }
        }
    }
    foreach s1 $::S {
        foreach s2 $::S {
            lassign $s1 n1 x1 a1 b1; lassign $s2 n2 x2 a2 b2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.6 - 1e-6 && $a1 < $b2 + 0.45 && $a2 < $b1 + 0.45 && [string compare $n1 $n2] < 0} {
                puts "CLASH metal2: $n1 at $x1 ($a1..$b1) and $n2 at $x2 ($a2..$b2)"; incr bad
            }
        }
    }
    if {$bad} {puts "vcbuf: $bad clashes, no layout written"; quit -noprompt}
    foreach t $ts {lassign $t net y a b; hbus metal3 $y $a $b}
}

# a cap_cmim centred on (X, Y), side W; its top plate out through a TopMetal1 tab towards
# DIR (l r b t) to a metal5 island and a via4 onto metal4 (the island's centre is returned)
proc mim {name w x y dir {along 0}} {
    put [mk $name cap_cmim w $w l $w] $name $x $y
    set e [expr {$w / 2.0 + 0.6}]
    switch $dir {
        r {set xi [expr {$x + $e + 0.7}]; set yi [expr {$y + $along}]
           rect metal6 $x [expr {$yi - 0.82}] [expr {$xi + 0.7}] [expr {$yi + 0.82}]}
        l {set xi [expr {$x - $e - 0.7}]; set yi [expr {$y + $along}]
           rect metal6 [expr {$xi - 0.7}] [expr {$yi - 0.82}] $x [expr {$yi + 0.82}]}
        t {set xi [expr {$x + $along}]; set yi [expr {$y + $e + 0.7}]
           rect metal6 [expr {$xi - 0.82}] $y [expr {$xi + 0.82}] [expr {$yi + 0.7}]}
        b {set xi [expr {$x + $along}]; set yi [expr {$y - $e - 0.7}]
           rect metal6 [expr {$xi - 0.82}] [expr {$yi - 0.7}] [expr {$xi + 0.82}] $y}
    }
    topvia $xi $yi
    via 4 $xi $yi
    return [list $xi $yi]
}
# a via4 from a bottom plate (metal5) onto a metal4 landing and a via3 onto a track
# (the metal4 between them grown to minimum area, M4.d)
proc plate {net x y} {
    via 4 $x $y; via 3 $x $y; at $net $y $x; pad4 $net $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# an rppd of N segments of W by LS in series (LVS merges them), at a pitch of 1.2 um from X,
# centred on Y; neighbours joined at alternate ends by metal1, the first joint at the bottom.
# The contact pads' metal2 is grown away from the body to minimum area. Returns the y of the
# two free ends' pads (the first segment's top, and the last one's top or bottom).
proc rseg {name n w ls x y} {
    set def [mk $name rppd w $w l $ls guard 0 bar 0]
    set hc [expr {$ls / 2.0 + 0.24}]   ;# the contact pads' centre lines
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + 1.2 * $k}]
        put $def ${name}_$k $xk $y
        rect metal2 [expr {$xk - 0.18}] [expr {$y + $hc - 0.185}] [expr {$xk + 0.18}] [expr {$y + $hc + 0.36}]
        rect metal2 [expr {$xk - 0.18}] [expr {$y - $hc - 0.36}] [expr {$xk + 0.18}] [expr {$y - $hc + 0.185}]
        if {$k < $n - 1} {
            set yj [expr {($k % 2) ? $y + $hc : $y - $hc}]
            rect metal1 [expr {$xk - 0.23}] [expr {$yj - 0.145}] [expr {$xk + 1.2 + 0.23}] [expr {$yj + 0.145}]
        }
    }
    set ytop [expr {$y + $hc + 0.1}]
    set yend [expr {($n % 2) ? $y - $hc - 0.1 : $ytop}]
    return [list $ytop $yend]
}

# ports in the subcircuit's order: a label on metal, made a port
set ::portn 0
proc pin {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make [incr ::portn]
}
