.subckt dco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9

* ENABLE
* Stage 1 takes en through strong internal drivers, because its stack gates see the same coupling from
* the stack nodes as the rail-tied gates of the other stages, and a weak driver would let them bounce.
Nen0n en0 en vss vss nmos_rvt l=20n nfin=4 $ light load on the en pin
Nen0p en0 en vdd vdd pmos_rvt l=20n nfin=4 $ light load on the en pin
Cen0 en0 vss {0.15f*wfac*cfac} $ wire load
Nen1n enbuf en0 vss vss nmos_rvt l=20n nfin=24 $ holds the stage 1 stack foot against coupling
Nen1p enbuf en0 vdd vdd pmos_rvt l=20n nfin=24 $ holds the stage 1 stack foot against coupling
Cenbuf enbuf vss {0.15f*wfac*cfac} $ wire load
Nen2n enb enbuf vss vss nmos_rvt l=20n nfin=24 $ holds the stage 1 stack head against coupling
Nen2p enb enbuf vdd vdd pmos_rvt l=20n nfin=24 $ holds the stage 1 stack head against coupling
Cenb enb vss {0.15f*wfac*cfac} $ wire load
Nhold0 ph0 enbuf vdd vdd pmos_lvt l=20n nfin=2 $ holds ph0 high while stopped, small to keep ph0 load close to the others
Nhold5 ph5 enb vss vss nmos_lvt l=20n nfin=2 $ holds ph5 low while stopped, mirrors Nhold0

* RING, TRUE HALF
* Every stage carries the stack that stage 1 needs for en, so all five stages have the same delay.
Na0n ph0 ph4 sa0 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na0s sa0 enbuf vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na0p ph0 ph4 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa0 sa0 vss {0.15f*wfac*cfac} $ wire load
Na6n ph6 ph0 sa6 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na6s sa6 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na6p ph6 ph0 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa6 sa6 vss {0.15f*wfac*cfac} $ wire load
Na2n ph2 ph6 sa2 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na2s sa2 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na2p ph2 ph6 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa2 sa2 vss {0.15f*wfac*cfac} $ wire load
Na8n ph8 ph2 sa8 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na8s sa8 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na8p ph8 ph2 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa8 sa8 vss {0.15f*wfac*cfac} $ wire load
Na4n ph4 ph8 sa4 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na4s sa4 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na4p ph4 ph8 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa4 sa4 vss {0.15f*wfac*cfac} $ wire load

* RING, COMPLEMENT HALF
Nb5p ph5 ph9 sb5 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb5s sb5 enb vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb5n ph5 ph9 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb5 sb5 vss {0.15f*wfac*cfac} $ wire load
Nb1p ph1 ph5 sb1 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb1s sb1 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb1n ph1 ph5 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb1 sb1 vss {0.15f*wfac*cfac} $ wire load
Nb7p ph7 ph1 sb7 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb7s sb7 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb7n ph7 ph1 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb7 sb7 vss {0.15f*wfac*cfac} $ wire load
Nb3p ph3 ph7 sb3 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb3s sb3 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb3n ph3 ph7 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb3 sb3 vss {0.15f*wfac*cfac} $ wire load
Nb9p ph9 ph3 sb9 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb9s sb9 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb9n ph9 ph3 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb9 sb9 vss {0.15f*wfac*cfac} $ wire load

* KEEPERS
Nk0n ph0 ph5 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk0p ph0 ph5 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk5n ph5 ph0 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk5p ph5 ph0 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk6n ph6 ph1 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk6p ph6 ph1 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk1n ph1 ph6 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk1p ph1 ph6 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk2n ph2 ph7 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk2p ph2 ph7 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk7n ph7 ph2 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk7p ph7 ph2 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk8n ph8 ph3 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk8p ph8 ph3 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk3n ph3 ph8 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk3p ph3 ph8 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk4n ph4 ph9 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk4p ph4 ph9 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk9n ph9 ph4 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk9p ph9 ph4 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase

