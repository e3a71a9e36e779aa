* eres: resistance and second harmonic at +-80 mV
vagnd agnd 0 1.65
vcp vcp 0 2.65
vcn vcn 0 0.65
va a agnd dc 0 ac 1 sin(0 80m 4meg)
xr a vcp vcn eres
.control
op
let iq = -i(va)
print iq
ac lin 1 4meg 4meg
let r_ohm = 1/real(-i(va))
print r_ohm
.endc
.end
