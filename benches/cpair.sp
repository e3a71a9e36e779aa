* cpair: C1 and C2 at 4 MHz as the core sees them from n1 and n2, and their ratio
* both plates driven together with 1 V ac about agnd, so a coupling between n1 and n2
* carries no current; C = Im(I) / (2 pi f), and the lag of the series rppd from the phase
vagnd agnd 0 {vdd/2}
v1 n1 agnd dc 0 ac 1
v2 n2 agnd dc 0 ac 1
xc n1 n2 0 cpair

.control
ac lin 1 4meg 4meg
let c1_pf = 1e12 * imag(-i(v1)) / (2 * pi * 4e6)
let c2_pf = 1e12 * imag(-i(v2)) / (2 * pi * 4e6)
let ratio_err_pct = 100 * (c1_pf / c2_pf - 1)
let lag1_mdeg = 1000 * (90 - 180 / pi * cph(-i(v1)))
print c1_pf c2_pf ratio_err_pct lag1_mdeg
.endc
.end
