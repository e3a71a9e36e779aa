# cpair: C1 and C2, 5 pF each, as eight 1.25 pF cap_cmim units (28.85 um square) in two rows,
#   bottom row  c1a c2a c2b c1b      (a b b a)
#   top row     c2c c1c c1d c2d      (b a a b)
# so that C1 and C2 share one centroid. Each unit's top plate reaches its own lead rppd
# (RW/RL below, in the channel between the rows) through a TopMetal1 tab and a via stack; the
# rppd's other end goes to the n1 or n2 bus (metal3) in the middle of the channel, so each
# unit sees the same wire. Bottom plates (metal5) are vss, joined by straps; each rppd sits
# in its own ptap guard ring, tied to vss. A ring of dummy units (4 um strips, both plates
# on vss) 3 um outside the array gives the outer units the same neighbours as the inner ones.
# Run by make in build/layout/cpair/; writes cpair.mag and cpair.gds.

set CAP 28.85         ;# um, mim side of one unit (schematic)
# each unit's rppd (schematic), width and length between its heads: C1's carry the lead of
# both integrators, C2's are short (the bandpass takes its current from C2's node, and a lead
# there would turn it against the input's copy and move the notch off the peak)
set RW1 0.5
set RL1 6.27
set RW2 4.0
set RL2 1.0
set RL [expr {max($RL1, $RL2)}]   ;# the longer sets the channel
set PLATE 30.05       ;# its metal5 bottom plate (mim + 0.6 each side)
set PX [expr {$PLATE + 2.0}]   ;# unit pitch; 2 um keeps the top plates 1.64 um apart (TM1.b)
set RX 12.5           ;# rppd ring origin within a column
# the channel between the rows, from the bottom up: the lower rppd rings (up to RL + 1.98 um tall,
# their bottoms in line),
# the n1 bus, the shield, the n2 bus, the upper rppd ring, then the top row
set YRL 31.3          ;# lower rppd ring origin (serves the bottom row)
set N1 [expr {$YRL + $RL + 2.9}]   ;# n1 bus (metal3), 0.6 um
set SH [expr {$N1 + 0.85}]         ;# vss shield (metal3, 0.3 um) between the buses, against n1-n2 coupling
set N2 [expr {$N1 + 1.4}]          ;# n2 bus
set YRU [expr {$N1 + 2.7}]         ;# upper rppd ring origin (serves the top row)
set Y1 [expr {$YRU + $RL + 3.1}]   ;# bottom of the top row
set XEND [expr {3 * $PX + $PLATE}]
set YEND [expr {$Y1 + $PLATE}]
set DUM 4.0           ;# um, mim width of a dummy strip
set DG 3.0            ;# array to dummy plate; the gap is a vss metal5 strap

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc sq {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

# a via stack from metal2 up to metal5 at (x, y)
proc stack25 {x y} { sq via2 $x $y 0.25; sq via3 $x $y 0.25; sq via4 $x $y 0.25 }

# one unit: its cap, its rppd, the top plate tab down (or up) to the rppd's near contact,
# and the rppd's far contact up (or down) to its bus
proc unit {cname rname col row bus rw rl} {
    set x0 [expr {$col * $::PX}]
    set xc [expr {$x0 + $::RX + 0.56 + $rw / 2}]   ;# the rppd's centre line: ring margin + half its width
    if {$row == 0} {
        box values ${x0}um 0um ${x0}um 0um
        magic::gencell sg13g2::cap_cmim $cname w $::CAP l $::CAP
        box values [expr {$x0 + $::RX}]um ${::YRL}um [expr {$x0 + $::RX}]um ${::YRL}um
        magic::gencell sg13g2::rppd $rname w $rw l $rl bar 0
        set ynear [expr {$::YRL + 0.75}]   ;# bottom contact (R2), towards the cap
        set yfar [expr {$::YRL + 1.23 + $rl}]    ;# top contact (R1), towards the buses
        rect metal6 [expr {$xc - 0.9}] 28.5 [expr {$xc + 0.9}] [expr {$ynear + 0.85}]
        set xv [expr {$x0 + $::RX + 0.81}]   ;# the riser on the narrow rppd's centre line, the upper unit's 1.5 um right of it
    } else {
        box values ${x0}um ${::Y1}um ${x0}um ${::Y1}um
        magic::gencell sg13g2::cap_cmim $cname w $::CAP l $::CAP
        set yr [expr {$::YRU + $::RL - $rl}]   ;# ring tops in line, on the strap
        box values [expr {$x0 + $::RX}]um ${yr}um [expr {$x0 + $::RX}]um ${yr}um
        magic::gencell sg13g2::rppd $rname w $rw l $rl bar 0
        set ynear [expr {$yr + 1.23 + $rl}]   ;# top contact (R1), towards the cap
        set yfar [expr {$yr + 0.75}]    ;# bottom contact (R2), towards the buses
        rect metal6 [expr {$xc - 0.9}] [expr {$ynear - 0.85}] [expr {$xc + 0.9}] [expr {$::Y1 + 1.5}]
        set xv [expr {$x0 + $::RX + 2.3}]
    }
    # top plate: TopVia1 onto a metal5 island, then metal4 to metal2 onto the contact
    rect metal5 [expr {$xc - 0.75}] [expr {$ynear - 0.75}] [expr {$xc + 0.75}] [expr {$ynear + 0.75}]
    sq via5 $xc $ynear 0.65
    stack25 $xc $ynear
    # far contact to the bus: a metal2 jog off the contact, a riser and a via2 onto the bus
    rect metal2 [expr {min($xc, $xv) - 0.2}] [expr {$yfar - 0.15}] [expr {max($xc, $xv) + 0.2}] [expr {$yfar + 0.15}]
    set yb [expr {$bus + 0.3}]
    if {$yb > $yfar} { rect metal2 [expr {$xv - 0.2}] [expr {$yfar - 0.15}] [expr {$xv + 0.2}] [expr {$yb + 0.25}] } \
    else { rect metal2 [expr {$xv - 0.2}] [expr {$yb - 0.25}] [expr {$xv + 0.2}] [expr {$yfar + 0.15}] }
    sq via2 $xv $yb 0.25
}

# a dummy unit whose metal5 plate starts at (x, y); its top plate reaches the vss strap
# in the gap on side dir (l r b t) through a TopMetal1 tab and a TopVia1
proc dummy {name x y w l dir} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set xm [expr {$x + ($w + 1.2) / 2}]
    set ym [expr {$y + ($l + 1.2) / 2}]
    switch $dir {
        r { set xv [expr {$x + $w + 1.2 + 1.2}]; rect metal6 [expr {$x + $w}] [expr {$ym - 0.9}] [expr {$xv + 0.8}] [expr {$ym + 0.9}]; sq via5 $xv $ym 0.65 }
        l { set xv [expr {$x - 1.2}];            rect metal6 [expr {$xv - 0.8}] [expr {$ym - 0.9}] [expr {$x + 1.2}] [expr {$ym + 0.9}]; sq via5 $xv $ym 0.65 }
        t { set yv [expr {$y + $l + 1.2 + 1.2}]; rect metal6 [expr {$xm - 0.9}] [expr {$y + $l}] [expr {$xm + 0.9}] [expr {$yv + 0.8}]; sq via5 $xm $yv 0.65 }
        b { set yv [expr {$y - 1.2}];            rect metal6 [expr {$xm - 0.9}] [expr {$yv - 0.8}] [expr {$xm + 0.9}] [expr {$y + 1.2}]; sq via5 $xm $yv 0.65 }
    }
}

