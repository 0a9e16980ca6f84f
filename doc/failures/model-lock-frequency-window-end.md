# Model lock at ff: the frequency read from the window's end edges

The CI run of the tree with the output buffer's mirror load missed model_lock at ff. The model bench's cold start locked at 29.5 us and held lock
through the profile, but the lock check read the mean DCO frequency over the 32 edges before lock as 113 ppm off
target, against 100 ppm.

The reading took the DCO edges inside the window and divided their count by the time from the first to the last.
At ff the model's bang-bang limit cycle sits at +5 and -5 ps (errors on the run's time grid), and in that run the
window began on +5 ps and ended on -5 ps, so 10 ps of phase over 124 ns read as 80 ppm, and the grid added the
rest. The same cold start on the tree before, without the mirror load, had read 16 ppm. The figure followed where the window's ends
fell on the limit cycle, not the frequency.

The mean frequency is now the slope of a least-squares line through the DCO edges of the window
(`model.line_frequency`). Read again from the events of that CI run, the figures are 15.7, 6.8 and 42.4 ppm at tt,
ss and ff, and lock holds at every corner. `tests/test_model.py` has a clock with a ±5 ps limit cycle whose window
ends on opposite sides: the end-edge reading gives over 70 ppm and the line under 10 ppm.
