# dco: coarse cell with a routed channel node

A switched nmos capacitor cell whose channel node is a routed net keeps that net's 0.15 fF of wire load in
series with its gate when the switch is open. A 16-fin cell is then 0.113 fF open at tt and 0.204 fF at ss with
doubled wire loads, against 0.630 to 0.896 fF closed. The coarse bank needs 63 cells on every phase, so the
open cells alone load a phase with 12.6 fF at ss with doubled wire loads. From the present ring's period of
186.8 ps plus 6.10 ps per fF a phase, the fastest band at ss would be about 3.7 GHz with doubled wire loads and
4.17 GHz with single ones, and both miss the 4.2 GHz that the specification asks at every corner (estimate from
one-cell decks, not a dco bench run).

## Fix

The capacitor and its switch are drawn on one diffusion, so the channel node is an inner node of the pair with
0.02 fF a cell. The open cell is then 0.042 fF at ss (0.059 fF with doubled wire loads), and the dco bench reads
a fastest band of 4.84 GHz at ss and 4.61 GHz with doubled wire loads (the note on the DCO banks on 20 nm gates).
