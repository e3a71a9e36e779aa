* cpair: C1 and C2 at 4 MHz as the core sees them from n1 and n2, and their ratio
* both plates driven together with 1 V ac about agnd, so a coupling between n1 and n2
* carries no current; each plate is its capacitor in series with its lead rppd, Z = 1 / I = R + 1 / (j w C),
* so C = -1 / (w Im(Z)) whatever the lead, and the lead of the series rppd from the phase
vagnd agnd 0 {vdd/2}
v1 n1 agnd dc 0 ac 1
v2 n2 agnd dc 0 ac 1
xc n1 n2 0 cpair

.control
ac lin 1 4meg 4meg
let c1_pf = -1e12 / (2 * pi * 4e6 * imag(1 / (-i(v1))))
let c2_pf = -1e12 / (2 * pi * 4e6 * imag(1 / (-i(v2))))
let r1_ohm = real(1 / (-i(v1)))
let r2_ohm = real(1 / (-i(v2)))
let ratio_err_pct = 100 * (c1_pf / c2_pf - 1)
let lag1_mdeg = 1000 * (90 - 180 / pi * cph(-i(v1)))
print c1_pf c2_pf ratio_err_pct lag1_mdeg r1_ohm r2_ohm
.endc
.end
