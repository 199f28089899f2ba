* Pad leakage in receive: every leg off (gp_* at VDDIO, gn_* at 0), one copy of the pad side
* with its pad held at VDDIO, one at 0 V. Supplies and the held pad rise from 0 together, the
* floating wells and bias rails settle, and the mean current into each held pad over the last
* 200 ns is the figure (positive = into the pad). Bench sources only.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.option method=gear reltol=1e-4 abstol=1e-14
Vio vddio 0 pwl(0 0 {{t_rise_s}} {{vddio_v}})
Vdi vddi 0 pwl(0 0 {{t_rise_s}} {{vddi_v}})
XHI vddio vddi 0 padh vdh vddio vddio vddio 0 0 0 {{subckt}}
XLO vddio vddi 0 padl vdl vddio vddio vddio 0 0 0 {{subckt}}
Vph padh 0 pwl(0 0 {{t_rise_s}} {{vddio_v}})
Vpl padl 0 0
.control
tran 1n {{t_stop_s}}
meas tran ihi avg i(vph) from={{t_avg_s}} to={{t_stop_s}}
meas tran ilo avg i(vpl) from={{t_avg_s}} to={{t_stop_s}}
let i_hi = -ihi
let i_lo = -ilo
echo "@@ i_hi $&i_hi i_lo $&i_lo"
.endc
.end
