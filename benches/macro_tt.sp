macro_tt: function at typical, 1024 bits
* A starts 12 mV above B, so the search must trim toward B.
.param nbits = 1024
.param start_offset = 12m
Vdd vdd 0 {vdd}
.include benches/macro_body.inc
