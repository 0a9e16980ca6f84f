.subckt dco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9

* ENABLE
* ph0 is held low and ph5 high while stopped, and stage 1 releases the pull-up of ph0, so ph0 is the first
* phase to rise after en.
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
Nhold5 ph5 enbuf vdd vdd pmos_lvt l=20n nfin=2 $ holds ph5 high while stopped, small to keep the ph5 load close to the others
Nhold0 ph0 enb vss vss nmos_lvt l=20n nfin=2 $ holds ph0 low while stopped, mirrors Nhold5

* RING, HALF WITH STACKED PULL-UPS
* Every stage carries the stack that stage 1 needs for en, so all five stages have the same delay.
Nb0p ph0 ph4 sb0 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb0s sb0 enb vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb0n ph0 ph4 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb0 sb0 vss {0.15f*wfac*cfac} $ wire load
Nb6p ph6 ph0 sb6 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb6s sb6 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb6n ph6 ph0 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb6 sb6 vss {0.15f*wfac*cfac} $ wire load
Nb2p ph2 ph6 sb2 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb2s sb2 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb2n ph2 ph6 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb2 sb2 vss {0.15f*wfac*cfac} $ wire load
Nb8p ph8 ph2 sb8 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb8s sb8 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb8n ph8 ph2 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb8 sb8 vss {0.15f*wfac*cfac} $ wire load
Nb4p ph4 ph8 sb4 vdd pmos_lvt l=50n nfin=118 $ stacked pull-up, sized so both halves give equal phase steps
Nb4s sb4 vss vdd vdd pmos_lvt l=50n nfin=118 $ stack head, same as the device above
Nb4n ph4 ph8 vss vss nmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csb4 sb4 vss {0.15f*wfac*cfac} $ wire load

* RING, HALF WITH STACKED PULL-DOWNS
Na5n ph5 ph9 sa5 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na5s sa5 enbuf vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na5p ph5 ph9 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa5 sa5 vss {0.15f*wfac*cfac} $ wire load
Na1n ph1 ph5 sa1 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na1s sa1 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na1p ph1 ph5 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa1 sa1 vss {0.15f*wfac*cfac} $ wire load
Na7n ph7 ph1 sa7 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na7s sa7 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na7p ph7 ph1 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa7 sa7 vss {0.15f*wfac*cfac} $ wire load
Na3n ph3 ph7 sa3 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na3s sa3 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na3p ph3 ph7 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa3 sa3 vss {0.15f*wfac*cfac} $ wire load
Na9n ph9 ph3 sa9 vss nmos_lvt l=50n nfin=118 $ stacked pull-down, sized so both halves give equal phase steps
Na9s sa9 vdd vss vss nmos_lvt l=50n nfin=118 $ stack foot, same as the device above
Na9p ph9 ph3 vdd vdd pmos_lvt l=50n nfin=64 $ sets the stage current, long channel for flicker noise
Csa9 sa9 vss {0.15f*wfac*cfac} $ wire load

* KEEPERS
Nk5n ph5 ph0 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk5p ph5 ph0 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk0n ph0 ph5 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk0p ph0 ph5 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk1n ph1 ph6 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk1p ph1 ph6 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk6n ph6 ph1 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk6p ph6 ph1 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk7n ph7 ph2 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk7p ph7 ph2 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk2n ph2 ph7 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk2p ph2 ph7 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk3n ph3 ph8 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk3p ph3 ph8 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk8n ph8 ph3 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk8p ph8 ph3 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk9n ph9 ph4 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk9p ph9 ph4 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk4n ph4 ph9 vss vss nmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase
Nk4p ph4 ph9 vdd vdd pmos_lvt l=50n nfin=48 $ 3/4 of the stage drive, locks the halves in antiphase

