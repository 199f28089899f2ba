* Continuous-time comparator Monte Carlo: mismatch (*_mm corner) with a fixed seed, all runs
* in one process; setseed then mc_source before EVERY run, the first included (TOOLCHAIN.md).
* Each run sweeps inp up and down past inn = vcm: offset = mid-point of the two trips - vcm.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
Vdd vdd 0 {{vdd_v}}
Vn inn 0 {{vcm_v}}
Vp inp 0 {{vcm_v}}
Xdut inp inn out pb vdd 0 {{subckt}}
.control
setseed {{seed}}
let lo = {{vcm_v}} - {{span_v}}
let hi = {{vcm_v}} + {{span_v}}
let vh = {{vdd_v}} / 2
let run = 0
while run < {{runs}}
  mc_source
  dc vp $&lo $&hi {{step_v}}
  meas dc vup find v(inp) when v(out)=vh rise=1
  set vup_s = "$&vup"
  dc vp $&hi $&lo -{{step_v}}
  meas dc vdn find v(inp) when v(out)=vh fall=1
  echo "@@ run $&run vup $vup_s vdn $&vdn"
  destroy all
  let run = run + 1
end
.endc
.end
