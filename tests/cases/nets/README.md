# Generated nets

The nets in this folder are rectilinear RC trees written by `faceff nets` (`faceff/nets.py`).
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

The SPEF is written by `faceff.spef.format_spef`, with no date, so that a set written twice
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
C1 = 8.73 fF, R = 15.38 kohm and C2 = 31.09 fF (`faceff.moments.reduce` on the committed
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

## 4. Unseen set

The unseen set is made once the method is frozen and is not in this folder yet. Its seed will
be 2 for both libraries. The seed is fixed here, before any unseen net exists, and is not drawn
from a commit, because the set gates CI:

```
faceff nets --set unseen --library hd --seed 2
faceff nets --set unseen --library hdll --seed 2
```

It has the twelve kinds of the development set. The command refuses the unseen set without a
seed or with the development seed 1, and the files record the seed in decimal.
