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

* CODE INVERTERS
Nicoarse0n ncoarse0 coarse0 vss vss nmos_rvt l=20n nfin=3 $ drives five switch gates
Nicoarse0p ncoarse0 coarse0 vdd vdd pmos_rvt l=20n nfin=3 $ drives five switch gates
Cncoarse0 ncoarse0 vss {0.15f*wfac*cfac} $ wire load
Nicoarse1n ncoarse1 coarse1 vss vss nmos_rvt l=20n nfin=7 $ drives five switch gates
Nicoarse1p ncoarse1 coarse1 vdd vdd pmos_rvt l=20n nfin=7 $ drives five switch gates
Cncoarse1 ncoarse1 vss {0.15f*wfac*cfac} $ wire load
Nicoarse2n ncoarse2 coarse2 vss vss nmos_rvt l=20n nfin=10 $ drives five switch gates
Nicoarse2p ncoarse2 coarse2 vdd vdd pmos_rvt l=20n nfin=10 $ drives five switch gates
Cncoarse2 ncoarse2 vss {0.15f*wfac*cfac} $ wire load
Nicoarse3n ncoarse3 coarse3 vss vss nmos_rvt l=20n nfin=20 $ drives five switch gates
Nicoarse3p ncoarse3 coarse3 vdd vdd pmos_rvt l=20n nfin=20 $ drives five switch gates
Cncoarse3 ncoarse3 vss {0.15f*wfac*cfac} $ wire load
Nicoarse4n ncoarse4 coarse4 vss vss nmos_rvt l=20n nfin=40 $ drives five switch gates
Nicoarse4p ncoarse4 coarse4 vdd vdd pmos_rvt l=20n nfin=40 $ drives five switch gates
Cncoarse4 ncoarse4 vss {0.15f*wfac*cfac} $ wire load
Nicoarse5n ncoarse5 coarse5 vss vss nmos_rvt l=20n nfin=80 $ drives five switch gates
Nicoarse5p ncoarse5 coarse5 vdd vdd pmos_rvt l=20n nfin=80 $ drives five switch gates
Cncoarse5 ncoarse5 vss {0.15f*wfac*cfac} $ wire load
Nifine0n nfine0 fine0 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine0p nfine0 fine0 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine0 nfine0 vss {0.15f*wfac*cfac} $ wire load
Nifine1n nfine1 fine1 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine1p nfine1 fine1 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine1 nfine1 vss {0.15f*wfac*cfac} $ wire load
Nifine2n nfine2 fine2 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine2p nfine2 fine2 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine2 nfine2 vss {0.15f*wfac*cfac} $ wire load
Nifine3n nfine3 fine3 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine3p nfine3 fine3 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine3 nfine3 vss {0.15f*wfac*cfac} $ wire load
Nifine4n nfine4 fine4 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine4p nfine4 fine4 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine4 nfine4 vss {0.15f*wfac*cfac} $ wire load
Nifine5n nfine5 fine5 vss vss nmos_rvt l=20n nfin=2 $ drives five switch gates
Nifine5p nfine5 fine5 vdd vdd pmos_rvt l=20n nfin=2 $ drives five switch gates
Cnfine5 nfine5 vss {0.15f*wfac*cfac} $ wire load
Nifine6n nfine6 fine6 vss vss nmos_rvt l=20n nfin=7 $ drives five switch gates
Nifine6p nfine6 fine6 vdd vdd pmos_rvt l=20n nfin=7 $ drives five switch gates
Cnfine6 nfine6 vss {0.15f*wfac*cfac} $ wire load

