# dco: phase steps alternated by 1.6 ps

With the stacks at twice the fins of the single devices, the adjacent phase steps at 4 GHz alternated between 24.3 and 25.9 ps, and the step from ph4 to ph5 was 1.4 ps short. The rising edges of the complement half are driven by the pmos stacks and those of the true half by single pmos devices, and a stack of two devices at twice the fins was stronger than the single device. The extra error at ph5 came from the stage 1 stack gates, which were driven by a two-fin inverter and the en pin and bounced with the stack nodes, while the other stages have their stack gates on the rails.

We set the stacks to 118 fins against 64 and drive the stage 1 stack gates from two 24-fin inverters inside the cell. The worst step error at 4 GHz and tt went from 1.43 ps to 0.16 ps (dco bench, schematic, no mismatch).
