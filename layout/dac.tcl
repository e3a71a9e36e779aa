# dac: the 5-bit R-string trim DAC, drawn from the kit's Magic device generators.
# Run by `make build/layout/dac.gds` in build/layout/dac/; writes dac.mag and dac.gds.
#
# Floorplan, vdd at the top and vss at the bottom (um):
#   top      n-tap ring (vdd): the upper tree, five levels of 2/0.45 hv pmos, and the bit
#            inverters' pmos, in one n-well
#   middle   the upper string (vlp to vhp, taps at its top edge) over the lower string (vln to
#            vhn, taps at its bottom edge), the one the mirror image of the other
#   bottom   p-tap ring (vss): the lower tree of 1/0.45 hv nmos and the bit inverters' nmos
#   left     the bit lines b, bn and bp of the five bits and the inverters' supply (metal4),
#            from ring to ring over the strings' left end; each bit's inverter pair under them,
#            inside the rings, at the height of the rows it drives
#
# Strings: each of the schematic's 31 segments is drawn as 1 um rppd strips, vertical, 1.7 um
# apart, in order from left to right, with a dummy strip at each end (both heads on the end
# level, vlp/vhp or vln/vhn, so that it is shorted). Each strip's near head (towards its tree)
# takes the current in, and its far head returns it on metal1 in the gap to the near head of the
# next strip, so every strip has the same wire beside it and every tap is at a near head.
# Segments up to the longest fine one (14.52 um) are one strip; the three long ones (RU1, RU2,
# RU31) are equal strips in series, summing to the schematic's length (each extra strip adds its
# heads, about 70 ohm, as the halves of modvcc's rppd do; the taps stay within 0.35 mV of the
# schematic's, benches/dac.sp at typical). Segment k of the lower string lies straight under
# segment k of the upper one, so the two mirrored strings see the same gradient.
#
# Trees: the taps come up (down) on metal2 risers to level 0, whose even and odd switches sit in
# two rows right over the taps they select; each node of level k+1 is a metal2 bar in the channel
# above level k joining its two switches' outputs, and its own switch sits at the bar's middle.
# Every row's gates are one net (a bit line), chained pad to pad on metal1 and out to the left.
# Row 1 of each level (next to the string) holds the switches gated by bp, row 2 those gated by
# bn: the upper tree's even (E) switches, the lower tree's odd (O) ones. Each bit's inverter pair
# sits in the channel just past its level's row 2, so that its outputs reach both rows directly.
# The upper tree's pmos pass the high levels (vdd/2 + vt + vov) and the lower tree's nmos the low
# ones, as in the schematic; a tap sees only gates, so the switches carry no DC current and the
# two strings' taps are their divider ratios.
# Metal1: heads, returns, gate lines; metal2: device stubs, risers, node bars; metal4: bit lines.

units microns
load dac -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

