* StrongARM offset: fixed-seed Monte Carlo on a *_mm corner, all runs in one process.
* Per run the trip point is found by binary search on the differential input (one clock
* evaluation per step, SR latch read after the decision). setseed, then mc_source before EVERY
* run, the first included (TOOLCHAIN.md).
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.2n 50p 50p 3n 10n)
Vinn inn 0 {{vcm_v}}
Vinp inp 0 {{vcm_v}}
Xdut clk inp inn outp outn sr_q q vdd 0 {{subckt}}
.control
setseed {{seed}}
let run = 0
while run < {{runs}}
  mc_source
  let lo = -{{span_v}}
  let hi = {{span_v}}
  let step = 0
  let nmeas = 0
  while step < {{steps}}
    let mid = (lo + hi) / 2
    let vp = {{vcm_v}} + mid
    alter vinp dc = vp
    tran 20p 1.6n
    meas tran qv find v(sr_q) at=1.5n
    let nmeas = nmeas + 1 + 0 * qv
    if qv > {{vdd_v}} / 2
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let vos = (lo + hi) / 2
  echo "@@ run $&run vos $&vos nmeas $&nmeas"
  let run = run + 1
end
.endc
.end
