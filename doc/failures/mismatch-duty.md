# mismatch: clk_out duty past 48 to 52 % at 3 sigma

With the first output buffer (rvt devices) the mismatch bench missed the duty rows on the schematic:

| corner | duty mean | sigma | mean − 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt | 50.215 % | 0.662 % | 48.229 % | 52.201 % (missed) |
| ss | 50.122 % | 0.801 % | 47.719 % (missed) | 52.526 % (missed) |

We split the tt sigma into its sources with extra runs from the same nominal state:

| offsets on | duty sigma | how |
|---|---|---|
| every device of the four cells | 0.662 % | the bench, 30 seeds |
| dco only, same values | 0.496 % | 30 seeds, the other cells' offsets removed |
| outbuf only | 0.41 % | 10 mV on each of its 22 devices alone, summed in quadrature |

The two parts add in quadrature to 0.64 %, so phase_mux and moncount add almost nothing. The ring's share comes
from ph0 and ph5 not being exact complements in each seed (1.25 ps at one sigma). The buffer's share is spread
over its stages, and the largest are the output pair (N21, N22), the input pair (N1, N2) and the third stage
(N17, N18), each moving the duty by 0.11 to 0.18 % for 10 mV. Because every device gets the same 10 mV sigma
whatever its size, wider devices do not help.

The buffer was then moved to slvt devices, where 10 mV is a smaller share of the overdrive. The bench gave
48.354 % to 51.760 % at tt and 47.917 % to 51.802 % at ss, so duty_low still missed at ss by 0.08 %. With the
same buffer and the phase mux's regenerative synchroniser flops (cells of commit 11586cd), every duty row is met:

| corner | duty mean | sigma | mean − 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt | 50.003 % | 0.596 % | 48.216 % | 51.790 % |
| ss | 49.925 % | 0.564 % | 48.232 % | 51.618 % |
| ff | 50.082 % | 0.538 % | 48.468 % | 51.696 % |

The margin is 0.2 % of duty at tt and ss, about a third of one sigma, so a change to the ring or the buffer can
bring the miss back. Stronger coupling between the ring halves (the keepers) or between the buffer's two paths
(the cross-coupled pairs) would widen it.
