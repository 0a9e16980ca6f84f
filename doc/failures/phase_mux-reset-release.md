# phase_mux: false rotation request after reset release

The second rot synchroniser flop is clocked by the inverted tc, which stays high for the whole reset because the
divider sits at count 0. Its stage-2 node was never precharged, so it held whatever level it started with, and
when rst_n was released the flop output went high on its own. The first tc cycle then requested a rotation that
the logic had never asked for.

Reset now acts on stage 2 as well as stage 3 in every TSPC flop of the mux and the divider. Flops that reset low
at the output hold their stage-2 node low through a reset pull-down with a reset cut-off in the precharge path.
Flops that reset high hold it high. A flop whose clock is stopped at either level therefore leaves reset in a
state that agrees with its output.
