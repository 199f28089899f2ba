* Threshold of the output stage's leg devices, the level the non-overlap gap is measured at:
* constant-current Vth, the |VGS| at which a lone device of the leg's flavour, finger width and
* length carries 100 nA x W/L at |VDS| = 0.1 V, VBS = 0. One deck per corner, temperatures looped;
* each measurement is printed at once (a vector lives in its own analysis' plot).
{{models}}
Vrnd rnd 0 0.1
Vrng rng 0 0
Xrn rnd rng 0 0 {{n_model}} w={{n_w_um}} l={{n_l_um}}
Vrpd rpd 0 -0.1
Vrpg rpg 0 0
Xrp rpd rpg 0 0 {{p_model}} w={{p_w_um}} l={{p_l_um}}
.control
foreach tc {{temps_c}}
  option temp=$tc
  dc vrng 0 1.5 2m
  meas dc vtn when i(vrnd)=-{{i_n_a}}
  echo "@@ temp $tc n 1 vth $&vtn"
  dc vrpg 0 -1.5 -2m
  meas dc vtp when i(vrpd)={{i_p_a}}
  let avtp = abs(vtp)
  echo "@@ temp $tc n 0 vth $&avtp"
  destroy all
end
.endc
.end
