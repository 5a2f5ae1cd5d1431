# faceff benchmarks

## 1. Runs

The figures below come from two runs on 2026-12-20, on a machine with 8 cores.

| run | command | commit |
|---|---|---|
| CI on two cores | `git clone . DIR && cd DIR && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (DIR a new temporary folder) | 24c714f |
| sample on eight cores | `rm -rf build && make sample JOBS=8` | 4c62ce9 |

Both built the same tables. The CI run made the sample with `faceff build --set sample -j 2`
from an empty cache.

## 2. CI wall time

The CI run took 8 min 34 s in all (`/usr/bin/time`), against the 60-minute limit. The table
below splits it as `.ci/run` printed it. The last row is what remains of `make check` and was
not timed step by step.

| step | wall time |
|---|---|
| sample build, hd (`-j 2`) | 269.6 s |
| sample build, hdll (`-j 2`) | 129.9 s |
| pytest (159 passed, 1 expected failure listed on `signoff/pending`) | 30.4 s |
| `.venv` install, `signoff run` on hd and hdll, pending list | 84 s |
| `make check` in all | 514 s |

The same sample build took 2 min 54 s of wall time with `-j 8` (12 min 22 s of user time).

## 3. ngspice time per point

A point is one transient run of one state and edge at one (slew, load) pair, counting the
midpoints that the grid refinement simulates. ngspice seconds are the CPU time of the ngspice
processes while the cell was built, which includes the max_capacitance search and the pin
capacitance decks. The figures are from the CI run on two cores.

| library | cell | points | ngspice s | ms per point | grid (pin: slews x loads) |
|---|---|---|---|---|---|
| hd | inv_1 | 1466 | 49.5 | 33.8 | A 15x17 |
| hd | nand2_1 | 2498 | 116.6 | 46.7 | A 15x16, B 14x14 |
| hd | a21oi_1 | 4878 | 271.5 | 55.7 | A1 12x8, A2 11x8, B1 16x14 |
| hd | clkbuf_8 | 450 | 70.1 | 155.8 | A 9x9 |
| hdll | inv_1 | 1120 | 29.0 | 25.8 | A 14x14 |
| hdll | nand2_1 | 1316 | 52.9 | 40.2 | A 13x10, B 13x8 |
| hdll | a21oi_1 | 3002 | 141.0 | 47.0 | A1 12x8, A2 10x8, B1 15x8 |
| hdll | clkbuf_8 | 398 | 18.4 | 46.2 | A 9x8 |

## 4. Sign-off of the sample

Both libraries ended SIGNOFF PASS in the CI run. The worst arcs item is the largest distance
between the table value and the nearest ngspice value that signoff lists for the item (for an
hd merged arc it lists the range over the side states).

| library | arcs items | worst arcs item | error | reference median |
|---|---|---|---|---|
| hd | 56 delay and slew | a21oi_1 slew A1-Y fall, between points | 1.21% (4.87 ps) | 7.48% of 4684 entries |
| hdll | 72 delay and slew | a21oi_1 delay B1-Y@(A1&!A2) fall, between points | 2.21% (2.94 ps) | 9.93% of 3848 entries |
