# model: the DCO noise run at ff stops on a singular matrix with the 20 nm ring

The DCO ring on 20 nm gates, the arbiter detector with div16's four-fin driver and the counter's three-flop
synchroniser were merged into main together (tree of af11e29), after the loop and loop_spread benches had locked
with all three at tt, ss and ff (signoff sim of the tree of 6c70969, schematic). The CI run of af11e29 in a fresh
clone ended SIGNOFF ERROR on one bench. The model bench at ff exited in its DCO noise run, whose log reads
"singular matrix: check node fine0" in the noise solve at one of its bias points along the cycle (ff is -20 °C
in the locked corners). Its four rows (model_lock, random_jitter, peak_reduction and spread_readout) gave no
value at ff. The noise deck holds the DCO alone, so the ring is the changed block there. The model bench had run
on the new ring at tt only (736 CPU s, locked), and neither ss nor ff was run before the merge.

Every other row of that run was met or pending as listed. The loop benches locked at tt, ss and ff, the
detector's offset under mismatch read 0.91, 1.40 and 0.62 ps at 3 sigma at tt, ss and ff against 2 ps, the
counter's en sweep, the divider at the fastest band and the detector's wide ramp read no error, the planted
faults were caught, and dco_startup read 7.24 ns at ss (pending).

There was no time left for a fix and a second whole CI run, so main went back to the cells and benches of
92b06ed, whose CI run was green, and the three blocks wait on their merges in the history (trees of 471f0bf,
e9b78c4 and 9f9ca9a, joined in 6c70969). Not yet done: the noise run's bias point at ff read node by node to find
what leaves fine0's matrix row empty there, and the model bench run at ss and ff on the joined tree before it goes
into main again.
