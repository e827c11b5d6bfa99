* core code-step run, written by runs/codestep_core.py
.include cells/trng_core.spice
.options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
.param mode=0
.param e0=0
.param e1=0
.param e2=0
.param e3=0
.param e4=0
.param e5=0
.param e6=0
.param e7=0
.param e8=0
Vdd VDD 0 {vdd}
* start difference: DC while estimating, then each segment's trip
Vpa0 VPA0 0 {vdd}
Vpb0 VPB0 0 {vdd}
Vsa VPA VPA0 PWL(0 {mode*e0/2} 10151n {mode*e0/2} 10151.1n {mode*e1/2} 20251n {mode*e1/2} 20251.1n {mode*e0/2} 30351n {mode*e0/2} 30351.1n {mode*e2/2} 40451n {mode*e2/2} 40451.1n {mode*e3/2} 50551n {mode*e3/2} 50551.1n {mode*e2/2} 60651n {mode*e2/2} 60651.1n {mode*e4/2} 70751n {mode*e4/2} 70751.1n {mode*e2/2} 80851n {mode*e2/2} 80851.1n {mode*e5/2} 90951n {mode*e5/2} 90951.1n {mode*e2/2} 101051n {mode*e2/2} 101051.1n {mode*e6/2} 111151n {mode*e6/2} 111151.1n {mode*e2/2} 121251n {mode*e2/2} 121251.1n {mode*e7/2} 131351n {mode*e7/2} 131351.1n {mode*e8/2} 141451n {mode*e8/2} 141451.1n {mode*e7/2})
Vsb VPB VPB0 PWL(0 {mode*(-e0/2)} 10151n {mode*(-e0/2)} 10151.1n {mode*(-e1/2)} 20251n {mode*(-e1/2)} 20251.1n {mode*(-e0/2)} 30351n {mode*(-e0/2)} 30351.1n {mode*(-e2/2)} 40451n {mode*(-e2/2)} 40451.1n {mode*(-e3/2)} 50551n {mode*(-e3/2)} 50551.1n {mode*(-e2/2)} 60651n {mode*(-e2/2)} 60651.1n {mode*(-e4/2)} 70751n {mode*(-e4/2)} 70751.1n {mode*(-e2/2)} 80851n {mode*(-e2/2)} 80851.1n {mode*(-e5/2)} 90951n {mode*(-e5/2)} 90951.1n {mode*(-e2/2)} 101051n {mode*(-e2/2)} 101051.1n {mode*(-e6/2)} 111151n {mode*(-e6/2)} 111151.1n {mode*(-e2/2)} 121251n {mode*(-e2/2)} 121251.1n {mode*(-e7/2)} 131351n {mode*(-e7/2)} 131351.1n {mode*(-e8/2)} 141451n {mode*(-e8/2)} 141451.1n {mode*(-e7/2)})
* bench clock, falling at 0.3 ns and every 100 ns after
Vclk CLKS 0 PULSE({vdd} 0 0.3n 200p 200p 49.8n 100n)
Rclk CLKS CLK 1k
Cclk CLK 0 2f $ estimate: clock pin wiring
* code lines: DC while estimating, then the segments' codes 51 ns after CLK rises
VUA00 SUA00 0 0
VUA0S SUA0 SUA00 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RUA0 SUA0 UA0 1k
VUA10 SUA10 0 0
VUA1S SUA1 SUA10 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RUA1 SUA1 UA1 1k
VUA20 SUA20 0 0
VUA2S SUA2 SUA20 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RUA2 SUA2 UA2 1k
VUA30 SUA30 0 0
VUA3S SUA3 SUA30 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*1} 90951n {mode*vdd*1} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RUA3 SUA3 UA3 1k
VDA00 SDA00 0 0
VDA0S SDA0 SDA00 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*1} 70751n {mode*vdd*1} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RDA0 SDA0 DA0 1k
VDA10 SDA10 0 0
VDA1S SDA1 SDA10 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RDA1 SDA1 DA1 1k
VDA20 SDA20 0 0
VDA2S SDA2 SDA20 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RDA2 SDA2 DA2 1k
VDA30 SDA30 0 0
VDA3S SDA3 SDA30 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*1} 111151n {mode*vdd*1} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RDA3 SDA3 DA3 1k
VUB00 SUB00 0 0
VUB0S SUB0 SUB00 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*1} 70751n {mode*vdd*1} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RUB0 SUB0 UB0 1k
VUB10 SUB10 0 0
VUB1S SUB1 SUB10 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RUB1 SUB1 UB1 1k
VUB20 SUB20 0 0
VUB2S SUB2 SUB20 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RUB2 SUB2 UB2 1k
VUB30 SUB30 0 0
VUB3S SUB3 SUB30 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*1} 111151n {mode*vdd*1} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*1})
RUB3 SUB3 UB3 1k
VDB00 SDB00 0 0
VDB0S SDB0 SDB00 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RDB0 SDB0 DB0 1k
VDB10 SDB10 0 0
VDB1S SDB1 SDB10 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RDB1 SDB1 DB1 1k
VDB20 SDB20 0 0
VDB2S SDB2 SDB20 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RDB2 SDB2 DB2 1k
VDB30 SDB30 0 0
VDB3S SDB3 SDB30 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*0} 20251n {mode*vdd*0} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*1} 90951n {mode*vdd*1} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*0})
RDB3 SDB3 DB3 1k
VF00 SF00 0 0
VF0S SF0 SF00 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF0 SF0 F0 1k
VF10 SF10 0 0
VF1S SF1 SF10 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF1 SF1 F1 1k
VF20 SF20 0 0
VF2S SF2 SF20 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF2 SF2 F2 1k
VF30 SF30 0 0
VF3S SF3 SF30 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF3 SF3 F3 1k
VF40 SF40 0 0
VF4S SF4 SF40 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF4 SF4 F4 1k
VF50 SF50 0 0
VF5S SF5 SF50 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*0} 40451n {mode*vdd*0} 40451.1n {mode*vdd*1} 50551n {mode*vdd*1} 50551.1n {mode*vdd*0} 60651n {mode*vdd*0} 60651.1n {mode*vdd*0} 70751n {mode*vdd*0} 70751.1n {mode*vdd*0} 80851n {mode*vdd*0} 80851.1n {mode*vdd*0} 90951n {mode*vdd*0} 90951.1n {mode*vdd*0} 101051n {mode*vdd*0} 101051.1n {mode*vdd*0} 111151n {mode*vdd*0} 111151.1n {mode*vdd*0} 121251n {mode*vdd*0} 121251.1n {mode*vdd*0} 131351n {mode*vdd*0} 131351.1n {mode*vdd*0} 141451n {mode*vdd*0} 141451.1n {mode*vdd*0})
RF5 SF5 F5 1k
VF60 SF60 0 0
VF6S SF6 SF60 PWL(0 {mode*vdd*0} 10151n {mode*vdd*0} 10151.1n {mode*vdd*1} 20251n {mode*vdd*1} 20251.1n {mode*vdd*0} 30351n {mode*vdd*0} 30351.1n {mode*vdd*1} 40451n {mode*vdd*1} 40451.1n {mode*vdd*0} 50551n {mode*vdd*0} 50551.1n {mode*vdd*1} 60651n {mode*vdd*1} 60651.1n {mode*vdd*1} 70751n {mode*vdd*1} 70751.1n {mode*vdd*1} 80851n {mode*vdd*1} 80851.1n {mode*vdd*1} 90951n {mode*vdd*1} 90951.1n {mode*vdd*1} 101051n {mode*vdd*1} 101051.1n {mode*vdd*1} 111151n {mode*vdd*1} 111151.1n {mode*vdd*1} 121251n {mode*vdd*1} 121251.1n {mode*vdd*1} 131351n {mode*vdd*1} 131351.1n {mode*vdd*1} 141451n {mode*vdd*1} 141451.1n {mode*vdd*1})
RF6 SF6 F6 1k
XC CLK VPA VPB UA0 UA1 UA2 UA3 DA0 DA1 DA2 DA3 UB0 UB1 UB2 UB3 DB0 DB1 DB2 DB3
+ F0 F1 F2 F3 F4 F5 F6 BIT VDD 0 trng_core
Cbit BIT 0 2f $ estimate: the logic's input flop
.control
set num_threads=1
let wall_t0 = `date +%s`
save v(xc.a) v(xc.b) v(xc.prb_n) v(vdd)
setplot const
let ncode = 9
let nseg = 15
let cycles = 101
let est = vector(ncode)
let gain = vector(ncode)
let vd = 0
let trel = 0
let lo = 0
let hi = 0
let mid = 0
let dm = 0
let dp = 0

