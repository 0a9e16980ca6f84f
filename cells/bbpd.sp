.subckt bbpd vdd vss ref div early

* INPUT STAGES
* The input stages, arbiter and filter carry the offset under mismatch, and at ss the slvt devices give the least
* offset for a threshold step (0.42 ps sigma at 10 mV against 0.70 ps with rvt), because their larger overdrive
* both shortens the edges and shrinks the current change that a threshold step makes.
Nref_first_p ref_bar ref vdd vdd pmos_slvt l=20n nfin=2 $ light load on the reference net
Nref_first_n ref_bar ref vss vss nmos_slvt l=20n nfin=2 $ light load on the reference net
Nref_second_p ref_in ref_bar vdd vdd pmos_slvt l=20n nfin=3 $ sharp edge into the arbiter
Nref_second_n ref_in ref_bar vss vss nmos_slvt l=20n nfin=3 $ sharp edge into the arbiter
Ndiv_first_p div_bar div vdd vdd pmos_slvt l=20n nfin=2 $ same as the reference stage
Ndiv_first_n div_bar div vss vss nmos_slvt l=20n nfin=2 $ same as the reference stage
Ndiv_second_p div_in div_bar vdd vdd pmos_slvt l=20n nfin=3 $ same as the reference stage
Ndiv_second_n div_in div_bar vss vss nmos_slvt l=20n nfin=3 $ same as the reference stage

* ARBITER
* Cross-coupled NAND gates: the input that rises first pulls its own node low and holds the other node high for
* as long as it stays high.
Narb_ref_in_p ref_wins_n ref_in vdd vdd pmos_slvt l=20n nfin=2 $ pull-up of the NAND
Narb_ref_fb_p ref_wins_n div_wins_n vdd vdd pmos_slvt l=20n nfin=2 $ pull-up of the NAND
Narb_ref_in_n ref_wins_n ref_in arb_ref_foot vss nmos_slvt l=20n nfin=3 $ input next to the output, fastest grant
Narb_ref_fb_n arb_ref_foot div_wins_n vss vss nmos_slvt l=20n nfin=3 $ series with the input device
Narb_div_in_p div_wins_n div_in vdd vdd pmos_slvt l=20n nfin=2 $ mirror of the reference side
Narb_div_fb_p div_wins_n ref_wins_n vdd vdd pmos_slvt l=20n nfin=2 $ mirror of the reference side
Narb_div_in_n div_wins_n div_in arb_div_foot vss nmos_slvt l=20n nfin=3 $ mirror of the reference side
Narb_div_fb_n arb_div_foot ref_wins_n vss vss nmos_slvt l=20n nfin=3 $ mirror of the reference side

* METASTABILITY FILTER
* A grant rises only when its node lies a threshold below the other, so a tie that has not yet resolved grants
* neither side.
Nfilter_ref_p ref_grant ref_wins_n div_wins_n vdd pmos_slvt l=20n nfin=1 $ drives only the latch stack gates
Nfilter_ref_n ref_grant ref_wins_n vss vss nmos_slvt l=20n nfin=1 $ drives only the latch stack gates
Nfilter_div_p div_grant div_wins_n ref_wins_n vdd pmos_slvt l=20n nfin=1 $ mirror of the reference side
Nfilter_div_n div_grant div_wins_n vss vss nmos_slvt l=20n nfin=1 $ mirror of the reference side

* CAPTURE WINDOW
* The window opens when the first input rises, so the decision settles a few gate delays after the earlier edge
* and always ahead of the retiming clock, however late div comes. It closes about a hundred picoseconds later,
* long before either input falls and hands the grant to the other. Two NOR gates with the inputs in swapped stack
* order share one output, so ref_in and div_in carry equal loads.
Nany_a_ref_p any_a_top ref_in vdd vdd pmos_rvt l=20n nfin=1 $ ref_in at the rail
Nany_a_div_p any_n div_in any_a_top vdd pmos_rvt l=20n nfin=1 $ series pair
Nany_a_ref_n any_n ref_in vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down
Nany_b_div_p any_b_top div_in vdd vdd pmos_rvt l=20n nfin=1 $ div_in at the rail
Nany_b_ref_p any_n ref_in any_b_top vdd pmos_rvt l=20n nfin=1 $ series pair
Nany_b_div_n any_n div_in vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down
NWP11 window1_pstack1 any_n vdd vdd pmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWP12 window1_pstack2 any_n window1_pstack1 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWP13 window_d1 any_n window1_pstack2 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWN11 window1_nstack1 any_n vss vss nmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWN12 window1_nstack2 any_n window1_nstack1 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
NWN13 window_d1 any_n window1_nstack2 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
NWP21 window2_pstack1 window_d1 vdd vdd pmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWP22 window2_pstack2 window_d1 window2_pstack1 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWP23 window_d2 window_d1 window2_pstack2 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWN21 window2_nstack1 window_d1 vss vss nmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWN22 window2_nstack2 window_d1 window2_nstack1 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
NWN23 window_d2 window_d1 window2_nstack2 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
NWP31 window3_pstack1 window_d2 vdd vdd pmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWP32 window3_pstack2 window_d2 window3_pstack1 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWP33 any_late window_d2 window3_pstack2 vdd pmos_rvt l=20n nfin=1 $ series gate of the stack
NWN31 window3_nstack1 window_d2 vss vss nmos_rvt l=20n nfin=1 $ three-gate stack, one fin, sets the window
NWN32 window3_nstack2 window_d2 window3_nstack1 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
NWN33 any_late window_d2 window3_nstack2 vss nmos_rvt l=20n nfin=1 $ series gate of the stack
Nwindow_a_p window_top any_n vdd vdd pmos_rvt l=20n nfin=2 $ NOR pull-up, two in series
Nwindow_b_p window any_late window_top vdd pmos_rvt l=20n nfin=2 $ NOR pull-up, two in series
Nwindow_a_n window any_n vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down
Nwindow_b_n window any_late vss vss nmos_rvt l=20n nfin=1 $ NOR pull-down

