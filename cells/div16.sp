.subckt div16 vdd vss rst_n in div tc

* RESET
Nrstp rst rst_n vdd vdd pmos_lvt l=20n nfin=2 $ drives four static reset gates
Nrstn rst rst_n vss vss nmos_lvt l=20n nfin=1 $ drives four static reset gates

* RIPPLE COUNTER
* bit 0
Nb0_xd b0xc b0z vdd vdd pmos_lvt l=20n nfin=2 $ toggle feedback pull-up, 95 ps low time
Nb0_xc b0x in b0xc vdd pmos_lvt l=20n nfin=2 $ clocked pull-up, 95 ps low time
Nb0_xn b0x b0z vss vss nmos_lvt l=20n nfin=1 $ toggle feedback pull-down
Nb0_yp b0y in b0yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nb0_yn b0y b0x b0ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nb0_yc b0ys in vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nb0_yr b0yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nb0_yq b0y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nb0_zp b0z b0y vdd vdd pmos_lvt l=20n nfin=2 $ clocks the next bit and feeds the decode
Nb0_zc b0z in b0zs vss nmos_lvt l=20n nfin=2 $ clocked device next to z, so y rising in precharge cannot share z's charge
Nb0_zn b0zs b0y vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down, data at the foot
* bit 1
Nb1_xd b1xc b1z vdd vdd pmos_lvt l=20n nfin=1 $ toggle feedback pull-up
Nb1_xc b1x b0z b1xc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nb1_xn b1x b1z vss vss nmos_lvt l=20n nfin=1 $ toggle feedback pull-down
Nb1_yp b1y b0z b1yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nb1_yn b1y b1x b1ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nb1_yc b1ys b0z vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nb1_yr b1yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nb1_yq b1y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nb1_zp b1z b1y vdd vdd pmos_lvt l=20n nfin=2 $ clocks the next bit and feeds the decode
Nb1_zc b1z b0z b1zs vss nmos_lvt l=20n nfin=2 $ clocked device next to z, so y rising in precharge cannot share z's charge
Nb1_zn b1zs b1y vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down, data at the foot
* bit 2
Nb2_xd b2xc b2z vdd vdd pmos_lvt l=20n nfin=1 $ toggle feedback pull-up
Nb2_xc b2x b1z b2xc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nb2_xn b2x b2z vss vss nmos_lvt l=20n nfin=1 $ toggle feedback pull-down
Nb2_yp b2y b1z b2yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nb2_yn b2y b2x b2ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nb2_yc b2ys b1z vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nb2_yr b2yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nb2_yq b2y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nb2_zp b2z b2y vdd vdd pmos_lvt l=20n nfin=2 $ clocks the next bit and feeds the decode
Nb2_zc b2z b1z b2zs vss nmos_lvt l=20n nfin=2 $ clocked device next to z, so y rising in precharge cannot share z's charge
Nb2_zn b2zs b2y vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down, data at the foot
* bit 3
Nb3_xd b3xc b3z vdd vdd pmos_lvt l=20n nfin=1 $ toggle feedback pull-up
Nb3_xc b3x b2z b3xc vdd pmos_lvt l=20n nfin=1 $ clocked pull-up
Nb3_xn b3x b3z vss vss nmos_lvt l=20n nfin=1 $ toggle feedback pull-down
Nb3_yp b3y b2z b3yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nb3_yn b3y b3x b3ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nb3_yc b3ys b2z vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nb3_yr b3yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nb3_yq b3y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nb3_zp b3z b3y vdd vdd pmos_lvt l=20n nfin=2 $ clocks the next bit and feeds the decode
Nb3_zc b3z b2z b3zs vss nmos_lvt l=20n nfin=2 $ clocked device next to z, so y rising in precharge cannot share z's charge
Nb3_zn b3zs b3y vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down, data at the foot

* OUTPUTS
Ndvp div b3z vdd vdd pmos_lvt l=20n nfin=2 $ drives the detector's sampling flop
Ndvn div b3z vss vss nmos_lvt l=20n nfin=2 $ drives the detector's sampling flop
* tc marks count 15, the only state with every inverted bit low.
Ntc3 tc3 b3z vdd vdd pmos_lvt l=20n nfin=2 $ four-stack pull-up, slowest input at the rail
Ntc2 tc2 b2z tc3 vdd pmos_lvt l=20n nfin=2 $ four-stack pull-up
Ntc1 tc1 b1z tc2 vdd pmos_lvt l=20n nfin=2 $ four-stack pull-up
Ntc0 tc b0z tc1 vdd pmos_lvt l=20n nfin=2 $ four-stack pull-up, bit 0 arrives last so it sits at the output
Ntcn0 tc b0z vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, one buffer load
Ntcn1 tc b1z vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, one buffer load
Ntcn2 tc b2z vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, one buffer load
Ntcn3 tc b3z vss vss nmos_lvt l=20n nfin=1 $ parallel pull-down, one buffer load

* WIRE LOAD
Cwrst rst vss {0.15f*wfac*cfac} $ local wire load
Cwb0x b0x vss {0.15f*wfac*cfac} $ local wire load
Cwb0xc b0xc vss {0.15f*wfac*cfac} $ local wire load
Cwb0y b0y vss {0.15f*wfac*cfac} $ local wire load
Cwb0ys b0ys vss {0.15f*wfac*cfac} $ local wire load
Cwb0yp b0yp vss {0.15f*wfac*cfac} $ local wire load
Cwb0z b0z vss {0.15f*wfac*cfac} $ local wire load
Cwb0zs b0zs vss {0.15f*wfac*cfac} $ local wire load
Cwb1x b1x vss {0.15f*wfac*cfac} $ local wire load
Cwb1xc b1xc vss {0.15f*wfac*cfac} $ local wire load
Cwb1y b1y vss {0.15f*wfac*cfac} $ local wire load
Cwb1ys b1ys vss {0.15f*wfac*cfac} $ local wire load
Cwb1yp b1yp vss {0.15f*wfac*cfac} $ local wire load
Cwb1z b1z vss {0.15f*wfac*cfac} $ local wire load
Cwb1zs b1zs vss {0.15f*wfac*cfac} $ local wire load
Cwb2x b2x vss {0.15f*wfac*cfac} $ local wire load
Cwb2xc b2xc vss {0.15f*wfac*cfac} $ local wire load
Cwb2y b2y vss {0.15f*wfac*cfac} $ local wire load
Cwb2ys b2ys vss {0.15f*wfac*cfac} $ local wire load
Cwb2yp b2yp vss {0.15f*wfac*cfac} $ local wire load
Cwb2z b2z vss {0.15f*wfac*cfac} $ local wire load
Cwb2zs b2zs vss {0.15f*wfac*cfac} $ local wire load
Cwb3x b3x vss {0.15f*wfac*cfac} $ local wire load
Cwb3xc b3xc vss {0.15f*wfac*cfac} $ local wire load
Cwb3y b3y vss {0.15f*wfac*cfac} $ local wire load
Cwb3ys b3ys vss {0.15f*wfac*cfac} $ local wire load
Cwb3yp b3yp vss {0.15f*wfac*cfac} $ local wire load
Cwb3z b3z vss {0.15f*wfac*cfac} $ local wire load
Cwb3zs b3zs vss {0.15f*wfac*cfac} $ local wire load
Cwtc1 tc1 vss {0.15f*wfac*cfac} $ local wire load
Cwtc2 tc2 vss {0.15f*wfac*cfac} $ local wire load
Cwtc3 tc3 vss {0.15f*wfac*cfac} $ local wire load
.ends div16
