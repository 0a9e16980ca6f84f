.subckt phase_dummy vdd vss in
N1 out in vdd vdd pmos_slvt l=20n nfin=2 $ same gate as the output buffer and counter inputs
N2 out in vss vss nmos_slvt l=20n nfin=2 $ same gate as the output buffer and counter inputs
C1 out vss {0.15f*wfac*cfac} $ wire load
.ends phase_dummy
