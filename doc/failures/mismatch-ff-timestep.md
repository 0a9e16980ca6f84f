# mismatch: core runs at ff stop with "timestep too small"

Once the output buffer moved to slvt devices, two runs of the mismatch bench at ff stopped with "timestep too
small" at node vdd, with no error in the deck:

- the DCO bench's `measure_codes` in band 11, at 1.40 ns with fine 0, 64 and 127, and at 1.52 ns with fine 0 and
  127, both in the first code's segment,
- the bench's own nominal start, at 0.549 ns, about 50 ps after div_rst_n was released, at a 2.5 ps step.

The same core runs passed at tt and ss, and the bench had passed at ff with the earlier buffer. We did not find
the cause. The DCO bench sees the same stop in its band sweep at ff and runs such a sweep once more at 2 ps.

We made two changes. The code search measures the top of the fine range first, so that `measure_codes` at ff
starts in band 11 at fine 127, which passed, while band 12 from fine 0 stopped at both 2.5 and 2 ps. The
nominal start is run once more at a 2 ps step when it stops with "timestep too small", and the bench prints
`start_retried`. Any other failure, or a second stop, fails the bench. At ff the start passed at 2 ps. The seed
runs, at 1.25 ps, have not stopped.

The first change rests on where the run happens to stop, so it can fail again after any change to the cells.
