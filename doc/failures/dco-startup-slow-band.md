# dco: start-up from the slowest band takes over 5 ns at ss

The start-up row asks for ten full-swing cycles within 5 ns of en, at the slowest and fastest bands. At ss the slowest band runs at 1.35 GHz, so ten cycles alone take 7.4 ns, and the bench reads 7.9 ns (dco bench at ss, schematic). At tt the same band runs at 2.23 GHz and starts in 4.8 ns.

This cannot be fixed by sizing. The coverage rows need the slowest band at ff under 3.8 GHz, and that band moves by a factor of 2.64 between ss and ff. The devices give about 1.65 (measured on the fastest band), and cfac moves the switched capacitors, which dominate the slowest band, by up to another 1.5. The slowest band at ss is therefore at most 3.8 / 2.64 = 1.44 GHz, and ten cycles need at least 7 ns. We raised the slowest band at tt from 2.15 to 2.23 GHz, which keeps 6 % margin on fmin at ff and brings the tt start-up from 4.95 to 4.8 ns.

The row stays unmet at ss. A bank whose capacitors are transistor gates would not follow cfac and would cut the spread at the slowest band to about 1.65, which puts ten cycles at ss near 4.5 ns with no margin. That is an architecture change and has not been tried.
