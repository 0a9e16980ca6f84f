# Band hop across a pair other than the calibrated one lost lock

A band hop reloaded the integrator by COARSE_STEP, the one step that calibration measured closed-loop between the
chosen band and its neighbour on the side of the operating point. The binary coarse bank's steps differ between
pairs, most at its carries. In the dco bench's band tables (schematic, tree of 760d877) a pair whose lower band
ends in two or more ones steps 2 to 8 LSB shorter than a pair with no carry or one (at tt 49.9 LSB for 43 to 44
against 55.6 for 44 to 45, at ss 47.7 for 59 to 60 against 55.3 for 58 to 59). The logic bench's DCO was a
straight line with one step for every pair, so its forced hop crossed a step equal to COARSE_STEP by construction.

With the band tables in the logic bench (24 single hops at tt, ss and ff, half of them on copies whose steps
either side of the chosen band are 10 % longer and 8 % shorter), every hop across the other pair left a reload
error of 3.8 to 17 LSB. The tracking gains (180 kHz and 3.6 kHz a decision) take thousands of cycles to pull that
in, and the 1024-cycle monitor check or the 1024-decision rule tripped first: 10 loss-of-lock events, up to 4 ns
of phase error, and a recalibration each time. The hops across the calibrated pair held lock within 26 ps.

## Fix

- Calibration measures the bands from two below to two above the chosen one at fine 64 over 1024-cycle windows
  (three windows more than before, about 3100 cycles) and turns each of the four pairs into a step in fine codes.
- The steps are kept by carry (the trailing ones of the pair's lower band), in a table of six entries. The
  closed-loop step measurement overwrites its own pair's carry, and every hop measures the step it crossed once
  the loop meets the lock criterion again and writes it back. A carry never measured takes a step of its class.
- A hop reloads by the step of the pair that it crosses and restarts the lock detector and the acquisition gear,
  so ACQ_CYCLES of the acquisition gains take up what is left of the reload error.

## Attempts

1. Steps from the count differences over the fine gain, in frequency. No loss of lock in the 24 hops, but the
   open-loop steps read 1 to 2 LSB long for a pair above the chosen band and as short below it, and the phase
   error after those hops reached 158 ps at ss (reload errors of 1.9 to 2.2 LSB at a 2.4 MHz LSB).
2. The ring's fine codes and bands both move its period: the fine law of the 4 GHz band at tt lies within 0.03
   LSB of a straight period line and 1.4 LSB off a straight frequency line at mid-range. A first-order period
   correction brought every reload error under 0.4 LSB, and the phase error under 13 ps.
3. The correction made exact, as three passes of the serial scaler (the count difference times N_home/N_c and
   N_home/N_c+1, then over the fine gain): reload errors of -0.29 to 0.39 LSB and at most 13.5 ps.

The period-based steps broke two checks of the logic bench's straight frequency lines: COARSE_STEP 1.2 LSB off
the ff line where the open-loop step is kept, and 41.9 ps in the forced hop on the tt line. Those lines are not
the ring's law. They now hold the period linear in both codes, with the same frequency, step and LSB at their
reference band and code, and each check compares with the law's own step and LSB. Every case passes on them.

## What is left

In runs of eight hops in a row (logic bench, same tables) no hop lost lock, but the first crossing of a carry
that calibration did not measure moved the phase by 110 ps at tt (47 to 48, carry 4, estimated from carry 2), and
two no-carry pairs at ss whose table steps differ by 1.7 LSB from the one learned two bands away by 56 and 72 ps.
The row logic_hop_run_phase_error stays in signoff/pending with those figures.
