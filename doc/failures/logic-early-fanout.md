# Detector decision late at the integrator's flops

The timing bench times the netlist after the flow's first repair, with ideal wires. early arrives 1.35 ns after
clk_ref rises (the detector's latest retiming plus 50 ps of skew), and at 40 % duty the filter's falling-edge
flops take it 1.6 ns after the rise, less 20 ps of uncertainty and about 34 ps of setup at the slow library. That
leaves about 200 ps for early's buffer tree and one multiplexer. early selected the next state of 24 flops (15
integrator bits, 7 fine bits, the rail flag and the registered decision), and the repair built a buffer, an
inverter and a second buffer for that load. The slack of this path moved with each synthesis of unrelated logic:
24 ps in the CI run of 92b06ed, 13 and 33 ps on the band-hop trees, and -4.9 ps (BUFx2, INVx1, BUFx2, OA21, 150 ps
after the input) in the CI run of 53840b3, where timing_setup_slack_duty40 failed.

The integrator and the rail flag now register their next value for either decision, as the dither residue already
did, and the registered decision picks one after the flops. early drives the seven fine-code selects and one flop.
The filter's behaviour is unchanged (the logic bench prints the same lines), and its path has 93 ps of slack at the
slow library and 40 % duty (timing bench on the tree of the fix). The worst path of that session is now the reset
synchroniser's recovery into the falling-edge coarse flops, at 36 ps. The fix adds 16 flops.