* SWITCHED CAPACITORS
* Each element bridges a complementary pair, so its switch sits at a virtual ground and serves two phases.
* The floating plates have no DC path but gate leakage, so benches start from uic.
Cacoarse0_0 ph0 xacoarse0_0 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Cbcoarse0_0 ph5 xbcoarse0_0 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Nscoarse0_0 xacoarse0_0 ncoarse0 xbcoarse0_0 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse0_0 xacoarse0_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse0_0 xbcoarse0_0 vss {0.15f*wfac*cfac} $ wire load
Cacoarse1_0 ph0 xacoarse1_0 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Cbcoarse1_0 ph5 xbcoarse1_0 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Nscoarse1_0 xacoarse1_0 ncoarse1 xbcoarse1_0 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse1_0 xacoarse1_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse1_0 xbcoarse1_0 vss {0.15f*wfac*cfac} $ wire load
Cacoarse2_0 ph0 xacoarse2_0 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Cbcoarse2_0 ph5 xbcoarse2_0 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Nscoarse2_0 xacoarse2_0 ncoarse2 xbcoarse2_0 vss nmos_rvt l=20n nfin=12 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse2_0 xacoarse2_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse2_0 xbcoarse2_0 vss {0.15f*wfac*cfac} $ wire load
Cacoarse3_0 ph0 xacoarse3_0 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Cbcoarse3_0 ph5 xbcoarse3_0 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Nscoarse3_0 xacoarse3_0 ncoarse3 xbcoarse3_0 vss nmos_rvt l=20n nfin=24 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse3_0 xacoarse3_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse3_0 xbcoarse3_0 vss {0.15f*wfac*cfac} $ wire load
Cacoarse4_0 ph0 xacoarse4_0 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Cbcoarse4_0 ph5 xbcoarse4_0 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Nscoarse4_0 xacoarse4_0 ncoarse4 xbcoarse4_0 vss nmos_rvt l=20n nfin=48 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse4_0 xacoarse4_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse4_0 xbcoarse4_0 vss {0.15f*wfac*cfac} $ wire load
Cacoarse5_0 ph0 xacoarse5_0 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Cbcoarse5_0 ph5 xbcoarse5_0 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Nscoarse5_0 xacoarse5_0 ncoarse5 xbcoarse5_0 vss nmos_rvt l=20n nfin=96 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse5_0 xacoarse5_0 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse5_0 xbcoarse5_0 vss {0.15f*wfac*cfac} $ wire load
Cafine0_0 ph0 xafine0_0 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Cbfine0_0 ph5 xbfine0_0 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Nsfine0_0 xafine0_0 nfine0 xbfine0_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine0_0 xafine0_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine0_0 xbfine0_0 vss {0.15f*wfac*cfac} $ wire load
Cafine1_0 ph0 xafine1_0 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Cbfine1_0 ph5 xbfine1_0 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Nsfine1_0 xafine1_0 nfine1 xbfine1_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine1_0 xafine1_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine1_0 xbfine1_0 vss {0.15f*wfac*cfac} $ wire load
Cafine2_0 ph0 xafine2_0 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Cbfine2_0 ph5 xbfine2_0 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Nsfine2_0 xafine2_0 nfine2 xbfine2_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine2_0 xafine2_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine2_0 xbfine2_0 vss {0.15f*wfac*cfac} $ wire load
Cafine3_0 ph0 xafine3_0 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Cbfine3_0 ph5 xbfine3_0 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Nsfine3_0 xafine3_0 nfine3 xbfine3_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine3_0 xafine3_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine3_0 xbfine3_0 vss {0.15f*wfac*cfac} $ wire load
Cafine4_0 ph0 xafine4_0 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Cbfine4_0 ph5 xbfine4_0 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Nsfine4_0 xafine4_0 nfine4 xbfine4_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine4_0 xafine4_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine4_0 xbfine4_0 vss {0.15f*wfac*cfac} $ wire load
Cafine5_0 ph0 xafine5_0 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Cbfine5_0 ph5 xbfine5_0 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Nsfine5_0 xafine5_0 nfine5 xbfine5_0 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine5_0 xafine5_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine5_0 xbfine5_0 vss {0.15f*wfac*cfac} $ wire load
Cafine6_0 ph0 xafine6_0 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Cbfine6_0 ph5 xbfine6_0 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Nsfine6_0 xafine6_0 nfine6 xbfine6_0 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxafine6_0 xafine6_0 vss {0.15f*wfac*cfac} $ wire load
Cxbfine6_0 xbfine6_0 vss {0.15f*wfac*cfac} $ wire load

