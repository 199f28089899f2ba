* Logic control bench: every input combination in turn, outputs sampled once per slot.
* Input k is bit k of the slot index s (a binary counter of pulse sources); slot s spans
* (s+0.5)*slot .. (s+1.5)*slot and is sampled at (s+1)*slot, half a slot after its edges.
* One corner per deck; the engine runs the corners in parallel.
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}} sl={{slot_s}} tr=50p
Vdd vdd 0 {vdd}
Vddh vddh 0 {vdd}
V0 i0 0 pulse(0 {vdd} {1*sl+sl/2} {tr} {tr} {1*sl-tr} {2*sl})
V1 i1 0 pulse(0 {vdd} {2*sl+sl/2} {tr} {tr} {2*sl-tr} {4*sl})
V2 i2 0 pulse(0 {vdd} {4*sl+sl/2} {tr} {tr} {4*sl-tr} {8*sl})
V3 i3 0 pulse(0 {vdd} {8*sl+sl/2} {tr} {tr} {8*sl-tr} {16*sl})
V4 i4 0 pulse(0 {vdd} {16*sl+sl/2} {tr} {tr} {16*sl-tr} {32*sl})
V5 i5 0 pulse(0 {vdd} {32*sl+sl/2} {tr} {tr} {32*sl-tr} {64*sl})
V6 i6 0 pulse(0 {vdd} {64*sl+sl/2} {tr} {tr} {64*sl-tr} {128*sl})
V7 i7 0 pulse(0 {vdd} {128*sl+sl/2} {tr} {tr} {128*sl-tr} {256*sl})
* inputs in port order: oeh ps pf d1 oe ns nf d2 = i0..i7
Xdut i0 i1 i2 i3 i4 i5 i6 i7 o0 o1 o2 o3 o4 o5 vddh 0 vdd 0 {{subckt}}
C0 o0 0 {{load_f}}
C1 o1 0 {{load_f}}
C2 o2 0 {{load_f}}
C3 o3 0 {{load_f}}
C4 o4 0 {{load_f}}
C5 o5 0 {{load_f}}
.control
tran {{slot_s}} {{tstop_s}}
linearize v(o0) v(o1) v(o2) v(o3) v(o4) v(o5)
let n = 1
while n < length(time)
  let ts = time[n]
  let a0 = v(o0)[n]
  let a1 = v(o1)[n]
  let a2 = v(o2)[n]
  let a3 = v(o3)[n]
  let a4 = v(o4)[n]
  let a5 = v(o5)[n]
  echo "@@ t $&ts o0 $&a0 o1 $&a1 o2 $&a2 o3 $&a3 o4 $&a4 o5 $&a5"
  let n = n + 1
end
.endc
.end
