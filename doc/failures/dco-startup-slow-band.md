# dco: start-up from the slowest band takes over 5 ns at ss

The start-up row asks for ten full-swing cycles within 5 ns of en, at the slowest and fastest bands. At ss the slowest band runs at 1.35 GHz, so ten cycles alone take 7.4 ns, and the bench reads 7.9 ns (dco bench at ss, schematic). At tt the same band runs at 2.23 GHz and starts in 4.8 ns.

This cannot be fixed by sizing. The coverage rows need the slowest band at ff under 3.8 GHz, and that band moves by a factor of 2.64 between ss and ff. The devices give about 1.65 (measured on the fastest band), and cfac moves the switched capacitors, which dominate the slowest band, by up to another 1.5. The slowest band at ss is therefore at most 3.8 / 2.64 = 1.44 GHz, and ten cycles need at least 7 ns. We raised the slowest band at tt from 2.15 to 2.23 GHz, which keeps 6 % margin on fmin at ff and brings the tt start-up from 4.95 to 4.8 ns.

The row stays unmet at ss. A bank whose capacitors are transistor gates would not follow cfac and would cut the spread at the slowest band to about 1.65, which puts ten cycles at ss near 4.5 ns with no margin. That is an architecture change and has not been tried.

## Attempt 2: varactor banks and ph0 first, not in the product yet

Both banks were rebuilt as pmos_lvt varactors with the gate on a phase and source and drain on a driven code
line, whose capacitance follows the devices and not cfac, and the enable was changed to hold ph0 low so that it
rises first (commit 2721f0f, kept in the history by the merge that records it). The slowest band then moved by
1.44 between ss and ff instead of 2.64. On the dco bench (schematic) that cell met every DCO row at tt, ss and ff
with single and doubled wire loads:

| figure | tt | ss | ff |
|---|---|---|---|
| slowest band, GHz | 2.98 | 2.36 | 3.41 |
| startup_ns | 3.41 | 4.31 | 2.98 |
| startup_reset_ns | 2.50 | 3.20 | 2.13 |

At the crossings the start-up read 3.39 ns at ss and -20 °C, 3.14 ns at ss, -20 °C and 0.735 V, and 4.29 ns at
ss with cfac = rfac = 0.8.

The cell is not in the product, because the behavioural model loses lock with it (dco-varactor-model-lock.md),
and model_lock is a row that the product meets. So dco_startup and dco_startup_reset keep the capacitor banks'
7.97 and 5.02 ns at ss. This is the second recorded attempt; the first is the one above.