Cacoarse0_6 ph6 xacoarse0_6 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Cbcoarse0_6 ph1 xbcoarse0_6 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Nscoarse0_6 xacoarse0_6 ncoarse0 xbcoarse0_6 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse0_6 xacoarse0_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse0_6 xbcoarse0_6 vss {0.15f*wfac*cfac} $ wire load
Cacoarse1_6 ph6 xacoarse1_6 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Cbcoarse1_6 ph1 xbcoarse1_6 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Nscoarse1_6 xacoarse1_6 ncoarse1 xbcoarse1_6 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse1_6 xacoarse1_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse1_6 xbcoarse1_6 vss {0.15f*wfac*cfac} $ wire load
Cacoarse2_6 ph6 xacoarse2_6 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Cbcoarse2_6 ph1 xbcoarse2_6 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Nscoarse2_6 xacoarse2_6 ncoarse2 xbcoarse2_6 vss nmos_rvt l=20n nfin=12 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse2_6 xacoarse2_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse2_6 xbcoarse2_6 vss {0.15f*wfac*cfac} $ wire load
Cacoarse3_6 ph6 xacoarse3_6 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Cbcoarse3_6 ph1 xbcoarse3_6 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Nscoarse3_6 xacoarse3_6 ncoarse3 xbcoarse3_6 vss nmos_rvt l=20n nfin=24 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse3_6 xacoarse3_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse3_6 xbcoarse3_6 vss {0.15f*wfac*cfac} $ wire load
Cacoarse4_6 ph6 xacoarse4_6 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Cbcoarse4_6 ph1 xbcoarse4_6 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Nscoarse4_6 xacoarse4_6 ncoarse4 xbcoarse4_6 vss nmos_rvt l=20n nfin=48 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse4_6 xacoarse4_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse4_6 xbcoarse4_6 vss {0.15f*wfac*cfac} $ wire load
Cacoarse5_6 ph6 xacoarse5_6 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Cbcoarse5_6 ph1 xbcoarse5_6 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Nscoarse5_6 xacoarse5_6 ncoarse5 xbcoarse5_6 vss nmos_rvt l=20n nfin=96 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse5_6 xacoarse5_6 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse5_6 xbcoarse5_6 vss {0.15f*wfac*cfac} $ wire load
Cafine0_6 ph6 xafine0_6 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Cbfine0_6 ph1 xbfine0_6 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Nsfine0_6 xafine0_6 nfine0 xbfine0_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine0_6 xafine0_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine0_6 xbfine0_6 vss {0.15f*wfac*cfac} $ wire load
Cafine1_6 ph6 xafine1_6 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Cbfine1_6 ph1 xbfine1_6 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Nsfine1_6 xafine1_6 nfine1 xbfine1_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine1_6 xafine1_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine1_6 xbfine1_6 vss {0.15f*wfac*cfac} $ wire load
Cafine2_6 ph6 xafine2_6 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Cbfine2_6 ph1 xbfine2_6 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Nsfine2_6 xafine2_6 nfine2 xbfine2_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine2_6 xafine2_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine2_6 xbfine2_6 vss {0.15f*wfac*cfac} $ wire load
Cafine3_6 ph6 xafine3_6 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Cbfine3_6 ph1 xbfine3_6 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Nsfine3_6 xafine3_6 nfine3 xbfine3_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine3_6 xafine3_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine3_6 xbfine3_6 vss {0.15f*wfac*cfac} $ wire load
Cafine4_6 ph6 xafine4_6 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Cbfine4_6 ph1 xbfine4_6 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Nsfine4_6 xafine4_6 nfine4 xbfine4_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine4_6 xafine4_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine4_6 xbfine4_6 vss {0.15f*wfac*cfac} $ wire load
Cafine5_6 ph6 xafine5_6 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Cbfine5_6 ph1 xbfine5_6 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Nsfine5_6 xafine5_6 nfine5 xbfine5_6 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine5_6 xafine5_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine5_6 xbfine5_6 vss {0.15f*wfac*cfac} $ wire load
Cafine6_6 ph6 xafine6_6 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Cbfine6_6 ph1 xbfine6_6 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Nsfine6_6 xafine6_6 nfine6 xbfine6_6 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxafine6_6 xafine6_6 vss {0.15f*wfac*cfac} $ wire load
Cxbfine6_6 xbfine6_6 vss {0.15f*wfac*cfac} $ wire load

