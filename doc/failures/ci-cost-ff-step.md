# Cost of CI: every core run at ff stops at the loop's step

In the CI run of 9badfc6 every first core run at ff stopped with "timestep too small" and was made again at a
finer step or a lower trtol: the loop benches' band scans and fine-law runs (made again at 1.5 ps), their phase
runs (made again at trtol 1, so the locked runs ran at trtol 1 too), the mux bench's code search, two of the DCO
bench's four sweeps and its core run, and the mismatch bench's code search. The ff figures of the loop benches
(2471 and 2326 CPU s against 1506 and 1414 at tt) carry both the failed attempts and the dearer trtol.

## What was tried

The loop bench's phase deck at ff (loop_spread, commit 9badfc6, xtrtol 7), run by hand, one ngspice thread each:

| change | stopped at | node named in the warnings |
|---|---|---|
| none (the CI run) | 5.62 ns | n.xb_f4.n1#di (drain of the kit inverter that drives fine4) |
| rshunt = 1e12 | 5.87 ns | none named, "cause unrecorded" |
| rshunt = 1e10 | 5.12 ns | n.xdrive_ref.n3#t |
| gmin = 1e-15 | 5.62 ns | n.xb_f4.n1#di |
| method = gear | 4.37 ns | none named |
| itl4 = 100 | 5.62 ns | n.xb_f4.n1#di |
| itl4 = 100 and method = gear | 4.37 ns | none named |

Every run stopped between 4.4 and 5.9 ns, after the DCO's enable. The singular-matrix warnings name inner nodes
of BSIM-CMG devices (#di, #t), in the kit's extracted cells and once in phase_mux. The DCO bench's sweeps at ff
name node vdd. The cause was not found, as in the earlier notes on the same stop (loop-idle-step.md,
mismatch-ff-timestep.md, dco-supply-timestep.md).

## What was changed

The stop itself is not avoided, only the CPU spent on the attempts that are known to fail:

- The DCO bench's `simulate_checked` remembers, for the rest of the bench's process, a deck (core or sweep)
  that has stopped at 2.5 ps, and runs that deck's later runs at 1.5 ps at once. It affects the dco, loop,
  loop_spread, model, mux and mismatch benches, at ff only so far.
- The loop bench's phase run goes to trtol 1 at once when one of the fit's core runs has stopped so.

The effect on the CI's CPU minutes is in doc/cpu_time.md. It removes one failed attempt a run at ff, about
10 CPU minutes over the whole CI by the failed runs' times in the CI run of 9badfc6, against the 166 minutes
that CI is over its 200-minute budget.