* CODE INVERTERS
Nicoarse0n ncoarse0 coarse0 vss vss nmos_rvt l=20n nfin=4 $ drives the varactor channels of its bit
Nicoarse0p ncoarse0 coarse0 vdd vdd pmos_rvt l=20n nfin=4 $ drives the varactor channels of its bit
Cncoarse0 ncoarse0 vss {0.15f*wfac*cfac} $ wire load
Nicoarse1n ncoarse1 coarse1 vss vss nmos_rvt l=20n nfin=8 $ drives the varactor channels of its bit
Nicoarse1p ncoarse1 coarse1 vdd vdd pmos_rvt l=20n nfin=8 $ drives the varactor channels of its bit
Cncoarse1 ncoarse1 vss {0.15f*wfac*cfac} $ wire load
Nicoarse2n ncoarse2 coarse2 vss vss nmos_rvt l=20n nfin=16 $ drives the varactor channels of its bit
Nicoarse2p ncoarse2 coarse2 vdd vdd pmos_rvt l=20n nfin=16 $ drives the varactor channels of its bit
Cncoarse2 ncoarse2 vss {0.15f*wfac*cfac} $ wire load
Nicoarse3n ncoarse3 coarse3 vss vss nmos_rvt l=20n nfin=32 $ drives the varactor channels of its bit
Nicoarse3p ncoarse3 coarse3 vdd vdd pmos_rvt l=20n nfin=32 $ drives the varactor channels of its bit
Cncoarse3 ncoarse3 vss {0.15f*wfac*cfac} $ wire load
Nicoarse5n ncoarse5 coarse5 vss vss nmos_rvt l=20n nfin=32 $ drives unit 2 of the coarse bank
Nicoarse5p ncoarse5 coarse5 vdd vdd pmos_rvt l=20n nfin=32 $ drives unit 2 of the coarse bank
Cncoarse5 ncoarse5 vss {0.15f*wfac*cfac} $ wire load

* COARSE DECODER
* coarse[5:4] switch three units of weight 16. Unit k is in circuit while coarse[5:4] is below k: unit 1 by a
* NOR2, unit 2 by the inverter of coarse5 above, unit 3 by a NAND2.
Ncoarse_unit1a coarse_unit1_on coarse4 coarse_unit1_p1 vdd pmos_rvt l=20n nfin=32 $ stacked, twice the fins of a single device
Ncoarse_unit1b coarse_unit1_p1 coarse5 vdd vdd pmos_rvt l=20n nfin=32 $ stacked, twice the fins of a single device
Ncoarse_unit1c coarse_unit1_on coarse4 vss vss nmos_rvt l=20n nfin=16 $ drives 160 varactor fins
Ncoarse_unit1d coarse_unit1_on coarse5 vss vss nmos_rvt l=20n nfin=16 $ drives 160 varactor fins
Ccoarse_unit1_p1 coarse_unit1_p1 vss {0.15f*wfac*cfac} $ wire load
Ccoarse_unit1_on coarse_unit1_on vss {0.15f*wfac*cfac} $ wire load
Ncoarse_unit3a coarse_unit3_on coarse4 vdd vdd pmos_rvt l=20n nfin=16 $ drives 160 varactor fins
Ncoarse_unit3b coarse_unit3_on coarse5 vdd vdd pmos_rvt l=20n nfin=16 $ drives 160 varactor fins
Ncoarse_unit3c coarse_unit3_on coarse4 coarse_unit3_n1 vss nmos_rvt l=20n nfin=32 $ stacked, twice the fins of a single device
Ncoarse_unit3d coarse_unit3_n1 coarse5 vss vss nmos_rvt l=20n nfin=32 $ stacked, twice the fins of a single device
Ccoarse_unit3_n1 coarse_unit3_n1 vss {0.15f*wfac*cfac} $ wire load
Ccoarse_unit3_on coarse_unit3_on vss {0.15f*wfac*cfac} $ wire load

