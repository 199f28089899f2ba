// uxio doctor: the smallest Verilog-A model, to prove OpenVAF compiles and ngspice loads OSDI.
`include "disciplines.vams"
module doctor_res(p, n);
  inout p, n;
  electrical p, n;
  parameter real r = 1e3;
  analog I(p, n) <+ V(p, n) / r;
endmodule
