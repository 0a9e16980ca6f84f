# Model: a warm start cannot begin with a 10 ps error

The first divider edge after a warm start lags its reference edge by the logic's clock-to-out, the mux and divider delays, and half to one and a half DCO cycles. The mux takes its phase only after that phase has fallen once after div_rst_n rises. The lag is therefore 170 ps to 420 ps. It can never be 10 ps, and the rest phase of the DCO only moves it within that range. The first model runs pulled in from 261 ps and took 1.5 us to settle.

The deck now moves the reference later once, in a low half-cycle about 12 cycles after dco_en rises, by the predicted start lag less the wanted error. The model then measures 8 ps to 8.5 ps at the first compared edge, because the proportional path has already acted for a few cycles.
