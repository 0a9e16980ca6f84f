# dco: singular matrix from dummy gate loads

Stage 1 of the first ring was a NAND on the true half and a NOR on the complement half, with twice the fins in the series devices. To balance the extra gate load on ph4 and ph9 we hung a dummy transistor, with drain, source and body on one rail, on each of the other eight phases. ngspice reported a singular matrix at the internal drain and thermal nodes of every dummy.

We removed the dummies and gave every stage the same stack instead. On the true half each pull-down is two series devices, the lower one gated by en in stage 1 and by vdd elsewhere, and the complement half mirrors this with pmos stacks. All five stages now have the same devices and loads, at the cost of ten transistors.
