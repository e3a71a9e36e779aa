# bias: the beta multiplier on rppd with its start-up, the unit bias lines and the span levels,
# drawn from the kit's Magic device generators.
# Run by `make build/layout/bias.gds` in build/layout/bias/; writes bias.mag and bias.gds.
#
# Floorplan, vss at the bottom and vdd at the top, every row in tap rings (its bodies):
#   rows 1-3 the span sinks, l = 8 fingers near 16 um: N10 (the nw diode, A), N9 (vhn, B) and
#            N11 (vln, C) as two-finger units, interleaved over the three rows with the diode's
#            units spread and N11 in the middle of the middle row; a dummy finger at each end
#   row 4    the nt mirror (N2 N3 NT N7, the diode among its copies) and the nb diode N1 with
#            N6, between two dummies, then the nc stack (N4, N5); the start-up (S1, and S2 S3)
#            apart at the right end, in rings of their own
#   row 5    RB as four rppd strips in series with a dummy strip at each end; the beta
#            multiplier's pair as P2A P2B | P1 | P2C P2D, the 4x side's wells on r (its source,
#            as eres) and the 1x side's on vdd, so the two share one centroid, a dummy at each
#            end; the span replicas R2A | R1 | R2B (wells on their sources) and R3A R4 R3B
#            (well on agnd), each group between dummies; then, in the vdd well, the pb mirror
#            (P4 P3 P12, the diode in the middle) between dummies, the pc stack (P6, P7) and the
#            nw cascode P10K
#   row 6    the span sources, l = 4 fingers near 32 um: P11 (the pw diode), P8 (vhp), P13
#            (vlp), P10 (q10) as two-finger units, interleaved D B A B Q B C B B Q B A B D
# Wires: each device's source/drain strips go down on metal2 to one metal3 track per net under
# the row, its gates up on metal2 to one metal3 track per net over the row; a net on more than
# one track, and every port, has a metal4 trunk in the channel at the left edge, where the
# tracks end. A ring is tied to its net's tracks where they cross its left side.
# RB: the schematic's 72.5 um as four strips in series; each of the three extra pairs of heads
# adds 70 ohm in the kit's rppd model (35 ohm a head at 1 um), so the strips are 71.84 um in all
# (0.9% under, within LVS's 1%), which leaves the drawn RB 0.2% over the schematic's 18.8 kohm.

