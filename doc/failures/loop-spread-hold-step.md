# Hold mode on transistors: the feed-forward step misses the DCO

In `loop_spread` the locked run enters hold at the first closed-loop decision, so the feed-forward lowers the
fine code by A·FF_GAIN, about 7.8 codes at ss and 13.6 at tt, in one step. The step assumes the fine line that
the DCO bench gives. On transistors the DCO then ran 996 ppm slow at tt and 2309 ppm slow at ss against
3.980 GHz, and the divider drifted 81 ps and 130 ps behind the reference in 12 cycles (runs of 2026-12-20,
schematic). The step crosses code 64, where the binary fine bank's largest bit changes, and its frequency
step there differs from the line by about 4 MHz at tt and 9 MHz at ss. The integrator, at 3.5 kHz a decision,
would take thousands of cycles to absorb that.

The fix has two parts, neither built yet:

- In the bench, the phase run also measures the DCO at the hold code after the divider's first edge, and the
  preset is corrected so that the hold frequency, not the open-loop one, is on target.
- In the design, the feed-forward gain must come from a fine gain measured across the codes the profile
  sweeps, and the fine bank's upper bits should be unary so that the code 64 step is no larger than the others.

The row `lock_full_depth` stays pending until then. Jitter at full depth is measured in the same runs.
