# Loop logic over its cell budget

With the sequencer, the scaler and the new registers, the logic maps to 7436 ASAP7 RVT cells and 896 µm² (Yosys and ABC against the TT libraries, no placement), against a budget of 2,000 to 4,000 cells. It was about 2300 cells before. The 951 flops with asynchronous reset take 361 µm² of it, and about 270 of them hold register values and calibration results.

Not fixed. The period is 4 ns and none of the paths is long, so we expect no timing trouble from the size. The largest savings left are writing the scaled gains into KP, KI, KP_ACQ, KI_ACQ and FF_GAIN instead of keeping them apart (about 80 flops), and replacing the 10 by 16 bit feed-forward multiplier with an accumulator that follows the steps of A.