* find the release and the measuring time
tran 10p 20n
meas tran vdm find v(vdd) at=1n
let const.vd = vdm
let half = vdm/2
meas tran tr when v(xc.prb_n)=$&half rise=1
let const.trel = tr
setplot const
let t2 = trel + 1.2e-9
let tss = t2 + 0.1e-9
set t2s = "$&t2"
set tss = "$&tss"
echo "codestep: release at $&trel s"

* estimate the trip at c = 16, F = 0
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*0
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[0] = (dp - dm)/1e-3
let est[0] = mid - 0.5e-3 - dm/gain[0]
let em = est[0]*1e3
echo "trip c = 16, F = 0: $&em mV"
let ev = est[0]
set evs = "$&ev"
alterparam e0 = $evs

* estimate the trip at c = 16, F = 127
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*1
alter VF10 dc = const.vd*1
alter VF20 dc = const.vd*1
alter VF30 dc = const.vd*1
alter VF40 dc = const.vd*1
alter VF50 dc = const.vd*1
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[1] = (dp - dm)/1e-3
let est[1] = mid - 0.5e-3 - dm/gain[1]
let em = est[1]*1e3
echo "trip c = 16, F = 127: $&em mV"
let ev = est[1]
set evs = "$&ev"
alterparam e1 = $evs

