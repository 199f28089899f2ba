* Continuous-time comparator Monte Carlo: mismatch (*_mm corner) with a fixed seed, all runs
* in one process; setseed then mc_source before EVERY run, the first included (TOOLCHAIN.md).
* Each run ramps inp slowly up past inn = vcm and back (as ctcomp_hys.cir): offset = mid-point
* of the two trips - vcm.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vcm={{vcm_v}}
.param lo={{vcm_v}}-{{span_v}}
.param hi={{vcm_v}}+{{span_v}}
Vdd vdd 0 {{vdd_v}}
Vn inn 0 {{vcm_v}}
Vp inp 0 pwl(0 {lo} {{settle_s}} {lo} {{t_mid_up_s}} {vcm} {{t_top_s}} {hi} {{t_back_s}} {hi}
+ {{t_mid_dn_s}} {vcm} {{t_end_s}} {lo})
Xdut inp inn out pb vdd 0 {{subckt}}
.control
setseed {{seed}}
let vh = {{vdd_v}} / 2
let run = 0
while run < {{runs}}
  mc_source
  tran {{tstep_s}} {{t_end_s}} 0 {{tstep_s}}
  meas tran vup find v(inp) when v(out)=vh rise=1
  meas tran vdn find v(inp) when v(out)=vh fall=1
  echo "@@ run $&run vup $&vup vdn $&vdn"
  destroy all
  let run = run + 1
end
.endc
.end
