macro_tt: whole macro, power-up search at WIN = 5 in d_cosim, then 1024 bits (function, typical)
* Plan: "One cycle", "Trim and search", "Benches and rows" row "function, typical"; design review
* DR-8, DR-10. The deck's body (what it does, links, noise, sampling, tolerances) is in
* benches/macro_body.inc, shared with benches/macro.sp.
.param nbits = 1024
Vdd vdd 0 {vdd}
.include benches/macro_body.inc
