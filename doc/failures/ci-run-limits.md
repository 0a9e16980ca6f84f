# CI: simulations stopped by their own time limits

The first full CI run of the closed-loop benches failed in the specification stage after 5500 s. Only the last
lines of its log were kept, so the run that stopped is not recorded. The likely cause is the benches' own
wall-clock limits. Each ngspice run inside a bench had one (40 minutes for a loop run, 60 for a mux part),
set from runs on an idle machine. In CI, signoff runs eight benches at once and the mux bench starts four ngspice
runs of its own, so about 18 simulations share 8 cores and each gets less than half a core. The locked loop run
needs about 23 CPU minutes, so it passes 40 minutes of wall time there.

Fix: the benches set no time limit of their own, and the limit of each bench in signoff/hubrotor.toml (110
minutes for mux, loop and loop_spread) bounds the whole run.

A 4 ps maximum step in the mux bench was tried to cut its CPU time. In a 64 ns part at tt it cost 18 % less and
moved single rotated periods by up to 0.2 ps against the 3 ps run, but at ff every part stopped with "timestep too
small" before the first rotation. The mux bench stays at 3 ps.
