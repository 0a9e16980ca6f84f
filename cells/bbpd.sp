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

* RETIMING CLOCK: REF DELAYED ABOUT A NANOSECOND
* The logic takes the decision on its falling edge, 1.6 to 2.4 ns after ref rises at 40 to 60 % duty, so
* early must settle well before that and hold well after the next rising edge: 0.45 to 1.35 ns after ref
* rises at every corner (the SDC's input delay, 50 ps of skew to clk_ref inside it), about 0.85 ns at tt, so
* that ss and ff fall either side. Each of the three delay stages is an inverter of five stacked 20 nm gates
* on one fin, loaded by an idle 24-fin inverter, so the delay rests on device geometry and a doubled wire load
* moves it little. The stacks share diffusion between their gates, so their inner nodes carry no wire. A 20 nm
* inverter restores a sharp edge for the flop's clock gates. Four inversions in all, so the flop takes ref's
* rising edge. Few stages keep the number of switching nodes small.
NRP11 stage1_pstack1 ref vdd vdd pmos_rvt l=20n nfin=1 $ five-gate stack for delay; one fin keeps the load on ref small
NRP12 stage1_pstack2 ref stage1_pstack1 vdd pmos_rvt l=20n nfin=1
NRP13 stage1_pstack3 ref stage1_pstack2 vdd pmos_rvt l=20n nfin=1
NRP14 stage1_pstack4 ref stage1_pstack3 vdd pmos_rvt l=20n nfin=1
NRP15 retime_d1 ref stage1_pstack4 vdd pmos_rvt l=20n nfin=1
NRN11 stage1_nstack1 ref vss vss nmos_rvt l=20n nfin=1 $ five-gate stack for delay; one fin keeps the load on ref small
NRN12 stage1_nstack2 ref stage1_nstack1 vss nmos_rvt l=20n nfin=1
NRN13 stage1_nstack3 ref stage1_nstack2 vss nmos_rvt l=20n nfin=1
NRN14 stage1_nstack4 ref stage1_nstack3 vss nmos_rvt l=20n nfin=1
NRN15 retime_d1 ref stage1_nstack4 vss nmos_rvt l=20n nfin=1
NRP21 stage2_pstack1 retime_d1 vdd vdd pmos_rvt l=20n nfin=1 $ five-gate stack for delay
NRP22 stage2_pstack2 retime_d1 stage2_pstack1 vdd pmos_rvt l=20n nfin=1
NRP23 stage2_pstack3 retime_d1 stage2_pstack2 vdd pmos_rvt l=20n nfin=1
NRP24 stage2_pstack4 retime_d1 stage2_pstack3 vdd pmos_rvt l=20n nfin=1
NRP25 retime_d2 retime_d1 stage2_pstack4 vdd pmos_rvt l=20n nfin=1
NRN21 stage2_nstack1 retime_d1 vss vss nmos_rvt l=20n nfin=1 $ five-gate stack for delay
NRN22 stage2_nstack2 retime_d1 stage2_nstack1 vss nmos_rvt l=20n nfin=1
NRN23 stage2_nstack3 retime_d1 stage2_nstack2 vss nmos_rvt l=20n nfin=1
NRN24 stage2_nstack4 retime_d1 stage2_nstack3 vss nmos_rvt l=20n nfin=1
NRN25 retime_d2 retime_d1 stage2_nstack4 vss nmos_rvt l=20n nfin=1
NRP31 stage3_pstack1 retime_d2 vdd vdd pmos_rvt l=20n nfin=1 $ five-gate stack for delay
NRP32 stage3_pstack2 retime_d2 stage3_pstack1 vdd pmos_rvt l=20n nfin=1
NRP33 stage3_pstack3 retime_d2 stage3_pstack2 vdd pmos_rvt l=20n nfin=1
NRP34 stage3_pstack4 retime_d2 stage3_pstack3 vdd pmos_rvt l=20n nfin=1
NRP35 retime_d3 retime_d2 stage3_pstack4 vdd pmos_rvt l=20n nfin=1
NRN31 stage3_nstack1 retime_d2 vss vss nmos_rvt l=20n nfin=1 $ five-gate stack for delay
NRN32 stage3_nstack2 retime_d2 stage3_nstack1 vss nmos_rvt l=20n nfin=1
NRN33 stage3_nstack3 retime_d2 stage3_nstack2 vss nmos_rvt l=20n nfin=1
NRN34 stage3_nstack4 retime_d2 stage3_nstack3 vss nmos_rvt l=20n nfin=1
NRN35 retime_d3 retime_d2 stage3_nstack4 vss nmos_rvt l=20n nfin=1
N37 retime_clock retime_d3 vdd vdd pmos_rvt l=20n nfin=2 $ sharp edge for four clock gates of the flop
N38 retime_clock retime_d3 vss vss nmos_rvt l=20n nfin=2 $ sharp edge for four clock gates of the flop
* Gate loads: an idle inverter of 24 fins on each stage sets its load with device capacitance, which tracks
* the driving stack over corners better than a wire would. A gate with drain, source and bulk on one rail left
* the simulator a singular drain node at ff, so each load has an output of its own.
N39 retime_load1 retime_d1 vdd vdd pmos_rvt l=20n nfin=24 $ gate load of stage 1
N40 retime_load1 retime_d1 vss vss nmos_rvt l=20n nfin=24 $ gate load of stage 1
N41 retime_load2 retime_d2 vdd vdd pmos_rvt l=20n nfin=24 $ gate load of stage 2
N42 retime_load2 retime_d2 vss vss nmos_rvt l=20n nfin=24 $ gate load of stage 2
N43 retime_load3 retime_d3 vdd vdd pmos_rvt l=20n nfin=24 $ gate load of stage 3
N44 retime_load3 retime_d3 vss vss nmos_rvt l=20n nfin=24 $ gate load of stage 3
* A dummy of the first delay stage on div gives div the same gate load as ref, so the chain adds no offset.
NDP1 dummy_pstack1 div vdd vdd pmos_rvt l=20n nfin=1 $ matches the first stage's stack on ref
NDP2 dummy_pstack2 div dummy_pstack1 vdd pmos_rvt l=20n nfin=1
NDP3 dummy_pstack3 div dummy_pstack2 vdd pmos_rvt l=20n nfin=1
NDP4 dummy_pstack4 div dummy_pstack3 vdd pmos_rvt l=20n nfin=1
NDP5 div_dummy div dummy_pstack4 vdd pmos_rvt l=20n nfin=1
NDN1 dummy_nstack1 div vss vss nmos_rvt l=20n nfin=1 $ matches the first stage's stack on ref
NDN2 dummy_nstack2 div dummy_nstack1 vss nmos_rvt l=20n nfin=1
NDN3 dummy_nstack3 div dummy_nstack2 vss nmos_rvt l=20n nfin=1
NDN4 dummy_nstack4 div dummy_nstack3 vss nmos_rvt l=20n nfin=1
NDN5 div_dummy div dummy_nstack4 vss nmos_rvt l=20n nfin=1

* RETIMING FLOP ON THE DELAYED REF RISING
N12 retime_top sampled vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size, a nanosecond to settle
N13 retime_first retime_clock retime_top vdd pmos_rvt l=20n nfin=2 $ series with N12, equal size
N14 retime_first sampled vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
N15 retime_second retime_clock vdd vdd pmos_rvt l=20n nfin=2 $ minimum useful size
N16 retime_second retime_first retime_foot2 vss nmos_rvt l=20n nfin=2 $ minimum useful size
N17 retime_foot2 retime_clock vss vss nmos_rvt l=20n nfin=2 $ minimum useful size
N18 retimed retime_second vdd vdd pmos_rvt l=20n nfin=2 $ drives one inverter
N19 retimed retime_clock retime_foot3 vss nmos_rvt l=20n nfin=2 $ drives one inverter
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
C7 retime_clock vss {0.15f*wfac*cfac}
C18 retime_d1 vss {0.15f*wfac*cfac}
C19 retime_d2 vss {0.15f*wfac*cfac}
C20 retime_d3 vss {0.15f*wfac*cfac}
C23 div_dummy vss {0.15f*wfac*cfac}
C24 retime_load1 vss {0.15f*wfac*cfac}
C25 retime_load2 vss {0.15f*wfac*cfac}
C26 retime_load3 vss {0.15f*wfac*cfac}

* SHARED DIFFUSION OF THE STACKS
* The kit's cards model no source or drain junction or fringe capacitance (cfs = cfd = 0), so an inner node of
* a stack held only gate overlap, and the ff loop run stopped on the time step at the first ref edge. Each shared
* diffusion carries an estimated 0.02 fF of its own; it is no wire, so it does not scale with wfac.
C30 stage1_pstack1 vss {0.02f*cfac}
C31 stage1_pstack2 vss {0.02f*cfac}
C32 stage1_pstack3 vss {0.02f*cfac}
C33 stage1_pstack4 vss {0.02f*cfac}
C34 stage1_nstack1 vss {0.02f*cfac}
C35 stage1_nstack2 vss {0.02f*cfac}
C36 stage1_nstack3 vss {0.02f*cfac}
C37 stage1_nstack4 vss {0.02f*cfac}
C38 stage2_pstack1 vss {0.02f*cfac}
C39 stage2_pstack2 vss {0.02f*cfac}
C40 stage2_pstack3 vss {0.02f*cfac}
C41 stage2_pstack4 vss {0.02f*cfac}
C42 stage2_nstack1 vss {0.02f*cfac}
C43 stage2_nstack2 vss {0.02f*cfac}
C44 stage2_nstack3 vss {0.02f*cfac}
C45 stage2_nstack4 vss {0.02f*cfac}
C46 stage3_pstack1 vss {0.02f*cfac}
C47 stage3_pstack2 vss {0.02f*cfac}
C48 stage3_pstack3 vss {0.02f*cfac}
C49 stage3_pstack4 vss {0.02f*cfac}
C50 stage3_nstack1 vss {0.02f*cfac}
C51 stage3_nstack2 vss {0.02f*cfac}
C52 stage3_nstack3 vss {0.02f*cfac}
C53 stage3_nstack4 vss {0.02f*cfac}
C54 dummy_pstack1 vss {0.02f*cfac}
C55 dummy_pstack2 vss {0.02f*cfac}
C56 dummy_pstack3 vss {0.02f*cfac}
C57 dummy_pstack4 vss {0.02f*cfac}
C58 dummy_nstack1 vss {0.02f*cfac}
C59 dummy_nstack2 vss {0.02f*cfac}
C60 dummy_nstack3 vss {0.02f*cfac}
C61 dummy_nstack4 vss {0.02f*cfac}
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
