* Buffer slew-rate dataset (and its agreement): one process per process corner; VDD_int,
* VDDIO, temperature and the code are looped inside it (alterparam + reset, option temp).
* The transistor OutputBuffer or its Verilog-A model, the same ports, the same stimulus.
* Every run starts from power-up (every source rises from 0 in {{ramp_s}} s; see
* buffer_tran.cir: the DC point with the supplies up is not unique), then 1010 at the unit
* interval: edges 1 (rise) and 2 (fall) settle the pattern, edges 3 (rise) and 4 (fall) are
* measured: pad 20/50/80 % crossings of VDDIO, after the input edge starts.
{{models}}
{{include}}
{{model_card}}
.param vddv=1.8 viov=3.6 psv=0 pfv=0 nsv=0 nfv=0 oev=1
Vio vddio 0 pwl(0 0 {{ramp_s}} {viov})
Vdd vddi 0 pwl(0 0 {{ramp_s}} {vddv})
Vss vss 0 0
Vin din 0 pwl(0 0 {{t1_s}} 0 {{t1e_s}} {vddv} {{t2_s}} {vddv} {{t2e_s}} 0 {{t3_s}} 0 {{t3e_s}} {vddv} {{t4_s}} {vddv} {{t4e_s}} 0)
Voe oe 0 pwl(0 0 {{ramp_s}} {oev*vddv})
Vps ps 0 pwl(0 0 {{ramp_s}} {psv*vddv})
Vpf pf 0 pwl(0 0 {{ramp_s}} {pfv*vddv})
Vns ns 0 pwl(0 0 {{ramp_s}} {nsv*vddv})
Vnf nf 0 pwl(0 0 {{ramp_s}} {nfv*vddv})
{{dut}} din oe ps pf ns nf pad vddio vddi vss {{cell}}
Cpad pad 0 {{load_f}}
.control
{{pre}}
{{runs}}
.endc
.end
