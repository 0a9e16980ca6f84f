# Model: no lock when the band search targets the spread centre

With spread_en set in the same write as cal_en, the band search and the gain calibration aim at 3.990 GHz, the centre of the spread. Rotation waits for lock, so the loop then has to acquire 4.000 GHz from a preset 2500 ppm low. A bang-bang detector has no frequency gain. The divider slipped a whole reference period every 400 cycles, the decisions averaged to zero over each slip, and the integrator stayed near fine 78 where fine 86 was needed. After 9000 cycles (model at tt with the fitted gain of 1.46 MHz, logic of the first sequencer) the sequencer was still in ACQUIRE.

The model bench now writes spread_en 40 cycles after cal_en, once the search has taken its target from the register, so the calibration aims at 4.000 GHz and the profile starts by itself at lock. The logic has since moved the preset to the 4.000 GHz code.
