# Half-cycle decision delay: built, then taken out of the product again

The half-cycle decision-to-code delay was built in commits da3912a to ef44a9c: the detector retimed on ref
delayed through long-gate inverters, the PI filter's state, dither and code on the falling edge with a
carry-select on the decision, the band with it, rot a cycle later, the SDC's input delay of 0.5 to 1.5 ns for
early, rows and a planted fault for the detector's early delay, and the loop bench reading codes after the fall.
On the schematic (tree of da3912a) the spread-off windows locked at tt, ss and ff with last errors of 0.17, 0.44
and 0.29 ps, and at full depth tt and ff locked (2.48 and -0.10 ps) while ss ended at 5.90 ps, because the DCO sat
about 1.8 MHz slow in hold for longer than the window; a 16-cycle window gave 6.34 ps and a feed-forward gain
from the fitted fine law 7.00 ps. The routed logic met setup and hold at both libraries.

Two CI runs of that work failed in the mismatch bench, whose detector stage simulates 61 detectors, one a seed,
in one deck:

- commit c3bb281, retiming chain of seven inverters: the bench passed its 45-minute time-out at every corner
  (each detector ramp about 660 s at tt);
- commit ef44a9c, chain of three inverters with six-fin gate loads and a 60-minute time-out: the first ramp at
  ff stopped with "timestep too small" at a stage's supply node (7.7 ns), and the run was stopped there. In a
  `signoff sim` run of the bench at tt beside it, the first two detector ramps took about 8 and 9 minutes and
  the last was still running after 20.

The product is back at the design of 638c6b4 until the mismatch bench's detector deck can hold the retiming
chain: a rerun at another step on that stop, as the bench's nominal start already does, or the detectors in
smaller decks. The work stays in the history from da3912a on.

The delay is in the product again from commit 135093e on. The retiming chain is now three inverters, each a
stack of five 20 nm gates with an idle inverter as its load (doc/failures/bbpd-retime-load-singular.md),
because ASAP7 draws no other gate length, and the mismatch bench runs one small detector deck a seed, so that
a step stop costs one seed and the stage's cost grows with the seeds alone (doc/mismatch.md).
