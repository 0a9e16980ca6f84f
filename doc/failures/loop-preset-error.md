# Loop bench: preset off the transistors' frequency

The settling run starts from the fine law that the DCO bench measures in the core, the frequency at fine 0
and the weight of each bit alone. In the `loop` run at tt the model's settled code (68.5) ran the transistor
DCO 748 ppm fast in the phase run, so the fit's sum of bit weights missed the preset by about 2 LSB. The
acquisition gains (2.2 LSB proportional, 0.11 LSB integral a decision) then only just held the divider. It
went from 10 ps to 12 ps ahead in the first cycle and was 1.9 ps behind at the tenth edge, with every
decision early, so the run showed no decision reversal and was not locked. The window, the count, the last
error and the filter steps were all met. The record is kept as a test case (tt_preset_fast.json).

The bench now moves the fit to the phase run's frequency and takes the preset again from it before the locked
run, and the divider's first edge is scaled to the new frequency. The printed preset_error_ppm is still the
error at the model's code, before that correction.

Part of the miss was the simulator. ngspice lowers trtol from 7 to 1 in any deck with XSPICE devices, so the loop
deck integrated the core with a tighter truncation bound than the DCO deck, which has none. Over 49 DCO cycles of
the same locked deck at tt the DCO ran 530 ppm faster at trtol 1 than at 7. The loop deck now sets xtrtol to 7,
and the preset error at the model's code fell to 210 ppm at tt and 244 ppm at ss (`signoff sim` of `loop`,
schematic), from 722 and 476 ppm. At ff the deck stops with "timestep too small" at any trtol above 1, so it runs
at 1 there and the error stays at 363 ppm.
