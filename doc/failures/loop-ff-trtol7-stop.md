# Loop deck at ff: the output buffer's mirror stage stopped the run at trtol 7

The loop benches run their transistor decks at the fit's trtol of 7 (xtrtol), where the 2.5 ps maximum step
sets nearly every time point. At ff the phase deck stopped at 5.616 ns with "timestep too small, cause
unrecorded", at the step before the divider's release, so every ff phase and locked run went to trtol 1 and
cost about twice the CPU time of tt and ss.

## What the runs showed

We ran copies of the ff phase deck of loop (cells of 4806f83, schematic, one ngspice thread each) to 6 ns. The
stop stayed at 5.61625 ns with a Newton limit (itl4) of 100. After the stop every device of the core reported
non-finite currents and charges, so the last iterate held no usable voltage.

To see the iterates, we compiled the kit's BSIM-CMG source with OpenVAF, once as it is and once with a probe that
prints every evaluation with a terminal voltage beyond 2 V or a non-finite result. Both libraries stopped the deck
at the same time point as the kit's own. The probe showed:

- the first iterates outside the rails on mirror3, the output of the mirror side's third stage (N19, N20), at
  4.37, 5.12 and 5.37 ns, between -6.2 and 2.6 V, from which Newton recovered,
- in the step after 5.61625 ns, mirror3 at 13 to 15 V, then mirror2, main2, main1 and mirror1, and then the phase
  dummies, up to 10^6 V, until the device outputs were non-finite,
- every later attempt, at ever shorter steps down to 3.1e-24 s, starting from non-finite node voltages.

mirror3 is driven by 26 slvt fins and carries only its 0.15 fF of wire, while main3 carries the 86 fins of the
output stage. The kit's cards leave out drain junction and fringe capacitance, so the stage swings through most of
the supply within one step, and the linearised gain of one Newton step across its edge is large enough to throw the node
tens of volts away. BSIM-CMG has no voltage limiting, so nothing pulls the iterate back.

## What was tried

Copies of the ff phase deck at trtol 7 to 6 ns, each with one change (run by hand, not in the product):

| change | result | CPU s |
|---|---|---|
| none | stops at 5.61625 ns | 46 |
| itl4 = 100 | stops at 5.61625 ns | 47 |
| xtrtol 5 | reaches 6 ns | 49 |
| 0.15 fF in place of 0.02 fF on the detector's 32 stack nodes | stops at 5.11875 ns | 38 |
| 0.42 fF on mirror3 (its drain diffusion, at the 0.016 fF a fin of the kit's extracted inverters) | reaches 6 ns, iterates at 15 V at 4.12 ns | 44 |
| 0.42 fF on main3 and on mirror3 | stops at 4.117 ns | 32 |
| 3 fF on mirror3 | reaches 6 ns, no iterate beyond 2 V | 45 |
| an idle copy of the output stage on mirror3 | reaches 6 ns, no iterate beyond 2 V | 50 |
| chgtol = 1e-16 | reaches 6 ns | 95 |
| chgtol = 1e-15 | reaches 6 ns | 56 |
| trtol 1 (the bench's retry) | reaches 6 ns | 53 |

The drain diffusion alone is too small to tame the stage. A tighter chgtol lets the truncation error shorten the
step at every edge of the core, which works but costs as much as trtol 1: the whole ff phase deck (21.25 ns) took
347 CPU s at trtol 7 with chgtol = 1e-15 against 325 s at trtol 1.

## What was changed

mirror3 now carries a 3.8 fF capacitor (scaled by cfac), the gate capacitance of the output stage (N21, N22) at tt
with its drain held at mid-rail, so the mirror side is loaded like the main side through the third stage. With
the whole swing of clk_out the output stage loads main3 with 5.3 fF at tt, so mirror3 remains the lighter node.

| run (schematic, tree of 52159d5, ff unless named) | result |
|---|---|
| phase deck copy, trtol 7 | runs to 21.25 ns in 185 CPU s (325 s at trtol 1 without the capacitor) |
| the same with the probe library | no iterate beyond 2 V, 170 CPU s |
| phase deck copy, trtol 1 | held codes 34 to 37 move by -8.8 to -17.7 ppm against the deck without the capacitor |
| signoff sim of loop | locked, runs_retried = 0, cpu_phase_s = 178, cpu_locked_s = 592, cpu_s = 873 |
| signoff sim of outbuf at tt, ss, ff | every row met; power 0.123, 0.110, 0.139 mW against 0.116, 0.103, 0.134 |
| signoff sim of dco | every row met, runs_retried = 2, cpu_s = 356 |

At trtol 7 the held codes read 865 to 1000 ppm below the same deck at trtol 1. That gap belongs to trtol 7 and the
2.5 ps step, which the fit shares, and not to the capacitor. The DCO bench at tt and ss and the mux, mismatch and
model benches were not run with the change.