* CODE DRIVERS, COARSE
* Each line drives 20 switch fins a cell, so the driver grows with the bit's cell count and every line has
* the same time constant.
Nicoarse0n ncoarse0 coarse0 vss vss nmos_rvt l=20n nfin=1 $ one fin for each cell a phase, equal line time constant
Nicoarse0p ncoarse0 coarse0 vdd vdd pmos_rvt l=20n nfin=1 $ one fin for each cell a phase, equal line time constant
Cncoarse0 ncoarse0 vss {0.15f*wfac*cfac} $ wire load
Nicoarse1n ncoarse1 coarse1 vss vss nmos_rvt l=20n nfin=2 $ one fin for each cell a phase, equal line time constant
Nicoarse1p ncoarse1 coarse1 vdd vdd pmos_rvt l=20n nfin=2 $ one fin for each cell a phase, equal line time constant
Cncoarse1 ncoarse1 vss {0.15f*wfac*cfac} $ wire load
Nicoarse2n ncoarse2 coarse2 vss vss nmos_rvt l=20n nfin=4 $ one fin for each cell a phase, equal line time constant
Nicoarse2p ncoarse2 coarse2 vdd vdd pmos_rvt l=20n nfin=4 $ one fin for each cell a phase, equal line time constant
Cncoarse2 ncoarse2 vss {0.15f*wfac*cfac} $ wire load
Nicoarse3n ncoarse3 coarse3 vss vss nmos_rvt l=20n nfin=8 $ one fin for each cell a phase, equal line time constant
Nicoarse3p ncoarse3 coarse3 vdd vdd pmos_rvt l=20n nfin=8 $ one fin for each cell a phase, equal line time constant
Cncoarse3 ncoarse3 vss {0.15f*wfac*cfac} $ wire load
Nicoarse4n ncoarse4 coarse4 vss vss nmos_rvt l=20n nfin=16 $ one fin for each cell a phase, equal line time constant
Nicoarse4p ncoarse4 coarse4 vdd vdd pmos_rvt l=20n nfin=16 $ one fin for each cell a phase, equal line time constant
Cncoarse4 ncoarse4 vss {0.15f*wfac*cfac} $ wire load
Nicoarse5n ncoarse5 coarse5 vss vss nmos_rvt l=20n nfin=32 $ one fin for each cell a phase, equal line time constant
Nicoarse5p ncoarse5 coarse5 vdd vdd pmos_rvt l=20n nfin=32 $ one fin for each cell a phase, equal line time constant
Cncoarse5 ncoarse5 vss {0.15f*wfac*cfac} $ wire load

* CODE DRIVERS, FINE
* Bits 0 and 1 load their lines with 5 and 10 varactor fins, so their inverters are stacks of single fins to
* bring their time constants up to the others'.
Nfine0n fine0_on fine0 fine0_n1 vss nmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine0m fine0_n1 fine0 vss vss nmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine0p fine0_on fine0 fine0_p1 vdd pmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine0q fine0_p1 fine0 vdd vdd pmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Cfine0_n1 fine0_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cfine0_p1 fine0_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cfine0_on fine0_on vss {0.15f*wfac*cfac} $ wire load
Nfine1n fine1_on fine1 fine1_n1 vss nmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine1m fine1_n1 fine1 vss vss nmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine1p fine1_on fine1 fine1_p1 vdd pmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Nfine1q fine1_p1 fine1 vdd vdd pmos_rvt l=20n nfin=1 $ stacked, slows the light line to the common time constant
Cfine1_n1 fine1_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cfine1_p1 fine1_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cfine1_on fine1_on vss {0.15f*wfac*cfac} $ wire load
Nfine2n fine2_on fine2 vss vss nmos_rvt l=20n nfin=1 $ one fin per 20 varactor fins, common time constant
Nfine2p fine2_on fine2 vdd vdd pmos_rvt l=20n nfin=1 $ one fin per 20 varactor fins, common time constant
Cfine2_on fine2_on vss {0.15f*wfac*cfac} $ wire load
Nfine3n fine3_on fine3 vss vss nmos_rvt l=20n nfin=2 $ one fin per 20 varactor fins, common time constant
Nfine3p fine3_on fine3 vdd vdd pmos_rvt l=20n nfin=2 $ one fin per 20 varactor fins, common time constant
Cfine3_on fine3_on vss {0.15f*wfac*cfac} $ wire load

