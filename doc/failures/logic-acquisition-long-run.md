# Cold start with the tracking gains alone never locked

With ACQ_CYCLES at 0, 15 of 144 cold starts in the target sweep recalibrated again and again. Pull-in from a phase error of up to half a reference period at the tracking gains (180 kHz) gives runs of well over 1024 equal decisions, and the loss-of-lock rule restarted the calibration each time.

The rule on equal decisions now applies only once the lock criterion has been met. During acquisition an integrator rail or 32767 cycles without the lock criterion restarts the calibration. All 144 cold starts of the sweep then lock.
