# Model: spread readout from one profile period

In the CI run of 890ac61 the model bench read the spread depth 7.6 % low at ss and 7.5 % low at ff (limit 10 %),
against 0.01 and 0.64 % in the run of 4ec1f64. Lock came at 29.2 and 29.8 us, and the bench took its two profile
periods from lock, but since commit c2fb013 the register port's monitor windows begin only at cycle 16,500 (the
first window at 66.9 us), so 12 windows of one profile period fell inside and the triangle fit had half its data.
At tt, where lock came at 62.8 us, 28 windows fell inside and the depth was 0.17 % off.

Change: the spectrum and the readout take their two periods from the first port window after lock, and the lock
rule still covers the whole run from lock. The run is 600 reference cycles longer, because the first port window
opens about 240 cycles after the first request. Reading the ss run's events again this way gave 29 windows and
0.49 %.