* FINE DECODER
* The four LSBs each drive their own varactors through one inverter. The top three bits are decoded into
* seven thermometer lines, each by one static gate, so every element is one gate delay from its pin.
Nfine0n fine0_on fine0 vss vss nmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Nfine0p fine0_on fine0 vdd vdd pmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Cfine0_on fine0_on vss {0.15f*wfac*cfac} $ wire load
Nfine1n fine1_on fine1 vss vss nmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Nfine1p fine1_on fine1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Cfine1_on fine1_on vss {0.15f*wfac*cfac} $ wire load
Nfine2n fine2_on fine2 vss vss nmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Nfine2p fine2_on fine2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the varactor channels of its bit
Cfine2_on fine2_on vss {0.15f*wfac*cfac} $ wire load
Nfine3n fine3_on fine3 vss vss nmos_rvt l=20n nfin=3 $ drives the varactor channels of its bit
Nfine3p fine3_on fine3 vdd vdd pmos_rvt l=20n nfin=3 $ drives the varactor channels of its bit
Cfine3_on fine3_on vss {0.15f*wfac*cfac} $ wire load
Nunit1a unit1_p1 fine4 vdd vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit1b unit1_p2 fine5 unit1_p1 vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit1c unit1_on fine6 unit1_p2 vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit1d unit1_on fine4 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit1e unit1_on fine5 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit1f unit1_on fine6 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Cunit1_p1 unit1_p1 vss {0.15f*wfac*cfac} $ wire load
Cunit1_p2 unit1_p2 vss {0.15f*wfac*cfac} $ wire load
Nunit2a unit2_p1 fine5 vdd vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit2b unit2_on fine6 unit2_p1 vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit2c unit2_on fine5 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit2d unit2_on fine6 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Cunit2_p1 unit2_p1 vss {0.15f*wfac*cfac} $ wire load
Nunit3a unit3_p1 fine4 vdd vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit3b unit3_p1 fine5 vdd vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit3c unit3_on fine6 unit3_p1 vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit3d unit3_n1 fine4 vss vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit3e unit3_on fine5 unit3_n1 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit3f unit3_on fine6 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Cunit3_p1 unit3_p1 vss {0.15f*wfac*cfac} $ wire load
Cunit3_n1 unit3_n1 vss {0.15f*wfac*cfac} $ wire load
Nunit4a unit4_on fine6 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit4b unit4_on fine6 vss vss nmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit5a unit5_p1 fine4 vdd vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit5b unit5_on fine5 unit5_p1 vdd pmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit5c unit5_on fine6 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit5d unit5_on fine4 unit5_n1 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit5e unit5_on fine5 unit5_n1 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit5f unit5_n1 fine6 vss vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Cunit5_p1 unit5_p1 vss {0.15f*wfac*cfac} $ wire load
Cunit5_n1 unit5_n1 vss {0.15f*wfac*cfac} $ wire load
Nunit6a unit6_on fine5 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit6b unit6_on fine6 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit6c unit6_on fine5 unit6_n1 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit6d unit6_n1 fine6 vss vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Cunit6_n1 unit6_n1 vss {0.15f*wfac*cfac} $ wire load
Nunit7a unit7_on fine4 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit7b unit7_on fine5 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit7c unit7_on fine6 vdd vdd pmos_rvt l=20n nfin=2 $ static code, small gate keeps the pin load light
Nunit7d unit7_on fine4 unit7_n1 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit7e unit7_n1 fine5 unit7_n2 vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Nunit7f unit7_n2 fine6 vss vss nmos_rvt l=20n nfin=4 $ stacked, twice the fins of a single device
Cunit7_n1 unit7_n1 vss {0.15f*wfac*cfac} $ wire load
Cunit7_n2 unit7_n2 vss {0.15f*wfac*cfac} $ wire load
Cunit1_on unit1_on vss {0.15f*wfac*cfac} $ wire load
Cunit2_on unit2_on vss {0.15f*wfac*cfac} $ wire load
Cunit3_on unit3_on vss {0.15f*wfac*cfac} $ wire load
Cunit4_on unit4_on vss {0.15f*wfac*cfac} $ wire load
Cunit5_on unit5_on vss {0.15f*wfac*cfac} $ wire load
Cunit6_on unit6_on vss {0.15f*wfac*cfac} $ wire load
Cunit7_on unit7_on vss {0.15f*wfac*cfac} $ wire load