proc g {v} {expr {round($v * 200) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]] [g [expr {min($y1, $y2)}]] [g [expr {max($x1, $x2)}]] [g [expr {max($y1, $y2)}]]
    paint $layer
}
# a 0.2 um via with 0.045 um of both metals all round
proc via {n x y} {
    set lo [lindex {- metal1 metal2 metal3 metal4 metal5} $n]
    set hi [lindex {- metal2 metal3 metal4 metal5 metal6} $n]
    rect $lo [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $hi [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# a via stack from metal1 to metal4, its metal2 and metal3 landings grown to minimum area (0.144 um2)
proc stack14 {x y} {
    via 1 $x $y; via 2 $x $y; via 3 $x $y
    foreach layer {metal2 metal3} {rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]}
}
proc vbus {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc hbus {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
# one device definition from the kit, and its instances placed by their centre
proc mk {name type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}
proc put {def inst x y {orient 0}} {
    box values 0 0 0 0
    if {$orient} {getcell $def $orient child 0 0 parent [g $x] [g $y]} else {getcell $def child 0 0 parent [g $x] [g $y]}
    identify $inst
}
# a tap ring through the kit's guard-ring procedure, on the centre lines x1 y1 x2 y2, 0.4 um wide;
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

# ---------------------------------------------------------------- sizes
# the 31 segments of each string (um, 1 um wide), RU1..RU31 = RD1..RD31, as cells/dac.sch
# has them from tools/dacgen.py's step law; LVS holds the drawing to the schematic
set SEG {34.57 38.51 8.01 8.19 8.37 8.56 8.75 8.95 9.15 9.35 9.56 9.78 9.99 10.22 10.45 10.68
         10.92 11.16 11.41 11.66 11.92 12.18 12.45 12.73 13.01 13.30 13.60 13.90 14.20 14.52 106.81}
set LMAX 14.52   ;# the longest fine segment: no strip is longer
# strip pitch: 1 um strips 0.7 um apart, so that their EXTBlocks (0.18 um round) keep 0.31 um (EXTB.b)
set PS 1.7
set X0 7.8       ;# first strip's centre: the bit lines run over the strings' left end
set YU 15.75     ;# near poly edge of the upper strips; the lower ones are mirrored about y = 0,
                 ;# 0.74 um apart where the longest meet

# the strips: {length segment} for each, a dummy at each end as long as its neighbour
set strips {}
set k 0
foreach l $SEG {
    incr k
    set n [expr {int(ceil($l / $LMAX - 1e-9))}]
    # equal pieces on a 10 nm grid that sum to the segment exactly
    set cents [expr {round($l * 100)}]
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {$cents / $n + ($i < $cents % $n ? 1 : 0)}]
        lappend strips [list [expr {$c / 100.0}] $k]
    }
}
set strips [linsert $strips 0 [list [lindex $strips 0 0] 0]]
lappend strips [list [lindex $strips end 0] 32]
set NS [llength $strips]
proc sx {s} {expr {$::X0 + $s * $::PS}}

# taps: tap t is the near head of the first strip of segment t + 1 (t = 31: the right dummy)
set tapx {}
set prev -1
for {set s 0} {$s < $NS} {incr s} {
    set seg [lindex $strips $s 1]
    if {$seg != $prev && $seg >= 1} {lappend tapx [sx $s]}
    set prev $seg
}
if {[llength $tapx] != 32} {error "dac: [llength $tapx] taps"}

# ---------------------------------------------------------------- strings
# d = +1: the upper string, near heads at the top; d = -1: the lower one, mirrored
set rdefs [dict create]
proc strip_row {d prefix} {
    global strips NS YU
    for {set s 0} {$s < $NS} {incr s} {
        lassign [lindex $strips $s] l seg
        if {![dict exists $::rdefs $l]} {dict set ::rdefs $l [mk R[dict size $::rdefs] rppd w 1 l $l guard 0 bar 0]}
        set x [sx $s]
        put [dict get $::rdefs $l] X$prefix$s $x [expr {$d * ($YU - 0.43 - $l / 2)}]
        # head centres (metal1, 0.29 um tall): near and far
        set yn [expr {$d * ($YU - 0.19)}]
        set yf [expr {$d * ($YU - 0.67 - $l)}]
        # the return: far head across to the gap, along it, into the next strip's near head
        # (a dummy's near head is joined too, so that both its heads are on the end level)
        set xt [expr {$s < $NS - 1 ? [sx [expr {$s + 1}]] : $x}]
        rect metal1 $x [expr {$yf - 0.145}] [expr {$x + 0.95}] [expr {$yf + 0.145}]
        rect metal1 [expr {$x + 0.75}] [expr {$yf - $d * 0.145}] [expr {$x + 0.95}] [expr {$yn + $d * 0.145}]
        set xn [expr {$s == 0 || $s == $NS - 1 ? $x : $x + 0.75}]
        rect metal1 $xn [expr {$yn - 0.145}] [expr {max($xt, $x + 0.95)}] [expr {$yn + 0.145}]
    }
}
strip_row 1 RU
strip_row -1 RD

# ---------------------------------------------------------------- trees
# no vias on the gate pads: the gates are chained on metal1
set pdef [mk SP sg13_hv_pmos w 2 l 0.45 nf 1 guard 0 viagate 0]
set ndef [mk SN sg13_hv_nmos w 1 l 0.45 nf 1 guard 0 viagate 0]
# devices turned 90 degrees: source/drain strips below and above the centre (0.415 um), gate
# pads left and right (pmos 1.22 um, nmos 0.72 um); a riser 1.7 um from a pmos clears its poly.
# A device's gate pads, metal1 grown to minimum area (0.09 um2), 0.185 um clear of its strips:
proc pads {x y po} {
    foreach s {-1 1} {rect metal1 [expr {$x + $s * ($po - 0.105)}] [expr {$y - 0.215}] [expr {$x + $s * ($po + 0.125)}] [expr {$y + 0.215}]}
}
set YRB [expr {$YU + 2.0}]    ;# ring side next to the string (centre line)
set Y10 [expr {$YRB + 1.4}]   ;# row 1 of level 0
# row 2 is 2.0 um past row 1 (its devices 1.7 um to the side; nearer, their thick-oxide markers
# meet in necks under 0.86 um, TGO.f); the channel is 0.9 um past row 2 and 1.0 um short of the
# next row 1, so that an inverter's strips (0.565 um) keep 0.18 um of metal1 from the gate lines
# and its source bridge keeps 0.21 um of metal2 from the next level's via onto row 1
proc y1 {k} {expr {$::Y10 + 3.9 * $k}}    ;# row 1 of level k
proc y2 {k} {expr {[y1 $k] + 2.0}}        ;# row 2
proc yc {k} {expr {[y1 $k] + 2.9}}        ;# channel past level k: its node bars and bit k's inverters
set YRT [expr {[yc 4] + 1.4}]
set XRL 1.0
set XRR [expr {[sx [expr {$NS - 1}]] + 2.7}]
set XE [expr {$XRR + 1.3}]    ;# right edge, where tp and tn leave
# bit lines (metal4), 0.5 um apart: the inverters' supply at 2.2, then b, bn, bp of bit k at
# 2.7 + 0.5 (3k, 3k + 1, 3k + 2). Bit k's inverters sit under the bit lines, 1.7 um past its b
# line (A: gate b, output bn) and 3 um further (B: gate bn, output bp), so that each output lands
# on its row's gate line right of that line's own via stack, and no other bit's stack is at
# their height.
set XS 2.2
proc xbit {k which} {expr {2.7 + 0.5 * (3 * $k + [lsearch {b bn bp} $which])}}
# the supply line's landings, grown to minimum area away from the next line
proc sland {x y} {foreach layer {metal2 metal3} {rect $layer [expr {$x - 0.4}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]}}

# columns: level 0 at the taps; level k + 1 at the middle of the bar joining its two inputs
set cols(0) $tapx
for {set k 1} {$k <= 5} {incr k} {
    set cols($k) {}
    foreach {a b} $cols([expr {$k - 1}]) {lappend cols($k) [g [expr {($a + $b) / 2}]]}
}

# one tree: d = +1 upper (pmos, vdd), d = -1 lower (nmos, vss); out is tp or tn
proc tree {d def po prefix row1parity} {
    global cols YU XS XE
    for {set k 0} {$k < 5} {incr k} {
        set r1 [expr {$d * [y1 $k]}]; set r2 [expr {$d * [y2 $k]}]; set yc [expr {$d * [yc $k]}]
        set ybelow [expr {$k == 0 ? $d * ($YU - 0.3) : $d * [yc [expr {$k - 1}]]}]
        set xs {1 {} 2 {}}
        set j 0
        foreach c $cols($k) {
            set row [expr {$j % 2 == $row1parity ? 1 : 2}]
            set y [expr {$row == 1 ? $r1 : $r2}]
            set eo [expr {$j % 2 ? "O" : "E"}]
            put $def X$prefix${k}$eo[expr {$j / 2}] $c $y 90
            pads $c $y $po
            # input riser from the level below (the tap itself at level 0), output riser to the bar
            vbus metal2 $c $ybelow [expr {$y - $d * 0.4}]
            vbus metal2 $c [expr {$y + $d * 0.4}] [expr {$yc + $d * 0.15}]
            dict lappend xs $row $c
            incr j
        }
        # node bars: the outputs of children 2m and 2m + 1 joined; the last one goes out
        foreach {a b} $cols($k) {rect metal2 [expr {$a - 0.1}] [expr {$yc - 0.15}] [expr {$b + 0.1}] [expr {$yc + 0.15}]}
        if {$k == 4} {rect metal2 [lindex $cols(4) 0] [expr {$yc - 0.15}] $XE [expr {$yc + 0.15}]}
        # gate lines: pad to pad between devices, and from the first device out to the bit line
        foreach row {1 2} net {bp bn} {
            set y [expr {$row == 1 ? $r1 : $r2}]
            set xl [lsort -real [dict get $xs $row]]
            hbus metal1 $y [xbit $k $net] [expr {[lindex $xl 0] - $po}]
            stack14 [xbit $k $net] $y
            foreach a [lrange $xl 0 end-1] b [lrange $xl 1 end] {hbus metal1 $y [expr {$a + $po}] [expr {$b - $po}]}
        }
        # bit k's inverters in the channel: A (b -> bn), B (bn -> bp); near strips face row 2
        set XA [expr {[xbit $k b] + 1.7}]
        set XB [expr {$XA + 3.0}]
        put $def X${prefix}IA$k $XA $yc 90
        put $def X${prefix}IB$k $XB $yc 90
        pads $XA $yc $po
        pads $XB $yc $po
        set near [expr {$yc - $d * 0.415}]
        # A: gate from bit line b; output down to row 2 (bn)
        hbus metal1 $yc [xbit $k b] [expr {$XA - $po}]
        stack14 [xbit $k b] $yc
        rect metal1 [expr {$XA - 0.15}] $near [expr {$XA + 0.15}] $r2
        # B: gate (its right pad) down to row 2 (bn); output on metal2 down to row 1 (bp)
        rect metal1 [expr {$XB + $po - 0.09}] $yc [expr {$XB + $po + 0.09}] $r2
        vbus metal2 $XB $near $r1
        via 1 $XB $r1
        # sources: far strips bridged to the supply line, 0.25 um clear of the stacks beside them
        rect metal2 [expr {$XS - 0.15}] [expr {$yc + $d * 0.40}] [expr {$XB + 0.97}] [expr {$yc + $d * 0.60}]
        set ys [expr {$yc + $d * 0.5}]
        via 2 $XS $ys; via 3 $XS $ys; sland $XS $ys
    }
}
tree 1 $pdef 1.22 SP 0
tree -1 $ndef 0.72 SN 1

# ---------------------------------------------------------------- rings, supplies, bit lines
ring n $XRL $YRB $XRR $YRT
ring p $XRL [expr {-$YRT}] $XRR [expr {-$YRB}]
foreach d {1 -1} {
    vbus metal4 $XS [expr {$d * ([yc 0] + 0.355)}] [expr {$d * ($YRT + 0.145)}]
    stack14 $XS [expr {$d * $YRT}]
}
for {set k 0} {$k < 5} {incr k} {
    foreach net {b bn bp} y [list [yc $k] [y2 $k] [y1 $k]] {vbus metal4 [xbit $k $net] [expr {-$y - 0.145}] [expr {$y + 0.145}]}
}
# the string ends out to the sides on metal3, between each string and its ring
set YP [expr {$YU + 1.0}]
foreach d {1 -1} {
    set y [expr {$d * $YP}]
    via 2 [lindex $tapx 0] $y
    hbus metal3 $y 0.0 [expr {[lindex $tapx 0] + 0.145}] 0.29
    via 2 [lindex $tapx end] $y
    hbus metal3 $y [expr {[lindex $tapx end] - 0.145}] $XE 0.29
}

# ---------------------------------------------------------------- ports, in the subcircuit's order
proc pin {name layer x y} {box values [g $x] [g $y] [g $x] [g $y]; label $name c $layer; port make}
pin vdd metal1 [expr {$XRL + 5.0}] $YRT
pin vss metal1 [expr {$XRL + 5.0}] [expr {-$YRT}]
pin vhp metal3 [expr {$XE - 0.2}] $YP
pin vlp metal3 0.2 $YP
pin vln metal3 0.2 [expr {-$YP}]
pin vhn metal3 [expr {$XE - 0.2}] [expr {-$YP}]
for {set k 0} {$k < 5} {incr k} {pin b$k metal4 [xbit $k b] 0.0}
pin tp metal2 [expr {$XE - 0.2}] [yc 4]
pin tn metal2 [expr {$XE - 0.2}] [expr {-[yc 4]}]

select top cell
puts "dac: [box values]"
writeall force
gds write dac.gds
quit -noprompt
