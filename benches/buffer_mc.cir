* Buffer Monte Carlo (mismatch, *_mm corner), fixed seed, all runs in one process: duty cycle
* of a 1010 pattern at the pad, at the typical point with the detector's code held at the ports.
* setseed then mc_source before EVERY run, the first included (see TOOLCHAIN.md).
* The run starts from power-up: every source rises from 0 in {{ramp_s}} s, the bias rails settle,
* then the data start. A DC operating point with the supplies up is not unique with this kit's
* res_xhigh_po (its body resistance turns negative at a few hundred volts, and Newton, gmin and
* source stepping all landed there at some corners: VD at 6 V); from 0 V it is.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
Vio vddio 0 pwl(0 0 {{ramp_s}} {{vddio_v}})
Vdd vddi 0 pwl(0 0 {{ramp_s}} {{vdd_v}})
Vss vss 0 0
Vin din 0 {{din_pwl}}
Voe oe 0 pwl(0 0 {{ramp_s}} {{vdd_v}})
Vps ps 0 pwl(0 0 {{ramp_s}} {{ps_v}})
Vpf pf 0 pwl(0 0 {{ramp_s}} {{pf_v}})
Vns ns 0 pwl(0 0 {{ramp_s}} {{ns_v}})
Vnf nf 0 pwl(0 0 {{ramp_s}} {{nf_v}})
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
  meas tran vd0 find v(xdut.vd) at={{t_settled_s}}
  echo "@@ run $&run duty $&duty vd $&vd0"
  destroy all
  let run = run + 1
end
.endc
.end
