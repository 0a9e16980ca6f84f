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

## With the arbiter detector

The arbiter cell (identical two-inverter input stages into cross-coupled NAND gates, a metastability filter, a
decision latch and the retiming flop) removes the nominal offset, but its mismatch still misses the row at ss.
The runs are `signoff sim signoff/hubrotor.toml mismatch --corner C` at wfac = 1 on commit 6f6fd43 of branch
mismatch2, schematic:

| corner | nominal | mean over 60 seeds | sigma | \|mean\| + 3 sigma | 95 % bound |
|---|---|---|---|---|---|
| tt | 0.042 ps | 0.069 ps | 0.467 ps | 1.469 ps | 1.777 ps |
| ss | 0.106 ps | 0.120 ps | 0.705 ps | 2.234 ps (missed) | 2.698 ps |
| ff | 0.012 ps | 0.035 ps | 0.318 ps | 0.990 ps | 1.199 ps |

A least-squares fit of the seeds' offsets on the offsets of the cell's first 20 devices leaves 0.015 to 0.026 ps
of residual sigma, so the input stages and the arbiter carry the whole spread. At ss the first inverters' n
devices give 34 fs per mV of threshold offset, the second inverters' p devices 25 fs, the NAND input n devices
21 fs and the NAND feedback n devices 17 fs, each with the sign of its side. These are the devices that switch on
a rising input edge, and at ss, where their overdrive is lowest, each gives about 1.5 times its tt figure.
Both halves of the seeds miss at ss (2.40 and 2.08 ps). The row needs a sigma of 0.63 ps or less at ss, about
11 % under the measured one, which means less delay in each input stage for its load (the sensitivity goes with
the stage delay over the overdrive), since every device carries the same 10 mV sigma whatever its size. The cell
was kept as it is for this measurement, and the row stays missed at ss.
