# Register rail study

mtdreg_x1 is one rail of a dual-rail register, and mtdreg2_x1 is two such rails, drawn as mirror images on shared S0, NSL, KO and NKO. Both cells take the 12 devices of the rail from cells/parts/rail.py. This study tells you how much lead KO needs behind each release, what a sleep costs while D disagrees with the forced Q, and how well a rail holds its value.

## The rail

| group | devices (W/L in um) | role |
|---|---|---|
| output stage | P(S0) in series with P(X), N(X) in series with N(NSL), N(S0) to VSS, P(NSL) to VDD (NMOS 1.48/0.13, PMOS 2.24/0.13) | Q is 0 while S0 = 1, 1 while NSL = 0, otherwise the inverse of the inner node X |
| set path | N(KO) at X in series with N(D) (1.48/0.13) | pulls X low while KO = 1 and D = 1 |
| reset path | P(NKO) at X in series with P(D) (2.24/0.13) | pulls X high while NKO = 0 and D = 0 |
| keeper | inverter from Q to X (0.30/0.50, NMOS and PMOS) | holds X while KO = 0 |

While KO is 1 the rail is a transparent latch from D into X, and a sleep forces Q to its spacer. The form is ratioed. When a sleep holds Q at the value opposite to D, the keeper drives X toward the wrong value and the write path fights it. When the sleep is released (S0 falls, or NSL rises), Q takes the inverse of X, and the keeper turns to support X once Q has crossed its trip point. KO must not fall (NKO must not rise) before that, or the keeper writes X back and the captured value is lost. The Liberty states this lead as `non_seq_setup_falling` on S0 against KO and `non_seq_setup_rising` on NSL against NKO, characterised at Q's max_capacitance of 30 fF.

The extracted parasitics of the two rails of mtdreg2_x1 are mirror images, and every figure below is the same for Q0 and Q1 to the digits shown, so the tables give mtdreg2_x1 once.

## How the figures were made

Every figure in this document comes from one run of `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner named in each row. It simulated build/extracted/mtdreg_x1.spice and mtdreg2_x1.spice, the netlists that signoff simulates, with the kit's models, temperature and supply of each corner, and read build/lib/umdril_CORNER.lib. build/study/results.json holds every figure with the SHA-256 of each file it read. The run took 147 s with three ngspice processes at once on 8 cores, which other jobs shared.

Inputs come from ideal sources with straight ramps of 96.6 ps (20% to 80%), and NKO switches with KO in the opposite direction. A real driver gives a less even edge, so treat the release figures as those of a clean 96.6 ps edge on both pins. Retention also runs at 125 C on the typical process at 1.2 V (typ_1p20V_125C), beside the slow corner.

| part | method |
|---|---|
| static margin | operating point with KO = 1 and a sleep holding Q opposite to D. X settles where the write path and the keeper balance. The trip point is the X level at which Q crosses VDD/2 awake (S0 = 0, NSL = 1), from a DC sweep of X in 1 mV steps. The margin is the distance from the settled X past the trip point toward the captured value, in % of VDD. Positive means that the release shows the captured value |
| release time | the least lead of the release (S0 or NSL at 50%) before KO falls and NKO rises (50%) at which Q shows the captured value within 10% of VDD 1.5 ns after the end of the later ramp and still shows it 3 ns after it. The rail starts from the settled fight state. Bisection from -400 to 1200 ps, 0.78 ps at the end, one ngspice run a step for every load and path of a cell at a corner |
| fight | supply power at the operating point, which is the energy per ns (1 uW is 1 fJ per ns), beside the leakage_power whose `when` condition names the same levels of every pin (for example `D&KO&!NKO&NSL&!Q&S0`) in the Liberty of the same corner |
| retention | KO falls with Q awake at the value held, then D moves to the opposite spacer, and the transient runs 10 us past D's edge with a 10 ns print step. ngspice takes the print step as its largest time step, and the run sets no finer cap. 1 fF on Q |

## How much lead KO needs

The table gives the least lead that stores, in ps, for each load on Q. A negative lead means that KO may fall that long before the release. Beside it stand the Liberty's release constraint at 30 fF, at the index point nearest 96.6 ps (18.6 ps on both pins) and interpolated bilinearly at 96.6 ps on both pins.

| corner | cell | release | 1 fF | 2 fF | 10 fF | 30 fF | Liberty at 18.6 ps | Liberty at 96.6 ps, interpolated |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | mtdreg_x1 | S0 falls | -74.2 | -70.3 | -42.2 | 8.6 | -22.3 | -14.6 |
| typ_1p20V_25C | mtdreg_x1 | NSL rises | 56.2 | 58.6 | 74.2 | 104.7 | 75.1 | 115.2 |
| typ_1p20V_25C | mtdreg2_x1 | S0 falls | -144.5 | -140.6 | -113.3 | -57.8 | -80.6 | -69.5 |
| typ_1p20V_25C | mtdreg2_x1 | NSL rises | 42.2 | 45.3 | 62.5 | 95.3 | 64.3 | 101.3 |
| slow_1p08V_125C | mtdreg_x1 | S0 falls | -135.2 | -128.9 | -85.9 | 3.1 | -42.6 | -25.6 |
| slow_1p08V_125C | mtdreg_x1 | NSL rises | 63.3 | 66.4 | 86.7 | 128.9 | 96.5 | 143.2 |
| slow_1p08V_125C | mtdreg2_x1 | S0 falls | -247.7 | -240.6 | -195.3 | -103.1 | -127.9 | -106.9 |
| slow_1p08V_125C | mtdreg2_x1 | NSL rises | 34.4 | 39.1 | 66.4 | 114.8 | 77.7 | 121.0 |

Run: `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner of each row.