Cacoarse0_2 ph2 xacoarse0_2 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Cbcoarse0_2 ph7 xbcoarse0_2 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Nscoarse0_2 xacoarse0_2 ncoarse0 xbcoarse0_2 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse0_2 xacoarse0_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse0_2 xbcoarse0_2 vss {0.15f*wfac*cfac} $ wire load
Cacoarse1_2 ph2 xacoarse1_2 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Cbcoarse1_2 ph7 xbcoarse1_2 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Nscoarse1_2 xacoarse1_2 ncoarse1 xbcoarse1_2 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse1_2 xacoarse1_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse1_2 xbcoarse1_2 vss {0.15f*wfac*cfac} $ wire load
Cacoarse2_2 ph2 xacoarse2_2 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Cbcoarse2_2 ph7 xbcoarse2_2 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Nscoarse2_2 xacoarse2_2 ncoarse2 xbcoarse2_2 vss nmos_rvt l=20n nfin=12 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse2_2 xacoarse2_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse2_2 xbcoarse2_2 vss {0.15f*wfac*cfac} $ wire load
Cacoarse3_2 ph2 xacoarse3_2 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Cbcoarse3_2 ph7 xbcoarse3_2 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Nscoarse3_2 xacoarse3_2 ncoarse3 xbcoarse3_2 vss nmos_rvt l=20n nfin=24 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse3_2 xacoarse3_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse3_2 xbcoarse3_2 vss {0.15f*wfac*cfac} $ wire load
Cacoarse4_2 ph2 xacoarse4_2 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Cbcoarse4_2 ph7 xbcoarse4_2 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Nscoarse4_2 xacoarse4_2 ncoarse4 xbcoarse4_2 vss nmos_rvt l=20n nfin=48 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse4_2 xacoarse4_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse4_2 xbcoarse4_2 vss {0.15f*wfac*cfac} $ wire load
Cacoarse5_2 ph2 xacoarse5_2 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Cbcoarse5_2 ph7 xbcoarse5_2 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Nscoarse5_2 xacoarse5_2 ncoarse5 xbcoarse5_2 vss nmos_rvt l=20n nfin=96 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse5_2 xacoarse5_2 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse5_2 xbcoarse5_2 vss {0.15f*wfac*cfac} $ wire load
Cafine0_2 ph2 xafine0_2 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Cbfine0_2 ph7 xbfine0_2 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Nsfine0_2 xafine0_2 nfine0 xbfine0_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine0_2 xafine0_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine0_2 xbfine0_2 vss {0.15f*wfac*cfac} $ wire load
Cafine1_2 ph2 xafine1_2 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Cbfine1_2 ph7 xbfine1_2 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Nsfine1_2 xafine1_2 nfine1 xbfine1_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine1_2 xafine1_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine1_2 xbfine1_2 vss {0.15f*wfac*cfac} $ wire load
Cafine2_2 ph2 xafine2_2 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Cbfine2_2 ph7 xbfine2_2 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Nsfine2_2 xafine2_2 nfine2 xbfine2_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine2_2 xafine2_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine2_2 xbfine2_2 vss {0.15f*wfac*cfac} $ wire load
Cafine3_2 ph2 xafine3_2 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Cbfine3_2 ph7 xbfine3_2 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Nsfine3_2 xafine3_2 nfine3 xbfine3_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine3_2 xafine3_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine3_2 xbfine3_2 vss {0.15f*wfac*cfac} $ wire load
Cafine4_2 ph2 xafine4_2 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Cbfine4_2 ph7 xbfine4_2 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Nsfine4_2 xafine4_2 nfine4 xbfine4_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine4_2 xafine4_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine4_2 xbfine4_2 vss {0.15f*wfac*cfac} $ wire load
Cafine5_2 ph2 xafine5_2 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Cbfine5_2 ph7 xbfine5_2 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Nsfine5_2 xafine5_2 nfine5 xbfine5_2 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine5_2 xafine5_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine5_2 xbfine5_2 vss {0.15f*wfac*cfac} $ wire load
Cafine6_2 ph2 xafine6_2 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Cbfine6_2 ph7 xbfine6_2 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Nsfine6_2 xafine6_2 nfine6 xbfine6_2 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxafine6_2 xafine6_2 vss {0.15f*wfac*cfac} $ wire load
Cxbfine6_2 xbfine6_2 vss {0.15f*wfac*cfac} $ wire load

