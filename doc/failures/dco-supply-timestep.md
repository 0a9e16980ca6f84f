# dco bench: transient stopped at the supply node at ff

A short code run at ff stopped 30 ps after en rose with "timestep too small, trouble with node vdd", although the full bench had passed at the same corner with the same cell. Adding vntol=1e-7 or an initial condition on the supply did not help, and gear integration ran but read frequencies 1 to 2 % low.

The deck now sets reltol=1e-4 with KLU, which lets every run finish and leaves the frequencies unchanged to 0.01 %. It roughly doubles the CPU time of the bench, to 270 to 390 s a corner.
