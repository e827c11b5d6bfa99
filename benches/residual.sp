residual: residual input-referred offset after the power-up search (row 1)
.param win = 0
.include benches/residual_body.inc
.end
