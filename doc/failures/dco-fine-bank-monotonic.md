# dco: binary fine bank not monotonic

The first fine bank was seven binary-weighted elements, each a capacitor pair joined by one bridge switch. Bits 4
and 5 used the 2-fin switch of the small bits, and with no DC path the closed plates sat 0.25 to 0.39 V above vss,
so each weight depended on its switch's gate drive. At tt in band 42 the steps were -3.3 MHz at 31/32, +6.5 MHz
at 63/64 and -3.5 MHz at 95/96, a DNL of 4.5 LSB, and 5.6 LSB at ss. The loop sits near code 64, so its local gain
jumped there, which is the hold-step miss of the full-depth loop run.

We replaced the bank. The top three bits are decoded into seven identical unit cells, and the four LSBs are binary
fractions of the same unit. Every plate has its own switch to vss, so a closed plate sits at vss.

The first sizing took the LSB capacitors from an estimate of the open plate's load. Their steps came out 8 to 10 %
light, and every thermometer boundary stepped 2.2 LSB at tt (scratch runs of the cell with lumped phase loads,
band 42, schematic). We resized the four capacitors from those measured weights, which brought the boundary
steps to 0.97 to 1.11 LSB at tt in the same runs.

The DNL in the core is 0.27 LSB at tt and 0.35 LSB at ss (dco bench, schematic). The LSBs weigh about 20 % of an LSB
less against the unit at ss than at tt and more at ff, because the open plates of the large unit
cells swing below vss and clamp through their switches, and the small LSB plates barely do. This spread is what
limits the DNL.
