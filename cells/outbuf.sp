.subckt outbuf vdd vss inp inn clk_out

* FIRST STAGE
* Every device is slvt, so a threshold offset takes a smaller share of the overdrive and moves the edges less.
* phase_dummy uses the same flavour to keep the phase loads equal.
N1 main1 inp vdd vdd pmos_slvt l=20n nfin=2 $ same small gate as every phase dummy
N2 main1 inp vss vss nmos_slvt l=20n nfin=2 $ same small gate as every phase dummy
N3 mirror1 inn vdd vdd pmos_slvt l=20n nfin=2 $ matches N1 so ph5 sees the ph0 load
N4 mirror1 inn vss vss nmos_slvt l=20n nfin=2 $ matches N2 so ph5 sees the ph0 load

* INPUT CROSS-COUPLE
N5 main1 mirror1 vdd vdd pmos_slvt l=20n nfin=1 $ half of the first stage, so the inputs still set the edges
N6 main1 mirror1 vss vss nmos_slvt l=20n nfin=1 $ half of the first stage, so the inputs still set the edges
N7 mirror1 main1 vdd vdd pmos_slvt l=20n nfin=1 $ mirror of N5
N8 mirror1 main1 vss vss nmos_slvt l=20n nfin=1 $ mirror of N6

* SECOND STAGE
N9 main2 main1 vdd vdd pmos_slvt l=20n nfin=5 $ taper of about 3, one extra fin for the weaker pmos
N10 main2 main1 vss vss nmos_slvt l=20n nfin=4 $ taper of about 3
N11 mirror2 mirror1 vdd vdd pmos_slvt l=20n nfin=5 $ mirror of N9 keeps main1 and mirror1 equally loaded
N12 mirror2 mirror1 vss vss nmos_slvt l=20n nfin=4 $ mirror of N10

* SECOND CROSS-COUPLE
N13 main2 mirror2 vdd vdd pmos_slvt l=20n nfin=2 $ about half of the second stage
N14 main2 mirror2 vss vss nmos_slvt l=20n nfin=2 $ about half of the second stage
N15 mirror2 main2 vdd vdd pmos_slvt l=20n nfin=2 $ mirror of N13
N16 mirror2 main2 vss vss nmos_slvt l=20n nfin=2 $ mirror of N14

* THIRD STAGE
N17 main3 main2 vdd vdd pmos_slvt l=20n nfin=14 $ taper of about 3 toward the output stage
N18 main3 main2 vss vss nmos_slvt l=20n nfin=12 $ taper of about 3 toward the output stage
N19 mirror3 mirror2 vdd vdd pmos_slvt l=20n nfin=14 $ mirror of N17 keeps main2 and mirror2 equally loaded
N20 mirror3 mirror2 vss vss nmos_slvt l=20n nfin=12 $ mirror of N18

* OUTPUT STAGE
N21 clk_out main3 vdd vdd pmos_slvt l=20n nfin=46 $ edges near 20 ps into the 40 fF serializer clock pin
N22 clk_out main3 vss vss nmos_slvt l=20n nfin=40 $ edges near 20 ps into the 40 fF serializer clock pin

* WIRE LOAD
C1 main1 vss {0.15f*wfac*cfac}
C2 mirror1 vss {0.15f*wfac*cfac}
C3 main2 vss {0.15f*wfac*cfac}
C4 mirror2 vss {0.15f*wfac*cfac}
C5 main3 vss {0.15f*wfac*cfac}
C6 mirror3 vss {0.15f*wfac*cfac}

* MIRROR OUTPUT LOAD
* mirror3 carries the output stage's gate capacitance, so the mirror side is loaded like the main side through
* the third stage. Unloaded, the 26-fin stage drove 0.15 fF, and at ff a 2.5 ps step across its edge sent the
* Newton iterates to 14 V and stopped the transient.
C7 mirror3 vss {3.8f*cfac} $ gate of N21 and N22 with their drain held, 3.8 fF at tt
.ends outbuf
