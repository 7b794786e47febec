# Training-grid probe for the nominal surrogate, 2026-12-21

The plan's nominal surrogate interpolates table-bench values, each divided by a time scale, across supply and temperature at fixed nodes of a slew and load grid, and then across the grid. This probe measured each of the three interpolation errors on its own and then all three at once, with direct table-bench runs on the typical process, before any training set was written. Apart from a drive-current time scale fitted for one comparison, no model was fitted, and no unseen point was simulated. The conditions avoid the supplies and temperatures of the CI sample's study corners (0.60 and 0.90 V at 25 C, 0.60 V at 125 C, and on IHP 0.70 and 0.45 V at 25 C, 0.45 V at 125 C).

Each condition takes the direct tables' own ranges (the slew index scaled by the fanout-4 slew of the kit's `inv_1` there, and the load top where the slowest output slew reaches the longest slew), 9 log-spaced nodes per axis over a span of 150, the dwell rule on every other node, and 16 simulated centres of the intervals 0, 2, 5 and 7 on both axes. The figures are shares of the arc bound (5% or 2 ps, whichever is larger), worst over every arc edge.

Commands, from `/work/exp16` with `ASNEAR_BUILD` and `ASNEAR_CACHE` set there, under `taskset -c 0,1` with 2 workers, at commit b966853 with `scripts/surrogate_probe.py` as committed beside this record:

```
surrogate_probe.py grid sky130_fd_sc_hd__xor2_1 probe-sky-xor.json --supplies 0.58,0.62,0.65,0.68,0.72,0.76,0.8,0.85,0.95,1.1,1.32,1.6,1.98 --temps 10,70,140
surrogate_probe.py grid sky130_fd_sc_hd__xor2_1 probe-sky-xor.json --supplies 0.62,0.72,0.85,1.1,1.6 --temps 40,100
surrogate_probe.py grid sky130_fd_sc_hd__xor2_1 probe-sky-xor-70.json --supplies 0.58,0.605,...,1.79,1.98 --temps 70   # 25 supplies
surrogate_probe.py grid sg13g2_xor2_1 probe-ihp-xor.json --supplies 0.38,0.42,0.47,0.52,0.58,0.65,0.75,0.85,1.0,1.15,1.32 --temps 70
surrogate_probe.py grid sg13g2_xor2_1 probe-ihp-xor.json --supplies (the same 11) --temps 10,40,100,140
surrogate_probe.py grid sg13g2_xor2_1 probe-ihp-held.json --supplies 0.44,0.55,0.68,0.9,1.25 --temps 20,55,85,120
surrogate_probe.py slew-load OUT
surrogate_probe.py supply OUT [--kept ...]
surrogate_probe.py temperature probe-sky-xor.json --kept 10,70,140 [--drive 4,4 or 0,4] [--own]
surrogate_probe.py temperature probe-sky-xor.json --kept 10,70,100,140 --own   # and 10,40,70,140
surrogate_probe.py grid sky130_fd_sc_hd__xor2_1 probe-sky-xor.json --supplies 0.58,...,1.98 --temps 40,100   # the 13 supplies
surrogate_probe.py grid sky130_fd_sc_hd__xor2_1 probe-sky-held.json --supplies 0.64,0.74,0.83,1.25,1.7 --temps 20,55,85,120
surrogate_probe.py predict probe-sky-xor.json probe-sky-held.json --temps 10,40,70,100,140 [--nodes ...] [--supplies ...]
surrogate_probe.py rank probe-sky-xor.json --temps 10,70,140
surrogate_probe.py rank probe-ihp-xor.json --temps 70
```

The 38 sky130 conditions at 10, 70 and 140 C were first simulated by a scratch script with the same steps and were then read back through the committed script from the cache. sky130 xor2_1 at 0.58 V and 10 C failed the direct rule's `inv_1` probe (unsettled after 10 doublings from 2 ns), so that condition is missing. A condition cost 111 to 166 decks on sky130 xor2_1 (15 to 47 s on 2 workers) and 112 to 157 on IHP xor2_1 (29 to 78 s).

## Slew and load

Cubic interpolation in log slew and log load at each condition's own simulated centres, from every node and from subsets of the 9:

