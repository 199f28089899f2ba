* PVT detector in continuous operation: one process per process corner (or per point), supply
* and temperature looped inside it (alterparam + reset, then option temp). Each run starts from
* power-up: VDD rises from 0 with the clock held low, then the clock runs free ({{cycles}}
* periods); the capacitors are first reset by the first clock high phase. Per cycle k: Vc1, Vc2
* and the references {{t_decide_s}} s after the sampling edge t0 + k per (while the input pair
* integrates: the references carry the kick of the comparators), Vc1 and Vc2 at the end of the
* following reset phase (the falling edge: what the next charge starts from), and the code the
* flip-flops hold after that falling edge. Also per point: the saturation current of the
* reference devices that define the expected code (an nfet and a pfet at |Vgs| = |Vds| = VDD,
* not part of the detector) and a DC operating point of a lone copy of the ladder.
{{models}}
.include {{netlist}}
.param vddp={{vdd_nom_v}} per={{period_s}}
Vdd vdd 0 pwl(0 0 {{t_ramp_s}} {vddp})
Vclk clk 0 pulse(0 {vddp} {{t0_s}} 50p 50p {per/2-50p} {per})
Xdut clk ps pf ns nf vc1 vc2 vdd 0 {{subckt}}
Vref vr 0 {vddp}
Vrp rpd 0 0
Xrp rpd 0 vr vr sky130_fd_pr__pfet_01v8 w={{ref_w_um}} l={{ref_l_um}}
Vrn vr rnd 0
Xrn rnd vr 0 0 sky130_fd_pr__nfet_01v8 w={{ref_w_um}} l={{ref_l_um}}
Vlad vl 0 {vddp}
Xlad vl 0 l1 l2 l3 l4 lh {{ladder}}
.control
foreach tc {{temps_c}}
  foreach sc {{vdd_scales}}
    let vv = {{vdd_nom_v}} * $sc
    alterparam vddp = $&vv
    reset
    option temp=$tc
    op
    let il = -i(vlad)
    set dc = "l1 $&v(l1) l2 $&v(l2) l3 $&v(l3) l4 $&v(l4) lh $&v(lh) il $&il ip $&i(vrp) in $&i(vrn)"
    tran 50p {{tstop_s}}
    echo "@@ temp $tc scale $sc vdd $&vv $dc"
    let k = 1
    while k <= {{cycles}}
      let ts = {{t0_s}} + k * {{period_s}} + {{t_decide_s}}
      let te = {{t0_s}} + (k + 0.5) * {{period_s}} - 10e-12
      let tq = te + 1e-9
      * measurement vectors carry an m: a vector named vc1 would hide the node in v(vc1)
      meas tran mvc1 find v(vc1) at=$&ts
      meas tran mvc2 find v(vc2) at=$&ts
      meas tran mvr1 find v(xdut.vref1) at=$&ts
      meas tran mvr2 find v(xdut.vref2) at=$&ts
      meas tran mvr3 find v(xdut.vref3) at=$&ts
      meas tran mvr4 find v(xdut.vref4) at=$&ts
      meas tran mrs1 find v(vc1) at=$&te
      meas tran mrs2 find v(vc2) at=$&te
      meas tran mps find v(ps) at=$&tq
      meas tran mpf find v(pf) at=$&tq
      meas tran mns find v(ns) at=$&tq
      meas tran mnf find v(nf) at=$&tq
      echo "@@ temp $tc scale $sc cycle $&k vc1 $&mvc1 vc2 $&mvc2 vr1 $&mvr1 vr2 $&mvr2 vr3 $&mvr3 vr4 $&mvr4 rs1 $&mrs1 rs2 $&mrs2 ps $&mps pf $&mpf ns $&mns nf $&mnf"
      let k = k + 1
    end
    destroy all
  end
end
.endc
.end