* VARACTORS
* Every bank element is a pmos_lvt varactor with its gate on a phase and its source and drain on a code line
* driven to vdd (in circuit, the channel inverts while the phase is low) or to vss (out, overlap and fringe only,
* 0.0226 fF a fin at any length). A weight is therefore fins times length and no wire load enters it. Measured
* swing a fin at tt: 0.025 fF at 20 nm and 0.12 fF at 100 nm for pmos_lvt, against 0.024 and 0.11 fF for
* nmos_lvt. The pmos keeps the decoder's polarity (a line high puts its element in) with no added driver, and
* its swing moves 0.85x at ss and 1.29x at ff, so the bank follows the devices: the slowest band runs 1.44x
* faster at ff than at ss, against 2.64x with the ideal capacitors of the first cut, and start-up holds at ss.

* VARACTORS, COARSE
* Long channels keep the off capacitance at 3.5 % of the swing, so the bank's fixed load costs little of fmax.
* coarse[5:4] are three equal units, because the device mismatch reaches these weights.
Ncoarse0_0 ncoarse0 ph0 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_0 ncoarse1 ph0 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_0 ncoarse2 ph0 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_0 ncoarse3 ph0 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_0 coarse_unit1_on ph0 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_0 ncoarse5 ph0 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_0 coarse_unit3_on ph0 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_1 ncoarse0 ph1 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_1 ncoarse1 ph1 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_1 ncoarse2 ph1 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_1 ncoarse3 ph1 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_1 coarse_unit1_on ph1 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_1 ncoarse5 ph1 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_1 coarse_unit3_on ph1 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_2 ncoarse0 ph2 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_2 ncoarse1 ph2 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_2 ncoarse2 ph2 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_2 ncoarse3 ph2 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_2 coarse_unit1_on ph2 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_2 ncoarse5 ph2 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_2 coarse_unit3_on ph2 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_3 ncoarse0 ph3 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_3 ncoarse1 ph3 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_3 ncoarse2 ph3 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_3 ncoarse3 ph3 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_3 coarse_unit1_on ph3 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_3 ncoarse5 ph3 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_3 coarse_unit3_on ph3 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_4 ncoarse0 ph4 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_4 ncoarse1 ph4 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_4 ncoarse2 ph4 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_4 ncoarse3 ph4 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_4 coarse_unit1_on ph4 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_4 ncoarse5 ph4 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_4 coarse_unit3_on ph4 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_5 ncoarse0 ph5 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_5 ncoarse1 ph5 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_5 ncoarse2 ph5 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_5 ncoarse3 ph5 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_5 coarse_unit1_on ph5 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_5 ncoarse5 ph5 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_5 coarse_unit3_on ph5 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_6 ncoarse0 ph6 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_6 ncoarse1 ph6 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_6 ncoarse2 ph6 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_6 ncoarse3 ph6 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_6 coarse_unit1_on ph6 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_6 ncoarse5 ph6 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_6 coarse_unit3_on ph6 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_7 ncoarse0 ph7 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_7 ncoarse1 ph7 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_7 ncoarse2 ph7 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_7 ncoarse3 ph7 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_7 coarse_unit1_on ph7 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_7 ncoarse5 ph7 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_7 coarse_unit3_on ph7 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_8 ncoarse0 ph8 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_8 ncoarse1 ph8 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_8 ncoarse2 ph8 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_8 ncoarse3 ph8 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_8 coarse_unit1_on ph8 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_8 ncoarse5 ph8 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_8 coarse_unit3_on ph8 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse0_9 ncoarse0 ph9 ncoarse0 vdd pmos_lvt l=540n nfin=1 $ coarse weight 1
Ncoarse1_9 ncoarse1 ph9 ncoarse1 vdd pmos_lvt l=540n nfin=2 $ coarse weight 2
Ncoarse2_9 ncoarse2 ph9 ncoarse2 vdd pmos_lvt l=540n nfin=4 $ coarse weight 4
Ncoarse3_9 ncoarse3 ph9 ncoarse3 vdd pmos_lvt l=540n nfin=8 $ coarse weight 8
Ncoarse_unit1_9 coarse_unit1_on ph9 coarse_unit1_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit2_9 ncoarse5 ph9 ncoarse5 vdd pmos_lvt l=540n nfin=16 $ coarse weight 16
Ncoarse_unit3_9 coarse_unit3_on ph9 coarse_unit3_on vdd pmos_lvt l=540n nfin=16 $ coarse weight 16

