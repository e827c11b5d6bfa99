# Fine trim: numbers

The fine trim delays side A's precharge release against side B's. The offset it gives is the
delay difference times the slope at which a released node starts to fall, so every figure below
starts from that slope and from the coarse step that the fine span must cover. Figures marked
"measured" come from the runs named beside them (schematic); the rest are hand estimates from the
kit's mismatch coefficients and from operating points of sizing runs, and say so.

## What the cell must give

The node slope is the fine span in mV over the delay span in ps, both from the landed cell (CI of
dbf526d and `runs/delay.*.txt`). The coarse step 15 to 16 is from the trim sweep with unit legs
(`runs/crossings/trim.*.txt` at sf and fs, the trim bench at tt and ff_hot);
ss_cold is the landed reach over 30.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| node slope, mV/ps | 0.038 | 0.013 | 0.10 |
| coarse step 15 to 16, mV | 3.13 | 2.3 | 5.55 |
| half-span for 2.5 coarse steps, mV | 7.8 | 5.7 | 13.9 |
| the same in delay, ps | 205 | 440 | 139 |
| largest half-span for a 0.2 mV step (linear law), ps | 335 | | |
| release skew for 3 mV, ps sigma | 79 | 230 | 30 |
| skew as a share of the mid-code controlled delay, pair | 17 % | 27 % | 10 % |

The ff_hot corner binds twice: its half-span must be at least 0.68 of the tt one while its slope
is 2.6 times higher, and its skew budget is 30 ps. With a delay linear in N = 64 + F the
controlled mid-code delay is twice the half-span, so a cell aimed at 230 ps at tt has 460 ps of
controlled delay there, and the pair may differ by 7 % of it in current (one sigma, each cell)
before ff_hot passes 3 mV.

## The landed cell

Measured at F = 64 (`runs/delay.*.txt`, `runs/skew.*.mismatch.txt`, `runs/codestep.*.txt`; the
device currents and gm/Id are operating points at tt from a scratch run, not recorded):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay F = 0 / 64 / 127, ps | 771 / 1023 / 1234 | 2288 / 3176 / 3978 | 364 / 453 / 516 |
| half-spans below / above F = 64, ps | 252 / 211 | 888 / 802 | 89 / 64 |
| release skew, 20 samples, ps sigma | 135 | 658 | 38.5 |
| skew as offset, mV sigma | 5.1 | 8.6 | 3.9 |
| worst first-release error after a code step, ps | 96 | 1167 | 76 |
| static current a cell, nA | 88 | 43 | 147 |

| device | W/L (um) | current at tt | gm/Id (1/V) | sigma(Vt) | current sigma |
|---|---|---|---|---|---|
| reference chain, 30 NMOS at VDD gate | 0.42/10 each | 83 nA | triode | 0.3 mV for the chain | < 0.1 % |
| DAC diodes, base 64 + F units | 0.42/1 each | 0.65 nA a unit | 24.4 | 9.6 mV a unit | 23 % a unit |
| copy XM2 | 4/1 | 4.8 nA | 26.7 | 2.0 mV | 5 % |
| PMOS diode XP20 | 0.42/1 | 4.8 nA | 16.3 | 9.0 mV | 15 % |
| starving PMOS XPS | 2/0.15 | 3.5 uA (OUT at VDD/2) | 13 | 13 mV | 17 % |

XP20 and XPS form a 721:1 mirror. Their 23 % per cell (both in or near weak inversion, both
small) is the skew; the DAC and the chain add little to it. The delay is not linear in N: the
upper half-span is 0.84 of the lower at tt and 0.72 at ff_hot, because XPS's current does not
scale with its gate's current once it leaves weak inversion.

## The bias nodes after a code change

Each node that moves with the code settles with tau = C / gm. For a diode node carrying I with
a current mismatch sigma, the area that sigma needs sets C, so

    tau = c_a (gm/Id) A_vt^2 / (sigma^2 I)

