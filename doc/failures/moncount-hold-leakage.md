# moncount: a held bit drooped to mid-rail at ss 100 °C

The count is read within 16 reference cycles (64 ns) of the stop, so the bench holds the counter that long after the last window and reads it again. With rvt devices throughout, the window that ended at 8 (1000) left bit 3's stage 2 node at 0.34 V of 0.665 V by the end of the hold at ss. It fell slowly at first, faster after about 40 ns, and stopped near mid-rail, while q3 still read high. At tt and ff the same node lost 7 mV.

The lost charge did not leak from that node itself. Bit 3 is clocked by state2, which stays high when q2 is 0, and after the toggle to 1 the first stage is left floating low: its nmos is off because state3 is low, and its pull-up stack is cut by the clock pmos. The off pmos leaked the floating node up into the evaluate device of stage 2, which then discharged the stored high until stage 3's feedback through the first stage's nmos balanced it. Bit 0 is in the same state whenever q0 is 1, because the parked count clock is high.

We changed both pmos of each first-stage pull-up stack to the kit's high-threshold flavour (pmos_sram), so the floating node leaks down through its rvt nmos instead. The second window now ends at 9 (1001), so bits 0 and 3 are both held in this state. The worst droop over the hold at ss fell from 316 mV (rvt, value 8) to 62 mV (moncount bench, schematic), and the windows still count without error at tt, ss and ff.

At the fast, hot crossing (ff, 100 °C, 0.735 V) the high-threshold pull-ups were not enough. The stored high itself leaked through the off evaluate device of stage 2, and the worst droop over the hold was 235 mV, with the count still correct. We added a weak keeper on each stage 2 node (one-fin rvt pmos, 40 nm long, gate on the bit's own state). It holds a stored high while state is low and lets go as soon as an evaluation pulls the node down and state rises. The droop at the same crossing fell to 0.07 mV (moncount bench, schematic).