* FINE DECODER
* The top three bits are decoded into seven thermometer lines, each by one static gate, so every unit is one
* gate delay from its pin. Unit k is in circuit while fine[6:4] is below k. Each gate drives 80 varactor fins
* at three fins of single-device drive: a stack of two has six fins a device and a stack of three nine.
Nunit1a unit1_p1 fine4 vdd vdd pmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Nunit1b unit1_p2 fine5 unit1_p1 vdd pmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Nunit1c unit1_on fine6 unit1_p2 vdd pmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Nunit1d unit1_on fine4 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit1e unit1_on fine5 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit1f unit1_on fine6 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Cunit1_p1 unit1_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit1_p2 unit1_p2 vss {0.02f*wfac*cfac} $ inner stack node
Cunit1_on unit1_on vss {0.15f*wfac*cfac} $ wire load
Nunit2a unit2_p1 fine5 vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit2b unit2_on fine6 unit2_p1 vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit2c unit2_on fine5 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit2d unit2_on fine6 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Cunit2_p1 unit2_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit2_on unit2_on vss {0.15f*wfac*cfac} $ wire load
Nunit3a unit3_p1 fine4 vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit3b unit3_p1 fine5 vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit3c unit3_on fine6 unit3_p1 vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit3d unit3_n1 fine4 vss vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit3e unit3_on fine5 unit3_n1 vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit3f unit3_on fine6 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Cunit3_n1 unit3_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit3_p1 unit3_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit3_on unit3_on vss {0.15f*wfac*cfac} $ wire load
Nunit4a unit4_on fine6 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit4b unit4_on fine6 vss vss nmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Cunit4_on unit4_on vss {0.15f*wfac*cfac} $ wire load
Nunit5a unit5_p1 fine4 vdd vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit5b unit5_on fine5 unit5_p1 vdd pmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit5c unit5_on fine6 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit5d unit5_on fine4 unit5_n1 vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit5e unit5_on fine5 unit5_n1 vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit5f unit5_n1 fine6 vss vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Cunit5_n1 unit5_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit5_p1 unit5_p1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit5_on unit5_on vss {0.15f*wfac*cfac} $ wire load
Nunit6a unit6_on fine5 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit6b unit6_on fine6 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit6c unit6_on fine5 unit6_n1 vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Nunit6d unit6_n1 fine6 vss vss nmos_rvt l=20n nfin=6 $ stack of two, drives 80 varactor fins
Cunit6_n1 unit6_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit6_on unit6_on vss {0.15f*wfac*cfac} $ wire load
Nunit7a unit7_on fine4 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit7b unit7_on fine5 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit7c unit7_on fine6 vdd vdd pmos_rvt l=20n nfin=3 $ single device, drives 80 varactor fins
Nunit7d unit7_on fine4 unit7_n1 vss nmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Nunit7e unit7_n1 fine5 unit7_n2 vss nmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Nunit7f unit7_n2 fine6 vss vss nmos_rvt l=20n nfin=9 $ stack of three, drives 80 varactor fins
Cunit7_n1 unit7_n1 vss {0.02f*wfac*cfac} $ inner stack node
Cunit7_n2 unit7_n2 vss {0.02f*wfac*cfac} $ inner stack node
Cunit7_on unit7_on vss {0.15f*wfac*cfac} $ wire load