* VARACTORS, FINE
* A unit holds 16 fins on every phase and the LSB ten fins in all, so the LSBs sit on fewer phases: bit 0 on
* one complementary pair, bit 1 on another, bits 2 and 3 on two and four pairs, 10 to 20 of their fins on
* every phase.
Nfine0_0 fine0_on ph0 fine0_on vdd pmos_lvt l=20n nfin=5 $ fine weight 1
Nfine0_5 fine0_on ph5 fine0_on vdd pmos_lvt l=20n nfin=5 $ fine weight 1
Nfine1_6 fine1_on ph6 fine1_on vdd pmos_lvt l=20n nfin=10 $ fine weight 2
Nfine1_1 fine1_on ph1 fine1_on vdd pmos_lvt l=20n nfin=10 $ fine weight 2
Nfine2_2 fine2_on ph2 fine2_on vdd pmos_lvt l=20n nfin=10 $ fine weight 4
Nfine2_7 fine2_on ph7 fine2_on vdd pmos_lvt l=20n nfin=10 $ fine weight 4
Nfine2_8 fine2_on ph8 fine2_on vdd pmos_lvt l=20n nfin=10 $ fine weight 4
Nfine2_3 fine2_on ph3 fine2_on vdd pmos_lvt l=20n nfin=10 $ fine weight 4
Nfine3_0 fine3_on ph0 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_5 fine3_on ph5 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_2 fine3_on ph2 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_7 fine3_on ph7 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_8 fine3_on ph8 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_3 fine3_on ph3 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_4 fine3_on ph4 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine3_9 fine3_on ph9 fine3_on vdd pmos_lvt l=20n nfin=10 $ fine weight 8
Nfine_unit1_0 unit1_on ph0 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_0 unit2_on ph0 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_0 unit3_on ph0 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_0 unit4_on ph0 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_0 unit5_on ph0 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_0 unit6_on ph0 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_0 unit7_on ph0 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_1 unit1_on ph1 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_1 unit2_on ph1 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_1 unit3_on ph1 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_1 unit4_on ph1 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_1 unit5_on ph1 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_1 unit6_on ph1 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_1 unit7_on ph1 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_2 unit1_on ph2 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_2 unit2_on ph2 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_2 unit3_on ph2 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_2 unit4_on ph2 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_2 unit5_on ph2 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_2 unit6_on ph2 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_2 unit7_on ph2 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_3 unit1_on ph3 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_3 unit2_on ph3 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_3 unit3_on ph3 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_3 unit4_on ph3 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_3 unit5_on ph3 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_3 unit6_on ph3 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_3 unit7_on ph3 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_4 unit1_on ph4 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_4 unit2_on ph4 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_4 unit3_on ph4 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_4 unit4_on ph4 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_4 unit5_on ph4 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_4 unit6_on ph4 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_4 unit7_on ph4 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_5 unit1_on ph5 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_5 unit2_on ph5 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_5 unit3_on ph5 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_5 unit4_on ph5 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_5 unit5_on ph5 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_5 unit6_on ph5 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_5 unit7_on ph5 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_6 unit1_on ph6 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_6 unit2_on ph6 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_6 unit3_on ph6 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_6 unit4_on ph6 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_6 unit5_on ph6 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_6 unit6_on ph6 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_6 unit7_on ph6 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_7 unit1_on ph7 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_7 unit2_on ph7 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_7 unit3_on ph7 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_7 unit4_on ph7 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_7 unit5_on ph7 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_7 unit6_on ph7 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_7 unit7_on ph7 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_8 unit1_on ph8 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_8 unit2_on ph8 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_8 unit3_on ph8 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_8 unit4_on ph8 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_8 unit5_on ph8 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_8 unit6_on ph8 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_8 unit7_on ph8 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit1_9 unit1_on ph9 unit1_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit2_9 unit2_on ph9 unit2_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit3_9 unit3_on ph9 unit3_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit4_9 unit4_on ph9 unit4_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit5_9 unit5_on ph9 unit5_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit6_9 unit6_on ph9 unit6_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16
Nfine_unit7_9 unit7_on ph9 unit7_on vdd pmos_lvt l=20n nfin=16 $ fine weight 16

.ends dco
