* StrongARM decision delay: clock edge (50%) to SR-latch output (50%) at a given overdrive.
* Inputs alternate sign each cycle (changed during precharge) so every evaluation flips sr_q:
* cycle 1 sets -od, cycle 2 +od (rising sr_q measured), cycle 3 -od (falling sr_q measured).
* Also checks the flip-flop: q must hold +od's decision after the falling edge of cycle 2.
* One ngspice process per PVT point; input common modes and overdrives are looped inside it.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}} per={{period_s}} od=0.01 vcm={{vdd_v}}/2
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})
Vinn inn 0 {vcm}
Vinp inp 0 pwl(0 {vcm-od} {per-0.2n} {vcm-od} {per-0.1n} {vcm+od} {2*per-0.2n} {vcm+od} {2*per-0.1n} {vcm-od})
Xdut clk inp inn outp outn sr_q q vdd 0 {{subckt}}
.control
let vmid = {{vdd_v}} / 2
foreach vcmv {{vcms_v}}
foreach odv {{overdrives_v}}
  alterparam vcm = $vcmv
  alterparam od = $odv
  reset
  tran 5p {{tstop_s}}
  meas tran tc2 when v(clk)=vmid rise=2
  meas tran tc3 when v(clk)=vmid rise=3
  * no decision (sr_q never flips) leaves the sentinel: the run's end, read as a failure
  let tq_r = {{tstop_s}}
  let tq_f = {{tstop_s}}
  meas tran tq_r when v(sr_q)=vmid rise=1 td=tc2
  meas tran tq_f when v(sr_q)=vmid fall=1 td=tc3
  let td_r = tq_r - tc2
  let td_f = tq_f - tc3
  meas tran q2 find v(q) at={{t_q_s}}
  echo "@@ vcm $vcmv od $odv td_r $&td_r td_f $&td_f q2 $&q2"
  destroy all
end
end
.endc
.end
