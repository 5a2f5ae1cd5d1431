# faceff characterisation of the full set at tt

## 1. Run

The figures below come from one run, from an empty cache, on a machine with 8 cores.

| item | value |
|---|---|
| command | `git clone . DIR && cd DIR && make report JOBS=8` (DIR a new temporary folder) |
| date | 2026-12-20 |
| commit | 2ca6cd9 |
| cells | inv_1, nand2_1, a21oi_1, clkbuf_8, o21ai_4, xor2_2, mux2i_2 and ebufn_2, in hd and hdll |
| corner | tt_025C_1v80 |
| netlists | the kit CDL of both libraries, converted alike |
| wall time | 9 min 47 s for `make report` in all. The hd build took 259.5 s (607 ngspice runs) and the hdll build 225.4 s (543 runs). |

## 2. Verdicts

Both libraries ended SIGNOFF PASS on `signoff/hd_full.toml` and `signoff/hdll_full.toml`. No
arc was left out of either library. The worst arcs item is the largest distance between the
table value and the nearest ngspice value that signoff lists for the item, as a share of the
5% or 2 ps bound. The reference median is the median error of the delays and slews against the
kit's tables of the same corner, and its plain bound is 25%.

| library | verdict | arcs items | worst arcs item | error | reference median |
|---|---|---|---|---|---|
| hd | SIGNOFF PASS | 177 | ebufn_2 slew TE_B-Z enable rise, between points | 3.16% (1.54 ps), 0.63 of the bound | 13.87% of 8592 entries |
| hdll | SIGNOFF PASS | 225 | a21oi_1 delay B1-Y@(A1&!A2) fall, between points | 2.21% (2.94 ps), 0.44 of the bound | 16.36% of 10308 entries |

signoff noted that it does not simulate three_state_disable entries. faceff's own checks of
those arcs and of the Z capacitance are listed in the method (section 3.5.6). The same run had
Yosys map the small design to both full libraries, and OpenSTA read each one alone and after
the kit's library with no warning (`tests/test_formats.py`, 13 passed).

## 3. Reference error per cell

The table below splits the reference error of the same run by cell, from the entries that
signoff wrote to `models/reference.tt.csv`. The signed median is faceff's value less the
kit's, as a share of the kit's.

| library | cell | entries | median error | signed median |
|---|---|---|---|---|
| hd | inv_1 | 840 | 6.1% | -0.6% |
| hd | nand2_1 | 1104 | 5.2% | +0.4% |
| hd | a21oi_1 | 1356 | 10.2% | -9.4% |
| hd | clkbuf_8 | 288 | 20.9% | -20.9% |
| hd | o21ai_4 | 1548 | 20.1% | -18.0% |
| hd | xor2_2 | 1392 | 20.5% | -20.5% |
| hd | mux2i_2 | 1520 | 25.2% | -25.2% |
| hd | ebufn_2 | 544 | 12.5% | -12.2% |
| hdll | inv_1 | 784 | 6.3% | -2.8% |
| hdll | nand2_1 | 936 | 7.5% | -1.7% |
| hdll | a21oi_1 | 1876 | 11.1% | -10.3% |
| hdll | clkbuf_8 | 252 | 21.4% | -21.4% |
| hdll | o21ai_4 | 2548 | 21.0% | -20.1% |
| hdll | xor2_2 | 1288 | 23.0% | -23.0% |
| hdll | mux2i_2 | 2128 | 27.8% | -27.8% |
| hdll | ebufn_2 | 496 | 10.7% | -9.6% |

faceff's tables lie below the kit's, by about a fifth for clkbuf_8, o21ai_4, xor2_2 and
mux2i_2. This fits the layout parasitics that the plain CDL does not carry, but that cause
was not shown in this run.
The extracted netlists and their 10% bound stand on `signoff/pending` as
`faceff:netlists:extracted`.
