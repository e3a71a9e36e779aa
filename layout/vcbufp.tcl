# vcbufp: the vcp control-line buffer (cells/vcbufp.sch), drawn from the kit's Magic device generators.
# Run by `make build/layout/vcbufp.gds` in build/layout/vcbufp/; writes vcbufp.mag and vcbufp.gds.
# The rows, wiring layers and checks are layout/vcbuf_common.tcl's, shared with vcbufn.
#
# Floorplan, vss at the bottom and vdd at the top (um; nmos in one p-tap ring, pmos in one n-well):
#   fs    fold sources m4/m5 17/4 as 8.5/4 halves  d  a b b a  d  (d: dummy on vdd), one centroid
#   p1    the output pair m12/m10 as  a g g a a g g a  on shared out strips, the fold cascodes
#         m7 m6 on the cell's centre line, level shift m13, its source m14
#   mir   mirror m8/m9 1/4 as 0.5/4 halves  d  b a a b  d, sources shared, one centroid
#   pair  error pair m1/m2 10/2.5 as 5/2.5 halves  d  a b b a  d, tail shared, one centroid;
#         the dummies' strips on d1, their gates on vss
#   nb    tail m3 and follower sink m11 (four 2/2 units) in one strip on nb
# C2 (node d) and C1 (node gz) lie over the pair, their vss bottom plates joined, so that the
# pair's two halves see the same metal above them; r1 (15 kohm, four 0.5/7.5 segments) stands
# between C1 and the mirror's output strip (node g), its two ends at the top.

source [file join [file dirname [info script]] vcbuf_common.tcl]
load vcbufp -silent
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# ---------------------------------------------------------------- rings
set XR 30.3                       ;# right ring line; the left one is x = 0
set XC [expr {$XR / 2}]           ;# centre line of the matched rows (mir, fs)
set PT 15.3                       ;# top of the p-tap ring (vss), from y = 0
set NB 17.3; set NT 35.2          ;# the n-tap ring (vdd) and its well
ring p 0 0 $XR $PT
ring n 0 $NB $XR $NT

# ---------------------------------------------------------------- nb: m3 (finger 0) and m11 (fingers 1 to 4), tail vss d vss d vss
mos XNB sg13_hv_nmos 2 2 5 7.1 1.2
foreach k {0 1 2 3 4 5} net {tail vss d vss d vss} y {2.7 1.5 2.1 1.5 2.1 1.5} {sd XNB $k $net $y}
for {set i 0} {$i < 5} {incr i} {gt XNB $i nb 0.5}

# ---------------------------------------------------------------- pair: strips d1 tail d2 tail d1, gates in fb fb in
set xp 10.6
mos XPAIR sg13_hv_nmos 5 2.5 4 $xp 5.5
foreach k {0 1 2 3 4} net {d1 tail d2 tail d1} y {6.0 6.6 7.2 6.6 6.0} {sd XPAIR $k $net $y}
foreach i {0 1 2 3} net {in fb fb in} y {4.8 4.2 4.2 4.8} {gt XPAIR $i $net $y}
set dx [dpitch 2.5 4]
dummy XPD1 sg13_hv_nmos 5 2.5 [expr {$xp - $dx}] 5.5 vss 7.8 3.6
dummy XPD2 sg13_hv_nmos 5 2.5 [expr {$xp + $dx}] 5.5 vss 7.8 3.6

# ---------------------------------------------------------------- mir: strips g vss m vss g, gates all m
# the diode's halves inside, so that node m (the mirror's pole) stays short; g carries C1 anyway
mos XMIR sg13_hv_nmos 0.5 4 4 $XC 12.2
foreach k {0 1 2 3 4} net {g vss m vss g} y {14.4 13.8 13.2 13.8 14.4} {sd XMIR $k $net $y}
foreach i {0 1 2 3} {gt XMIR $i m 11.5}
set dx [dpitch 4 4]
# each dummy's gate to its own side of the ring (10.9 and 10.8), so that no vss track runs the
# row's length beside m's gate track
dummy XMD1 sg13_hv_nmos 0.5 4 [expr {$XC - $dx}] 12.2 vss 13.8 10.9
dummy XMD2 sg13_hv_nmos 0.5 4 [expr {$XC + $dx}] 12.2 vss 13.8 10.8

