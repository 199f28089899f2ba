* Level shifter: delay of DH from D, both edges, into a 20 fF load, with 100 ps input edges.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
Vio vddio 0 {{vddio_v}}
Vvd vd 0 {{vd_v}}
Vvdn vdn 0 {{vdn_v}}
Vdd vdd 0 {{vdd_v}}
Vin d 0 pulse(0 {{vdd_v}} 2n 100p 100p 4.9n 10n)
Xb gu gl vddio vd vdn vdd 0 {{bias}}
Xdut d dh dhb gu gl vddio vd vdd 0 {{subckt}}
Cl dh 0 20f
.control
tran 2p 23n
let vm = ({{vd_v}} + {{vddio_v}}) / 2
meas tran tr trig v(d) val={{vdd_v}}/2 rise=2 targ v(dh) val=$&vm rise=2
meas tran tf trig v(d) val={{vdd_v}}/2 fall=2 targ v(dh) val=$&vm fall=2
meas tran ibias avg i(vio) from=20n to=22n
echo "@@ tr $&tr tf $&tf iio $&ibias"
.endc
.end
