* eres for the model's fit (simtester/model.py): R and the capacitance at a against the control
* voltage, a pair symmetric about agnd swept over the dacs' span; a held at agnd as x and n3 sit,
* with an ac stimulus; the deck gives vdd and the control level {vce}
vagnd agnd 0 dc {vdd/2}
vcps vcp agnd dc {vce}
vcns agnd vcn dc {vce}
va a agnd dc 0 ac 1
xr a vcp vcn eres
