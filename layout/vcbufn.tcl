# vcbufn: the vcn control-line buffer (cells/vcbufn.sch), drawn from the kit's Magic device generators.
# Run by `make build/layout/vcbufn.gds` in build/layout/vcbufn/; writes vcbufn.mag and vcbufn.gds.
# The rows, wiring layers and checks are layout/vcbuf_common.tcl's, shared with vcbufp; the circuit
# is vcbufp's with the polarities exchanged, but its sizes differ and C1 has no series rppd.
#
# Floorplan, vss at the bottom and vdd at the top (um; nmos in one p-tap ring, pmos in one n-well):
#   pb    tail m3 and follower source m11 (four 8/2 units) in one strip on pb, 1.7 um above the pair
#         so that the two rows' p+ implants leave no small hole between them (pSD.l)
#   pair  error pair m1/m2 16/2 as 8/2 halves  d  a b b a  d  (d: dummy on vdd), tail shared, one centroid
#   mir   mirror m8/m9 3/1.3 as 1.5/1.3 halves  d  a b b a  d, sources shared, one centroid
#   c     the output pair m12/m10 as  a g g a  on shared out strips, the fold cascodes m7 m6
#         near the cell's centre line, level shift m13, its sink m14
#   fsb   fold sinks m4/m5 7.5/8 as 3.75/8 halves, a quad in two rows:  b a  over  a b,
#   fsa   each row's halves on one vss strip; long devices, so no dummies: every half has one
#         outer end, and each device one half at each end
# C1 (node g) and C2 (node d) lie over the pair, their vss bottom plates joined, so that the
# pair's two halves see the same metal above them.

source [file join [file dirname [info script]] vcbuf_common.tcl]
load vcbufn -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# ---------------------------------------------------------------- rings
set XR 18.9                       ;# right ring line; the left one is x = 0
set XC [expr {$XR / 2}]           ;# centre line of the matched rows
set PT 16.3                       ;# top of the p-tap ring (vss), from y = 0
set NB 18.3; set NT 43.2          ;# the n-tap ring (vdd) and its well
ring p 0 0 $XR $PT
ring n 0 $NB $XR $NT

# ---------------------------------------------------------------- fsa, fsb: the fold sinks' quad, gates nb
mos XFSA sg13_hv_nmos 3.75 8 2 $XC 1.2
foreach k {0 1 2} net {d1 vss d2} y {1.6 2.2 2.8} {sd XFSA $k $net $y}
foreach i {0 1} {gt XFSA $i nb 0.5}
mos XFSB sg13_hv_nmos 3.75 8 2 $XC 6.05
foreach k {0 1 2} net {d2 vss d1} y {6.4 7.0 7.6} {sd XFSB $k $net $y}
foreach i {0 1} {gt XFSB $i nb 5.35}

# ---------------------------------------------------------------- c: output pair, cascodes, level shift
# m12 (out to vss, gates a) and m10 (out to d, gates g), two 4/0.5 fingers each, at the left edge
# beside out's port; vss to the left ring
mos XOUT sg13_hv_nmos 4 0.5 4 3.125 11.5
foreach k {0 1 2 3 4} net {vss out d out vss} y {13.9 11.8 12.4 11.8 13.9} {sd XOUT $k $net $y}
foreach i {0 1 2 3} net {a g g a} y {10.8 10.2 10.2 10.8} {gt XOUT $i $net $y}
# cascodes as two fingers with strips of their own, m7 (g | d2) and m6 (d1 | m), under the pair's
# and the mirror's centre line: the fold nodes' and m's risers go straight up from the fold sinks'
# tracks; d's track from the output pair to its riser passes between them, 2.1 um from g's
# (d to g is a path around the shunt loop, which raises |Zout|), nc 1.2 um under g's gate track
mos XCAS sg13_hv_nmos 2 1 2 7.91 11.5 0
foreach k {0 1 2 3} net {g d2 d1 m} y {14.5 11.8 13.0 11.8} {sd XCAS $k $net $y}
foreach i {0 1} {gt XCAS $i nc 9.0}
# m13: drain vdd (to the n ring's bottom side), source a, gate d; m14: a vss, gate nb
mos XM13 sg13_hv_nmos 2 1 1 11.625 11.5
sd XM13 0 vdd 11.8; sd XM13 1 a 13.0; gt XM13 0 d 10.2
mos XM14 sg13_hv_nmos 2 2 1 14.895 11.5
sd XM14 0 a 13.0; sd XM14 1 vss 15.1; gt XM14 0 nb 10.2