* estimate the trip at c = 16, F = 64
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[2] = (dp - dm)/1e-3
let est[2] = mid - 0.5e-3 - dm/gain[2]
let em = est[2]*1e3
echo "trip c = 16, F = 64: $&em mV"
let ev = est[2]
set evs = "$&ev"
alterparam e2 = $evs

* estimate the trip at c = 16, F = 63
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*1
alter VF10 dc = const.vd*1
alter VF20 dc = const.vd*1
alter VF30 dc = const.vd*1
alter VF40 dc = const.vd*1
alter VF50 dc = const.vd*1
alter VF60 dc = const.vd*0
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[3] = (dp - dm)/1e-3
let est[3] = mid - 0.5e-3 - dm/gain[3]
let em = est[3]*1e3
echo "trip c = 16, F = 63: $&em mV"
let ev = est[3]
set evs = "$&ev"
alterparam e3 = $evs

* estimate the trip at c = 15, F = 64
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*1
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*1
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[4] = (dp - dm)/1e-3
let est[4] = mid - 0.5e-3 - dm/gain[4]
let em = est[4]*1e3
echo "trip c = 15, F = 64: $&em mV"
let ev = est[4]
set evs = "$&ev"
alterparam e4 = $evs

* estimate the trip at c = 24, F = 64
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*1
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*1
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[5] = (dp - dm)/1e-3
let est[5] = mid - 0.5e-3 - dm/gain[5]
let em = est[5]*1e3
echo "trip c = 24, F = 64: $&em mV"
let ev = est[5]
set evs = "$&ev"
alterparam e5 = $evs

* estimate the trip at c = 8, F = 64
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*1
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*1
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[6] = (dp - dm)/1e-3
let est[6] = mid - 0.5e-3 - dm/gain[6]
let em = est[6]*1e3
echo "trip c = 8, F = 64: $&em mV"
let ev = est[6]
set evs = "$&ev"
alterparam e6 = $evs

* estimate the trip at c = 0, F = 64
alter VUA00 dc = const.vd*0
alter VUA10 dc = const.vd*0
alter VUA20 dc = const.vd*0
alter VUA30 dc = const.vd*0
alter VDA00 dc = const.vd*1
alter VDA10 dc = const.vd*1
alter VDA20 dc = const.vd*1
alter VDA30 dc = const.vd*1
alter VUB00 dc = const.vd*1
alter VUB10 dc = const.vd*1
alter VUB20 dc = const.vd*1
alter VUB30 dc = const.vd*1
alter VDB00 dc = const.vd*0
alter VDB10 dc = const.vd*0
alter VDB20 dc = const.vd*0
alter VDB30 dc = const.vd*0
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[7] = (dp - dm)/1e-3
let est[7] = mid - 0.5e-3 - dm/gain[7]
let em = est[7]*1e3
echo "trip c = 0, F = 64: $&em mV"
let ev = est[7]
set evs = "$&ev"
alterparam e7 = $evs

