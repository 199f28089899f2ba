* Hand-analysis reads of the kit's models at the PVT points of one corner (milestone 1 spec
* freeze). The library loads once; VDD_int and temperature are stepped in .control.
* Per-micron output-stage stacks (every device W={{w_um}} um, one finger), off currents per
* flavour, receive leakage and static node voltages of the stacks, MP2 gate charge,
* MIM capacitance and the triode resistance of a VD-buffer pull-up. Ideal sources: bench only.
{{models}}
.param vio={{vio36_v}} vio18={{vio18_v}} vleak={{vleak_v}}
Vdd vdd 0 1.8
Vio io 0 {vio}
Vio18 io18 0 {vio18}
* --- drive sweeps: pad held by a swept source; VD = VDD_int in 3.6 V mode, 0 V in 1.8 V mode
XPa1 pa_m vdd io io sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XPa2 pa_pad vdd pa_m io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
Vpa pa_pad 0 0
XPb1 pb_m vdd io io sky130_fd_pr__{{pleg}} w={{w_um}} l={{pleg_l}}
XPb2 pb_pad vdd pb_m io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
Vpb pb_pad 0 0
XPc1 pc_m 0 io18 io18 sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XPc2 pc_pad 0 pc_m io18 sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
Vpc pc_pad 0 0
XPd1 pd_m 0 io18 io18 sky130_fd_pr__{{pleg}} w={{w_um}} l={{pleg_l}}
XPd2 pd_pad 0 pd_m io18 sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
Vpd pd_pad 0 0
XNa2 na_pad vdd na_m 0 sky130_fd_pr__{{n2}} w={{w_um}} l={{n2_l}}
XNa1 na_m vdd 0 0 sky130_fd_pr__{{n1}} w={{w_um}} l={{n1_l}}
Vna na_pad 0 0
* --- static states of a whole per-micron stage in 3.6 V mode: h drives high, l drives low,
* --- r0 / r1 receive with the pad held at 0 V / at vleak (1a devices off, 2 devices on)
XHp1 h_mp vdd io io sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XHp2 h_pad vdd h_mp io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
XHn2 h_pad vdd h_mn 0 sky130_fd_pr__{{n2}} w={{w_um}} l={{n2_l}}
XHn1 h_mn 0 0 0 sky130_fd_pr__{{n1}} w={{w_um}} l={{n1_l}}
XLp1 l_mp io io io sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XLp2 l_pad vdd l_mp io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
XLn2 l_pad vdd l_mn 0 sky130_fd_pr__{{n2}} w={{w_um}} l={{n2_l}}
XLn1 l_mn vdd 0 0 sky130_fd_pr__{{n1}} w={{w_um}} l={{n1_l}}
XR0p1 r0_mp io io io sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XR0p2 r0_pad vdd r0_mp io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
XR0n2 r0_pad vdd r0_mn 0 sky130_fd_pr__{{n2}} w={{w_um}} l={{n2_l}}
XR0n1 r0_mn 0 0 0 sky130_fd_pr__{{n1}} w={{w_um}} l={{n1_l}}
Vr0 r0_pad 0 0
Vlk lk 0 {vleak}
Vr1p r1_pp lk 0
Vr1n r1_pn lk 0
Vr1b r1_pb lk 0
XR1p1 r1_mp vleak_io vleak_io vleak_io sky130_fd_pr__{{p1}} w={{w_um}} l={{p1_l}}
XR1p2 r1_pp vdd r1_mp vleak_io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
XR1b1 r1_mb vleak_io vleak_io vleak_io sky130_fd_pr__{{pleg}} w={{w_um}} l={{pleg_l}}
XR1b2 r1_pb vdd r1_mb vleak_io sky130_fd_pr__{{p2}} w={{w_um}} l={{p2_l}}
XR1n2 r1_pn vdd r1_mn 0 sky130_fd_pr__{{n2}} w={{w_um}} l={{n2_l}}
XR1n1 r1_mn 0 0 0 sky130_fd_pr__{{n1}} w={{w_um}} l={{n1_l}}
Vlkio vleak_io 0 {vleak}
* --- off current per flavour: VGS = 0, |VDS| = VDD_int (this point's supply)
XOn d_n 0 0 0 sky130_fd_pr__nfet_01v8 w={{w_um}} l=0.15
XOnl d_nl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={{w_um}} l=0.15
XOp0 0 s_p0 s_p0 s_p0 sky130_fd_pr__pfet_01v8 w={{w_um}} l=0.15
XOpl 0 s_pl s_pl s_pl sky130_fd_pr__pfet_01v8_lvt w={{w_um}} l=0.35
XOph 0 s_ph s_ph s_ph sky130_fd_pr__pfet_01v8_hvt w={{w_um}} l=0.15
Vodn vdd d_n 0
Vodnl vdd d_nl 0
Vosp0 vdd s_p0 0
Vospl vdd s_pl 0
Vosph vdd s_ph 0
* --- constant-current threshold: diode-connected, 100 nA x W/L
XTn tn tn 0 0 sky130_fd_pr__nfet_01v8 w={{w_um}} l=0.15
Itn vdd tn {100n*{{w_um}}/0.15}
XTp tp tp vdd vdd sky130_fd_pr__pfet_01v8 w={{w_um}} l=0.15
Itp tp 0 {100n*{{w_um}}/0.15}
* --- VD-buffer pull-up in triode (50 mV across it)
XRb vd_t 0 vdd vdd sky130_fd_pr__pfet_01v8 w={{w_um}} l=0.15
Vrb vdd vd_t 0.05
* --- MiM capacitors, two sizes to split area and perimeter
Vc1 c1 0 dc 0 ac 1
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vc2 c2 0 dc 0 ac 1
XC2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.control
compose vdds values {{vdd_list}}
compose temps values {{temp_list}}
let pt = 0
* the lists end in a dummy entry: compose of a single value would make a scalar
while pt < length(vdds) - 1
let vv = vdds[pt]
let tc = temps[pt]
set temp = $&tc
alter Vdd dc = vv
echo "@@ vdd $&vv temp $&tc"
op
let qh = @m.xhp2.msky130_fd_pr__{{p2}}[qg]
let ql = @m.xlp2.msky130_fd_pr__{{p2}}[qg]
let i_pd_r1 = -i(vr1n)
let i_pu_r1 = -i(vr1p)
let i_pb_r1 = -i(vr1b)
let i_pd_r0 = -i(vr0)
let ioff_n = i(vodn)
let ioff_nl = i(vodnl)
let ioff_p = i(vosp0)
let ioff_pl = i(vospl)
let ioff_ph = i(vosph)
let i_rb = -i(vrb)
let vth_n = v(tn)
let vth_p = vv - v(tp)
echo "@@ h_pad $&v(h_pad) h_mp $&v(h_mp) h_mn $&v(h_mn) l_pad $&v(l_pad) l_mp $&v(l_mp) l_mn $&v(l_mn) r0_mp $&v(r0_mp) r0_mn $&v(r0_mn) r1_mp $&v(r1_mp) r1_mn $&v(r1_mn)"
echo "@@ qg_mp2_high $&qh qg_mp2_low $&ql i_pd_r1 $&i_pd_r1 i_pu_r1 $&i_pu_r1 i_pb_r1 $&i_pb_r1 i_r0 $&i_pd_r0"
echo "@@ ioff_nfet_01v8 $&ioff_n ioff_nfet_01v8_lvt $&ioff_nl ioff_pfet_01v8 $&ioff_p ioff_pfet_01v8_lvt $&ioff_pl ioff_pfet_01v8_hvt $&ioff_ph i_rb $&i_rb vth_n $&vth_n vth_p $&vth_p"
ac lin 1 1e6 1e6
let c_small = -imag(i(vc1))/(2*pi*1e6)
let c_large = -imag(i(vc2))/(2*pi*1e6)
echo "@@ c_mim_10x10 $&c_small c_mim_30x30 $&c_large"
* drive sweeps: one record per pad voltage
dc Vpa 0 {{vio36_v}} {{step36_v}} 
let k = 0
let ia = i(vpa)
while k < length(ia)
  let vp = v(pa_pad)[k]
  let ii = ia[k]
  let vm = v(pa_m)[k]
  echo "@@ sweep 1 v $&vp i $&ii m $&vm"
  let k = k + 1
end
dc Vpb 0 {{vio36_v}} {{step36_v}}
let k = 0
let ia = i(vpb)
while k < length(ia)
  let vp = v(pb_pad)[k]
  let ii = ia[k]
  let vm = v(pb_m)[k]
  echo "@@ sweep 2 v $&vp i $&ii m $&vm"
  let k = k + 1
end
dc Vpc 0 {{vio18_v}} {{step18_v}}
let k = 0
let ia = i(vpc)
while k < length(ia)
  let vp = v(pc_pad)[k]
  let ii = ia[k]
  let vm = v(pc_m)[k]
  echo "@@ sweep 3 v $&vp i $&ii m $&vm"
  let k = k + 1
end
dc Vpd 0 {{vio18_v}} {{step18_v}}
let k = 0
let ia = i(vpd)
while k < length(ia)
  let vp = v(pd_pad)[k]
  let ii = ia[k]
  let vm = v(pd_m)[k]
  echo "@@ sweep 4 v $&vp i $&ii m $&vm"
  let k = k + 1
end
dc Vna 0 {{vio36_v}} {{step36_v}}
let k = 0
let ia = -i(vna)
while k < length(ia)
  let vp = v(na_pad)[k]
  let ii = ia[k]
  let vm = v(na_m)[k]
  echo "@@ sweep 5 v $&vp i $&ii m $&vm"
  let k = k + 1
end
setplot const
let pt = pt + 1
end
.endc
.end
