* eres: small-signal resistance and second harmonic at +-80 mV
vagnd agnd 0 {vdd/2}

* control pair about agnd, 20 mV apart in magnitude (the worst vhp/vhn asymmetry of the bias cell):
* with an exactly symmetric pair of matched devices the even harmonics cancel
vcp vcp 0 {vdd/2+1}
vcn vcn 0 {vdd/2-0.98}
va a agnd dc 0 ac 1 sin(0 80m 4meg)
xr a vcp vcn eres

.control
op
let iq_na = 1e9 * i(va)
print iq_na

ac lin 1 4meg 4meg
let r_ohm = 1 / real(-i(va))
print r_ohm

* the second harmonic is read by trim.post from the waveform written here
tran 1n 2.25u 0 1n
let current = -i(va)
wrdata eres_tran.txt current
.endc
.end