* COARSE BANK
* Every coarse weight is a count of one cell: a 16-fin nmos capacitor with its gate on the phase and its
* channel on the drain of its own 2-fin switch to vss, drawn on one diffusion so that the channel node is an
* inner node of the pair. Bit k is 2^k such cells on every phase, one device of nf = 2^k each. An open
* cell's channel floats and stops inverting, so it keeps only its overlap in series with the inner node,
* and wiring that loads every inner node alike scales every weight alike.
Ncell0_0 xcell0_0 ph0 xcell0_0 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_0 xcell0_0 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_0 xcell0_0 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_0 xcell1_0 ph0 xcell1_0 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_0 xcell1_0 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_0 xcell1_0 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_0 xcell2_0 ph0 xcell2_0 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_0 xcell2_0 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_0 xcell2_0 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_0 xcell3_0 ph0 xcell3_0 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_0 xcell3_0 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_0 xcell3_0 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_0 xcell4_0 ph0 xcell4_0 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_0 xcell4_0 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_0 xcell4_0 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_0 xcell5_0 ph0 xcell5_0 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_0 xcell5_0 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_0 xcell5_0 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_1 xcell0_1 ph1 xcell0_1 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_1 xcell0_1 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_1 xcell0_1 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_1 xcell1_1 ph1 xcell1_1 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_1 xcell1_1 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_1 xcell1_1 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_1 xcell2_1 ph1 xcell2_1 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_1 xcell2_1 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_1 xcell2_1 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_1 xcell3_1 ph1 xcell3_1 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_1 xcell3_1 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_1 xcell3_1 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_1 xcell4_1 ph1 xcell4_1 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_1 xcell4_1 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_1 xcell4_1 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_1 xcell5_1 ph1 xcell5_1 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_1 xcell5_1 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_1 xcell5_1 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_2 xcell0_2 ph2 xcell0_2 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_2 xcell0_2 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_2 xcell0_2 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_2 xcell1_2 ph2 xcell1_2 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_2 xcell1_2 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_2 xcell1_2 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_2 xcell2_2 ph2 xcell2_2 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_2 xcell2_2 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_2 xcell2_2 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_2 xcell3_2 ph2 xcell3_2 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_2 xcell3_2 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_2 xcell3_2 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_2 xcell4_2 ph2 xcell4_2 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_2 xcell4_2 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_2 xcell4_2 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_2 xcell5_2 ph2 xcell5_2 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_2 xcell5_2 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_2 xcell5_2 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_3 xcell0_3 ph3 xcell0_3 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_3 xcell0_3 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_3 xcell0_3 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_3 xcell1_3 ph3 xcell1_3 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_3 xcell1_3 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_3 xcell1_3 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_3 xcell2_3 ph3 xcell2_3 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_3 xcell2_3 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_3 xcell2_3 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_3 xcell3_3 ph3 xcell3_3 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_3 xcell3_3 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_3 xcell3_3 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_3 xcell4_3 ph3 xcell4_3 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_3 xcell4_3 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_3 xcell4_3 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_3 xcell5_3 ph3 xcell5_3 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_3 xcell5_3 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_3 xcell5_3 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_4 xcell0_4 ph4 xcell0_4 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_4 xcell0_4 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_4 xcell0_4 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_4 xcell1_4 ph4 xcell1_4 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_4 xcell1_4 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_4 xcell1_4 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_4 xcell2_4 ph4 xcell2_4 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_4 xcell2_4 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_4 xcell2_4 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_4 xcell3_4 ph4 xcell3_4 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_4 xcell3_4 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_4 xcell3_4 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_4 xcell4_4 ph4 xcell4_4 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_4 xcell4_4 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_4 xcell4_4 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_4 xcell5_4 ph4 xcell5_4 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_4 xcell5_4 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_4 xcell5_4 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_5 xcell0_5 ph5 xcell0_5 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_5 xcell0_5 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_5 xcell0_5 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_5 xcell1_5 ph5 xcell1_5 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_5 xcell1_5 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_5 xcell1_5 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_5 xcell2_5 ph5 xcell2_5 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_5 xcell2_5 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_5 xcell2_5 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_5 xcell3_5 ph5 xcell3_5 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_5 xcell3_5 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_5 xcell3_5 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_5 xcell4_5 ph5 xcell4_5 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_5 xcell4_5 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_5 xcell4_5 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_5 xcell5_5 ph5 xcell5_5 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_5 xcell5_5 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_5 xcell5_5 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_6 xcell0_6 ph6 xcell0_6 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_6 xcell0_6 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_6 xcell0_6 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_6 xcell1_6 ph6 xcell1_6 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_6 xcell1_6 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_6 xcell1_6 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_6 xcell2_6 ph6 xcell2_6 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_6 xcell2_6 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_6 xcell2_6 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_6 xcell3_6 ph6 xcell3_6 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_6 xcell3_6 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_6 xcell3_6 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_6 xcell4_6 ph6 xcell4_6 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_6 xcell4_6 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_6 xcell4_6 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_6 xcell5_6 ph6 xcell5_6 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_6 xcell5_6 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_6 xcell5_6 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_7 xcell0_7 ph7 xcell0_7 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_7 xcell0_7 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_7 xcell0_7 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_7 xcell1_7 ph7 xcell1_7 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_7 xcell1_7 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_7 xcell1_7 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_7 xcell2_7 ph7 xcell2_7 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_7 xcell2_7 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_7 xcell2_7 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_7 xcell3_7 ph7 xcell3_7 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_7 xcell3_7 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_7 xcell3_7 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_7 xcell4_7 ph7 xcell4_7 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_7 xcell4_7 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_7 xcell4_7 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_7 xcell5_7 ph7 xcell5_7 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_7 xcell5_7 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_7 xcell5_7 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_8 xcell0_8 ph8 xcell0_8 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_8 xcell0_8 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_8 xcell0_8 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_8 xcell1_8 ph8 xcell1_8 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_8 xcell1_8 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_8 xcell1_8 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_8 xcell2_8 ph8 xcell2_8 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_8 xcell2_8 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_8 xcell2_8 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_8 xcell3_8 ph8 xcell3_8 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_8 xcell3_8 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_8 xcell3_8 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_8 xcell4_8 ph8 xcell4_8 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_8 xcell4_8 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_8 xcell4_8 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_8 xcell5_8 ph8 xcell5_8 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_8 xcell5_8 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_8 xcell5_8 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