* estimate the trip at c = 31, F = 64
alter VUA00 dc = const.vd*1
alter VUA10 dc = const.vd*1
alter VUA20 dc = const.vd*1
alter VUA30 dc = const.vd*1
alter VDA00 dc = const.vd*0
alter VDA10 dc = const.vd*0
alter VDA20 dc = const.vd*0
alter VDA30 dc = const.vd*0
alter VUB00 dc = const.vd*0
alter VUB10 dc = const.vd*0
alter VUB20 dc = const.vd*0
alter VUB30 dc = const.vd*0
alter VDB00 dc = const.vd*1
alter VDB10 dc = const.vd*1
alter VDB20 dc = const.vd*1
alter VDB30 dc = const.vd*1
alter VF00 dc = const.vd*0
alter VF10 dc = const.vd*0
alter VF20 dc = const.vd*0
alter VF30 dc = const.vd*0
alter VF40 dc = const.vd*0
alter VF50 dc = const.vd*0
alter VF60 dc = const.vd*1
let lo = -0.2
let hi = 0.2
let it = 0
while it < 11
  let mid = (lo + hi)/2
  alter Vpa0 dc = vd + const.mid/2
  alter Vpb0 dc = vd - const.mid/2
  tran 10p $tss 0 10p
  meas tran ab find v(xc.a) at=$t2s
  meas tran bb find v(xc.b) at=$t2s
  let const.dm = ab - bb
  setplot const
  if dm gt 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let mid = (lo + hi)/2
alter Vpa0 dc = vd + (const.mid - 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid - 0.5e-3)/2
tran 10p $tss 0 10p
meas tran am find v(xc.a) at=$t2s
meas tran bm find v(xc.b) at=$t2s
let const.dm = am - bm
setplot const
alter Vpa0 dc = vd + (const.mid + 0.5e-3)/2
alter Vpb0 dc = vd - (const.mid + 0.5e-3)/2
tran 10p $tss 0 10p
meas tran ap find v(xc.a) at=$t2s
meas tran bp find v(xc.b) at=$t2s
let const.dp = ap - bp
setplot const
let gain[8] = (dp - dm)/1e-3
let est[8] = mid - 0.5e-3 - dm/gain[8]
let em = est[8]*1e3
echo "trip c = 31, F = 64: $&em mV"
let ev = est[8]
set evs = "$&ev"
alterparam e8 = $evs

* step through the segments in one transient
alterparam mode = 1
reset
* reset drops the save list; without it every node of 150 us is kept
save v(xc.a) v(xc.b) v(xc.prb_n) v(vdd)
setplot const
alter VUA00 dc = 0
alter VUA10 dc = 0
alter VUA20 dc = 0
alter VUA30 dc = 0
alter VDA00 dc = 0
alter VDA10 dc = 0
alter VDA20 dc = 0
alter VDA30 dc = 0
alter VUB00 dc = 0
alter VUB10 dc = 0
alter VUB20 dc = 0
alter VUB30 dc = 0
alter VDB00 dc = 0
alter VDB10 dc = 0
alter VDB20 dc = 0
alter VDB30 dc = 0
alter VF00 dc = 0
alter VF10 dc = 0
alter VF20 dc = 0
alter VF30 dc = 0
alter VF40 dc = 0
alter VF50 dc = 0
alter VF60 dc = 0
alter Vpa0 dc = vd
alter Vpb0 dc = vd
tran 100p 151600n 0 100p
set longplot = "$curplot"
setplot const
let worst = 0
let tf = 102*100e-9 + t2
let tl = 202*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f0_c16f127_mv = -dm/gain[1]*1e3
echo "err_c16f0_c16f127_mv = $&err_c16f0_c16f127_mv"
if abs(err_c16f0_c16f127_mv) gt worst
  let worst = abs(err_c16f0_c16f127_mv)
end
let tf = 203*100e-9 + t2
let tl = 303*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f127_c16f0_mv = -dm/gain[0]*1e3
echo "err_c16f127_c16f0_mv = $&err_c16f127_c16f0_mv"
if abs(err_c16f127_c16f0_mv) gt worst
  let worst = abs(err_c16f127_c16f0_mv)
end
let tf = 304*100e-9 + t2
let tl = 404*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f0_c16f64_mv = -dm/gain[2]*1e3
echo "err_c16f0_c16f64_mv = $&err_c16f0_c16f64_mv"
if abs(err_c16f0_c16f64_mv) gt worst
  let worst = abs(err_c16f0_c16f64_mv)