# ---------------------------------------------------------------- p1: output pair, cascodes, level shift
# m12 (vdd to out, gates a) and m10 (out to d, gates g), four 5/0.5 fingers each; vdd to the left ring
mos XOUT sg13_hv_pmos 5 0.5 8 9.0 19.2
foreach k {0 1 2 3 4 5 6 7 8} net {vdd out d out vdd out d out vdd} y {20.7 19.5 20.1 19.5 20.7 19.5 20.1 19.5 20.7} {sd XOUT $k $net $y}
foreach i {0 1 2 3 4 5 6 7} net {a g g a a g g a} y {18.5 17.9 17.9 18.5 18.5 17.9 17.9 18.5} {gt XOUT $i $net $y}
# cascodes as two fingers with strips of their own, m7 (g | d2) and m6 (d1 | m), on the centre
# line between the pair below and the fold sources above: the fold nodes' risers go straight up
# from the pair's tracks to the fold sources' tracks, and m's rises straight from the mirror
mos XCAS sg13_hv_pmos 4 0.5 2 15.1 19.2 0
foreach k {0 1 2 3} net {g d2 d1 m} y {21.9 21.3 20.7 22.5} {sd XCAS $k $net $y}
foreach i {0 1} {gt XCAS $i pc 16.7}
# m13: drain vss, source a, gate d; m14: a vdd a, gates pb, vdd to the right ring
mos XM13 sg13_hv_pmos 4 1 1 18.4 19.2
sd XM13 0 vss 21.9; sd XM13 1 a 21.3; gt XM13 0 d 17.9
mos XM14 sg13_hv_pmos 4 2 2 22.9 19.2
foreach k {0 1 2} net {a vdd a} {sd XM14 $k $net [expr {$net eq "a" ? 21.3 : 22.5}]}
foreach i {0 1} {gt XM14 $i pb 17.9}

# ---------------------------------------------------------------- fs: strips d1 vdd d2 vdd d1, gates all pb
mos XFS sg13_hv_pmos 8.5 4 4 $XC 25.9
foreach k {0 1 2 3 4} net {d1 vdd d2 vdd d1} y {26.5 27.7 27.1 27.7 26.5} {sd XFS $k $net $y}
foreach i {0 1 2 3} {gt XFS $i pb 25.2}
set dx [dpitch 4 4]
dummy XFD1 sg13_hv_pmos 8.5 4 [expr {$XC - $dx}] 25.9 vdd 27.7 24.6
dummy XFD2 sg13_hv_pmos 8.5 4 [expr {$XC + $dx}] 25.9 vdd 27.7 24.6

# ---------------------------------------------------------------- r1, C1, C2
# r1: gz end next to C1's island, g end under the g riser; C1's plate on the right of the pair's
# centre line, C2's on the left, 0.6 um apart about it
set xr1 21.4
lassign [rseg XR1 4 0.5 7.5 $xr1 5.6] yr1
set xr1g [expr {$xr1 + 3 * 1.2}]
via 2 $xr1 $yr1; at gz $yr1 $xr1
via 2 $xr1g $yr1; at g $yr1 $xr1g
lassign [mim XC1 7 [expr {$xp + 0.3 + 4.1}] 7.0 r] xc1 yc1
lassign [mim XC2 6 [expr {$xp - 0.3 - 3.6}] 7.0 b [expr {5.91 - ($xp - 3.9)}]] xc2 yc2
rect metal5 [expr {$xp - 0.3}] 4.0 [expr {$xp + 0.3}] 10.0
plate vss 8.0 3.6
plate vss 16.0 3.6

# ---------------------------------------------------------------- risers between the rows
# the fold nodes' risers 2 um apart, d1's on its cascode strip, m's 1.5 um right of d1's
riser d1   [sx XCAS 2] {6.0 20.7 26.5}
riser d2   13.4  {7.2 21.3 27.1}
riser m    16.9  {11.5 13.2 22.5}
riser g    12.4  {14.4 17.9 21.9}
riser tail 4.2   {2.7 6.6}
riser d    $xc2  {2.1 20.1} $yc2
# d's track from the output pair over the cascodes to m13's gate, away from g's and pc's tracks
# (d to g bypasses the shunt loop: 1.6 fF of it, with d beside g's gate track, raised |Zout| at
# 4 MHz by 40%)
riser d    [gx XM13 0] {17.9 20.1}
riser a    [sx XM13 1] {18.5 21.3}
riser vss  [sx XM13 0] {13.8 21.9}
riser pb   [gx XM14 0] {17.9 25.2}
riser g    $xr1g [list $yr1 14.4]
riser gz   $xc1  $yr1 $yc1

# ---------------------------------------------------------------- supplies: tracks onto the rings
foreach {x y} [list 0 1.5 $XR 1.5 0 3.6 0 7.8 0 10.9 $XR 10.8 0 13.8 $XR 13.8] {tap vss $x $y}
foreach {x y} [list 0 20.7 $XR 22.5 $XR 24.6 0 27.7 $XR 27.7] {tap vdd $x $y}

# ---------------------------------------------------------------- ports, all at the left edge: out beside fb, which it feeds
# at the level above; out's track from the output pair to the edge is the shorter way
set XL -1.0
foreach {net y} {nb 0.5 fb 4.2 in 4.8 nc 16.1 pc 16.7 pb 25.2} {at $net $y $XL}
at out 19.5 $XL
tracks

pin vdd metal1 $XC $NT
pin vss metal1 $XC 0
pin in metal3 $XL 4.8
pin out metal3 $XL 19.5
pin fb metal3 $XL 4.2
pin nb metal3 $XL 0.5
pin pb metal3 $XL 25.2
pin nc metal3 $XL 16.1
pin pc metal3 $XL 16.7

select top cell
puts "vcbufp: [box values]"
writeall force
gds write vcbufp.gds
quit -noprompt
