# Replay: model edges on a 2.5 ps grid

The model's DCO, mux and divider edges are events taken at the analog time points, so every edge of the model
lies on its time grid. At the model's own 2.5 ps step the phase error came out in steps of 0.5 to 2.5 ps, and
the replay started 2.1 ps away from the transistors' first phase error (tt, made with a model fit moved by
hand, not the bench's own fit). The RMS difference to the transistors was 27 % of the 10 ps step.

At a 0.5 ps step and with the same fit the replay started 0.25 ps away and the RMS difference was 21 %. The
bench runs the replay at 0.25 ps. The rest comes from the model's fit, a line, against the transistor DCO's own fine law.