end
let tf = 405*100e-9 + t2
let tl = 505*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f64_c16f63_mv = -dm/gain[3]*1e3
echo "err_c16f64_c16f63_mv = $&err_c16f64_c16f63_mv"
if abs(err_c16f64_c16f63_mv) gt worst
  let worst = abs(err_c16f64_c16f63_mv)
end
let tf = 506*100e-9 + t2
let tl = 606*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f63_c16f64_mv = -dm/gain[2]*1e3
echo "err_c16f63_c16f64_mv = $&err_c16f63_c16f64_mv"
if abs(err_c16f63_c16f64_mv) gt worst
  let worst = abs(err_c16f63_c16f64_mv)
end
let tf = 607*100e-9 + t2
let tl = 707*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f64_c15f64_mv = -dm/gain[4]*1e3
echo "err_c16f64_c15f64_mv = $&err_c16f64_c15f64_mv"
if abs(err_c16f64_c15f64_mv) gt worst
  let worst = abs(err_c16f64_c15f64_mv)
end
let tf = 708*100e-9 + t2
let tl = 808*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c15f64_c16f64_mv = -dm/gain[2]*1e3
echo "err_c15f64_c16f64_mv = $&err_c15f64_c16f64_mv"
if abs(err_c15f64_c16f64_mv) gt worst
  let worst = abs(err_c15f64_c16f64_mv)
end
let tf = 809*100e-9 + t2
let tl = 909*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f64_c24f64_mv = -dm/gain[5]*1e3
echo "err_c16f64_c24f64_mv = $&err_c16f64_c24f64_mv"
if abs(err_c16f64_c24f64_mv) gt worst
  let worst = abs(err_c16f64_c24f64_mv)
end
let tf = 910*100e-9 + t2
let tl = 1010*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c24f64_c16f64_mv = -dm/gain[2]*1e3
echo "err_c24f64_c16f64_mv = $&err_c24f64_c16f64_mv"
if abs(err_c24f64_c16f64_mv) gt worst
  let worst = abs(err_c24f64_c16f64_mv)
end
let tf = 1011*100e-9 + t2
let tl = 1111*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f64_c8f64_mv = -dm/gain[6]*1e3
echo "err_c16f64_c8f64_mv = $&err_c16f64_c8f64_mv"
if abs(err_c16f64_c8f64_mv) gt worst
  let worst = abs(err_c16f64_c8f64_mv)
end
let tf = 1112*100e-9 + t2
let tl = 1212*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c8f64_c16f64_mv = -dm/gain[2]*1e3
echo "err_c8f64_c16f64_mv = $&err_c8f64_c16f64_mv"
if abs(err_c8f64_c16f64_mv) gt worst
  let worst = abs(err_c8f64_c16f64_mv)
end
let tf = 1213*100e-9 + t2
let tl = 1313*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c16f64_c0f64_mv = -dm/gain[7]*1e3
echo "err_c16f64_c0f64_mv = $&err_c16f64_c0f64_mv"
if abs(err_c16f64_c0f64_mv) gt worst
  let worst = abs(err_c16f64_c0f64_mv)
end
let tf = 1314*100e-9 + t2
let tl = 1414*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c0f64_c31f64_mv = -dm/gain[8]*1e3
echo "err_c0f64_c31f64_mv = $&err_c0f64_c31f64_mv"
if abs(err_c0f64_c31f64_mv) gt worst
  let worst = abs(err_c0f64_c31f64_mv)
end
let tf = 1415*100e-9 + t2
let tl = 1515*100e-9 + t2
set tfs = "$&tf"
set tls = "$&tl"
setplot $longplot
meas tran af find v(xc.a) at=$tfs
meas tran bf find v(xc.b) at=$tfs
meas tran al find v(xc.a) at=$tls
meas tran bl find v(xc.b) at=$tls
let const.dm = (af - bf) - (al - bl)
setplot const
let err_c31f64_c0f64_mv = -dm/gain[7]*1e3
echo "err_c31f64_c0f64_mv = $&err_c31f64_c0f64_mv"
if abs(err_c31f64_c0f64_mv) gt worst
  let worst = abs(err_c31f64_c0f64_mv)
end
let err_worst_mv = worst
echo "err_worst_mv = $&err_worst_mv"
let wall_s = `date +%s` - const.wall_t0
echo "wall_s = $&wall_s"
.endc
.end
