# bbpd: decision offset at 3 sigma past 2 ps under mismatch

The mismatch bench's detector stage missed `bbpd_offset_mismatch` with the present cell (two inverters on div
against the sampling flop's clock-to-evaluate time) on the schematic:

| corner | nominal | mean over 60 seeds | sigma | \|mean\| + 3 sigma | 95 % bound |
|---|---|---|---|---|---|
| tt | 0.900 ps | 1.015 ps | 0.631 ps | 2.907 ps (missed) | 3.323 ps |
| ss | -0.391 ps | -0.240 ps | 0.839 ps | 2.758 ps (missed) | 3.311 ps |
| ff | 1.690 ps | 1.794 ps | 0.510 ps | 3.322 ps (missed) | 3.658 ps |

The runs are `signoff sim signoff/hubrotor.toml mismatch --corner C` at wfac = 1, tt on commit eb57997 and ss and
ff on commit 17c0131 of branch mismatch. The seeds spread from -0.55 to 2.61 ps at tt, -2.40 to 1.54 ps at ss and
0.54 to 3.28 ps at ff, and every seed's falling and rising flips differ by -0.19 to -0.30 ps, so the spread is
the offset itself and not the ramp's method.

The cause is the cell's structure. The offset rests on a match between unlike circuits, so a 10 mV offset on any of
its 32 devices moves it, and the nominal offset already takes up to 1.7 ps of the 2 ps before mismatch adds 1.5 to 2.5 ps
at 3 sigma. The fix is the detector that is symmetric by construction (ref and div through identical input stages
into a regenerative arbiter or sense-amplifier flop, then the retiming flop), where the nominal offset is zero
and only the matched pairs' mismatch remains. The stage reaches the cell by its ports only, so it measures that
cell unchanged. The row stays missed until then.

## The arbiter detector under mismatch

The arbiter detector, retimed on the half-cycle chain with rvt devices (tree of commit 3ee288e), still missed the
row at ss. Its 60-seed mismatch run at ss was stopped after 38 seeds of the detector stage to free the machine
for the lever study. Those 38 cores read a mean of 0.105 ps and a sigma of 0.733 ps, about 2.3 ps at 3 sigma
(read from the ramps' pin offsets, not the bench's figure). A study that moved one device at a time by 30 mV on
the same core at ss put 3 sigma at 2.10 ps, with the first input inverter's n device and the second's p device
(0.34 and 0.23 ps per 10 mV) and the arbiter's two n devices (0.20 and 0.17 ps) carrying nearly all of it.

Of the levers, slvt input stages, arbiter and filter gave 1.27 ps at 3 sigma, lvt 1.47 ps, and six-fin second
inverters no change (2.10 ps), because the larger gate only loads the first inverter. The cell now uses slvt
devices there (commit 100cf26). The mismatch bench's figures on that tree are in the detector's block notes.
