* Continuous-time comparator agreement bench, one DUT per deck: the transistor netlist or its
* Verilog-A model, under the same stimulus (this template), inn held at vref:
*  1. slow triangle on inp (vref-span .. vref+span .. vref-span, each way in ts): trip up/down;
*  2. fast triangle (each way in tf): trip points shifted by the delay;
*  3. steps vref-od_k -> vref+od_k -> vref-od_k, k = 1..5, each level held th: rise/fall delay;
*  4. supply current averaged over the last quarter of a high and of a low hold.
{{models}}
{{include}}
.temp {{temp_c}}
.param vdd={{vdd_v}} vr={{vref_v}} sp={{span_v}} ts={{t_slow_s}} tf={{t_fast_s}} th={{t_hold_s}}
.param e=1n t0={2*ts+2*tf}
.param o1={{od1_v}} o2={{od2_v}} o3={{od3_v}} o4={{od4_v}} o5={{od5_v}}
Vdd vdd 0 {vdd}
Vinn inn 0 {vr}
Vinp inp 0 pwl(0 {vr-sp} {ts} {vr+sp} {2*ts} {vr-sp} {2*ts+tf} {vr+sp} {t0} {vr-sp}
+ {t0+e} {vr-o1} {t0+th} {vr-o1} {t0+th+e} {vr+o1} {t0+2*th} {vr+o1} {t0+2*th+e} {vr-o1}
+ {t0+3*th} {vr-o2} {t0+4*th} {vr-o2} {t0+4*th+e} {vr+o2} {t0+5*th} {vr+o2} {t0+5*th+e} {vr-o2}
+ {t0+6*th} {vr-o3} {t0+7*th} {vr-o3} {t0+7*th+e} {vr+o3} {t0+8*th} {vr+o3} {t0+8*th+e} {vr-o3}
+ {t0+9*th} {vr-o4} {t0+10*th} {vr-o4} {t0+10*th+e} {vr+o4} {t0+11*th} {vr+o4} {t0+11*th+e} {vr-o4}
+ {t0+12*th} {vr-o5} {t0+13*th} {vr-o5} {t0+13*th+e} {vr+o5} {t0+14*th} {vr+o5} {t0+14*th+e} {vr-o5}
+ {t0+15*th} {vr-o5})
{{dut}} inp inn out pb vdd 0 {{cell}}
{{model_card}}
.control
pre_osdi {{osdi}}
tran 5n {{t_stop_s}}
let vm = {{vdd_v}} / 2
meas tran up_s find v(inp) when v(out)=vm rise=1
meas tran dn_s find v(inp) when v(out)=vm fall=1
meas tran up_f find v(inp) when v(out)=vm rise=2
meas tran dn_f find v(inp) when v(out)=vm fall=2
echo "@@ up_s $&up_s dn_s $&dn_s up_f $&up_f dn_f $&dn_f"
let k = 1
while k <= 5
  let tr = {{t0_s}} + (3 * k - 2) * {{t_hold_s}} + 1n
  let tfl = tr + {{t_hold_s}}
  let n = k + 2
  meas tran dr trig at=$&tr targ v(out) val=vm rise=$&n
  meas tran df trig at=$&tfl targ v(out) val=vm fall=$&n
  echo "@@ k $&k dr $&dr df $&df"
  let k = k + 1
end
let t_hi = {{t0_s}} + 2 * {{t_hold_s}}
let t_lo = {{t0_s}} + 3 * {{t_hold_s}}
let w = {{t_hold_s}} / 4
let a1 = t_hi - w
let a2 = t_lo - w
meas tran i_hi avg i(vdd) from=$&a1 to=$&t_hi
meas tran i_lo avg i(vdd) from=$&a2 to=$&t_lo
echo "@@ i_hi $&i_hi i_lo $&i_lo"
.endc
.end
