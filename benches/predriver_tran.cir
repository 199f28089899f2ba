* Pre-driver bench: propagation delay, 20-80% edges and duty cycle into the load.
* One PVT point per deck; the engine runs one deck per core.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}} per={{period_s}}
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} {per/4} 50p 50p {per/2-50p} {per})
Xdut a y vdd 0 {{subckt}}
Cload y 0 {{load_f}}
.control
tran 5p {{tstop_s}}
let v20 = 0.2*{{vdd_v}}
let v50 = 0.5*{{vdd_v}}
let v80 = 0.8*{{vdd_v}}
meas tran tpd_r trig v(a) val=v50 rise=2 targ v(y) val=v50 rise=2
meas tran tpd_f trig v(a) val=v50 fall=2 targ v(y) val=v50 fall=2
meas tran tr trig v(y) val=v20 rise=2 targ v(y) val=v80 rise=2
meas tran tf trig v(y) val=v80 fall=2 targ v(y) val=v20 fall=2
meas tran thigh trig v(y) val=v50 rise=2 targ v(y) val=v50 fall=2
echo "@@ tpd_r $&tpd_r tpd_f $&tpd_f tr $&tr tf $&tf thigh $&thigh"
.endc
.end
