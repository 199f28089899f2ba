* VDDIO detector alone: its rails after a power-up from 0 (both supplies ramp together in
* {{ramp_s}} s, a DC operating point with res_xhigh_po is not unique, see buffer_tran.cir), read
* at the end of {{tstop_s}} s. Each rail loaded only by its own capacitors.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
Vio vddio 0 pwl(0 0 {{ramp_s}} {{vddio_v}})
Vdd vddi 0 pwl(0 0 {{ramp_s}} {{vdd_v}})
Xdut vddio vddi 0 vd vdg vdp vdn vbh vbl {{subckt}}
.control
tran 1n {{tstop_s}}
meas tran vbh find v(vbh) at={{tstop_s}}
meas tran vd find v(vd) at={{tstop_s}}
meas tran vdn find v(vdn) at={{tstop_s}}
echo "@@ vbh $&vbh vd $&vd vdn $&vdn"
.endc
.end
