* Buffer Monte Carlo (mismatch, *_mm corner), fixed seed, all runs in one process: duty cycle
* of a 1010 pattern at the pad, at the typical point with the detector's code held at the ports.
* setseed then mc_source before EVERY run, the first included (see TOOLCHAIN.md).
{{models}}
.include {{netlist}}
.temp {{temp_c}}
Vio vddio 0 {{vddio_v}}
Vdd vddi 0 {{vdd_v}}
Vss vss 0 0
Vin din 0 {{din_pwl}}
Voe oe 0 {{vdd_v}}
Vps ps 0 {{ps_v}}
Vpf pf 0 {{pf_v}}
Vns ns 0 {{ns_v}}
Vnf nf 0 {{nf_v}}
Xdut din oe ps pf ns nf pad vddio vddi vss {{subckt}}
Cpad pad 0 {{load_f}}
.control
setseed {{seed}}
let run = 0
while run < {{runs}}
  mc_source
  tran {{step_s}} {{tstop_s}} 0 {{tmax_s}}
  linearize
* duty as the share of two whole periods the pad spends above VDDIO/2: defined for any sample,
* a pad that does not switch reads 0 or 100 %
  let hi = v(pad) gt {{vmid}}
  meas tran duty avg hi from={{t_a}} to={{t_b}}
  echo "@@ run $&run duty $&duty"
  destroy all
  let run = run + 1
end
.endc
.end
