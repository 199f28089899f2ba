* Level shifter, right at DC: with D static, an operating point started from the WRONG latch
* state (.nodeset) must still settle to the right DH, both inputs, both modes. One deck per
* corner; supply and mode are looped inside (alterparam + reset).
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vio={{vddio_v}} vdp={{vd_v}} vdnp={{vdn_v}} vddp={{vdd_v}} din=0
Vio vddio 0 {vio}
Vvd vd 0 {vdp}
Vvdn vdn 0 {vdnp}
Vdd vdd 0 {vddp}
Vin d 0 {din}
Xb gu gl vddio vd vdn vdd 0 {{bias}}
Xdut d dh dhb gu gl vddio vd vdd 0 {{subckt}}
* the wrong state for D = 0 (D high wants o1 low, o2 high; D low the reverse)
.nodeset v(xdut.o1)={vdp} v(xdut.o2)={vio} v(dh)={vio} v(dhb)={vdp}
.control
op
echo "@@ din 0 dh $&v(dh) dhb $&v(dhb)"
alterparam din={{vdd_v}}
reset
op
echo "@@ din 1 dh $&v(dh) dhb $&v(dhb)"
.endc
.end