The release of an all-one sleep sets the lead. At 30 fF, KO must fall at least 105 ps after NSL rises on mtdreg_x1 at the typical corner and 129 ps at the slow corner, and 95 ps and 115 ps on mtdreg2_x1. At 10 fF the same leads are 62 to 87 ps. The release of an all-zero sleep needs far less lead, and below 30 fF KO may even fall before S0. If KO follows both releases through the same delay, a delay that meets NSL's constraint also meets S0's need at every load, with at least 106 ps to spare.

The NSL constraint in the Liberty stores at 96.6 ps. At 30 fF it lies 10.0% (typical) and 11.1% (slow) above the least lead that stores on mtdreg_x1, about half of the 20% that the characterisation puts between the two, and 6.3% and 5.4% on mtdreg2_x1. The S0 constraint does not store at 96.6 ps. Interpolated between the 18.6 ps and 516 ps index points, it states -14.6 ps on mtdreg_x1 where 8.6 ps is needed (typical) and -25.6 ps where 3.1 ps is needed (slow). On mtdreg2_x1 it states -69.5 ps where -57.8 ps is needed (typical) and -106.9 ps where -103.1 ps is needed (slow). Static timing at 96.6 ps can therefore pass a KO that loses a 1 captured during an all-zero sleep. Until the constraint index is refined between 18.6 and 516 ps, take the S0 lead from the table above and not from static timing. At 30 fF on mtdreg_x1, KO must fall at least 8.6 ps after S0 at the typical corner and 3.1 ps after it at the slow corner.

Each Liberty value and each row of the table above holds at its own corner only. At 1.08 V and -40 C, which no Liberty file covers, a release timed by the typical or the slow constraint loses the captured value, so a block that runs there needs its lead from a simulation at that supply and temperature.

The same bench run at the index point itself (18.6 ps on both pins, 30 fF) gives the least storing lead that the Liberty value was derived from (the stated value times the square root of 0.7 for a positive lead, of 1.3 for a negative one), so the error lies in the interpolation and not in the table's points.

| corner | cell | release | this bench | Liberty | least lead behind the Liberty value | difference |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | mtdreg_x1 | S0 falls | -25.8 | -22.3 | -25.4 | -0.4 |
| typ_1p20V_25C | mtdreg_x1 | NSL rises | 62.5 | 75.1 | 62.8 | -0.3 |
| typ_1p20V_25C | mtdreg2_x1 | S0 falls | -91.4 | -80.6 | -91.9 | +0.5 |
| typ_1p20V_25C | mtdreg2_x1 | NSL rises | 53.9 | 64.3 | 53.8 | +0.1 |
| slow_1p08V_125C | mtdreg_x1 | S0 falls | -48.4 | -42.6 | -48.6 | +0.2 |
| slow_1p08V_125C | mtdreg_x1 | NSL rises | 80.5 | 96.5 | 80.7 | -0.3 |
| slow_1p08V_125C | mtdreg2_x1 | S0 falls | -145.3 | -127.9 | -145.8 | +0.5 |
| slow_1p08V_125C | mtdreg2_x1 | NSL rises | 65.6 | 77.7 | 65.0 | +0.6 |

