* Overstress bench: the largest |V| of every MOS terminal pair (G-S, G-D, G-B, D-S; junction
* pairs D-B, S-B and well-substrate apart) over one transient holding the mode ramp, PRBS7
* drive, OE transitions and receive with an outside driver. One PVT point per deck. The circuit
* text (DUT and its drivers, bench sources only) and the measurement list come from
* uxio.char.buffer_pad; each pair prints its maximum and the first time it came within 0.1 %.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.option method=gear reltol=1e-3
{{circuit}}
.control
tran {{tstep_s}} {{tstop_s}}
{{measure}}
.endc
.end
