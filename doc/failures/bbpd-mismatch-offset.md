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
