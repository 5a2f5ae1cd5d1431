# Generated nets

The nets in this folder are rectilinear RC trees written by `faceff nets` (`faceff/nets/generate.py`).
Each net is driven by the output pin of a sample cell (inv_1, nand2_1, a21oi_1 or clkbuf_8)
and loads input pins of the same cells, all from the library named in the file name. The
sheet resistance, area and edge capacitance and minimum width of li1, met1 and met2 are read
from the kit's `sky130_fd_sc_hd__nom.tlef`, and every wire is cut into equal pi sections of at
most 10 um. Coupling and via resistance are not modelled.

The SPEF holds wire capacitance only (`*DESIGN_FLOW "PIN_CAP NONE"`), so OpenSTA adds the pin
capacitance of each sink from the Liberty it reads. A testbench takes the same figures from
faceff's own Liberty through `Design.loaded`, by edge or as the mean. The committed sample
Liberty under `liberty/` is the default, and its max_capacitance also decides which cell drives
each development net. A driver takes at most 75% of its max_capacitance.

The SPEF is written by `faceff.nets.spef.format_spef`, with no date, so that a set written twice
gives the same file.

## 1. Files

Each file is written by the command on its first line, as listed below.

| files | nets | sinks | command |
|---|---|---|---|
| `development_hd.spef`, `development_hd.v` | 12 | 40 | `faceff nets --set development --library hd --seed 1` |
| `development_hdll.spef`, `development_hdll.v` | 12 | 40 | `faceff nets --set development --library hdll --seed 1` |
| `far_end_hd.spef`, `far_end_hd.v` | 1 | 2 | `faceff nets --set far_end --library hd` |
| `far_end_hdll.spef`, `far_end_hdll.v` | 1 | 2 | `faceff nets --set far_end --library hdll` |

The far-end net is fixed and takes no seed. Without `--library` the command writes both
libraries, and without `--seed` the development set takes its seed 1. The seed starts numpy's
`default_rng`, and the generator draws only uniform doubles from it.
`tests/test_nets.py` checks that the committed files equal what the command writes, and that
writing twice gives the same bytes.

## 2. Development set

Both libraries are drawn from seed 1 and hold the same wires and the same drivers, so the twins
are compared on one geometry. The twelve nets of hd are listed below. The kinds behind them
(span, sink count and layer odds) are `KINDS` and `STYLES` in `nets.py`.

| net | driver | sinks | wire um | li1 % | met1 % | met2 % | wire fF | R sum kohm | nodes |
|---|---|---|---|---|---|---|---|---|---|
| n1 | inv_1 | 1 | 10.0 | 97 | 3 | 0 | 0.88 | 0.74 | 3 |
| n2 | nand2_1 | 1 | 22.1 | 0 | 7 | 93 | 1.73 | 0.02 | 5 |
| n3 | a21oi_1 | 6 | 73.8 | 68 | 20 | 12 | 6.35 | 3.82 | 15 |
| n4 | clkbuf_8 | 6 | 51.1 | 0 | 32 | 68 | 4.09 | 0.05 | 14 |
| n5 | inv_1 | 2 | 56.5 | 25 | 12 | 63 | 4.59 | 1.11 | 9 |
| n6 | nand2_1 | 2 | 220.3 | 0 | 10 | 90 | 17.30 | 0.20 | 25 |
| n7 | a21oi_1 | 5 | 150.1 | 87 | 0 | 13 | 12.97 | 9.87 | 22 |
| n8 | clkbuf_8 | 4 | 207.6 | 4 | 35 | 61 | 16.74 | 0.74 | 26 |
| n9 | inv_1 | 2 | 344.6 | 100 | 0 | 0 | 30.22 | 25.95 | 38 |
| n10 | nand2_1 | 2 | 430.4 | 19 | 0 | 81 | 34.30 | 6.32 | 46 |
| n11 | clkbuf_8 | 5 | 650.7 | 71 | 17 | 13 | 55.92 | 34.74 | 70 |
| n12 | clkbuf_8 | 4 | 273.4 | 21 | 43 | 36 | 22.66 | 4.50 | 32 |

## 3. Resistive far-end net

The net `far` is driven by inv_1. A 3 um met1 stub leads to an inv_1 input (near sink), and a
400 um li1 run leads to the A input of nand2_1 (far sink). With the pin capacitance of rising
sinks added, its pi model in hd is C1 = 8.53 fF, R = 15.31 kohm and C2 = 30.95 fF, and in hdll
C1 = 8.73 fF, R = 15.38 kohm and C2 = 31.09 fF (`faceff.nets.moments.reduce` on the committed
files). In the committed sample Liberty, the delay slope of hd inv_1 between 10 and 40 fF
at a 10 ps input is 6.37 ps/fF rising and 3.41 ps/fF falling. Divided by ln 2 these give 9.2 and
4.9 kohm, so R is 1.7 and 3.1 times the driver's resistance at that input. At a 1.5 ns input the
slopes are 13.3 and 10.3 ps/fF (19.2 and 14.8 kohm), about the size of R.

