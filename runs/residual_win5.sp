residual at WIN = 5: the row 1 deck with five votes' window, for the WIN = 0 against WIN = 5 run
.param win = 5
.include benches/residual_body.inc
.end
