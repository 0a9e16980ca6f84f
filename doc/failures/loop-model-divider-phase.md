# Replay: the model's divider starts eight mux cycles early

The replay places the model's closing edge after the model's own first divider edge, as the transistor run
does. In the model the divider's output first rose 0.17 ns after div_rst_n (one mux cycle), while on
transistors div16 first rises about 2.1 ns after it (eight mux cycles, tt). The closing edge then came too soon
after the enable for the monitor write, and the replay stopped.

The replay now takes the first model divider edge that leaves room for the writes, a divided period later. The
loop's response from the closing edge does not depend on which divider edge it starts from, but the behavioural
divider's reset phase differs from the transistor cell's.
