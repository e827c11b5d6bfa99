macro: whole macro, power-up search at WIN = 5 in d_cosim, then 256 bits (function, every corner)
* Plan: "One cycle", "Trim and search", "Benches and rows" row "function, every corner"; design
* review DR-8, DR-10: the window stays at the default WIN = 5. The deck's body is in
* benches/macro_body.inc, shared with benches/macro_tt.sp.
.param nbits = 256
Vdd vdd 0 {vdd}
.include benches/macro_body.inc
