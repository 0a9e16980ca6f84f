# dco: the varactor banks meet the DCO rows, but the model loses lock with them

Because every weight of the switched-capacitor banks rests on the wire load of its open plate, the banks were
rebuilt as pmos_lvt varactors, the gate on a phase and source and drain on a code line driven by the existing
inverters and decoder gates. Each weight is then fins times length. Coarse bits 0 to 3 are 1, 2, 4 and 8 fins at
540 nm on every phase, coarse[5:4] three thermometer units of 16 fins, the fine units seven thermometer units of
16 fins at 20 nm on every phase, and the four fine LSBs 10, 20, 40 and 80 fins on complementary pairs. The
cell's commit is 2721f0f.

## What it met

Schematic runs of that cell, merged with the arbiter detector, the counter's new synchroniser and the
60-seed mismatch bench (tree of commit 045edac, which also retries a loop deck that stops with "timestep too
small" at a 2.4 ps step before trtol 1):

| bench | tt | ss | ff |
|---|---|---|---|
| dco: fine DNL, LSB (wfac 1 / 2) | 0.09 / 0.10 | 0.11 / 0.11 | 0.15 / 0.48 |
| dco: band overlap, % (wfac 1 / 2) | 78.4 / 78.2 | 79.3 / 79.0 | 77.3 / 77.4 |
| dco: fine range, coarse steps | 4.52 | 4.63 | 4.23 |
| dco: pushing, MHz/mV | 4.39 | 6.02 | 2.69 |
| loop: locked, last phase error | 1, 4.71 ps | 1, 3.72 ps | 1, 2.04 ps |
| loop_spread: locked, jitter | 1, 1.71 ps | 1, 1.74 ps | 1, 1.51 ps |
| mux: step error, edge and enable errors | 0.64 ps, 0, 0 | 1.01 ps, 0, 0 | 0.47 ps, 0, 0 |

The dco figures come from the dco and dco_wire benches on the cell's own branch; the loop, loop_spread and mux
figures from the merged tree.

## What failed

The model bench first stopped in its noise run. Every BSIM-CMG device has two internal source and drain nodes,
and the varactors carry most of them on code lines whose only DC path is their driver, so ngspice reached the
operating point of most bias points only by source stepping. Starting each point from a .nodeset of the DCO's
nets at that instant of the kick transient mended it (commit e7069bb): rj 0.42 ps at tt and 0.63 ps at ss.

The model then lost lock at tt (lock at 32.1 us, loss of lock at 60.8 us) and at ss (an 8.2 ns profile error),
and at ff its fit stopped with "a fine bit lowers the frequency in band 15" (bits 0 and 1 read -2.16 and -0.79
MHz). The model's fine law reads each fine unit at about 25 MHz at tt against about 20 MHz for the 16 LSB of bits
0 to 3, a step of 5.7 LSB from fine 63 to 64, while the dco bench reads the same cell's DNL as 0.09 LSB. The loop
benches' preset error also grew from +293 to +520 ppm at tt and from +676 to +993 ppm at ss, because the fit sums
the bit weights in frequency and the varactor bank's fine range is 4.5 coarse steps wide. Which of the two
readings is right has not been settled, so the product keeps the capacitor banks until the model's fit of the
varactor bank agrees with the dco bench and the model locks at every corner.