* DECISION LATCH
* The granted side sets a NAND latch while the window is open. Outside the window the latch holds the decision,
* so the grant that changes hands as the first input falls never reaches the retiming flop.
Nset_ref_grant_p set_ref_n ref_grant vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nset_ref_window_p set_ref_n window vdd vdd pmos_rvt l=20n nfin=1 $ NAND pull-up
Nset_ref_grant_n set_ref_n ref_grant set_ref_foot vss nmos_rvt l=20n nfin=2 $ series pair, sets within the window
Nset_ref_window_n set_ref_foot window vss vss nmos_rvt l=20n nfin=2 $ series pair, sets within the window
Nset_div_grant_p set_div_n div_grant vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the reference side
Nset_div_window_p set_div_n window vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the reference side
Nset_div_grant_n set_div_n div_grant set_div_foot vss nmos_rvt l=20n nfin=2 $ mirror of the reference side
Nset_div_window_n set_div_foot window vss vss nmos_rvt l=20n nfin=2 $ mirror of the reference side
Nled_set_p sampled set_ref_n vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND, drives the retiming flop input
Nled_hold_p sampled sampled_bar vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND
Nled_set_n sampled set_ref_n led_foot vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_hold_n led_foot sampled_bar vss vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_bar_set_p sampled_bar set_div_n vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND, same size as its partner
Nled_bar_hold_p sampled_bar sampled vdd vdd pmos_rvt l=20n nfin=2 $ latch NAND
Nled_bar_set_n sampled_bar set_div_n led_bar_foot vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_bar_hold_n led_bar_foot sampled vss vss nmos_rvt l=20n nfin=2 $ latch NAND
Nled_bar_load_p sampled_load sampled_bar vdd vdd pmos_rvt l=20n nfin=2 $ matches the retiming flop's gates on sampled
Nled_bar_load_n sampled_load sampled_bar vss vss nmos_rvt l=20n nfin=2 $ matches the retiming flop's gates on sampled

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
C1 ref_bar vss {0.15f*wfac*cfac}
C2 ref_in vss {0.15f*wfac*cfac}
C3 div_bar vss {0.15f*wfac*cfac}
C4 div_in vss {0.15f*wfac*cfac}
C5 ref_wins_n vss {0.15f*wfac*cfac}
C6 div_wins_n vss {0.15f*wfac*cfac}
C15 arb_ref_foot vss {0.15f*wfac*cfac}
C16 arb_div_foot vss {0.15f*wfac*cfac}
C17 ref_grant vss {0.15f*wfac*cfac}
C21 div_grant vss {0.15f*wfac*cfac}
C22 any_n vss {0.15f*wfac*cfac}
C27 any_a_top vss {0.15f*wfac*cfac}
C28 any_b_top vss {0.15f*wfac*cfac}
C29 window_d1 vss {0.15f*wfac*cfac}
C62 window_d2 vss {0.15f*wfac*cfac}
C63 any_late vss {0.15f*wfac*cfac}
C64 window_top vss {0.15f*wfac*cfac}
C65 window vss {0.15f*wfac*cfac}
C66 set_ref_n vss {0.15f*wfac*cfac}
C67 set_div_n vss {0.15f*wfac*cfac}
C68 set_ref_foot vss {0.15f*wfac*cfac}
C69 set_div_foot vss {0.15f*wfac*cfac}
C90 sampled vss {0.15f*wfac*cfac}
C91 sampled_bar vss {0.15f*wfac*cfac}
C92 led_foot vss {0.15f*wfac*cfac}
C93 led_bar_foot vss {0.15f*wfac*cfac}
C94 sampled_load vss {0.15f*wfac*cfac}
C7 retime_clock vss {0.15f*wfac*cfac}
C18 retime_d1 vss {0.15f*wfac*cfac}
C19 retime_d2 vss {0.15f*wfac*cfac}
C20 retime_d3 vss {0.15f*wfac*cfac}
C23 div_dummy vss {0.15f*wfac*cfac}
C24 retime_load1 vss {0.15f*wfac*cfac}
C25 retime_load2 vss {0.15f*wfac*cfac}
C26 retime_load3 vss {0.15f*wfac*cfac}
C8 retime_top vss {0.15f*wfac*cfac}
C9 retime_first vss {0.15f*wfac*cfac}
C10 retime_second vss {0.15f*wfac*cfac}
C11 retime_foot2 vss {0.15f*wfac*cfac}
C12 retime_foot3 vss {0.15f*wfac*cfac}
C13 retimed vss {0.15f*wfac*cfac}
C14 late vss {0.15f*wfac*cfac}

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
C70 window1_pstack1 vss {0.02f*cfac}
C71 window1_pstack2 vss {0.02f*cfac}
C72 window1_nstack1 vss {0.02f*cfac}
C73 window1_nstack2 vss {0.02f*cfac}
C74 window2_pstack1 vss {0.02f*cfac}
C75 window2_pstack2 vss {0.02f*cfac}
C76 window2_nstack1 vss {0.02f*cfac}
C77 window2_nstack2 vss {0.02f*cfac}
C78 window3_pstack1 vss {0.02f*cfac}
C79 window3_pstack2 vss {0.02f*cfac}
C80 window3_nstack1 vss {0.02f*cfac}
C81 window3_nstack2 vss {0.02f*cfac}
.ends bbpd
