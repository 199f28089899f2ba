* Pre-driver Monte Carlo: mismatch (*_mm corner) with a fixed seed, all runs in one process.
* setseed then mc_source before EVERY run, the first included (see TOOLCHAIN.md).
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}} per={{period_s}}
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} {per/4} 50p 50p {per/2-50p} {per})
Xdut a y vdd 0 {{subckt}}
Cload y 0 {{load_f}}
.control
setseed {{seed}}
let run = 0
while run < {{runs}}
  mc_source
  tran 5p {{tstop_s}}
  meas tran tpd_r trig v(a) val={{vmid}} rise=2 targ v(y) val={{vmid}} rise=2
  meas tran tpd_f trig v(a) val={{vmid}} fall=2 targ v(y) val={{vmid}} fall=2
  echo "@@ run $&run tpd_r $&tpd_r tpd_f $&tpd_f"
  destroy all
  let run = run + 1
end
.endc
.end