| kit | nodes per axis | delay | slew | worst slew at |
|---|---|---|---|---|
| sky130 (48 conditions, 6,144 centres) | 5 | 1.49 | 2.52 | 0.72 V, 40 C, A to X fall with B high |
| sky130 | 7 | 0.19 | 1.20 | 0.72 V, 40 C |
| sky130 | 9 | 0.18 | 1.04 | 0.72 V, 40 C, B to X fall with A low, 84 ns, 0.63 fF |
| IHP (55 conditions, 7,040 centres) | 5 | 1.23 | 1.67 | 0.42 V, 10 C |
| IHP | 7 | 0.20 | 1.01 | 0.38 V, 100 C |
| IHP | 9 | 0.14 | 0.28 | 0.38 V, 10 C |

The sky130 slew misses lie at the knee where the output stops being set by the load and starts following a slow input ramp. At 0.72 V and 10 C the output slew of B to X fall (A low) at the least load is flat at 9.96 ns up to an input slew of 200 ns, and reaches 12.2, 20.2 and 34.9 ns at 378 ns, 707 ns and 1.32 us.

## Supply

Each node's delay over the `inv_1` slew ratio (log slew for slew) found from other supplies by a monotone cubic in supply, at the grid nodes, so no slew or load interpolation is included:

| kit and temperature | supplies kept | supplies found | delay | slew | worst at |
|---|---|---|---|---|---|
| sky130, 70 C | the 13 of the first command | 12 between them | 0.57 | 0.70 | 1.79 V, slowest slew, least load |
| sky130, 70 C | 24 of 25, one left out at a time | 23 | 0.79 | 0.77 | 1.60 V, slowest slew, least load |
| sky130, 10 C | 12 of 13, one left out at a time | 10 | 3.29 | 5.36 | 1.10 and 1.60 V, slowest slew, least load |
| sky130, 140 C | 12 of 13, one left out at a time | 11 | 1.55 | 1.39 | 1.32 V |
| IHP, 70 C | 10 of 11, one left out at a time | 9 | 0.94 | 1.21 | 0.65 and 1.00 V, slowest slew, least load |

Leaving one supply out doubles the spacing there, so those rows overstate the error at the spacing kept. The first row is at the spacing itself.

## Temperature

The same figures at 40 C and 100 C, found at the same supply and node from 10, 70 and 140 C by the polynomial through them in kelvin, at the 12 sky130 supplies from 0.62 to 1.98 V and the 11 IHP ones:

| temperature | supplies | delay | slew | worst at |
|---|---|---|---|---|
| sky130, 40 C | 12 | 1.47 | 4.34 | slew 0.65 V, A to X fall with B high, third slew node, least load |
| sky130, 100 C | 12 | 1.09 | 3.16 | slew 0.62 V, fourth slew node, least load |
| IHP, 40 C | 11 | 0.29 | 0.37 | slew 0.47 V, slowest slew |
| IHP, 100 C | 11 | 0.59 | 0.45 | delay 0.47 V, slowest slew, least load |

The `inv_1` time scale does not carry the cell's own temperature dependence near threshold. At 0.62 V it falls 112 times from 10 C to 140 C, while the output slew of A to X fall (B high) at the fastest slew and least load, divided by it, grows from 2.0 ps to 39.6 ps. The knee moves with it: the output slew leaves its flat part between the first and third slew nodes at 10 C, and between the fifth and seventh at 140 C. Dividing each arc edge's figures by a drive-current time scale of the plan's form, fitted to its own value at the middle node over the 38 conditions at 10, 70 and 140 C (worst log error 0.40, `--drive 4,4`), brought the delay to 0.96 and 0.79 of the bound at 40 C and 100 C but left the slew at 3.75 and 2.70. Fitted at the fastest slew instead (`--drive 0,4`) it made the delay worse (3.46 and 6.51). A scale of each arc edge's own does better on slew (`--own`). With each figure and the slew axis divided by the edge's output slew at the fastest slew of that load node, whose log is carried across temperature like the figures, the nodes whose scaled slew lies inside every kept grid (71 to 73% of them) give:

| kept temperatures | found | delay | slew |
|---|---|---|---|
| 10, 70, 140 C | 40 C | 2.95 | 1.97 |
| 10, 70, 140 C | 100 C | 2.96 | 1.70 |
| 10, 70, 100, 140 C | 40 C | 1.03 | 0.69 |
| 10, 40, 70, 140 C | 100 C | 1.81 | 0.72 |