Run: `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner of each row.

mtdreg2_x1 needs less lead than mtdreg_x1 at every load, and its all-zero release tolerates KO up to 58 ps early at 30 fF (103 ps at the slow corner). The two cells have the same devices and sizes, so the difference lies in the extracted wiring. For example, X0 of mtdreg2_x1 couples to S0, NSL and Q0 by 0.70, 0.98 and 1.09 fF, where X of mtdreg_x1 has no extracted capacitance to S0 and 0.25 and 0.21 fF to NSL and Q.

## Write margin

| corner | cell | path | sleep | X settled (V) | trip point (V) | margin (% of VDD) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | mtdreg_x1, mtdreg2_x1 | set (D = 1) | all-zero | 0.0190 | 0.6013 | 48.5 |
| typ_1p20V_25C | mtdreg_x1, mtdreg2_x1 | reset (D = 0) | all-one | 1.0750 | 0.6013 | 39.5 |
| slow_1p08V_125C | mtdreg_x1, mtdreg2_x1 | set (D = 1) | all-zero | 0.0164 | 0.5424 | 48.7 |
| slow_1p08V_125C | mtdreg_x1, mtdreg2_x1 | reset (D = 0) | all-one | 0.9889 | 0.5424 | 41.3 |

Run: `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner of each row.

Both write paths hold X within 0.13 V of its rail against the keeper, so a value captured during either sleep shows on Q as soon as the sleep is released. The reset path fights the keeper's NMOS, which draws more than three times the current of its PMOS (see What a sleep costs), so its margin is the smaller one.

## What a sleep costs

| corner | cell | sleep | D | rails fighting | power (uW, fJ per ns) | Liberty leakage_power (uW) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | mtdreg_x1 | all-zero | 1 | 1 | 23.27 | 23.27 |
| typ_1p20V_25C | mtdreg_x1 | all-zero | 0 | 0 | 0.00037 | 0.00037 |
| typ_1p20V_25C | mtdreg_x1 | all-one | 0 | 1 | 80.27 | 80.27 |
| typ_1p20V_25C | mtdreg_x1 | all-one | 1 | 0 | 0.00036 | 0.00036 |
| typ_1p20V_25C | mtdreg2_x1 | all-zero | D0 = 1, D1 = 0 (or the reverse) | 1 | 23.27 | 23.27 |
| typ_1p20V_25C | mtdreg2_x1 | all-zero | both 1 | 2 | 46.54 | 46.54 |
| typ_1p20V_25C | mtdreg2_x1 | all-zero | both 0 | 0 | 0.00075 | 0.00075 |
| typ_1p20V_25C | mtdreg2_x1 | all-one | D0 = 0, D1 = 1 (or the reverse) | 1 | 80.27 | 80.27 |
| typ_1p20V_25C | mtdreg2_x1 | all-one | both 0 | 2 | 160.5 | 160.5 |
| typ_1p20V_25C | mtdreg2_x1 | all-one | both 1 | 0 | 0.00072 | 0.00072 |
| slow_1p08V_125C | mtdreg_x1 | all-zero | 1 | 1 | 11.62 | 11.62 |
| slow_1p08V_125C | mtdreg_x1 | all-zero | 0 | 0 | 0.0024 | 0.0024 |
| slow_1p08V_125C | mtdreg_x1 | all-one | 0 | 1 | 36.33 | 36.33 |
| slow_1p08V_125C | mtdreg_x1 | all-one | 1 | 0 | 0.0017 | 0.0017 |
| slow_1p08V_125C | mtdreg2_x1 | all-zero | D0 = 1, D1 = 0 (or the reverse) | 1 | 11.63 | 11.63 |
| slow_1p08V_125C | mtdreg2_x1 | all-zero | both 1 | 2 | 23.25 | 23.25 |
| slow_1p08V_125C | mtdreg2_x1 | all-zero | both 0 | 0 | 0.0048 | 0.0048 |
| slow_1p08V_125C | mtdreg2_x1 | all-one | D0 = 0, D1 = 1 (or the reverse) | 1 | 36.33 | 36.33 |
| slow_1p08V_125C | mtdreg2_x1 | all-one | both 0 | 2 | 72.66 | 72.66 |
| slow_1p08V_125C | mtdreg2_x1 | all-one | both 1 | 0 | 0.0034 | 0.0034 |

