* cpair for the model's fit (simtester/model.py): each capacitor with its series lead as the core
* drives it, from n1 or n2 with the other held at agnd; and one wire load of the core's
* (cparasitic, the kit's corner factor) of 1 pF, so that the model scales the core's wire loads alike
* the deck gives vdd
vagnd agnd 0 dc {vdd/2}
v1 n1 agnd dc 0 ac 0
v2 n2 agnd dc 0 ac 0
xc n1 n2 0 cpair
vw w agnd dc 0 ac 0
xw w 0 cparasitic C=1p