The others would need wider training grids, because the edge's own scale and the `inv_1` one part by up to 20 times over 130 C near threshold. At the slowest slew and least load no such scale can be fitted, because two fall delays of sky130 xor2_1 at 1.98 V and 10 C are negative there (-0.7 ps and -4.0 ps at 1.33 ns and 0.48 fF).

## Every axis at once

The three interpolations in turn predict 20 conditions of sky130 xor2_1 outside the training set (0.64, 0.74, 0.83, 1.25 and 1.70 V at 20, 55, 85 and 120 C, each off every training supply and temperature), at their 81 grid nodes and 16 centres, 15,520 delays and as many slews. The training grids are the 12 supplies from 0.62 to 1.98 V that hold a grid at every training temperature (0.58 V failed at 10 C), with 9 nodes per axis.

| training temperatures | nodes per axis | supplies | delay worst | slew worst | slews over the bound |
|---|---|---|---|---|---|
| 10, 40, 70, 100, 140 C | 9 | 12 | 0.84 | 1.34 | 10 |
| 10, 40, 100, 140 C | 9 | 12 | 0.83 | 1.46 | 18 |
| 10, 70, 140 C | 9 | 12 | 1.44 | 2.76 | 892 |
| 10, 40, 70, 100, 140 C | 7 | 12 | 0.84 | 2.00 | 87 |
| 10, 40, 70, 100, 140 C | 9 | 11 (no 1.60 V) | 3.82 | 2.13 | 139 |
| 10, 40, 70, 100, 140 C | 9 | 7 | 1.73 | 1.86 | 639 |

With five temperatures every delay holds the bound (99.9th percentile 0.43) and 10 slews miss it, at 0.64 V and 120 C (A to X fall with B high, 3.8 ns and 0.45 fF, 1.62 ns against 1.52 ns). IHP xor2_1 holds the bound everywhere, from its 11 supplies (0.38 to 1.32 V) at 20 conditions of its own (0.44, 0.55, 0.68, 0.90 and 1.25 V at 20, 55, 85 and 120 C):

| kit | training temperatures | nodes per axis | supplies | delay worst | slew worst | slews over the bound |
|---|---|---|---|---|---|---|
| IHP | 10, 40, 70, 100, 140 C | 9 | 11 | 0.36 | 0.37 | 0 |
| IHP | 10, 70, 140 C | 9 | 11 | 0.86 | 0.40 | 0 |
| IHP | 10, 40, 70, 100, 140 C | 7 | 11 | 0.36 | 1.47 | 13 |
 The sky130 set with five temperatures is 60 grids of 111 to 166 decks, about 8,000 decks for one cell, close to the direct reference it would replace. The IHP set with three temperatures is 33 grids of 112 to 157 decks, about 4,300. The training sets of each kit were all judged on the same 20 conditions, so the choice of five temperatures was made on these points, and a surrogate built that way needs unseen points of its own.

## What follows for the training design

Any training set made of fixed normalised nodes at a few supplies and three temperatures misses the bound on sky130 before the slew and load interpolation is added. Even 9 nodes per axis, which still leave sky130 slew at 1.04 of the bound, cost 111 to 166 decks per condition with the dwell rule, so 39 conditions (13 supplies at 3 temperatures) cost about 5,000 decks per cell, half of the direct reference of about 9,600 and five times the goal of a tenth. Sharing the slew and load shape across conditions would cut the decks per condition. The normalised grids carry little shared shape on sky130, though: at their own nodes, the first singular vectors of the 38 sky130 grids at 10, 70 and 140 C reach the bound's 0.44 (delay) and 0.41 (slew) only with 8 vectors, while the 11 IHP grids at 70 C reach 0.35 and 0.26 with 4.

| kit | figure | worst share with 1 to 8 singular vectors |
|---|---|---|
| sky130 | delay | 169, 59.7, 3.87, 3.39, 3.59, 1.68, 1.79, 0.44 |
| sky130 | slew | 29.8, 7.79, 4.21, 2.60, 1.25, 0.82, 0.65, 0.41 |
| IHP | delay | 28.9, 9.70, 2.08, 0.35, 0.14, 0.05, 0.04, 0.02 |
| IHP | slew | 11.9, 2.91, 0.95, 0.26, 0.15, 0.06, 0.04, 0.03 |

Design review rows M1 to M5 carry these cases.
