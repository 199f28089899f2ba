* Hot flag: temperature swept up and down (DC sweep of temp, each point starting from the
* previous solution so the comparator's state is kept). One process corner per deck; VDD loops
* inside. Trip temperatures are where flag crosses VDD/2; VBE and vref are read at the trip.
{{models}}
.include {{netlist}}
Vdd vdd 0 {{vdd_nom_v}}
* A first guess for the solver only (the reference still starts by itself): without it the
* first operating point at fs hit a singular-matrix step in the resistor string before gmin
* stepping converged to the same solution.
.nodeset v(xdut.vref)=0.35
Xdut flag vdd 0 {{subckt}}
.control
foreach v {{vdd_v}}
  alter vdd dc=$v
  let vh = $v/2
  dc temp {{t_lo_c}} {{t_hi_c}} {{t_step_c}}
  meas dc tup when v(flag)=vh rise=1
  meas dc vbe_up find v(xdut.vbe) when v(flag)=vh rise=1
  meas dc vref_up find v(xdut.vref) when v(flag)=vh rise=1
  meas dc vbe27 find v(xdut.vbe) at=27
  meas dc vref27 find v(xdut.vref) at=27
  meas dc idd27 find i(vdd) at=27
  set tup_s = "$&tup"
  set vbe_up_s = "$&vbe_up"
  set vref_up_s = "$&vref_up"
  set vbe27_s = "$&vbe27"
  set vref27_s = "$&vref27"
  set idd27_s = "$&idd27"
  dc temp {{t_hi_c}} {{t_lo_c}} -{{t_step_c}}
  meas dc tdn when v(flag)=vh fall=1
  echo "@@ vdd_v $v tup $tup_s tdn $&tdn vbe_up $vbe_up_s vref_up $vref_up_s vbe27 $vbe27_s vref27 $vref27_s idd27 $idd27_s"
  destroy all
end
.endc
.end
