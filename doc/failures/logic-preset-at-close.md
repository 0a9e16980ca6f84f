# Cold start closed the loop at fine 64

In the first cold starts of the loop bench the loop closed at fine 64 instead of the calibrated preset. The filter loads its preset only while the loop is open, and the loop closed at the same edge that wrote PRESET_CAL. At tt the acquisition then took 9000 cycles and ended in a loss of lock and a second calibration (lock after 23792 cycles).

The preset now goes in through the filter's closed-loop load in the cycle the loop closes. The same run locks after 7194 cycles with one calibration.