with c_a the gate capacitance per area (about 3 fF/um2 in weak inversion, measured on the DAC's
base; about 6 in moderate inversion, where gm/Id halves, so the product hardly moves) and A_vt
about 7.8 mV um (nfet in weak inversion, where the kit's vth0 and voff terms add in quadrature)
or 7 mV um (pfet) with the kit's small-size factor. That gives tau x sigma^2 x I of about
4.5e-18 A s for an NMOS node in weak inversion and 3.6e-18 for a PMOS node, so an NMOS node is
no cheaper; only moderate or strong inversion lowers voff's share:

| node | I | sigma | tau |
|---|---|---|---|
| NMOS diode, weak inversion | 20 nA | 3 % | 250 ns |
| NMOS diode, weak inversion | 20 nA | 2 % | 560 ns |
| PMOS diode | 20 nA | 3 % | 200 ns |
| PMOS diode | 50 nA | 3 % | 80 ns |

The DAC node is set by its 191 units, not by its matching: 191 x 1.3 fF is 250 fF, and at
83 nA and gm/Id 24 that is 125 ns at tt (measured operating point) and about twice that at
ss_cold, where the chain gives 43 nA. A step of 2^k codes needs about ln(4.8 x 2^k) tau to come
within 0.05 mV, so bit 5 needs 5.0 tau: 1.26 us at ss_cold for the DAC node alone, 13 cycles.

Measured on the landed cell (`runs/codestep_sar.*.txt`, after 10 us at the start code, judged at
0.05 mV over each corner's slope), the settling is five times slower than that estimate, and a
trial that clears a bit first moves the release the wrong way:

| cycles to within 0.05 mV, up / down | bit 5 | bit 4 | bit 3 | bit 2 | bit 1 | bit 0 |
|---|---|---|---|---|---|---|
| tt (1.3 ps) | 22 / 40 | 17 / 29 | 12 / 21 | 7 / 14 | 4 / 9 | 1 / 5 |
| ss_cold (3.8 ps) | 40 / 70 | 32 / 56 | 23 / 43 | 15 / 31 | 8 / 20 | 3 / 13 |
| ff_hot (0.5 ps) | 16 / 28 | 12 / 21 | 9 / 16 | 6 / 10 | 3 / 6 | 1 / 4 |

The same run shows the landed cell's periodic delays at F = 0 / 64 / 127 to be 681 / 833 / 959
ps at tt, 1733 / 2258 / 2740 at ss_cold and 354 / 415 / 458 at ff_hot: its periodic span is
about 60 % of the first-release span in the landed cell's table (278 against 462 ps at tt).

## Candidate sizings

Scratch sizing runs (schematic, not recorded under `runs/`) of a copy of the landed cell with the
second stage in moderate inversion (XM2 eight times wider, a 0.84/20 PMOS diode, a 4/1 to 8/1
starving PMOS), at F = 0, 64, 127:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| XM2 current, nA | 40 | 21 | 59 |
| starving current over diode current | 47 | 44.5 | 49 |
| delay at F = 64 (XPS 6/1), ns | 4.27 | 8.02 | 2.83 |
| half-spans below / above, ps | 1876 / 1822 | 2941 / 2724 | 1373 / 1356 |

The law becomes linear (the two half-spans within 4 % at tt) and the starving current follows the
reference over the corners (the ratio within 5 %), which is what DR-36 asks. The delay is ten
times too long: a PMOS that matches to 4 % at that current carries ~3 fF of drain on the release
node, and a PMOS starving device cannot give the 460 ps of controlled delay at any size that
matches (solving I = C V / t with its drain in C gives W = 25 um, 30 uA).

An NMOS starving device on an inner node (IN inverted, then the starved stage on node X, then an
inverter onto OUT) was estimated to close that: with X at 1.5 fF plus its drain and a 0.9 V swing
to the inverter's threshold, a 3.2/0.69 NMOS at IC ~3 gives 6.5 uA, 460 ps and 3.5 % current
sigma. Its gate needs an NMOS diode fed from a PMOS node, here a DAC of PMOS units with code
inverters in cell A, hold switches on the off bits' source nodes, and a PMOS copy into the NMOS
diode. That candidate was built and run cell alone (`runs/fine_proto/`, schematic; netlist
`runs/fine_proto/trng_delay.spice`, 20 x 0.42/9 reference into a diode, six 0.42/15 diodes in
series on VG, XNS 4/0.4):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| delay F = 0 / 64 / 127, ps | 331 / 531 / 758 | 798 / 1502 / 2304 | 359 / 395 / 419 |
| half-spans below / above, ps | 200 / 228 | 704 / 802 | 36 / 25 |
| smallest step, ps | 2.81 | 9.73 | -12.4 (at the carries) |
| release skew, 20 samples, ps sigma | 22.7 | 122 | 18.1 |
| skew as offset, mV sigma | 0.86 | 1.6 | 1.8 |
| static current a cell, nA | 92.6 | 34.0 | 163.8 |
| energy a cycle a cell, fJ | 60.3 | 39.6 | 87.2 |

The delays above are first releases from a DC point. In periodic running (the code-step run,
settled at 10 us) the tt delays are 301 / 455 / 627 ps, so the half-spans are 154 / 172 ps, short
of the 165 ps that two coarse steps need. The code-step run changes the code one cycle after the
DC point, so its counts (29 to 98 cycles) measure the start-up and not a code step. A run that
steps through the search's own transitions after 10 us of periodic running
(`runs/fine_proto/codestep_sar.tt.txt`) gives 34 / 42 cycles for a bit-5 trial up / down at tt
and 54 / 53 for a full-range step, against 22 / 40 and 37 / 51 for the landed cell
(`runs/codestep_sar.tt.txt`), so it is no faster.

It meets the skew at every corner, by five times at tt. It fails where the note's estimates
were wrong:

- ff_hot: the span is four to six times shorter than at tt and the carries step backwards. The
  off PMOS switches leak into the DAC node as much as an on unit carries (0.58 to 0.84 nA
  against 0.61 to 0.73 nA), so 64 % of the reference bypasses the diodes at F = 0 and the copy's
  range is 1.22 to 1 against 2.92 at tt; each set bit's hold switch adds 0.83 nA, so the copy
  current rises 3.9 % at 63 to 64 and the release moves -12.4 ps (operating points and carry
  delays in `runs/fine_proto/op_carries.*.txt` and `delay_carries.ff_hot.txt`). Unit code
  switches leak more and turn the law backwards there.
- sf and fs: the candidate's span is 200 ps at sf and 945 ps at fs against 428 ps at tt
  (`runs/fine_proto/delay.{sf,fs}.txt`). Its base, one 64-finger device, weighs 96 units at sf
  and 41 at fs; as 64 unit instances the span spread between sf and fs falls from 4.7 to 1.7
  times (`delay_unitbase.*.txt`).
- Energy: the two inner nodes Y and X take 35 fJ a cycle (a separate-supply run at tt), not the
  4 fJ estimated, so one cell uses the 60 fJ that the budget gives both.
- Settling: VG carries ~31 nA on ~38 um2 of diode gate, tau ~1 us by estimate.
- A switch on XNS's source side kicks VG by ~60 mV every release, so the periodic delay differs
  from the first release by 75 to 130 ps; on the drain side the kick is 7 mV.
- Devices: 191 a cell, 382 for the pair, against 260.

## Where this leaves the cell

The landed cell stays in the macro. The figures above bound the next design:

- The power row leaves 0.033 uW at tt with the drawn latch in, before the search logic's 0.3 to
  0.6 uW, so the cell cannot buy settling with bias current, and a second switched stage is too
  dear unless its nodes stay near 1 fF. The next pair may cost at most the landed pair's 54 fJ
  a cycle, its own diodes included.
- A diode-array DAC of ~190 units at ~60 to 90 nA settles with tau of 100 to 300 ns on its own
  node, so the search must wait S_k cycles after a fine trial (the logic now has the waits as
  parameters); at ss_cold that is tens of cycles a bit, and each WIN = 0 residual run grows with
  it.
- The upward step under mismatch (DR-31) is not met by binary 0.42/1 units in weak inversion:
  the step 63 to 64 spreads about 3.4 LSB sigma, and units that meet 0.3 mV need ~13 um2 each.
- Moderate inversion in the starving pair makes the law linear and the current track the
  reference, which is what DR-36 needs; a PMOS starving device that matches is ten times too slow
  on the release node, and the NMOS one on an inner node costs its node energy.

## What the next cell must meet

The fs crossing, not ff_hot, needs the longest half-span after ss_cold: the landed cell gives
1.09 and 0.94 coarse steps there (`runs/crossings/trim.fs.txt`). Over the five corners the ratio
of fine span to coarse step spreads 4.7 times, so a binary cell scaled until fs passes has a
0.27 mV step at tt. The next cell is therefore judged first by how its span tracks the coarse
step. The lines below are hand estimates at the landed cell's slope, which a sharp-edged cell
lowers by 1.1 to 1.6 times (its release is where the precharge PMOS cuts off, not at VDD/2).

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| coarse step 15 to 16, mV (landed, unit legs) | 3.13 | 2.3 | 5.55 | 2.64 | 5.77 |
| landed fine span over coarse step | 5.6 | 9.6 | 2.6 | 8.1 | 2.0 |
| half-span for 2 coarse steps, ps | 165 | 354 | 118 | 218 | 236 |
| fine span over coarse step, at least | 4 | 4 | 4 | 4 | 4 |
| release skew for 3 mV, pair, ps sigma | 79 | 230 | 32 | 124 | 61 |

With the tt step at most 0.2 mV the fine span at tt is at most 25.4 mV, or 8.1 coarse steps, so
the lowest corner's ratio must be at least 0.49 of the tt one. Every node that moves with the code
must settle with tau of about 140 ns or less at ss_cold, or a WIN = 0 residual run grows twenty
times. The pair holds at most 260 devices, so cell B is the base and a fixed 64 of unit
instances, which leaves about 180 for cell A. Sub-binary weights step back at their carries, so
the top bits are thermometer segments and the low three bits a scaled sub-DAC.

A shape these figures allow, still to be run: one shared reference; in each cell an NMOS diode in
moderate inversion (about 0.42/8.4 at 27 nA, some 30 fF and tau near 80 ns) fed by unit sources
steered between the diode and a dump held at the diode's potential, so no switched node swings;
a 4/0.4 NMOS starving device with its switch on the drain side; PRD's inverse taken once from the
clock generator. A steered DAC into a diode gives a delay in 1/(N0 + F), whose upper half-span is
0.66 of the lower at N0 = 256, so N0 or a reciprocal stage is chosen before sizing. The runs that
come first are the candidate's delay at sf and fs, a periodic delay and skew run, the code-step
run through the search's own transitions, and an operating point at ff_hot at F = 0, 1, 63 and 64.
