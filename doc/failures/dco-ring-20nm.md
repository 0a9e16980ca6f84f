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
The dco bench meets its rows at tt, ss and ff with the banks unchanged (doc/dco.md, section Ring).
