# mismatch: detector stage stops where its two last ramps cross

With the arbiter detector, the mismatch bench's detector stage at tt stopped in its last run (ramp3) with
"timestep too small" at 25.0014 ns, trouble with node `xdrive_ref_nominalf.n_m0_g` after singular-matrix
warnings at an inner node of another stage's kit driver (`signoff sim signoff/hubrotor.toml mismatch --corner tt`
on commit 1c00a20, schematic). It had stopped the same way, 25 ns into its third ramp, on an earlier tree with
this cell.

The last run ramps every seed's divider edge both ways, and each direction has one set of shared source edge
times. Both sets were centred on the same offset, so the rising and the falling ramp reached their centre in the
same cycle, the sixth decision of eleven, 25 ns into the run. The two edge times should have been equal, but the
stage lines write each start to seven digits, and the two starts (0.8132427 ps and 2.013243 ps past the
reference delay) left the two breakpoints 3e-19 s apart. That is above the smallest step ngspice allows here (it
gave up at 2.5e-22 s), so the simulator tried to step across the gap, and the matrix turns singular on such a
step.

Copies of the stopped deck, run to 27 ns, showed that the step sets nothing here:

| change | result |
|---|---|
| none (the bench's own run) | stopped at 25.0014 ns |
| step 2 ps in place of 1 ps | stopped at 25.0014 ns |
| chgtol = 1e-17 | stopped at 25.0014 ns |
| falling ramp's edges 0.05 ps later | ran to 27 ns |

A retry at another step or tolerance would therefore stop again, so none was added. Every ramp now starts a
quarter step along its own direction, and a rising and a falling ramp about one centre interleave half a step
(0.05 ps in the last run) apart. The first run's ramp no longer passes through the reference edge either. The
detector cell, the ramp steps and spans and the limit are unchanged, and the flips keep the 0.1 ps step of the
last run. A unit test holds the source edges of the last run's two ramps half a step apart. With the change the
bench ran to its end at tt, ss and ff on commit 6f6fd43.
