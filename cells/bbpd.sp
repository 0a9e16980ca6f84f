.subckt bbpd vdd vss ref div early

* DIV DELAY
* Two inverters delay div by about the clock-to-evaluate time of the sampling flop, which brings the decision
* offset near zero.
N29 div_bar div vdd vdd pmos_rvt l=20n nfin=2 $ small gate keeps the divider load light
N30 div_bar div vss vss nmos_rvt l=20n nfin=2 $ small gate keeps the divider load light
N31 div_late div_bar vdd vdd pmos_rvt l=20n nfin=2 $ delay set by fin count, tuned with the stack size
N32 div_late div_bar vss vss nmos_rvt l=20n nfin=2 $ delay set by fin count, tuned with the stack size

* SAMPLING FLOP ON REF RISING
N1 sample_top div_late vdd vdd pmos_rvt l=20n nfin=2 $ stage 1 only charges the stack gate
N2 sample_first ref sample_top vdd pmos_rvt l=20n nfin=2 $ series with N1, equal size
N3 sample_first div_late vss vss nmos_rvt l=20n nfin=2 $ stage 1 only discharges the stack gate
N4 sample_second ref vdd vdd pmos_rvt l=20n nfin=2 $ precharge needs only the ref low time
N5 sample_second sample_first sample_foot2 vss nmos_rvt l=20n nfin=5 $ strong stack overrides the keeper quickly, which keeps the offset small
N6 sample_foot2 ref vss vss nmos_rvt l=20n nfin=5 $ strong stack overrides the keeper quickly, which keeps the offset small
N7 sampled sample_second vdd vdd pmos_rvt l=20n nfin=2 $ drives only the retiming flop input
N8 sampled ref sample_foot3 vss nmos_rvt l=20n nfin=2 $ drives only the retiming flop input
N9 sample_foot3 sample_second vss vss nmos_rvt l=20n nfin=2 $ drives only the retiming flop input

* SAMPLING KEEPER
* The precharged node and its inverse form a latch while ref is high, so a decision taken near equal edges
* regenerates to a rail instead of freezing at a mid level. The latch starts from the precharged state every
* cycle, so it adds a fixed offset and no memory of the last decision.
N25 sample_bar sample_second vdd vdd pmos_rvt l=20n nfin=1 $ senses the precharged node, one fin keeps its load small
N26 sample_bar sample_second vss vss nmos_rvt l=20n nfin=1 $ senses the precharged node, one fin keeps its load small
N27 sample_second sample_bar vdd vdd pmos_rvt l=20n nfin=1 $ weak hold of the precharge, sets most of the offset
N28 sample_second sample_bar sample_foot2 vss nmos_rvt l=20n nfin=1 $ holds a discharged node through the clocked foot

* REF INVERTER FOR THE RETIMING CLOCK
N10 ref_bar ref vdd vdd pmos_rvt l=20n nfin=2 $ drives four clock gates of the retiming flop
N11 ref_bar ref vss vss nmos_rvt l=20n nfin=2 $ drives four clock gates of the retiming flop

* RETIMING FLOP ON REF FALLING
N12 retime_top sampled vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size, two nanoseconds to settle
N13 retime_first ref_bar retime_top vdd pmos_rvt l=20n nfin=2 $ series with N12, equal size
N14 retime_first sampled vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
N15 retime_second ref_bar vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size
N16 retime_second retime_first retime_foot2 vss nmos_rvt l=20n nfin=2 $ minimum useful size
N17 retime_foot2 ref_bar vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
N18 retimed retime_second vdd vdd pmos_rvt l=20n nfin=2 $ drives one inverter
N19 retimed ref_bar retime_foot3 vss nmos_rvt l=20n nfin=2 $ drives one inverter
N20 retime_foot3 retime_second vss vss nmos_rvt l=20n nfin=2 $ drives one inverter

* OUTPUT DRIVER
N21 late retimed vdd vdd pmos_rvt l=20n nfin=2 $ restores a static level while the retiming flop holds
N22 late retimed vss vss nmos_rvt l=20n nfin=2 $ restores a static level while the retiming flop holds
N23 early late vdd vdd pmos_rvt l=20n nfin=3 $ drives the logic flop input and its wire
N24 early late vss vss nmos_rvt l=20n nfin=3 $ drives the logic flop input and its wire

* WIRE LOAD
C1 sample_top vss {0.15f*wfac*cfac}
C2 sample_first vss {0.15f*wfac*cfac}
C3 sample_second vss {0.15f*wfac*cfac}
C4 sample_foot2 vss {0.15f*wfac*cfac}
C5 sample_foot3 vss {0.15f*wfac*cfac}
C6 sampled vss {0.15f*wfac*cfac}
C7 ref_bar vss {0.15f*wfac*cfac}
C8 retime_top vss {0.15f*wfac*cfac}
C9 retime_first vss {0.15f*wfac*cfac}
C10 retime_second vss {0.15f*wfac*cfac}
C11 retime_foot2 vss {0.15f*wfac*cfac}
C12 retime_foot3 vss {0.15f*wfac*cfac}
C13 retimed vss {0.15f*wfac*cfac}
C14 late vss {0.15f*wfac*cfac}
C15 sample_bar vss {0.15f*wfac*cfac}
C16 div_bar vss {0.15f*wfac*cfac}
C17 div_late vss {0.15f*wfac*cfac}
.ends bbpd
