# faceff benchmarks

## 1. Runs

The figures below come from two CI runs on 2026-12-20, on a machine with 8 cores of which each
run was given two. Each made the sample with `faceff build --set sample -j 2` from an empty
cache, from the kit CDL of both libraries.

| run | command | commit | sections |
|---|---|---|---|
| CI on two cores | `git clone . DIR && cd DIR && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (DIR a new temporary folder) | 2ef73ab | 3, 4 |
| CI on two cores, latest | the same | 5414a09 | 2 |

## 2. CI wall time

The latest CI run took 15 min 35 s in all (`time`), against the 60-minute limit. The table
below splits it as `.ci/run` printed it. The last row is what remains of `make check` and was
not timed step by step.

| step | wall time |
|---|---|
| sample build, hd (`-j 2`) | 170.3 s |
| sample build, hdll (`-j 2`) | 135.4 s |
| pytest (1060 passed), the case 1 gate on the unseen nets among it | 242.4 s |
| planted faults of `signoff/hd.toml` (an hd sample built from the SPICE form, then judged; C1 and C2 swapped; Ctotal as Ceff) | 296 s |
| planted faults of `signoff/hdll.toml` (C1 and C2 swapped; Ctotal as Ceff) | 17 s |
| `.venv` install, the other `signoff run` checks on hd and hdll, pending list | 74 s |
| `make check` in all | 935 s |

## 3. ngspice time per point

A point is one transient run of one state and edge at one (slew, load) pair, counting the
midpoints that the grid refinement simulates. ngspice seconds are the CPU time of the ngspice
processes while the cell was built, which includes the max_capacitance search and the pin
capacitance decks. The figures are from the build reports of the CI run at 2ef73ab.

| library | cell | points | ngspice s | ms per point | grid (pin: slews x loads) |
|---|---|---|---|---|---|
| hd | inv_1 | 1202 | 42.2 | 35.1 | A 14x15 |
| hd | nand2_1 | 1562 | 70.7 | 45.3 | A 12x12, B 12x11 |
| hd | a21oi_1 | 4504 | 214.9 | 47.7 | A1 11x8, A2 10x8, B1 16x13 |
| hd | clkbuf_8 | 450 | 19.1 | 42.5 | A 9x9 |
| hdll | inv_1 | 1120 | 23.3 | 20.8 | A 14x14 |
| hdll | nand2_1 | 1316 | 50.1 | 38.0 | A 13x10, B 13x8 |
| hdll | a21oi_1 | 3002 | 150.8 | 50.2 | A1 12x8, A2 10x8, B1 15x8 |
| hdll | clkbuf_8 | 398 | 20.0 | 50.3 | A 9x8 |

hd clkbuf_8 took 155.8 ms a point from the kit SPICE form in the CI run at 24c714f, and
42.5 ms from the CDL here.

## 4. Sign-off of the sample

Both libraries ended SIGNOFF PASS in the CI run at 2ef73ab. The worst arcs item is the largest
distance between the table value and the nearest ngspice value that signoff lists for the item
(for an hd merged arc it lists the range over the side states).

| library | arcs items | worst arcs item | error | reference median |
|---|---|---|---|---|
| hd | 56 delay and slew | nand2_1 slew A-Y rise, between points | 1.79% (1.35 ps) | 8.63% of 3588 entries |
| hdll | 72 delay and slew | a21oi_1 delay B1-Y@(A1&!A2) fall, between points | 2.21% (2.94 ps) | 9.93% of 3848 entries |

## 5. Full build

The `make report` run at 2ca6cd9 named in `reports/characterisation.md` built the full set of
both libraries from an empty cache with `faceff build --set full -j 8` on 8 cores. The hd
build took 259.5 s and the hdll build 225.4 s of wall time, and `make report` 9 min 47 s in
all. The table below gives each cell's points and ngspice time, counted as in section 3. A
point of o21ai_4 took 53.2 ms (hd) and 51.3 ms (hdll), so it is not the slowest cell a
point. xor2_2, mux2i_2 and ebufn_2 took longer, and the cause was not measured.

| library | cell | points | ngspice s | ms per point | wall s | grid (pin: slews x loads) |
|---|---|---|---|---|---|---|
| hd | inv_1 | 1202 | 40.9 | 34.0 | 8.5 | A 14x15 |
| hd | nand2_1 | 1562 | 74.4 | 47.6 | 17.2 | A 12x12, B 12x11 |
| hd | a21oi_1 | 4504 | 252.7 | 56.1 | 48.8 | A1 11x8, A2 10x8, B1 16x13 |
| hd | clkbuf_8 | 450 | 23.4 | 52.0 | 6.9 | A 9x9 |
| hd | o21ai_4 | 4326 | 230.2 | 53.2 | 45.5 | A1 11x9, A2 13x12, B1 13x13 |
| hd | xor2_2 | 2204 | 194.1 | 88.0 | 39.6 | A 10x8, B 13x9 |
| hd | mux2i_2 | 4152 | 360.6 | 86.8 | 66.5 | A0 12x12, A1 12x12, S 10x8 |
| hd | ebufn_2 | 2124 | 148.3 | 69.8 | 26.3 | A 8x8, TE_B 13x12 |
| hdll | inv_1 | 1120 | 33.0 | 29.5 | 7.4 | A 14x14 |
| hdll | nand2_1 | 1316 | 57.6 | 43.8 | 13.3 | A 13x10, B 13x8 |
| hdll | a21oi_1 | 3002 | 169.8 | 56.6 | 36.1 | A1 12x8, A2 10x8, B1 15x8 |
| hdll | clkbuf_8 | 398 | 20.8 | 52.3 | 7.0 | A 9x8 |
| hdll | o21ai_4 | 4256 | 218.4 | 51.3 | 45.1 | A1 10x8, A2 13x10, B1 15x12 |
| hdll | xor2_2 | 2052 | 173.0 | 84.3 | 33.5 | A 11x8, B 12x8 |
| hdll | mux2i_2 | 3400 | 278.1 | 81.8 | 54.7 | A0 14x8, A1 14x8, S 10x8 |
| hdll | ebufn_2 | 1936 | 136.5 | 70.5 | 28.3 | A 10x8, TE_B 12x11 |
