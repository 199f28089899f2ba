* StrongARM agreement under fixed-seed Monte Carlo (mismatch corner), all runs in one process.
* Per run: mc_source, binary search of the transistor netlist's trip point (its offset), then
* the Verilog-A model is given that offset (altermod) and clocked at offset +- tol: it must
* decide 0 below and 1 above, i.e. its trip point lies within tol of the transistor's.
* setseed, then mc_source before EVERY run, the first included (TOOLCHAIN.md).
{{models}}
.include {{netlist}}
.temp {{temp_c}}
.param vdd={{vdd_v}}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 3n 10n)
Vinn inn 0 {{vcm_v}}
Vinpt inpt 0 {{vcm_v}}
Vinpm inpm 0 {{vcm_v}}
Xdut clk inpt inn outpt outnt sqt qt vdd 0 {{subckt}}
Nmod clk inpm inn outpm outnm sqm qm vdd 0 samodel
.model samodel {{va_module}} {{va_params}}
.control
pre_osdi {{osdi}}
setseed {{seed}}
let run = 0
while run < {{runs}}
  mc_source
  let lo = -{{span_v}}
  let hi = {{span_v}}
  let step = 0
  while step < {{steps}}
    let mid = (lo + hi) / 2
    let vp = {{vcm_v}} + mid
    alter vinpt dc = vp
    tran 10p 2n
    meas tran qv find v(sqt) at=2n
    if qv > {{vmid_v}}
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let step = step + 1
  end
  let vos = (lo + hi) / 2
  altermod samodel vos = $&vos
  let vp = {{vcm_v}} + vos + {{tol_v}}
  alter vinpm dc = vp
  tran 10p 2n
  meas tran qa find v(sqm) at=2n
  * a measured vector lives in its own plot: keep it in a variable across the next tran
  set qa_v = $&qa
  let vp = {{vcm_v}} + vos - {{tol_v}}
  alter vinpm dc = vp
  tran 10p 2n
  meas tran qb find v(sqm) at=2n
  echo "@@ run $&run vos $&vos qa $qa_v qb $&qb"
  destroy all
  let run = run + 1
end
.endc
.end
