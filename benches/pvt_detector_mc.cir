* PVT detector Monte Carlo: mismatch on every device (the kit's *_mm corner) at one PVT point,
* fixed seed, all runs in one process; setseed then mc_source before EVERY run, the first
* included (TOOLCHAIN.md). Each run starts from power-up and runs {{cycles}} clock periods
* (as pvt_detector_cycles.cir); per run and cycle: Vc1, Vc2 and the references while the
* comparators decide, and the code held after the falling edge.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vddp={{vdd_v}} per={{period_s}}
Vdd vdd 0 pwl(0 0 {{t_ramp_s}} {vddp})
Vclk clk 0 pulse(0 {vddp} {{t0_s}} 50p 50p {per/2-50p} {per})
Xdut clk ps pf ns nf vc1 vc2 vdd 0 {{subckt}}
.control
setseed {{seed}}
let run = 0
while run < {{runs}}
  mc_source
  tran 50p {{tstop_s}}
  let k = 1
  while k <= {{cycles}}
    let ts = {{t0_s}} + k * {{period_s}} + {{t_decide_s}}
    let tq = {{t0_s}} + (k + 0.5) * {{period_s}} + 1e-9
    * measurement vectors carry an m: a vector named vc1 would hide the node in v(vc1)
    meas tran mvc1 find v(vc1) at=$&ts
    meas tran mvc2 find v(vc2) at=$&ts
    meas tran mvr1 find v(xdut.vref1) at=$&ts
    meas tran mvr2 find v(xdut.vref2) at=$&ts
    meas tran mvr3 find v(xdut.vref3) at=$&ts
    meas tran mvr4 find v(xdut.vref4) at=$&ts
    meas tran mps find v(ps) at=$&tq
    meas tran mpf find v(pf) at=$&tq
    meas tran mns find v(ns) at=$&tq
    meas tran mnf find v(nf) at=$&tq
    echo "@@ run $&run cycle $&k vc1 $&mvc1 vc2 $&mvc2 vr1 $&mvr1 vr2 $&mvr2 vr3 $&mvr3 vr4 $&mvr4 ps $&mps pf $&mpf ns $&mns nf $&mnf"
    let k = k + 1
  end
  destroy all
  let run = run + 1
end
.endc
.end
