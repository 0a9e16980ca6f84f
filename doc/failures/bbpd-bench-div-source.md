# bbpd bench: two summed sources stalled Newton

To alternate div's high time between 1985 and 2010 ps, the bench first summed two pulse sources of twice the
period, in series and then through a B source. Either way the transient took 32 Newton iterations a time point,
and 3.2 ns took 53 CPU seconds against 1 s with the single pulse source. A 0 V source in series with the single
pulse source was as slow, so the extra branch itself, not the waveform, stalled Newton. We did not find why.

div now comes from one PWL source that holds two cycles, one of each high time, and repeats them (r=). A coarse
ramp of 24 cycles takes 19 s at tt.

The fine ramps also had to widen from ±1.1 to ±1.5 ps. The coarse ramp's 2 ps steps leave the flip up to 1 ps
from the ramp's centre, and the flip of each high time alone is found from every other cycle, so at ±1.1 ps one
high time could see decisions on one side only.
