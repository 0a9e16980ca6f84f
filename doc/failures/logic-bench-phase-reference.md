# Loop bench measured the phase from the wrong divider edge

The first loop bench run reported 2000 ps of phase error in every locked case. The bench took the phase error from the divider's falling edge, while the loop aligns its rising edge with the reference. The fault was in the bench's measurement, not in the logic, which had locked.

The phase error is now the mux count at the reference edge less 8, over the DCO frequency.
