* Continuous-time comparator: hysteresis loop, quiescent current and response time.
* One process corner per deck; temperature and VDD loop inside it (the library loads once).
* Hysteresis: a transient ramp of inp from below the loop to above it and back (a DC sweep
* jumps between the loop's branches wherever the solver lands). Each way the ramp runs fast
* up to vcm (no trip lies before it) and slowly beyond, where the trip lies. The trip points
* are inp where out crosses VDD/2 going up and going down; the slow part is slow enough that
* the comparator's own delay moves them by a small fraction of a mV (char/ctcomp.py).
* Current: the supply's draw at the end of each flat part (out low, then out high).
* Response: a step of inp from below the loop to 10 mV beyond the up trip point.
{{models}}
.include {{netlist}}
.param vcm={{vcm_v}}
.param lo={{vcm_v}}-{{span_v}}
.param hi={{vcm_v}}+{{span_v}}
Vdd vdd 0 {{vdd_nom_v}}
Vn inn 0 {vcm}
Vp inp 0 pwl(0 {lo} {{settle_s}} {lo} {{t_mid_up_s}} {vcm} {{t_top_s}} {hi} {{t_back_s}} {hi}
+ {{t_mid_dn_s}} {vcm} {{t_end_s}} {lo})
Vs ins 0 pulse(0 1 10u 1n 1n 1 2)
* The step copy has its own supply so i(vdd) is the swept comparator's alone.
Vdds vdds 0 {{vdd_nom_v}}
Xdut inp inn out pb vdd 0 {{subckt}}
Xstep ins inn outs pbs vdds 0 {{subckt}}
.control
let lo = {{vcm_v}} - {{span_v}}
foreach t {{temps_c}}
  foreach v {{vdd_v}}
    * reset: state left by the previous point's transients (seen in hotflag_temp.cir); it
    * comes before the temperature and supply of the point
    reset
    option temp=$t
    alter vdd dc=$v
    alter vdds dc=$v
    let vh = $v/2
    tran {{tstep_s}} {{t_end_s}} 0 {{tstep_s}}
    meas tran vup find v(inp) when v(out)=vh rise=1
    meas tran vdn find v(inp) when v(out)=vh fall=1
    meas tran ilo find i(vdd) at={{settle_s}}
    meas tran ihi find i(vdd) at={{t_back_s}}
    set vup_s = "$&vup"
    set vdn_s = "$&vdn"
    let ilo = -ilo
    let ihi = -ihi
    set ilo_s = "$&ilo"
    set ihi_s = "$&ihi"
    let vstep = $vup_s + 0.01
    alter vs pulse = [ $&lo $&vstep 10u 1n 1n 1 2 ]
    tran 0.05u 30u
    meas tran tresp trig v(ins) val=$vup_s rise=1 targ v(outs) val=vh rise=1
    echo "@@ temp_c $t vdd_v $v vup $vup_s vdn $vdn_s ilo $ilo_s ihi $ihi_s tresp $&tresp"
    destroy all
  end
end
.endc
.end
