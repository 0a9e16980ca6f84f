# Model: trapezoidal integration slowed the DCO

The quadrature DCO ran 329 ppm slow at a 2.5 ps maximum step (100 steps a cycle). Trapezoidal integration turns the rotation w*h of each step into 2*atan(w*h/2), so the error is about (w*h)^2/12 and moves with the step. That is more than one fine LSB, so the settled code handed to the transistor benches would have been off by about 1.5 LSB.

The model predistorts the angular frequency as w' = (2/h)*tan(w*h/2), with h given by the deck's maximum step (parameter tstep). The open-loop frequency is then within 1 ppm of the fitted law at 2.5 ps steps.
