* Buffer transient at one PVT point and VDDIO mode: the data pattern at the pad into the load,
* the code (PS, PF, NS, NF) held at the ports by the bench. One or more runs per deck, each
* with its own code (the detector's at this point, the typical one), by alterparam + reset.
* Python reads the written waveforms: slew, duty, eye, gaps, crowbar.
* The run starts from power-up: every source rises from 0 in {{ramp_s}} s, the bias rails settle,
* then the data start. A DC operating point with the supplies up is not unique with this kit's
* res_xhigh_po (its body resistance turns negative at a few hundred volts, and Newton, gmin and
* source stepping all landed there at some corners: VD at 6 V); from 0 V it is.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param psv=0 pfv=0 nsv=0 nfv=0
Vio vddio 0 pwl(0 0 {{ramp_s}} {{vddio_v}})
Vdd vddi 0 pwl(0 0 {{ramp_s}} {{vdd_v}})
Vss vss 0 0
Vin din 0 {{din_pwl}}
Voe oe 0 pwl(0 0 {{ramp_s}} {{vdd_v}})
Vps ps 0 pwl(0 0 {{ramp_s}} {psv})
Vpf pf 0 pwl(0 0 {{ramp_s}} {pfv})
Vns ns 0 pwl(0 0 {{ramp_s}} {nsv})
Vnf nf 0 pwl(0 0 {{ramp_s}} {nfv})
Xdut din oe ps pf ns nf pad vddio vddi vss {{subckt}}
Cpad pad 0 {{load_f}}
.control
* each run saves the leg devices' currents (what leaves VDDIO into the pull-up, vss from the
* pull-down)
{{runs}}
.endc
.end
