# Step measurement accepted the old lock criterion

Back at the chosen band after the closed-loop step measurement, lock was asserted in the first cycle. The lock detector restarts one cycle after the band change, so in that cycle it still showed the criterion met in the neighbouring band. The same held for the start of the average in the neighbouring band.

Both waits now ignore the criterion in the cycle of the restart. Lock is asserted 66 cycles after the return at tt.
