macro: function at every corner, 256 bits
* A starts 12 mV below B, the opposite sign to macro_tt.
.param nbits = 256
.param start_offset = -12m
Vdd vdd 0 {vdd}
.include benches/macro_body.inc
