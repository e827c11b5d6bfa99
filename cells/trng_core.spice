* trng_core: the five analog leaf cells of the bit source, wired as in the plan. Not a listed cell:
* benches .include this file, and signoff supplies the leaves.
*   CLK -> trng_clkgen -> PRD, EVAL, CKS
*   PRD -> trng_delay A (fine code F) -> PRA_N;  PRD -> trng_delay B (F tied to 1000000) -> PRB_N
*   trng_latch (+ trng_trim on A, B) resolves during EVAL; trng_saff senses A, B on CKS -> BIT
* Ports: bench clock, precharge rails (both VDD in the macro), the coarse enables and the fine code
* from the search logic, the sensed bit, supplies. Deviations from the plan's ports are in README.
.subckt trng_core CLK VPA VPB UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3
+ DNB0 DNB1 DNB2 DNB3 F0 F1 F2 F3 F4 F5 F6 BIT VDD VSS
XCG CLK PRD EVAL CKS VDD VSS trng_clkgen
XDA PRD PRA_N F0 F1 F2 F3 F4 F5 F6 VDD VSS trng_delay
* replica: F = 64 (F6 high), so F = 64 on side A is zero fine trim
XDB PRD PRB_N VSS VSS VSS VSS VSS VSS VDD VDD VSS trng_delay
XL PRA_N PRB_N EVAL VPA VPB A B T VBP VDD VSS trng_latch
XT A B EVAL VBP UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3 DNB0 DNB1 DNB2 DNB3
+ VDD VSS trng_trim
XS CKS A B BIT BITN VDD VSS trng_saff
* estimated wire loads between the cells (the drawn latch holds its own)
CWPRD PRD VSS 2f $ estimate: clock generator to both delay cells
CWPA PRA_N VSS 1.5f $ estimate: delay A's output to precharge switch A
CWPB PRB_N VSS 1.5f $ estimate: delay B's output to precharge switch B
CWEV EVAL VSS 2f $ estimate: clock generator to tail switch and trim EVAL switches
CWCK CKS VSS 1f $ estimate: clock generator to sense amplifier
CWBIT BIT VSS 1f $ estimate: sense amplifier to the logic's input
CWA A VSS 1.5f $ estimate: node A from the latch to the trim and the sense amplifier
CWB B VSS 1.5f $ estimate: node B from the latch to the trim and the sense amplifier
.ends trng_core
