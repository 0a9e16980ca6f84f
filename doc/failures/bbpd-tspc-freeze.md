# bbpd: sampling flop froze at a mid level near equal edges

The first sampling flop was a plain nine-device TSPC. On the fine ramp at tt, decisions within about 0.2 ps of the flip left the flop output at 0.2 to 0.55 V at the retiming edge, 2 ns later. A TSPC flop has no positive feedback, so when div rises just after ref the stack gate falls while the precharged node is only part discharged, and that node simply stops there. The retiming flop still gave a clean early, but only through its own gain.

We added a keeper latch on the precharged node (an inverter from the node and a clocked inverter back onto it, four devices). The latch starts from the precharged state every cycle, so it regenerates a marginal decision to a rail without memory of the previous one. The bench now checks the sampled node at every retiming edge as well as early at the next ref edge.
