* The buffer's Verilog-A slew model letting go of the pad: with OE low, or with either supply
* off, a 1 V source behind 1 Mohm must hold the pad at 1 V (the model draws under goff).
* The data toggle meanwhile. Three runs: OE low; VDDIO off; VDD_int off.
.param viov=3.6 vddv=1.8 oev=0
Vio vddio 0 {viov}
Vdd vddi 0 {vddv}
Vin din 0 pulse(0 1.8 5n 100p 100p 10n 20n)
Voe oe 0 {oev}
Vcode pf 0 1.8
Vext ext 0 1
Rext ext pad 1meg
Ndut din oe vss pf vss pf pad vddio vddi vss srmodel
Vss vss 0 0
.model srmodel {{module}} {{params}}
.control
pre_osdi {{osdi}}
reset
tran 20p 40n
meas tran vmin min v(pad) from=2n to=40n
meas tran vmax max v(pad) from=2n to=40n
echo "@@ run 1 vmin $&vmin vmax $&vmax"
destroy all
alterparam oev=1.8
alterparam viov=0
reset
tran 20p 40n
meas tran vmin min v(pad) from=2n to=40n
meas tran vmax max v(pad) from=2n to=40n
echo "@@ run 2 vmin $&vmin vmax $&vmax"
destroy all
alterparam viov=3.6
alterparam vddv=0
reset
tran 20p 40n
meas tran vmin min v(pad) from=2n to=40n
meas tran vmax max v(pad) from=2n to=40n
echo "@@ run 3 vmin $&vmin vmax $&vmax"
destroy all
.endc
.end
