* Continuous-time comparator: hysteresis loop, quiescent current and response time.
* One process corner per deck; temperature and VDD loop inside it (the library loads once).
* Hysteresis: DC sweeps of inp up past inn = vcm and back down; each point starts from the
* previous solution, so the sweep follows the loop. Trip points are where out crosses VDD/2.
* Response: a step of inp from below the loop to 10 mV beyond the up trip point.
{{models}}
.include {{netlist}}
.param vcm={{vcm_v}}
Vdd vdd 0 {{vdd_nom_v}}
Vn inn 0 {vcm}
Vp inp 0 {vcm}
Vs ins 0 pulse(0 1 10u 1n 1n 1 2)
* The step copy has its own supply so i(vdd) is the swept comparator's alone.
Vdds vdds 0 {{vdd_nom_v}}
Xdut inp inn out pb vdd 0 {{subckt}}
Xstep ins inn outs pbs vdds 0 {{subckt}}
.control
let lo = {{vcm_v}} - {{span_v}}
let hi = {{vcm_v}} + {{span_v}}
foreach t {{temps_c}}
  option temp=$t
  foreach v {{vdd_v}}
    alter vdd dc=$v
    alter vdds dc=$v
    let vh = $v/2
    dc vp $&lo $&hi {{step_v}}
    meas dc vup find v(inp) when v(out)=vh rise=1
    let ilo = -i(vdd)[0]
    let ihi = -i(vdd)[length(i(vdd))-1]
    set vup_s = "$&vup"
    set ilo_s = "$&ilo"
    set ihi_s = "$&ihi"
    dc vp $&hi $&lo -{{step_v}}
    meas dc vdn find v(inp) when v(out)=vh fall=1
    set vdn_s = "$&vdn"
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