units microns
load bias -silent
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
# one device definition from the kit (cached by its parameters), and its instances placed by their centre
set defs [dict create]
proc mk {type args} {
    set key "$type $args"
    if {![dict exists $::defs $key]} {
        set name D[dict size $::defs]
        box values 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$args
        set def [instance list celldef $name]
        select cell $name
        delete
        dict set ::defs $key $def
    }
    return [dict get $::defs $key]
}
proc put {def inst x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [g $x] [g $y]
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

# ---------------------------------------------------------------- the rows
# a row: segments, each {ring kind, ring net, devices}; a device:
#   {inst nmos|pmos w l nf s d g}  strips s d s d ..., one finger's w is w / nf
#   {inst rppd w l top bottom}     a strip, its heads' nets
# a dummy has every terminal on its ring's net
set RBL 17.96   ;# um, each of RB's four strips (see above)
set A {nmos 32 8 2 vss nw nw}
set B {nmos 31.6 8 2 vss vhn nw}
set C {nmos 30.4 8 2 vss vln nw}
set C1 {nmos 15.2 8 1 vss vln nw}
set DN {nmos 16 8 1 vss vss vss}
proc unitrow {prefix list} {
    set out {}; set k 0
    foreach u $list {lappend out [concat X$prefix$k [set ::$u]]; incr k}
    return $out
}
set rows {}
# rows 1-3: the span sinks, 4 A (N10), 14 B (N9), C and C1 (N11)
lappend rows [list [list p vss [unitrow NS1_ {DN B A B B B A B DN}]]]
lappend rows [list [list p vss [unitrow NS2_ {DN B B C B C1 B B DN}]]]
lappend rows [list [list p vss [unitrow NS3_ {DN B A B B A B DN}]]]
# row 4: the nt mirror and the nb diode, the nc stack; the start-up apart
lappend rows [list \
    [list p vss {
        {XND1 nmos 4 2 1 vss vss vss}
        {XN2 nmos 4 2 1 vss pg nt}
        {XN3 nmos 4 2 1 vss pb nt}
        {XNT nmos 4 2 1 vss nt nt}
        {XN7 nmos 4 2 1 vss pw nt}
        {XN1 nmos 4 2 1 vss nb nb}
        {XN6 nmos 2 2 1 vss pc nb}
        {XND2 nmos 4 2 1 vss vss vss}
        {XN4 nmos 2 1 1 xn nc nc}
        {XN5 nmos 1 6 1 vss xn nc}}] \
    [list n vdd {{XS1 pmos 0.5 60 1 vdd su vss}}] \
    [list p vss {
        {XS2 nmos 4 1 1 vss su nt}
        {XS3 nmos 1 1 1 vss pg su}}]]
# row 5: RB, the beta multiplier's pair, the span replicas; the pb mirror, the pc stack, the nw cascode
lappend rows [list \
    [list p vss [list \
        [list XRD1 rppd 1 $RBL vss vss] \
        [list XRB1 rppd 1 $RBL vdd m1] \
        [list XRB2 rppd 1 $RBL m2 m1] \
        [list XRB3 rppd 1 $RBL m2 m3] \
        [list XRB4 rppd 1 $RBL r m3] \
        [list XRD2 rppd 1 $RBL vss vss]]] \
    [list n r {
        {XPD1 pmos 6 1 1 r r r}
        {XP2A pmos 6 1 1 r nt pg}
        {XP2B pmos 6 1 1 r nt pg}}] \
    [list n vdd {{XP1 pmos 6 1 1 vdd pg pg}}] \
    [list n r {
        {XP2C pmos 6 1 1 r nt pg}
        {XP2D pmos 6 1 1 r nt pg}
        {XPD2 pmos 6 1 1 r r r}}] \
    [list n vlp {
        {XRD3 pmos 6 1 1 vlp vlp vlp}
        {XR2A pmos 6 1 1 vlp agnd agnd}}] \
    [list n vhp {{XR1 pmos 6 1 1 vhp agnd agnd}}] \
    [list n vlp {
        {XR2B pmos 6 1 1 vlp agnd agnd}
        {XRD4 pmos 6 1 1 vlp vlp vlp}}] \
    [list n agnd {
        {XRD5 pmos 6 1 1 agnd agnd agnd}
        {XR3A pmos 6 1 1 agnd vln vln}
        {XR4 pmos 6 1 1 agnd vhn vhn}
        {XR3B pmos 6 1 1 agnd vln vln}
        {XRD6 pmos 6 1 1 agnd agnd agnd}}] \
    [list n vdd {
        {XPD3 pmos 16 2 1 vdd vdd vdd}
        {XP4 pmos 8 2 1 vdd nc pb}
        {XP3 pmos 16 2 1 vdd pb pb}
        {XP12 pmos 16 2 1 vdd nb pb}
        {XPD4 pmos 16 2 1 vdd vdd vdd}
        {XP6 pmos 8 1 1 xp pc pc}
        {XP7 pmos 4 6 1 vdd xp pc}
        {XP10K pmos 64 1 4 q10 nw pc}}]]
# row 6: the span sources, 7 B (P8), 2 A (P11), 2 Q (P10), C (P13)
set PA {pmos 64 4 2 vdd pw pw}
set PB {pmos 62.86 4 2 vdd vhp pw}
set PC {pmos 45.6 4 2 vdd vlp pw}
set PQ {pmos 64 4 2 vdd q10 pw}
set PD {pmos 32 4 1 vdd vdd vdd}
lappend rows [list [list n vdd [unitrow PS_ {PD PB PA PB PQ PB PC PB PB PQ PB PA PB PD}]]]

set PORTS {vdd vss agnd vhp vlp vln vhn nb pb nc pc}

# ---------------------------------------------------------------- placement and terminals
set GAP 1.6      ;# activ to activ in a row: thick-oxide markers 1.06 um apart (TGO.e 0.86)
set RGAP 0.7     ;# rppd strip to strip: their EXTBlocks keep 0.34 um (EXTB.b)
set MARGIN 1.2   ;# ring centre line to the devices
set SEGGAP 3.8   ;# ring line to ring line: n-wells of different nets 2.26 um apart
set TP 0.6       ;# metal3 track pitch
proc pitch {l} {expr {$l + 0.38}}
proc xwidth {dev} {
    if {[lindex $dev 1] eq "rppd"} {return [lindex $dev 2]}
    lassign $dev inst type w l nf
    expr {$nf * [pitch $l] + 0.30}
}
proc height {dev} {expr {[lindex $dev 1] eq "rppd" ? [lindex $dev 3] : double([lindex $dev 2]) / [lindex $dev 4]}}

# first pass: x of every device, the nets of each row's lower (strips) and upper (gates) tracks
set XCH 0.5      ;# channel's first trunk; its width is set once the trunks are known
set nr 0
foreach row $rows {
    set lower {}; set upper {}; set hmax 0
    foreach seg $row {
        lassign $seg kind net devs
        foreach dev $devs {
            set hmax [expr {max($hmax, [height $dev])}]
            if {[lindex $dev 1] eq "rppd"} {
                lassign $dev inst type w l top bot
                if {$top ni $upper} {lappend upper $top}
                if {$bot ni $lower} {lappend lower $bot}
            } else {
                lassign $dev inst type w l nf s d gn
                foreach n [list $s $d] {if {$n ni $lower} {lappend lower $n}}
                if {$gn ni $upper} {lappend upper $gn}
            }
        }
    }
    set rowinfo($nr) [list $lower $upper $hmax]
    incr nr
}
# trunks: every port, and every net on more than one track
set count [dict create]
for {set r 0} {$r < $nr} {incr r} {
    lassign $rowinfo($r) lower upper
    foreach n [concat $lower $upper] {dict incr count $n}
}
set trunks $PORTS
dict for {n c} $count {if {$c > 1 && $n ni $trunks} {lappend trunks $n}}
set k 0
foreach n $trunks {set tx($n) [expr {$XCH + 0.7 * $k}]; incr k}
set X0 [expr {$XCH + 0.7 * $k + 1.5}]   ;# first ring line

# second pass: rows from the bottom up
set yb 0.5
set spans [dict create]   ;# {row level net} -> list of x
proc reach {key x} {dict lappend ::spans $key $x}
for {set r 0} {$r < $nr} {incr r} {
    lassign $rowinfo($r) lower upper hmax
    set row [lindex $rows $r]
    set i 0
    foreach n $lower {set ty($r,lo,$n) [expr {$yb + 0.7 + $TP * $i}]; incr i}
    set y0 [expr {$yb + 0.7 + $TP * ([llength $lower] - 1) + 1.0}]   ;# bottom of every device
    set ypad [expr {$y0 + $hmax + 0.43}]
    set i 0
    foreach n $upper {set ty($r,up,$n) [expr {$ypad + 0.6 + $TP * $i}]; incr i}
    set yt [expr {$ypad + 0.6 + $TP * ([llength $upper] - 1) + 0.7}]
    set x $X0
    foreach seg $row {
        lassign $seg kind rnet devs
        set x1 $x
        set xa [expr {$x1 + $MARGIN}]
        set first 1
        foreach dev $devs {
            set isr [expr {[lindex $dev 1] eq "rppd"}]
            if {!$first} {set xa [expr {$xa + ($isr ? $RGAP : $GAP)}]}
            set first 0
            set wd [xwidth $dev]
            set cx [expr {$xa + $wd / 2}]
            set h [height $dev]
            set cy [expr {$y0 + $h / 2}]
            if {$isr} {
                lassign $dev inst type w l top bot
                put [mk rppd w $w l $l guard 0 bar 0] $inst $cx $cy
                # top head: up on metal2 to its track; bottom head: down to its track
                set yu $ty($r,up,$top)
                rect metal2 [expr {$cx - 0.15}] [expr {$y0 + $l + 0.1}] [expr {$cx + 0.15}] [expr {$yu + 0.145}]
                via 2 $cx $yu; reach [list $r up $top] $cx
                set yl $ty($r,lo,$bot)
                rect metal2 [expr {$cx - 0.15}] [expr {$yl - 0.145}] [expr {$cx + 0.15}] [expr {$y0 - 0.1}]
                via 2 $cx $yl; reach [list $r lo $bot] $cx
            } else {
                lassign $dev inst type w l nf s d gn
                # the generator takes one finger's width; with no bottom gate contact its
                # origin is 0.095 um above the diffusion's centre
                set fw [expr {double($w) / $nf}]
                put [mk sg13_hv_$type w [g $fw] l $l nf $nf guard 0 botc 0] $inst $cx [expr {$cy + 0.095}]
                for {set j 0} {$j <= $nf} {incr j} {
                    set xs [expr {$cx + ($j - $nf / 2.0) * [pitch $l]}]
                    set n [expr {$j % 2 ? $d : $s}]
                    set yl $ty($r,lo,$n)
                    rect metal2 [expr {$xs - 0.1}] [expr {$yl - 0.145}] [expr {$xs + 0.1}] [expr {$y0 + min(0.5, $fw / 2)}]
                    via 2 $xs $yl; reach [list $r lo $n] $xs
                }
                set yu $ty($r,up,$gn)
                for {set j 0} {$j < $nf} {incr j} {
                    set xg [expr {$cx + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]
                    rect metal2 [expr {$xg - 0.15}] [expr {$y0 + $fw + 0.1}] [expr {$xg + 0.15}] [expr {$yu + 0.145}]
                    via 2 $xg $yu; reach [list $r up $gn] $xg
                }
            }
            set xa [expr {$xa + $wd}]
        }
        set x2 [expr {$xa + $MARGIN}]
        ring $kind $x1 $yb $x2 $yt
        # the ring on its net's tracks, where they cross its left side
        foreach lev {lo up} {
            if {[info exists ty($r,$lev,$rnet)]} {
                set y $ty($r,$lev,$rnet)
                via 1 $x1 $y; via 2 $x1 $y
                rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x1 + 0.25}] [expr {$y + 0.15}]
                reach [list $r $lev $rnet] $x1
            }
        }
        set x [expr {$x2 + $SEGGAP}]
        set xmax($r) $x2
    }
    set rowy($r) [list $yb $yt]
    set yb [expr {$yt + $SEGGAP}]
}
set YTOP [expr {$yb - $SEGGAP + 0.5}]

# ---------------------------------------------------------------- tracks and trunks
set tys [dict create]
dict for {key xs} $spans {
    lassign $key r lev n
    set y $ty($r,$lev,$n)
    if {[info exists tx($n)]} {
        lappend xs $tx($n)
        via 3 $tx($n) $y
        dict lappend tys $n $y
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}
foreach n $trunks {
    if {![dict exists $tys $n]} {error "bias: trunk $n reaches no track"}
    set ys [lsort -real [dict get $tys $n]]
    set top [expr {$n in $PORTS ? $YTOP : [lindex $ys end] + 0.145}]
    rect metal4 [expr {$tx($n) - 0.15}] [expr {[lindex $ys 0] - 0.145}] [expr {$tx($n) + 0.15}] $top
}

# ---------------------------------------------------------------- ports, in the subcircuit's order
proc pin {name layer x y} {box values [g $x] [g $y] [g $x] [g $y]; label $name c $layer; port make}
foreach n $PORTS {pin $n metal4 $tx($n) [expr {$YTOP - 0.2}]}

select top cell
puts "bias: [box values]"
writeall force
gds write bias.gds
quit -noprompt
