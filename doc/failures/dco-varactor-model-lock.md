# dco: the model lost lock with the varactor banks until its fit read the fine law right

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
the bit weights in frequency and the varactor bank's fine range is 4.5 coarse steps wide. The product kept the capacitor banks until the model's
fit agreed with the dco bench.

## Cause

Both readings came from the same core runs, but the model's fit measured fine 0 of its band right after the
neighbour band's fine 64, a jump of two coarse steps and four units, with only the 0.2 ns settle of a segment.
Fine 0 then read about 1 MHz fast at tt, so every bit's weight against it came out about 1 MHz light: the LSB
bits read 0.47, 2.03, 5.10 and 11.32 MHz where the dco bench reads about 1.6 MHz a step. The fit also summed the
weights in frequency, which adds about one more LSB at fine 64 across a fine range of 190 MHz.

## Fix

The fit measures its fine law first in the run, from the settled start, and the model adds the bits' weights in
period, both in hubrotor.model.Fit and in the DCO model (model/dco.va). A test runs the DCO model in ngspice and
checks its frequency against the fit's law at five codes to 20 ppm. The step from fine 63 to 64 in the model's
law is now 0.97, 0.91 and 0.90 LSB at tt, ss and ff, and the model locks at every corner:

| figure | tt | ss | ff |
|---|---|---|---|
| fitted band, mean fine LSB | 30, 1.63 MHz | 52, 2.10 MHz | 15, 1.41 MHz |
| step from fine 63 to 64 | 1.58 MHz | 1.92 MHz | 1.27 MHz |
| locked, lock time | 1, 35.8 us | 1, 27.6 us | 1, 30.2 us |
| peak reduction | 18.8 dB | 20.2 dB | 19.4 dB |
| readout error | 0.24 % | 0.73 % | 0.47 % |

These are model bench runs (`signoff sim`, schematic netlists) of commit 9983947. Its ss
run read rj_ps as 299 ps, because a kick that landed on a falling edge of ph0 near vdd/2 took it back above
vdd/2 and added an edge to the ISF's record. The kick run now counts a rise only after ph0 has been below a
quarter of vdd (commit 2b603ef), which gives an ISF of 0.27 ps/fC rms at ss from the same record, against 0.15 at
tt.