Cacoarse0_8 ph8 xacoarse0_8 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Cbcoarse0_8 ph3 xbcoarse0_8 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Nscoarse0_8 xacoarse0_8 ncoarse0 xbcoarse0_8 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse0_8 xacoarse0_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse0_8 xbcoarse0_8 vss {0.15f*wfac*cfac} $ wire load
Cacoarse1_8 ph8 xacoarse1_8 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Cbcoarse1_8 ph3 xbcoarse1_8 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Nscoarse1_8 xacoarse1_8 ncoarse1 xbcoarse1_8 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse1_8 xacoarse1_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse1_8 xbcoarse1_8 vss {0.15f*wfac*cfac} $ wire load
Cacoarse2_8 ph8 xacoarse2_8 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Cbcoarse2_8 ph3 xbcoarse2_8 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Nscoarse2_8 xacoarse2_8 ncoarse2 xbcoarse2_8 vss nmos_rvt l=20n nfin=12 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse2_8 xacoarse2_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse2_8 xbcoarse2_8 vss {0.15f*wfac*cfac} $ wire load
Cacoarse3_8 ph8 xacoarse3_8 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Cbcoarse3_8 ph3 xbcoarse3_8 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Nscoarse3_8 xacoarse3_8 ncoarse3 xbcoarse3_8 vss nmos_rvt l=20n nfin=24 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse3_8 xacoarse3_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse3_8 xbcoarse3_8 vss {0.15f*wfac*cfac} $ wire load
Cacoarse4_8 ph8 xacoarse4_8 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Cbcoarse4_8 ph3 xbcoarse4_8 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Nscoarse4_8 xacoarse4_8 ncoarse4 xbcoarse4_8 vss nmos_rvt l=20n nfin=48 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse4_8 xacoarse4_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse4_8 xbcoarse4_8 vss {0.15f*wfac*cfac} $ wire load
Cacoarse5_8 ph8 xacoarse5_8 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Cbcoarse5_8 ph3 xbcoarse5_8 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Nscoarse5_8 xacoarse5_8 ncoarse5 xbcoarse5_8 vss nmos_rvt l=20n nfin=96 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse5_8 xacoarse5_8 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse5_8 xbcoarse5_8 vss {0.15f*wfac*cfac} $ wire load
Cafine0_8 ph8 xafine0_8 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Cbfine0_8 ph3 xbfine0_8 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Nsfine0_8 xafine0_8 nfine0 xbfine0_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine0_8 xafine0_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine0_8 xbfine0_8 vss {0.15f*wfac*cfac} $ wire load
Cafine1_8 ph8 xafine1_8 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Cbfine1_8 ph3 xbfine1_8 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Nsfine1_8 xafine1_8 nfine1 xbfine1_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine1_8 xafine1_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine1_8 xbfine1_8 vss {0.15f*wfac*cfac} $ wire load
Cafine2_8 ph8 xafine2_8 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Cbfine2_8 ph3 xbfine2_8 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Nsfine2_8 xafine2_8 nfine2 xbfine2_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine2_8 xafine2_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine2_8 xbfine2_8 vss {0.15f*wfac*cfac} $ wire load
Cafine3_8 ph8 xafine3_8 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Cbfine3_8 ph3 xbfine3_8 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Nsfine3_8 xafine3_8 nfine3 xbfine3_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine3_8 xafine3_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine3_8 xbfine3_8 vss {0.15f*wfac*cfac} $ wire load
Cafine4_8 ph8 xafine4_8 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Cbfine4_8 ph3 xbfine4_8 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Nsfine4_8 xafine4_8 nfine4 xbfine4_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine4_8 xafine4_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine4_8 xbfine4_8 vss {0.15f*wfac*cfac} $ wire load
Cafine5_8 ph8 xafine5_8 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Cbfine5_8 ph3 xbfine5_8 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Nsfine5_8 xafine5_8 nfine5 xbfine5_8 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine5_8 xafine5_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine5_8 xbfine5_8 vss {0.15f*wfac*cfac} $ wire load
Cafine6_8 ph8 xafine6_8 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Cbfine6_8 ph3 xbfine6_8 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Nsfine6_8 xafine6_8 nfine6 xbfine6_8 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxafine6_8 xafine6_8 vss {0.15f*wfac*cfac} $ wire load
Cxbfine6_8 xbfine6_8 vss {0.15f*wfac*cfac} $ wire load

