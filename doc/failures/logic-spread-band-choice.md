# Cold start with spread cycled through recalibrations at ff

On the ff line with spread enabled, one target position recalibrated every 5600 cycles without locking. Its 64-cycle counts tied the two candidate bands (3.9 MHz a count against a 56 MHz step), and the search kept the band that put 3.990 GHz at fine 103. The loop closes with A = 0, so the integrator settles at the 4.000 GHz code, 13 LSB higher at ff, and the acquisition overshoot met the rail.

The band and its neighbours are now compared over 256-cycle windows, and the preset is the 4.000 GHz code. The sweep of 144 cold starts across a coarse step of the three lines then locked in every run.
