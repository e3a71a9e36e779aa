# eres: the electronic resistor, two 6/1 um hv pmos (xm1: source and n-well on vcp;
# xm2: source and n-well on a). Each device is split in two 3/1 um halves, drawn
# in a row  dummy m1a m2a m2b m1b dummy  so that both devices share one centroid;
# every half sits in its own n-well inside its own ntap guard ring (its body).
# Wires: the generator's via stubs on metal2, verticals on metal3, buses on metal4.
# Run by make in build/layout/eres/; writes eres.mag and eres.gds.

set W 3      ;# um, one half of the schematic's 6 um
set L 1      ;# um
set FW 2.40  ;# ring centre line, x: 1.02 + 1.38 (one finger, l 1 um)
set FH 4.18  ;# ring centre line, y: w + 1.18
set GAP 2.0  ;# n-well to n-well (n-wells 0.62 um outside the ring line): wells on different nets
set PITCH [expr {$FW + 1.24 + $GAP}]
set BUS_A  6.2    ;# metal4 bus rows above the devices (um, bottom edge)
set BUS_P  7.0
set BUS_N  7.8
set BUSW   0.4

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via2 on a generator stub (x is the stub's centre), metal3 up to a via3 on bus row y
proc riser {x ystub ybus} {
    rect via2 [expr {$x - 0.10}] [expr {$ystub - 0.13}] [expr {$x + 0.10}] [expr {$ystub + 0.13}]
    rect metal3 [expr {$x - 0.15}] [expr {$ystub - 0.20}] [expr {$x + 0.15}] [expr {$ybus + $::BUSW / 2 + 0.20}]
    set yc [expr {$ybus + $::BUSW / 2}]
    rect via3 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
}

# one half: a pmos of one finger; left strip, right strip, gate tied to the left strip,
# ring (body); each argument is the bus row that terminal goes to
proc half {name x0 left right ring} {
    box values ${x0}um 0um ${x0}um 0um
    magic::gencell sg13g2::sg13_hv_pmos $name w $::W l $::L nf 1 guard 1
    set xl [expr {$x0 + 0.51}]
    set xr [expr {$x0 + 1.89}]
    set xc [expr {$x0 + 1.20}]
    # gate to the left strip: the stub carried up, then across to the top gate pad
    rect metal2 [expr {$xl - 0.10}] 3.50 [expr {$xl + 0.10}] 3.955
    rect metal2 [expr {$xl - 0.10}] 3.665 [expr {$xc + 0.39}] 3.955
    riser $xl 2.09 $left
    riser $xr 2.09 $right
    # ring tap: a metal1 pad on the top of the ring, via1 to metal2, then a riser
    rect metal1 [expr {$xc - 0.25}] 4.10 [expr {$xc + 0.25}] 4.75
    rect via1 [expr {$xc - 0.13}] 4.32 [expr {$xc + 0.13}] 4.58
    rect metal2 [expr {$xc - 0.20}] 4.25 [expr {$xc + 0.20}] 4.65
    riser $xc 4.45 $ring
}

load eres -force
snap internal
set x 0
half xd1  $x $BUS_P $BUS_P $BUS_P ; set x [expr {$x + $PITCH}]   ;# dummy, every terminal on vcp
half xm1a $x $BUS_A $BUS_P $BUS_P ; set x [expr {$x + $PITCH}]   ;# m1: drain and gate a, source and well vcp
half xm2a $x $BUS_N $BUS_A $BUS_A ; set x [expr {$x + $PITCH}]   ;# m2: drain and gate vcn, source and well a
half xm2b $x $BUS_N $BUS_A $BUS_A ; set x [expr {$x + $PITCH}]
half xm1b $x $BUS_A $BUS_P $BUS_P ; set x [expr {$x + $PITCH}]
half xd2  $x $BUS_P $BUS_P $BUS_P ; set x [expr {$x + $PITCH}]
set xend [expr {$x - $PITCH + $FW}]

# buses, with the ports labelled on them
foreach {net y} [list a $BUS_A vcp $BUS_P vcn $BUS_N] {
    rect metal4 0.2 $y [expr {$xend - 0.2}] [expr {$y + $BUSW}]
    box values 0.2um ${y}um 1.0um [expr {$y + $BUSW}]um
    label $net c metal4
}
set i 1
foreach net {a vcp vcn} {
    findlabel $net
    port make $i
    incr i
}
select top cell
puts "eres: [box values]"
writeall force
gds write eres.gds
quit -noprompt
