* Hot flag start-up proof: both self-biased references of the block (its own, xxref, and the
* comparator's, xxcmp.xxref) are on in every DC solution and start from a supply ramp.
* One process corner per deck; VDD loops inside.
* (1) Operating point and a DC temperature sweep of the block (Xdut): each reference's
*     current (its diode pfet MPB) must be the on-state's, never the zero-current state.
* (2) Loop cut (Xcut, own supply): a bench source forces both references' nb from 0 to VDD
*     and reads the current the block drives into each (push > 0: the block drives nb up).
*     With nb forced the rest of a reference has one solution, so every DC solution of the
*     block is a zero of the push: the first zero crossing being the last one means the
*     on-state is the only DC solution. The push at nb = 0 is the start-up's current into the
*     zero-current state (without a start-up it is about 0: the sweep starts on a solution).
* (3) Power-up (Xpu): the supply ramps from 0 V; each reference's current must reach its
*     on-state value. (2) and (3) at the cold and hot ends of the temperature range.
* The start-up's own draw once started is its always-on pull-up chain (MS1A..C) of each
* reference: read at the operating point ({{i_startup}} is 0 for a block without start-up).
{{models}}
.include {{netlist}}
Vdd vdd 0 {{vdd_nom_v}}
Xdut flag vdd 0 {{subckt}}
Vddc vddc 0 {{vdd_nom_v}}
Xcut flagc vddc 0 {{subckt}}
* one swept source forces both references' nb (they are independent); a 0 V ammeter each
Vf nf 0 0
Vfh nf xcut.nh 0
Vfc nf xcut.xxcmp.nb 0
Vpu vpu 0 pwl(0 0 {{t_rise_s}} {{vdd_nom_v}})
Xpu flagp vpu 0 {{subckt}}
.save all @m.xdut.xxref.xmpb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xxcmp.xxref.xmpb.msky130_fd_pr__pfet_01v8[id]
+ {{save_startup}}
+ @m.xpu.xxref.xmpb.msky130_fd_pr__pfet_01v8[id]
+ @m.xpu.xxcmp.xxref.xmpb.msky130_fd_pr__pfet_01v8[id]
.control
foreach v {{vdd_v}}
  reset
  option temp=27
  alter vdd dc=$v
  alter vddc dc=$v
  alter vpu pwl = [ 0 0 {{t_rise_s}} $v ]
  op
  let ih = abs(@m.xdut.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
  let ic = abs(@m.xdut.xxcmp.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
  let ist = {{i_startup}}
  let idd = -i(vdd)
  echo "@@ vdd_v $v what 0 temp_c 27 i_h $&ih i_c $&ic i_st $&ist idd $&idd"
  destroy all
  dc temp {{t_lo_c}} {{t_hi_c}} {{t_step_c}}
  let ih = abs(@m.xdut.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
  let ic = abs(@m.xdut.xxcmp.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
  let ihmin = vecmin(ih)
  let icmin = vecmin(ic)
  let ihmax = vecmax(ih)
  let icmax = vecmax(ic)
  echo "@@ vdd_v $v what 1 i_h_min $&ihmin i_c_min $&icmin i_h_max $&ihmax i_c_max $&icmax"
  destroy all
  foreach t {{t_lo_c}} {{t_hi_c}}
    option temp=$t
    dc vf 0 $v {{cut_step_v}}
    let push = -i(vfh)
    meas dc zh1 when push=0 cross=1
    meas dc zhl when push=0 cross=LAST
    let p0h = push[0]
    let push = -i(vfc)
    meas dc zc1 when push=0 cross=1
    meas dc zcl when push=0 cross=LAST
    let p0c = push[0]
    echo "@@ vdd_v $v what 2 temp_c $t nb_h_first $&zh1 nb_h_last $&zhl push0_h $&p0h nb_c_first $&zc1 nb_c_last $&zcl push0_c $&p0c"
    destroy all
    tran {{tstep_s}} {{t_end_s}}
    let ih = abs(@m.xpu.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
    let ic = abs(@m.xpu.xxcmp.xxref.xmpb.msky130_fd_pr__pfet_01v8[id])
    let ihe = ih[length(ih) - 1]
    let ice = ic[length(ic) - 1]
    let ih90 = 0.9 * ihe
    let ic90 = 0.9 * ice
    meas tran th when ih=ih90 rise=1
    meas tran tc when ic=ic90 rise=1
    echo "@@ vdd_v $v what 3 temp_c $t i_h_end $&ihe i_c_end $&ice t_h $&th t_c $&tc"
    destroy all
  end
  option temp=27
end
.endc
.end