# ---------------------------------------------------------------- mir: strips m vdd g vdd m, gates all m
# m's strip track next to its gate track, vdd's above it; each dummy's gate to its own side of the
# ring (18.9 and 18.8), so that no vdd track runs the row's length beside m's gate track
mos XMIR sg13_hv_pmos 1.5 1.3 4 $XC 20.2
foreach k {0 1 2 3 4} net {m vdd g vdd m} y {20.5 21.1 22.2 21.1 20.5} {sd XMIR $k $net $y}
foreach i {0 1 2 3} {gt XMIR $i m 19.5}
set dx [dpitch 1.3 4]
dummy XMD1 sg13_hv_pmos 1.5 1.3 [expr {$XC - $dx}] 20.2 vdd 21.1 18.9
dummy XMD2 sg13_hv_pmos 1.5 1.3 [expr {$XC + $dx}] 20.2 vdd 21.1 18.8

# ---------------------------------------------------------------- pair: strips d1 tail d2 tail d1, gates in fb fb in
mos XPAIR sg13_hv_pmos 8 2 4 $XC 24.7
foreach k {0 1 2 3 4} net {d1 tail d2 tail d1} y {25.0 25.6 26.2 25.6 25.0} {sd XPAIR $k $net $y}
foreach i {0 1 2 3} net {in fb fb in} y {24.0 23.4 23.4 24.0} {gt XPAIR $i $net $y}
set dx [dpitch 2 4]
dummy XPD1 sg13_hv_pmos 8 2 [expr {$XC - $dx}] 24.7 vdd 26.8 22.8
dummy XPD2 sg13_hv_pmos 8 2 [expr {$XC + $dx}] 24.7 vdd 26.8 22.8

# ---------------------------------------------------------------- pb: m3 (finger 0) and m11 (fingers 1 to 4), tail vdd d vdd d vdd
mos XPB sg13_hv_pmos 8 2 5 $XC 34.4
foreach k {0 1 2 3 4 5} net {tail vdd d vdd d vdd} y {34.8 36.0 35.4 36.0 35.4 36.0} {sd XPB $k $net $y}
for {set i 0} {$i < 5} {incr i} {gt XPB $i pb 33.7}

# ---------------------------------------------------------------- C1, C2 over the pair, 0.6 um apart about its centre line
set xg 4.9; set xd 12.2
lassign [mim XC1 7.8 [expr {$XC - 0.3 - 4.5}] 28.7 b [expr {$xg - ($XC - 4.8)}]] xc1 yc1
lassign [mim XC2 6 [expr {$XC + 0.3 + 3.6}] 28.7 t [expr {$xd - ($XC + 3.9)}]] xc2 yc2
rect metal5 [expr {$XC - 0.3}] 25.5 [expr {$XC + 0.3}] 31.9
# the bottom plates' vss: a via4 onto the vss riser from the nmos rows
set xv 16.6; set yv 29.0
via 4 $xv $yv

# ---------------------------------------------------------------- risers between the rows
# the fold nodes' risers 1.5 um apart, m's on its cascode strip
riser d1   8.4   {1.6 7.6 13.0 25.0}
riser d2   6.9   {2.8 6.4 11.8 26.2}
riser m    [sx XCAS 3] {11.8 19.5 20.5}
riser g    $xg   {10.2 14.5 22.2} $yc1
riser tail 6.0   {25.6 34.8}
riser d    $xd   {10.2 12.4 35.4} $yc2
riser a    12.9  {10.8 13.0}
riser vdd  [sx XM13 0] {11.8 18.3}
riser nb   15.3  {0.5 5.35 10.2}
riser vss  $xv   15.1 $yv

# ---------------------------------------------------------------- supplies: tracks onto the rings
foreach {x y} [list 0 2.2 $XR 2.2 0 7.0 $XR 7.0 0 13.9 $XR 15.1] {tap vss $x $y}
foreach y {21.1 22.8 26.8 36.0} {tap vdd 0 $y; tap vdd $XR $y}
tap vdd 0 18.9; tap vdd $XR 18.8; tap vdd [sx XM13 0] $NB

# ---------------------------------------------------------------- ports, all at the left edge
set XL -1.0
foreach {net y} {nb 0.5 nc 9.0 out 11.8 pc 17.3 fb 23.4 in 24.0 pb 33.7} {at $net $y $XL}
tracks

pin vdd metal1 $XC $NT
pin vss metal1 $XC 0
pin in metal3 $XL 24.0
pin out metal3 $XL 11.8
pin fb metal3 $XL 23.4
pin nb metal3 $XL 0.5
pin pb metal3 $XL 33.7
pin nc metal3 $XL 9.0
pin pc metal3 $XL 17.3

select top cell
puts "vcbufn: [box values]"
writeall force
gds write vcbufn.gds
quit -noprompt
