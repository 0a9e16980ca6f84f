# dco: start-up from the slowest band takes over 5 ns at ss

The start-up row asks for ten full-swing cycles within 5 ns of en, at the slowest and fastest bands. With the
switched-capacitor banks of the first cut, the slowest band ran at 1.35 GHz at ss, ten cycles alone took 7.4 ns,
and the bench read 7.97 ns (dco bench at ss, schematic). The start-up at the reset code read 5.02 ns at ss.

The coverage rows need the slowest band at ff under 3.8 GHz, and with those banks that band moved by a factor of
2.64 between ss and ff. The devices give about 1.65 on the fastest band, and cfac moved the ideal capacitors,
which dominate the slowest band, by up to another 1.5. The slowest band at ss was then at most 1.44 GHz.

## Attempt 1: slowest band raised

We raised the slowest band at tt from 2.15 to 2.23 GHz, which kept 6 % margin on fmin at ff and brought the tt
start-up from 4.95 to 4.8 ns. The ss figure stayed at 7.97 ns.

## Attempt 2: MOS varactor banks and ph0 first

Both banks became pmos_lvt varactors, whose capacitance follows the devices and not cfac. Their swing moves 0.80x
at ss and 1.38x at ff against tt, so a slow corner also carries less load. The enable now holds ph0 low and
releases its pull-up, so ph0 rises first instead of 0.68 of a period after en.

In the first sizing (coarse 1 fin at 540 nm, fine unit 8 fins at 20 nm) the slowest band ran at 2.46 GHz at ss
against 3.53 GHz at ff, a ratio of 1.43, and start-up read 4.14 ns at ss (dco bench, schematic, commit fbbb19d).
The final sizing (fine unit 16 fins) adds fine load to every band and gives 4.31 ns.

| figure | tt | ss | ff |
|---|---|---|---|
| slowest band, GHz | 2.98 | 2.36 | 3.41 |
| startup_ns | 3.41 | 4.31 | 2.98 |
| startup_reset_ns | 2.50 | 3.20 | 2.13 |

These come from dco bench runs of the schematic on the tree of commit 890dc42. Both rows are met at every corner,
so the fix holds.

At the crossings the start-up read 3.39 ns at ss and -20 °C, 3.14 ns at ss, -20 °C and 0.735 V, and 4.29 ns at
ss with cfac = rfac = 0.8.