Ncell0_9 xcell0_9 ph9 xcell0_9 vss nmos_lvt l=20n nfin=16 nf=1 $ 1 cells, 0.70 fF swing each at tt
Nswitch0_9 xcell0_9 ncoarse0 vss vss nmos_slvt l=20n nfin=2 nf=1 $ 2.5 kohm a cell, time constant 2 ps
Cxcell0_9 xcell0_9 vss {0.02f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell1_9 xcell1_9 ph9 xcell1_9 vss nmos_lvt l=20n nfin=16 nf=2 $ 2 cells, 0.70 fF swing each at tt
Nswitch1_9 xcell1_9 ncoarse1 vss vss nmos_slvt l=20n nfin=2 nf=2 $ 2.5 kohm a cell, time constant 2 ps
Cxcell1_9 xcell1_9 vss {0.04f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell2_9 xcell2_9 ph9 xcell2_9 vss nmos_lvt l=20n nfin=16 nf=4 $ 4 cells, 0.70 fF swing each at tt
Nswitch2_9 xcell2_9 ncoarse2 vss vss nmos_slvt l=20n nfin=2 nf=4 $ 2.5 kohm a cell, time constant 2 ps
Cxcell2_9 xcell2_9 vss {0.08f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell3_9 xcell3_9 ph9 xcell3_9 vss nmos_lvt l=20n nfin=16 nf=8 $ 8 cells, 0.70 fF swing each at tt
Nswitch3_9 xcell3_9 ncoarse3 vss vss nmos_slvt l=20n nfin=2 nf=8 $ 2.5 kohm a cell, time constant 2 ps
Cxcell3_9 xcell3_9 vss {0.16f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell4_9 xcell4_9 ph9 xcell4_9 vss nmos_lvt l=20n nfin=16 nf=16 $ 16 cells, 0.70 fF swing each at tt
Nswitch4_9 xcell4_9 ncoarse4 vss vss nmos_slvt l=20n nfin=2 nf=16 $ 2.5 kohm a cell, time constant 2 ps
Cxcell4_9 xcell4_9 vss {0.32f*wfac*cfac} $ inner node, 0.02 fF a cell
Ncell5_9 xcell5_9 ph9 xcell5_9 vss nmos_lvt l=20n nfin=16 nf=32 $ 32 cells, 0.70 fF swing each at tt
Nswitch5_9 xcell5_9 ncoarse5 vss vss nmos_slvt l=20n nfin=2 nf=32 $ 2.5 kohm a cell, time constant 2 ps
Cxcell5_9 xcell5_9 vss {0.64f*wfac*cfac} $ inner node, 0.02 fF a cell

* FINE BANK
* pmos_lvt varactors with the gate on a phase and source and drain on a driven code line: in circuit with
* the line at vdd, out at vss, 0.025 fF of swing a fin over 0.023 fF that stays. A unit is 8 fins on every
* phase, bits 3, 2 and 1 are 4, 2 and 1 fins on every phase, and bit 0 is one fin on each even phase, whose
* five edges are evenly spread over the period, so the line's coupling from them cancels.
Nvunit1_0 unit1_on ph0 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_0 unit2_on ph0 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_0 unit3_on ph0 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_0 unit4_on ph0 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_0 unit5_on ph0 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_0 unit6_on ph0 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_0 unit7_on ph0 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_0 fine1_on ph0 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_0 fine2_on ph0 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_0 fine3_on ph0 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8
Nvfine0_0 fine0_on ph0 fine0_on vdd pmos_lvt l=20n nfin=1 $ fine weight 1, five fins in all

Nvunit1_1 unit1_on ph1 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_1 unit2_on ph1 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_1 unit3_on ph1 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_1 unit4_on ph1 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_1 unit5_on ph1 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_1 unit6_on ph1 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_1 unit7_on ph1 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_1 fine1_on ph1 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_1 fine2_on ph1 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_1 fine3_on ph1 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8

Nvunit1_2 unit1_on ph2 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_2 unit2_on ph2 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_2 unit3_on ph2 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_2 unit4_on ph2 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_2 unit5_on ph2 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_2 unit6_on ph2 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_2 unit7_on ph2 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_2 fine1_on ph2 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_2 fine2_on ph2 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_2 fine3_on ph2 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8
Nvfine0_2 fine0_on ph2 fine0_on vdd pmos_lvt l=20n nfin=1 $ fine weight 1, five fins in all

Nvunit1_3 unit1_on ph3 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_3 unit2_on ph3 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_3 unit3_on ph3 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_3 unit4_on ph3 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_3 unit5_on ph3 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_3 unit6_on ph3 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_3 unit7_on ph3 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_3 fine1_on ph3 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_3 fine2_on ph3 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_3 fine3_on ph3 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8

Nvunit1_4 unit1_on ph4 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_4 unit2_on ph4 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_4 unit3_on ph4 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_4 unit4_on ph4 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_4 unit5_on ph4 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_4 unit6_on ph4 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_4 unit7_on ph4 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_4 fine1_on ph4 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_4 fine2_on ph4 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_4 fine3_on ph4 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8
Nvfine0_4 fine0_on ph4 fine0_on vdd pmos_lvt l=20n nfin=1 $ fine weight 1, five fins in all

Nvunit1_5 unit1_on ph5 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_5 unit2_on ph5 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_5 unit3_on ph5 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_5 unit4_on ph5 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_5 unit5_on ph5 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_5 unit6_on ph5 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_5 unit7_on ph5 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_5 fine1_on ph5 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_5 fine2_on ph5 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_5 fine3_on ph5 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8

Nvunit1_6 unit1_on ph6 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_6 unit2_on ph6 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_6 unit3_on ph6 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_6 unit4_on ph6 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_6 unit5_on ph6 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_6 unit6_on ph6 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_6 unit7_on ph6 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_6 fine1_on ph6 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_6 fine2_on ph6 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_6 fine3_on ph6 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8
Nvfine0_6 fine0_on ph6 fine0_on vdd pmos_lvt l=20n nfin=1 $ fine weight 1, five fins in all

Nvunit1_7 unit1_on ph7 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_7 unit2_on ph7 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_7 unit3_on ph7 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_7 unit4_on ph7 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_7 unit5_on ph7 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_7 unit6_on ph7 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_7 unit7_on ph7 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_7 fine1_on ph7 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_7 fine2_on ph7 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_7 fine3_on ph7 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8

Nvunit1_8 unit1_on ph8 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_8 unit2_on ph8 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_8 unit3_on ph8 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_8 unit4_on ph8 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_8 unit5_on ph8 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_8 unit6_on ph8 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_8 unit7_on ph8 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_8 fine1_on ph8 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_8 fine2_on ph8 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_8 fine3_on ph8 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8
Nvfine0_8 fine0_on ph8 fine0_on vdd pmos_lvt l=20n nfin=1 $ fine weight 1, five fins in all

Nvunit1_9 unit1_on ph9 unit1_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit2_9 unit2_on ph9 unit2_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit3_9 unit3_on ph9 unit3_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit4_9 unit4_on ph9 unit4_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit5_9 unit5_on ph9 unit5_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit6_9 unit6_on ph9 unit6_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvunit7_9 unit7_on ph9 unit7_on vdd pmos_lvt l=20n nfin=8 $ unit, 16 LSB
Nvfine1_9 fine1_on ph9 fine1_on vdd pmos_lvt l=20n nfin=1 $ fine weight 2
Nvfine2_9 fine2_on ph9 fine2_on vdd pmos_lvt l=20n nfin=2 $ fine weight 4
Nvfine3_9 fine3_on ph9 fine3_on vdd pmos_lvt l=20n nfin=4 $ fine weight 8

.ends dco
