# Step measurement waited for ever in the neighbouring band

A sweep of the target across one coarse step of the ff line (74.7 LSB a step) left 7 of 24 cold starts in STEP_AWAY for good. The reload put the neighbouring band's integrator at 1.7 to 10.8 or at 119.8 to 126.1 LSB. That is inside the fine range but outside the lock criterion's middle 80 %, so the criterion that starts the average was never met, and nothing bounded the wait.

The reload must now lie inside the lock range less 2 LSB (14.8 to 113.2), or the open-loop step is kept. Every wait for the lock criterion in the sequence is bounded at 32767 cycles. In the neighbouring band the sequencer then keeps the open-loop step and returns, and in the other states it recalibrates. The bench case with the target across a coarse step covers the ff line.
