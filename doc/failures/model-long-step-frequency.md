# Model: a long step made the DCO fast

To cut the cost of the two profile periods we ran the model at a 10 ps maximum step. The predistortion of the quadrature pair assumes that every step is exactly tstep, and the DCO alone kept its law within 2 ppm. In the closed loop the DCO ran 350 ppm fast. The code ramps from dac_bridge and the corners of the PWL reference set breakpoints, and the steps that ngspice cuts short around them are over-corrected. A sine reference did not help, so the code ramps alone were enough to cause it. At 20 ps the DCO alone was 12700 ppm fast.

The pair now turns in a frame that rotates at f_frame (4.000 GHz in the model bench), and the outputs are turned back by 2*pi*f_frame*$abstime. The pair only moves at the offset from the frame, so trapezoidal integration is exact to within 1 ppm at any step, short or long. The DCO alone reads 4.000 GHz within 0.4 ppm at 2.5, 10 and 20 ps. With f_frame = 0 the model is the one the loop benches have always used, and their figures do not change.

The long step does not make the run much cheaper (see the CPU section of the behavioural model notes), because the digital events cost more than the analog points.