load cpair -force
snap internal
unit xc1a xr1a 0 0 $N1 $RW1 $RL1
unit xc2a xr2a 1 0 $N2 $RW2 $RL2
unit xc2b xr2b 2 0 $N2 $RW2 $RL2
unit xc1b xr1b 3 0 $N1 $RW1 $RL1
unit xc2c xr2c 0 1 $N2 $RW2 $RL2
unit xc1c xr1c 1 1 $N1 $RW1 $RL1
unit xc1d xr1d 2 1 $N1 $RW1 $RL1
unit xc2d xr2d 3 1 $N2 $RW2 $RL2

# buses
rect metal3 -0.5 $N1 $XEND [expr {$N1 + 0.6}]
rect metal3 -0.5 $N2 $XEND [expr {$N2 + 0.6}]
rect metal3 -2.45 $SH $XEND [expr {$SH + 0.3}]
sq via3 -2.2 [expr {$SH + 0.15}] 0.25
sq via4 -2.2 [expr {$SH + 0.15}] 0.25

# vss: bottom plates joined across the gaps and to a strap on the left; the guard rings
# joined by metal1 straps along their outer edges, stacked up to that strap
for {set col 0} {$col < 3} {incr col} {
    set xg [expr {$col * $PX + $PLATE}]
    rect metal5 $xg 5 [expr {$xg + 2.0}] 25
    rect metal5 $xg [expr {$Y1 + 5}] [expr {$xg + 2.0}] [expr {$Y1 + 25}]
}
# the dummies and the vss straps in the gaps around the array
set DP [expr {$DUM + 1.2}]
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$col * $PX}]
    dummy xdb$col $x [expr {-$DG - $DP}] $CAP $DUM t
    dummy xdt$col $x [expr {$YEND + $DG}] $CAP $DUM b
}
foreach row {0 1} {
    set y [expr {$row * $Y1}]
    dummy xdl$row [expr {-$DG - $DP}] $y $DUM $CAP r
    dummy xdr$row [expr {$XEND + $DG}] $y $DUM $CAP l
}
rect metal5 -$DG -$DG 0 [expr {$YEND + $DG}]
rect metal5 $XEND -$DG [expr {$XEND + $DG}] [expr {$YEND + $DG}]
rect metal5 0 -$DG $XEND 0
rect metal5 0 $YEND $XEND [expr {$YEND + $DG}]
set xr [expr {3 * $PX + $RX + 5.2}]
foreach y [list [expr {$YRL}] [expr {$YRU + 1.98 + $RL}]] {
    rect metal1 -2.5 [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    sq via1 -2.0 $y 0.3
    stack25 -2.0 $y
}

# ports on metal
box values -0.5um ${N1}um 0.5um [expr {$N1 + 0.6}]um
label n1 c metal3
box values -0.5um ${N2}um 0.5um [expr {$N2 + 0.6}]um
label n2 c metal3
box values -3.0um 10um -1.0um 12um
label vss c metal5
set i 1
foreach net {n1 n2 vss} { findlabel $net; port make $i; incr i }

select top cell
puts "cpair: [box values]"
writeall force
gds write cpair.gds
quit -noprompt
