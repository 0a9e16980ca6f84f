# dco: the ring with every 50 nm device as two 20 nm gates misses fmax at ss

ASAP7 draws only 20 nm gates, so the ring's 50 devices at 50 nm had to be rebuilt. The first build made each of
them a stack of two 20 nm gates with the same fins. On the sweep deck held at one code (cell alone, lumped phase
loads, schematic) its fastest band ran at 4.73 GHz at tt and 3.57 GHz at ss, against 6.35 and 4.76 GHz on the
50 nm ring, and its slowest band at 1.69 GHz at tt.

The cause is the ring's own gate load. At the fastest code the banks are open and each stage drives mostly the
gates of the next stage and of the keepers. A two-gate stack drives 81 % of the 50 nm device's current at tt
(nmos_lvt at half the supply) but switches slower than that, since the stage's pull-down then has four gates in
series. More fins scale load and drive together: at 0.6, 0.8, 1.0, 1.25 and 2.0 times the former fins the fastest
band at ss read 3.21, 3.44, 3.57, 3.69 and 3.87 GHz. slvt two-gate stacks at 1.5 times the fins reached 4.34 GHz
at ss, only 3 % over the limit, which doubled wire loads would take away.

The fix keeps every pull path of a stage two gates deep. The input and its foot or head are single 20 nm gates,
which together form the stacked side, and only the current-setting devices and the keepers are two-gate stacks.
With 80 fins on the stacked side, 92 on the current-setting stack and 69 on the keepers, the band table stays
within 1.2 % of the 50 nm ring at its fastest bands and at ff's slowest band, and the phase steps within 0.9 ps.
The dco bench meets its rows at tt, ss and ff with the banks unchanged (doc/dco.md of the tree of 471f0bf, section Ring).

## The loop at full depth at ss

With the built ring the transistor loop locks spread off at tt, ss and ff and at full depth at tt and ff, but
not at full depth at ss (loop_spread bench at ss, tree of 36e34c5, schematic). Every lock check holds but the
last one: four reversals, every error within 40 ps, and the last phase error at -5.42 ps with the tail at
-5.69 ps, against 5 ps. The 50 nm ring read -3.13 and -3.37 ps there in the CI run of 92b06ed.

The window ends on a turn of the bang-bang limit cycle. The detector's threshold in the loop at ss reads
-2.21 ps on the loop bench with this ring, and at about -2.5 ps the step model of the lock rule passes only
87 % of full-depth windows (doc/loop_bench.md, section Limit cycle and the lock rule). The new ring moves the
4 GHz code at ss from band 59 to band 58, fine 84, and the fine LSB from 2.45 to 2.11 MHz, which moves the dither
and with it where the window ends. We did not run further seeds or windows. The fix is the one that pending
already names for the detector's threshold in the loop, the symmetric detector, not a change of the rule.

## Band overlap with doubled wire loads

With every wire load doubled the band overlap reads 26.1 % at ss and 24.3 % at ff at the carry from band 31 to 32,
against 30 %, and the fine range at ff 1.41 steps against 1.7 (dco bench, --at wfac=2, tree of 36e34c5,
schematic). The 50 nm ring read 31.8 % there, already close to
the limit, because the coarse weights rest on the wire load of their open plates as the fine LSBs do. The ring's
own load is heavier against the banks now (its fastest band is 2.72 times its slowest at tt, against 2.91), and
how that moves this carry was not analysed further. Not mended here: a coarse bank of identical switched cells, whose weights are counts of one cell, removes the
dependence (design review, M1 and Q1).

## Outcome with the arbiter detector

With the arbiter detector, div16's four-fin driver and the counter's three-flop synchroniser in the same tree,
the loop and loop_spread lock at tt, ss and ff on this ring (signoff sim of the tree of 6c70969, schematic). The
detector's threshold in the loop reads +0.05, +0.24 and +0.19 ps at tt, ss and ff, and at full depth at ss the
last phase error is within the rule with the hold start at -3.1 ppm. The overlap and fine range with doubled wire
loads are still open with the banks.
