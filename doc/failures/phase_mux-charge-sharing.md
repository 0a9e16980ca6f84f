# phase_mux: enable lost by charge sharing in the next-enable stage

The first stage of each enable flop computes the next enable with an AOI pull-up stack. The clock device sat at
the supply end of that stack. When shift rose while the flop's clock was high, the stack's internal nodes, still
at the supply level, shared their charge onto the first-stage node. That node rose far enough to discharge stage 2,
so en0 fell about 90 ps after its own clock edge while en9 had not yet been set. The mux then had no input enabled
and mux_out stopped.

The clock device now sits next to the first-stage node in every flop, so nothing in the stack can reach that node
while the clock is high.
