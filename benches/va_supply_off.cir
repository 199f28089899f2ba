* Both Verilog-A comparator models with their supply off (vdd = vss = 0) and inputs driven
* hard one way: every output must sit low. A model that drove its outputs from nothing would
* hide a missing supply in a system simulation.
.param vdd={{vdd_v}}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 1.8 1n 50p 50p 3n 10n)
Vinp inp 0 1.0
Vinn inn 0 0.5
Nsa clk inp inn outp outn sq q vdd 0 samodel
Nct inp inn out pb vdd 0 ctmodel
.model samodel strongarm_va {{sa_params}}
.model ctmodel ctcomp_va {{ct_params}}
.control
pre_osdi {{sa_osdi}}
pre_osdi {{ct_osdi}}
tran 10p 3n
meas tran voutp find v(outp) at=2n
meas tran voutn find v(outn) at=2n
meas tran vsq find v(sq) at=2n
meas tran vq find v(q) at=2n
meas tran vout find v(out) at=2n
meas tran iq find i(vdd) at=2n
echo "@@ outp $&voutp outn $&voutn sq $&vsq q $&vq out $&vout iq $&iq"
.endc
.end
