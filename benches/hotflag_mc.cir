* Hot flag trip temperature under mismatch (*_mm corner), fixed seed: `setseed` once, then
* `mc_source` before EVERY run, the first included (TOOLCHAIN.md). All runs in one process.
* Each run reads the block's OWN comparator (a copy would draw its own mismatch):
* (1) a DC sweep of temperature gives d(T) = vref - VBE (one solution per temperature: the
* reference starts, benches/hotflag_startup.cir) and the temperature t0 where d = 0;
* (2) at t0 a bench current into vref (through the resistor string, so vref moves by
* I x R_string and nothing else in the block changes) ramps slowly down past the flag's
* trips and back; d is read where the flag crosses VDD/2 going up and going down: the
* comparator's up and down trips, its own offset included;
* (3) the flag rises where d(T) reaches the up trip and falls where it returns to the down trip.
{{models}}
.include {{netlist}}
.temp 27
Vdd vdd 0 {{vdd_v}}
Xdut flag vdd 0 {{subckt}}
* Starts at 0 (the DC sweep sees no injection), pulls vref down (flag low), then up slowly.
Iinj 0 xdut.vref pwl(0 0 {{t_fast_s}} {-{{i_span_a}}} {{t_low_s}} {-{{i_span_a}}}
+ {{t_top_s}} {{i_span_a}} {{t_back_s}} {{i_span_a}} {{t_end_s}} {-{{i_span_a}}})
.control
setseed {{seed}}
let vh = {{vdd_v}} / 2
let run = 0
while run < {{runs}}
  mc_source
  option temp=27
  dc temp {{t_lo_c}} {{t_hi_c}} {{t_step_c}}
  let dv = v(xdut.vref) - v(xdut.vbe)
  meas dc t0 when dv=0 cross=1
  * the reference's resistor voltage I x R at the sweep's cold end: on-state check of every run
  meas dc vrlo find v(xdut.xxcmp.xxref.rs) at={{t_lo_c}}
  set dcplot = $curplot
  set t0_s = "$&t0"
  option temp=$t0_s
  tran {{tstep_s}} {{t_end_s}} 0 {{tstep_s}}
  let dd = v(xdut.vref) - v(xdut.vbe)
  meas tran vup find dd when v(flag)=vh rise=1
  meas tran vdn find dd when v(flag)=vh fall=1
  set vup_s = "$&vup"
  set vdn_s = "$&vdn"
  setplot $dcplot
  meas dc tup when dv=$vup_s cross=1
  meas dc tdn when dv=$vdn_s cross=1
  echo "@@ run $&run tup $&tup tdn $&tdn vup $vup_s vdn $vdn_s t0 $t0_s vr_lo $&vrlo"
  destroy all
  let run = run + 1
end
.endc
.end
