* StrongARM agreement bench, one DUT per deck: the transistor netlist or its Verilog-A model,
* under the same stimulus (this template). Overdrive sweep: decision delay (clock 50% to the
* falling output's 50%) and sign (sr_q); then the trip point by binary search on the
* differential input, one clock evaluation per step.
{{models}}
{{include}}
.temp {{temp_c}}
.param vdd={{vdd_v}}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 3n 10n)
Vinn inn 0 {{vcm_v}}
Vinp inp 0 {{vcm_v}}
{{dut}} clk inp inn outp outn sq q vdd 0 {{cell}}
{{model_card}}
.control
pre_osdi {{osdi}}
foreach vod {{vods}}
  let vp = {{vcm_v}} + $vod
  alter vinp dc = vp
  tran 5p 2n
  if $vod > 0
    meas tran dl trig v(clk) val={{vmid_v}} rise=1 targ v(outn) val={{vmid_v}} fall=1
  else
    meas tran dl trig v(clk) val={{vmid_v}} rise=1 targ v(outp) val={{vmid_v}} fall=1
  end
  meas tran sv find v(sq) at=2n
  echo "@@ vod $vod dl $&dl sq $&sv"
  destroy all
end
let lo = -{{span_v}}
let hi = {{span_v}}
let step = 0
while step < {{steps}}
  let mid = (lo + hi) / 2
  let vp = {{vcm_v}} + mid
  alter vinp dc = vp
  tran 10p 2n
  meas tran qv find v(sq) at=2n
  if qv > {{vmid_v}}
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let trip = (lo + hi) / 2
echo "@@ trip $&trip"
.endc
.end