Cacoarse0_4 ph4 xacoarse0_4 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Cbcoarse0_4 ph9 xbcoarse0_4 {1.3504f*cfac} $ coarse weight 1, 1.09 fF step
Nscoarse0_4 xacoarse0_4 ncoarse0 xbcoarse0_4 vss nmos_rvt l=20n nfin=4 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse0_4 xacoarse0_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse0_4 xbcoarse0_4 vss {0.15f*wfac*cfac} $ wire load
Cacoarse1_4 ph4 xacoarse1_4 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Cbcoarse1_4 ph9 xbcoarse1_4 {2.5967f*cfac} $ coarse weight 2, 2.17 fF step
Nscoarse1_4 xacoarse1_4 ncoarse1 xbcoarse1_4 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse1_4 xacoarse1_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse1_4 xbcoarse1_4 vss {0.15f*wfac*cfac} $ wire load
Cacoarse2_4 ph4 xacoarse2_4 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Cbcoarse2_4 ph9 xbcoarse2_4 {4.9463f*cfac} $ coarse weight 4, 4.34 fF step
Nscoarse2_4 xacoarse2_4 ncoarse2 xbcoarse2_4 vss nmos_rvt l=20n nfin=12 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse2_4 xacoarse2_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse2_4 xbcoarse2_4 vss {0.15f*wfac*cfac} $ wire load
Cacoarse3_4 ph4 xacoarse3_4 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Cbcoarse3_4 ph9 xbcoarse3_4 {9.7741f*cfac} $ coarse weight 8, 8.68 fF step
Nscoarse3_4 xacoarse3_4 ncoarse3 xbcoarse3_4 vss nmos_rvt l=20n nfin=24 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse3_4 xacoarse3_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse3_4 xbcoarse3_4 vss {0.15f*wfac*cfac} $ wire load
Cacoarse4_4 ph4 xacoarse4_4 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Cbcoarse4_4 ph9 xbcoarse4_4 {19.4277f*cfac} $ coarse weight 16, 17.4 fF step
Nscoarse4_4 xacoarse4_4 ncoarse4 xbcoarse4_4 vss nmos_rvt l=20n nfin=48 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse4_4 xacoarse4_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse4_4 xbcoarse4_4 vss {0.15f*wfac*cfac} $ wire load
Cacoarse5_4 ph4 xacoarse5_4 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Cbcoarse5_4 ph9 xbcoarse5_4 {38.7339f*cfac} $ coarse weight 32, 34.7 fF step
Nscoarse5_4 xacoarse5_4 ncoarse5 xbcoarse5_4 vss nmos_rvt l=20n nfin=96 $ scaled with its capacitors, on-resistance well under the stage delay
Cxacoarse5_4 xacoarse5_4 vss {0.15f*wfac*cfac} $ wire load
Cxbcoarse5_4 xbcoarse5_4 vss {0.15f*wfac*cfac} $ wire load
Cafine0_4 ph4 xafine0_4 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Cbfine0_4 ph9 xbfine0_4 {0.0789f*cfac} $ fine weight 1, 0.0195 fF step
Nsfine0_4 xafine0_4 nfine0 xbfine0_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine0_4 xafine0_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine0_4 xbfine0_4 vss {0.15f*wfac*cfac} $ wire load
Cafine1_4 ph4 xafine1_4 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Cbfine1_4 ph9 xbfine1_4 {0.1183f*cfac} $ fine weight 2, 0.039 fF step
Nsfine1_4 xafine1_4 nfine1 xbfine1_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine1_4 xafine1_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine1_4 xbfine1_4 vss {0.15f*wfac*cfac} $ wire load
Cafine2_4 ph4 xafine2_4 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Cbfine2_4 ph9 xbfine2_4 {0.1814f*cfac} $ fine weight 4, 0.0781 fF step
Nsfine2_4 xafine2_4 nfine2 xbfine2_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine2_4 xafine2_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine2_4 xbfine2_4 vss {0.15f*wfac*cfac} $ wire load
Cafine3_4 ph4 xafine3_4 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Cbfine3_4 ph9 xbfine3_4 {0.2868f*cfac} $ fine weight 8, 0.156 fF step
Nsfine3_4 xafine3_4 nfine3 xbfine3_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine3_4 xafine3_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine3_4 xbfine3_4 vss {0.15f*wfac*cfac} $ wire load
Cafine4_4 ph4 xafine4_4 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Cbfine4_4 ph9 xbfine4_4 {0.4713f*cfac} $ fine weight 16, 0.312 fF step
Nsfine4_4 xafine4_4 nfine4 xbfine4_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine4_4 xafine4_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine4_4 xbfine4_4 vss {0.15f*wfac*cfac} $ wire load
Cafine5_4 ph4 xafine5_4 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Cbfine5_4 ph9 xbfine5_4 {0.8098f*cfac} $ fine weight 32, 0.625 fF step
Nsfine5_4 xafine5_4 nfine5 xbfine5_4 vss nmos_rvt l=20n nfin=2 $ small capacitors, smallest switch keeps the off plate light
Cxafine5_4 xafine5_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine5_4 xbfine5_4 vss {0.15f*wfac*cfac} $ wire load
Cafine6_4 ph4 xafine6_4 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Cbfine6_4 ph9 xbfine6_4 {1.6382f*cfac} $ fine weight 64, 1.25 fF step
Nsfine6_4 xafine6_4 nfine6 xbfine6_4 vss nmos_rvt l=20n nfin=8 $ scaled with its capacitors, on-resistance well under the stage delay
Cxafine6_4 xafine6_4 vss {0.15f*wfac*cfac} $ wire load
Cxbfine6_4 xbfine6_4 vss {0.15f*wfac*cfac} $ wire load

.ends dco
