* uxio doctor: a 1 kohm Verilog-A resistor (OpenVAF, OSDI) across 1 V must draw 1 mA.
V1 a 0 1
Nr a 0 rmodel
.model rmodel doctor_res r=1k
.control
pre_osdi {{osdi}}
op
let i = -i(v1)
echo "@@ i $&i"
.endc
.end