The first estimate below gives the least shift of the driver delay under each planted fault,
over every arc, edge and index_1 slew of the driver's table. It takes the right Ceff as
C1 + k C2, where k is the share of C2 charged through R C2 at the 50% point of the ramp that
the table gives at the whole load. That is the Ceff of a ramp at the pin, not of the Thevenin
driver that faceff now uses, so the figures are an estimate and not a bound. The Ctotal fault gives the delay at Ctotal, and the swapped
pi model's Ceff is at least its own near capacitance C2. The figures are printed by
`faceff nets --set far_end` and are table lookups, not ngspice runs.

| library | fault | least shift | right delay at most | arc and slew | shift over 5% or 2 ps |
|---|---|---|---|---|---|
| hd | Ctotal as Ceff | 222.8 ps | 632.1 ps | A rise, 1.5 ns | 7.0 |
| hd | C1 and C2 swapped | 139.2 ps | 632.1 ps | A rise, 1.5 ns | 4.4 |
| hdll | Ctotal as Ceff | 210.8 ps | 599.2 ps | A rise, 1.5 ns | 7.0 |
| hdll | C1 and C2 swapped | 128.6 ps | 599.2 ps | A rise, 1.5 ns | 4.3 |

`tests/test_nets.py` requires more than 3 times the bound in both libraries.

faceff misses the bound on this net at some points with no fault planted (row
`faceff:case1:far_end` of `signoff/pending`): at inv_1 A fall, slew 0.03 ns (hd +21.84%,
hdll +23.14%), 0.9 ns (hd -5.55%) and 0.2 ns (hdll +5.90%), from `faceff drive --set
far_end` at 4aa7b48. The planted faults are therefore caught at one point where the clean
method meets the bound in both libraries, inv_1 A rise at table slew 0.2 ns (hd +2.76%,
hdll +2.11% in the same run), by
`tests/test_drive_accuracy.py::test_far_end_fault_point_meets_the_bound`. In a scratch copy
with each patch applied, that test read, hd then hdll: C1 and C2 swapped +89.54% and
+106.19%, Ctotal as Ceff +105.27% and +124.41%, 17.9 to 24.9 times the bound.

## 4. Unseen set

The unseen set was written on 2026-12-20, after commit 4aa7b48, by the two commands below,
with the seed 2 that this section had fixed before any unseen net existed. It was not drawn
from a commit, because the set gates CI:

```
faceff nets --set unseen --library hd --seed 2
faceff nets --set unseen --library hdll --seed 2
```

The method was frozen when the set was written: the moments, the pi model, the Thevenin
driver and both Ceff matches are those of `faceff/moments.py` and `faceff/ceff.py` at
4aa7b48, and the points are timed by `faceff/netdelay.py` at the table slews of
`UNSEEN_SLEWS`, 0.015, 0.12 and 1.3 ns, which were fixed in the same commit as the set and
lie off every index_1 of the written sample tables (0.015 in the first interval, 0.12
between 0.108 and 0.130 ns, 1.3 in the last interval). No faceff or ngspice figure of an
unseen net had been computed when the files were committed. The set is not used to change
the method; a change made after its figures are known would need a new set under a new seed.

It has the twelve kinds of the development set. Both libraries hold the same wires. In hd
each sample cell drives three of its nets. In hdll, n7 and n11 take more than 75% of the
hdll a21oi_1's max_capacitance, so clkbuf_8 drives them and a21oi_1 drives n3 alone. Every
sample cell drives at least one unseen net in each library, so every arc of the sample
cells is timed on it (`tests/test_nets.py`). The command refuses the unseen set without a
seed or with the development seed 1, and the files record the seed in decimal. The twelve
nets of hd are listed below.

| net | driver | sinks | wire um | li1 % | met1 % | met2 % | wire fF | R sum kohm | nodes |
|---|---|---|---|---|---|---|---|---|---|
| n1 | inv_1 | 2 | 16.0 | 100 | 0 | 0 | 1.41 | 1.21 | 5 |
| n2 | nand2_1 | 2 | 26.0 | 0 | 23 | 77 | 2.07 | 0.02 | 6 |
| n3 | a21oi_1 | 8 | 87.6 | 80 | 3 | 18 | 7.52 | 5.27 | 20 |
| n4 | clkbuf_8 | 5 | 39.4 | 0 | 30 | 70 | 3.15 | 0.04 | 11 |
| n5 | inv_1 | 1 | 73.5 | 0 | 41 | 59 | 5.93 | 0.07 | 10 |
| n6 | nand2_1 | 1 | 24.6 | 0 | 31 | 69 | 1.97 | 0.02 | 4 |
| n7 | a21oi_1 | 8 | 276.0 | 70 | 4 | 26 | 23.47 | 14.69 | 38 |
| n8 | clkbuf_8 | 6 | 422.6 | 0 | 34 | 66 | 33.90 | 0.38 | 51 |
| n9 | inv_1 | 2 | 147.6 | 100 | 0 | 0 | 12.94 | 11.11 | 18 |
| n10 | nand2_1 | 2 | 281.7 | 0 | 33 | 67 | 22.58 | 0.25 | 31 |
| n11 | a21oi_1 | 7 | 361.7 | 98 | 0 | 2 | 31.63 | 26.58 | 44 |
| n12 | clkbuf_8 | 7 | 962.8 | 8 | 33 | 59 | 77.90 | 6.60 | 105 |
