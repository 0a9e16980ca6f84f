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

In the final bench runs the DNL in the core is 0.10 LSB at tt, 0.38 LSB at ss and 0.24 LSB at ff (dco bench,
schematic). The LSBs weigh less against a unit at ss than at tt and more at ff, so the boundary steps spread from
about 0.8 LSB at ff to 1.4 LSB at ss. We have not found the cause. A likely one is that the open plates of the
large unit cells swing below vss and clamp through their switches while the small LSB plates barely do, which
would make the units' open capacitance depend on the corner.
