* Hot flag: trip temperatures rising and falling, VBE and vref, supply current.
* One process corner per deck; VDD loops inside (the library loads once).
* A DC sweep of temperature is one operating point per temperature, and the comparator's loop
* has two of them: the sweep lands on either branch (it jumped), so the flag is not read from
* it. The trips are found in two parts instead. (1) The DC sweep gives d(T) = vref - VBE,
* which has one solution per temperature (the reference has no off state, benches/
* hotflag_startup.cir). (2) At the temperature where d = 0, a copy of the block's comparator
* (same subckt, its own supply) sees inp = vref + a slow ramp and inn = VBE, as in
* ctcomp_hys.cir: its up and down trips are offsets of d. The flag rises where d(T) reaches
* the up trip and falls where d(T) comes back to the down trip (the comparator's inputs are
* gates: the copy loads nothing, and its trips move little over the few kelvin between).
{{models}}
.include {{netlist}}
Vdd vdd 0 {{vdd_nom_v}}
Vddc vddc 0 {{vdd_nom_v}}
Xdut flag vdd 0 {{subckt}}
Vr inx xdut.vref pwl(0 {-{{span_v}}} {{settle_s}} {-{{span_v}}} {{t_mid_up_s}} 0 {{t_top_s}} {{span_v}}
+ {{t_back_s}} {{span_v}} {{t_mid_dn_s}} 0 {{t_end_s}} {-{{span_v}}})
Xc inx xdut.vbe outc pbc vddc 0 {{comp}}
.control
foreach v {{vdd_v}}
  * reset: a loop after the first one read VBE 5 mV low and the copy's loop off-centre without
  * it (state left by the transient at another temperature)
  reset
  alter vdd dc=$v
  alter vddc dc=$v
  let vh = $v/2
  dc temp {{t_lo_c}} {{t_hi_c}} {{t_step_c}}
  let dv = v(xdut.vref) - v(xdut.vbe)
  meas dc t0 when dv=0 cross=1
  meas dc vbe27 find v(xdut.vbe) at=27
  meas dc vref27 find v(xdut.vref) at=27
  meas dc idd27 find i(vdd) at=27
  meas dc idd_lo find i(vdd) at={{t_lo_c}}
  meas dc idd_hi find i(vdd) at={{t_hi_c}}
  set dcplot = $curplot
  set t0_s = "$&t0"
  set vbe27_s = "$&vbe27"
  set vref27_s = "$&vref27"
  set idd27_s = "$&idd27"
  set idd_lo_s = "$&idd_lo"
  set idd_hi_s = "$&idd_hi"
  option temp=$t0_s
  tran {{tstep_s}} {{t_end_s}} 0 {{tstep_s}}
  let dr = v(inx) - v(xdut.vref)
  meas tran vup find dr when v(outc)=vh rise=1
  meas tran vdn find dr when v(outc)=vh fall=1
  set vup_s = "$&vup"
  set vdn_s = "$&vdn"
  setplot $dcplot
  let dv = v(xdut.vref) - v(xdut.vbe)
  meas dc tup when dv=$vup_s cross=1
  meas dc tdn when dv=$vdn_s cross=1
  meas dc vbe_up find v(xdut.vbe) when dv=$vup_s cross=1
  meas dc vref_up find v(xdut.vref) when dv=$vup_s cross=1
  echo "@@ vdd_v $v tup $&tup tdn $&tdn vup $vup_s vdn $vdn_s vbe_up $&vbe_up vref_up $&vref_up vbe27 $vbe27_s vref27 $vref27_s idd27 $idd27_s idd_lo $idd_lo_s idd_hi $idd_hi_s"
  destroy all
  option temp=27
end
.endc
.end