Run: `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner of each row.

At the typical corner the fight costs a bit 23.3 fJ for every ns that an all-zero sleep holds DATA at D with KO high, and 80.3 fJ per ns under an all-one sleep, against less than 0.001 fJ per ns when D agrees with the spacer. A 2 ns sleep with DATA waiting therefore costs 47 fJ or 161 fJ. If D sits at the opposite spacer during a sleep, both rails of a bit fight and the cost doubles. The cost grows with the time from DATA's arrival at D to the release, so release the sleep soon after DATA arrives. At the slow corner the fight costs about half as much (11.6 and 36.3 fJ per ns).

Because the write path holds X within 0.13 V of its rail, the fight current is that of the keeper device that is turned on. The all-one sleep (keeper NMOS) costs 3.4 times the all-zero sleep (keeper PMOS) at the typical corner, and 3.1 times at the slow corner. The Liberty's leakage_power of the same states matches the study to four digits, since the characterisation takes leakage from the same operating points. A transient that enters each fight of mtdreg_x1 from an awake state and averages the supply current over 2 ns agrees with the operating point within 0.3% at both corners.

## How long a rail holds

| corner | cell | Q held | D | Q droop | X droop | largest Q excursion | largest X excursion |
|---|---|---|---|---|---|---|---|
| slow_1p08V_125C | mtdreg_x1 | 0 | 1 | 0.00024 | 0.0024 | 0.27 | 1.9 |
| slow_1p08V_125C | mtdreg_x1 | 1 | 0 | 0.000093 | 0.0009 | 0.43 | 0.39 |
| slow_1p08V_125C | mtdreg2_x1 | 0 | 1 | 0.00024 | 0.0024 | 0.12 | 0.0024 |
| slow_1p08V_125C | mtdreg2_x1 | 1 | 0 | 0.000093 | 0.0009 | 0.16 | 0.0023 |
| typ_1p20V_125C | mtdreg_x1 | 0 | 1 | 0.0011 | 0.012 | 0.26 | 2.1 |
| typ_1p20V_125C | mtdreg_x1 | 1 | 0 | 0.00075 | 0.0043 | 0.32 | 0.60 |
| typ_1p20V_125C | mtdreg2_x1 | 0 | 1 | 0.0011 | 0.012 | 0.096 | 0.012 |
| typ_1p20V_125C | mtdreg2_x1 | 1 | 0 | 0.00075 | 0.0043 | 0.12 | 0.0043 |

Run: `python3 -m umdril.rail_study --out build/study` on the uncommitted tree of 2026-12-23 based on commit 1e84982 with mtdreg_x1's KO and NKO pins redrawn, at the corner of each row.

All figures are in % of VDD. The droop is the distance from the held rail after 10 us, and the excursion the largest distance over the hold from D's edge on. The first row of each cell is the all-one-spacer row (Q holds 0 while D rises with KO low). After 10 us at 125 C, Q has moved by at most 0.0011% of VDD and X by 0.012%. A held rail is static, because the keeper restores X and the output stage drives Q, so these droops are leakage levels and not the start of a loss. The largest excursion comes from D's edge itself. In mtdreg_x1 the set path's inner node between N(KO) and N(D) lies 0.53 fF from X in the extraction (0.02 fF in mtdreg2_x1), and when D rises it pulls X down by up to 2.1% of VDD for a moment, which moves Q by 0.26%. The specification allows 10% of droop on a held output.

## Does the 12-device form meet every row

Yes, as far as this study and tests/test_rail_rows.py reach. At both corners both write paths keep at least 39.5% of VDD of static margin, every release stores at a finite lead at every load, and a held rail droops by less than 0.002% of VDD on Q in 10 us at 125 C. `python3 -m pytest -s tests/test_rail_rows.py`, run with 30 fF on Q on the same tree as the study, reproduced every row of the rail's table on mtdreg_x1_start and mtdreg2_x1_start at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (0 rows failed, 5 passed in 7.8 s). The start netlists have the same device sizes as the final ones. Note that mtdreg2_x1 as drawn counts 40 devices in LVS rather than 24, because each stack finger keeps an inner node of its own (an open item in signoff/pending), and its figures here are of that drawing. What fails is the Liberty's S0 release constraint at 96.6 ps, which lies below the least lead that stores at 30 fF on both cells at both corners (see How much lead KO needs). That is a fault of the constraint index, not of the rail.
