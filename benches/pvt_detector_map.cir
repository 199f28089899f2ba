* PVT detector code map: one process per process corner; supply and temperature are looped
* inside it (alterparam + reset, then option temp). Per point: Vc1, Vc2 just before the
* sampling edge, the references at that instant (kickback included), the codes the flip-flops
* hold after the falling edge, the saturation current of the reference devices that define
* the expected code (an nfet and a pfet at |Vgs| = |Vds| = VDD, not part of the detector), and
* a DC operating point of a lone copy of the ladder (tap accuracy and current).
{{models}}
.include {{netlist}}
.param vddp={{vdd_nom_v}} per={{period_s}}
Vdd vdd 0 {vddp}
* clk starts high (capacitors reset), falls at per/2: charge, rises at per: decide
Vclk clk 0 pulse({vddp} 0 {per/2} 50p 50p {per/2-50p} {per})
Xdut clk ps pf ns nf vc1 vc2 vdd 0 {{subckt}}
Vref vr 0 {vddp}
Vrp rpd 0 0
Xrp rpd 0 vr vr sky130_fd_pr__pfet_01v8 w={{ref_w_um}} l={{ref_l_um}}
Vrn vr rnd 0
Xrn rnd vr 0 0 sky130_fd_pr__nfet_01v8 w={{ref_w_um}} l={{ref_l_um}}
Vlad vl 0 {vddp}
Xlad vl 0 l1 l2 l3 l4 lh {{ladder}}
.control
let tsmp = {{period_s}} - 20p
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
    meas tran vc1 find v(vc1) at=tsmp
    meas tran vc2 find v(vc2) at=tsmp
    meas tran vr1 find v(xdut.vref1) at=tsmp
    meas tran vr2 find v(xdut.vref2) at=tsmp
    meas tran vr3 find v(xdut.vref3) at=tsmp
    meas tran vr4 find v(xdut.vref4) at=tsmp
    meas tran ps find v(ps) at={{t_code_s}}
    meas tran pf find v(pf) at={{t_code_s}}
    meas tran ns find v(ns) at={{t_code_s}}
    meas tran nf find v(nf) at={{t_code_s}}
    echo "@@ temp $tc scale $sc vdd $&vv vc1 $&vc1 vc2 $&vc2 vr1 $&vr1 vr2 $&vr2 vr3 $&vr3 vr4 $&vr4 ps $&ps pf $&pf ns $&ns nf $&nf $dc"
    destroy all
  end
end
.endc
.end
