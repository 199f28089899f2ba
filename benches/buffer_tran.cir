* Buffer transient at one PVT point and VDDIO mode: the data pattern at the pad into the load,
* the code (PS, PF, NS, NF) held at the ports by the bench. One or more runs per deck, each
* with its own code (the detector's at this point, the typical one), by alterparam + reset.
* Python reads the written waveforms: slew, duty, eye, gaps, crowbar.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param psv=0 pfv=0 nsv=0 nfv=0
Vio vddio 0 {{vddio_v}}
Vdd vddi 0 {{vdd_v}}
Vss vss 0 0
Vin din 0 {{din_pwl}}
Voe oe 0 {{vdd_v}}
Vps ps 0 {psv}
Vpf pf 0 {pfv}
Vns ns 0 {nsv}
Vnf nf 0 {nfv}
Xdut din oe ps pf ns nf pad vddio vddi vss {{subckt}}
Cpad pad 0 {{load_f}}
.control
* each run saves the leg devices' currents (what leaves VDDIO into the pull-up, vss from the
* pull-down)
{{runs}}
.endc
.end
