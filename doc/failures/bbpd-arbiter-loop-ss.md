# bbpd: the arbiter detector moves the transistor loop's lock at ss

The detector symmetric by construction (ref and div through identical two-inverter stages into an arbiter of
cross-coupled NAND gates with a metastability filter, a decision latch closed during a window of about 60 ps
after both inputs are high, and the retiming flop kept; commit 50836f9) meets every detector row on its bench:

| point | offset, ps | hysteresis, ps | mixed band, ps |
|---|---|---|---|
| tt / ss / ff | 0 / 0.005 / 0 | -0.1 / -0.1 / -0.1 | 0 / 0 / 0 |
| tt / ss / ff, wfac = 2 | -0.049 / 0.002 / -0.05 | 0 / -0.1 / 0 | 0 / 0 / 0 |
| ff, 100 °C, 0.665 V | -0.001 | -0.1 | 0 |

With the capacitor-bank DCO of the product, the spread-off transistor loop at ss corrected the 10 ps step with
three decision reversals, but ended its window at 6.4 ps against the lock rule's 5 ps, so loop.locked read 0
(runs of the detector's branch). The same tree with the first detector locked at -1.2 ps. The phase error over
the window was -10.2, -10.2, -4.8, -1.6, 4.0, 2.6, 0.7, -1.3, -3.3, -5.2, -2.4, 0.6 and 6.4 ps, a bang-bang limit
cycle whose turn falls near the window's end. The 2 ppm that the detector moves the fitted start is enough to move
that turn. With the varactor DCO as well, the loop and loop_spread locked at tt, ss and ff (tree of commit
045edac), but that DCO is not in the product yet (dco-varactor-model-lock.md).

The mismatch bench's detector stage, run with the arbiter cell in the same merged tree at tt, stopped with
"timestep too small" at a kit driver of its reference (xdrive_ref_nominal) 25 ns into its third ramp, so the
arbiter's offset under mismatch was not measured. A scratch study at tt that moved one device at a time by 50 mV
put sigma near 0.43 ps for 10 mV, about 1.3 ps at 3 sigma against the 2 ps row (an estimate, not a seeded run).

Moving the detector's offset to place the last edge would only tune the check, so the detector was left
symmetric. It goes into the product with the lock rule and the loop's shorter decision delay, which keep the limit
cycle inside the rule by design, or with the varactor DCO.

The detector stage's stop was later traced to the bench, not the cell: the rising and falling ramps of its last run
met the same divider edge time within 3e-19 s, which ngspice could neither merge nor step across. With every ramp
started a quarter step along its own direction (commit 6f6fd43), the 60-seed mismatch bench on that tree read the
arbiter's offset at 3 sigma as 1.47, 2.23 and 0.99 ps at tt, ss and ff against the 2 ps row (sigma 0.47, 0.71 and
0.32 ps, nominal offsets 0.01 to 0.11 ps; schematic). The input inverters and the NAND arbiter carry the whole
spread, so the ss miss needs faster input stages for their load. The product's mismatch bench keeps its ramps as
they were, because its own detector stage runs through.
