# Model: lock lost in the profile where the fine code crosses 64

The first cold starts of the model bench locked and then lost lock in the first profile period. At tt (model bench, schematic DCO of the fine bank with seven binary bits) lock was asserted at 34.2 us, the profile drove the fine code down from 74, and the phase error left the ±40 ps window as the code reached 63 and 64. The logic flagged loss of lock at 48.8 us. The model's fit at tt puts bit 6 7.6 MHz above bits 0 to 5 together, so the step from 63 to 64 is 5.5 LSB instead of one. The feed-forward moves the code by one LSB for 1.38 MHz, and the integrator, at 3.6 kHz a decision, needs about 1700 one-sided decisions to take up the rest.

This is the fine-bank non-monotonicity of the loop review, seen now over a whole profile instead of a hold step. The model is not changed for it. The DCO with a thermometer-coded fine bank has to land before the model's lock, peak reduction and readout can be measured in a locked profile.

With the fine bank's top three bits on seven thermometer unit cells, the tt run of the model bench held every edge of the two profile periods within 26 ps (fit step from 63 to 64 of 1.9 LSB in the bit-weight law).
