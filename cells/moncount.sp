.subckt moncount vdd vss clk en clr q0 q1 q2 q3

* CLOCK INPUT
N1 clock_bar clk vdd vdd pmos_slvt l=20n nfin=2 $ same gate as every phase dummy
N2 clock_bar clk vss vss nmos_slvt l=20n nfin=2 $ same gate as every phase dummy
N3 clock clock_bar vdd vdd pmos_rvt l=20n nfin=2 $ drives the eight clock gates of the synchroniser
N4 clock clock_bar vss vss nmos_rvt l=20n nfin=2 $ drives the eight clock gates of the synchroniser

* ENABLE SYNCHRONISER
N5 sync1_top en vdd vdd pmos_rvt l=20n nfin=2 $ stage 1 pull-up, minimum stack
N6 sync1_first clock sync1_top vdd pmos_rvt l=20n nfin=2 $ series with the data pmos, equal size
N7 sync1_first en vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N8 sync1_second clock vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a clock cycle
N9 sync1_second sync1_first sync1_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N10 sync1_foot2 clock vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N11 sync1_out sync1_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N12 sync1_out clock sync1_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N13 sync1_foot3 sync1_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N14 sync1_bar sync1_out vdd vdd pmos_rvt l=20n nfin=1 $ restores the level between the two flops
N15 sync1_bar sync1_out vss vss nmos_rvt l=20n nfin=1 $ restores the level between the two flops
N16 sync2_top sync1_bar vdd vdd pmos_rvt l=20n nfin=2 $ stage 1 pull-up, minimum stack
N17 sync2_first clock sync2_top vdd pmos_rvt l=20n nfin=2 $ series with the data pmos, equal size
N18 sync2_first sync1_bar vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N19 sync2_second clock vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a clock cycle
N20 sync2_second sync2_first sync2_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N21 sync2_foot2 clock vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N22 sync2_out sync2_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N23 sync2_out clock sync2_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N24 sync2_foot3 sync2_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N25 ens sync2_out vdd vdd pmos_rvt l=20n nfin=2 $ static copy of the enable, also hides the stage 3 glitch
N26 ens sync2_out vss vss nmos_rvt l=20n nfin=2 $ static copy of the enable, also hides the stage 3 glitch

* COUNT CLOCK GATE
* ens changes only while clock_bar is low, so the gated clock is parked high with no runt pulse.
N27 count_clock clock_bar vdd vdd pmos_rvt l=20n nfin=2 $ NAND pull-up, parks the count clock high
N28 count_clock ens vdd vdd pmos_rvt l=20n nfin=2 $ NAND pull-up, parks the count clock high
N29 count_clock clock_bar gate_foot vss nmos_rvt l=20n nfin=3 $ series pair sized for equal rise and fall at 4 GHz
N30 gate_foot ens vss vss nmos_rvt l=20n nfin=3 $ series pair sized for equal rise and fall at 4 GHz

* BIT 0
N31 bit0_top state0 vdd vdd pmos_sram l=20n nfin=2 $ stage 1 pull-up, high threshold so a floating low first stage holds through the read
N32 bit0_first count_clock bit0_top vdd pmos_sram l=20n nfin=2 $ series with the data pmos, equal size and threshold
N33 bit0_first state0 vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N34 bit0_second count_clock vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a count clock cycle
N35 bit0_second bit0_first bit0_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N36 bit0_foot2 count_clock vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N37 state0 bit0_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N38 state0 count_clock bit0_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N39 bit0_foot3 bit0_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N40 bit0_second clr vss vss nmos_rvt l=20n nfin=1 $ one fin clears while the clock is parked high, so it never fights the precharge
N79 bit0_second state0 vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for a stored high through the read, lets go as state rises
N41 q0 state0 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input and its wire
N42 q0 state0 vss vss nmos_rvt l=20n nfin=2 $ drives the logic input and its wire

* BIT 1
N43 bit1_top state1 vdd vdd pmos_sram l=20n nfin=2 $ stage 1 pull-up, high threshold so a floating low first stage holds through the read
N44 bit1_first state0 bit1_top vdd pmos_sram l=20n nfin=2 $ series with the data pmos, equal size and threshold
N45 bit1_first state1 vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N46 bit1_second state0 vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a bit cycle
N47 bit1_second bit1_first bit1_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N48 bit1_foot2 state0 vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N49 state1 bit1_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N50 state1 state0 bit1_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N51 bit1_foot3 bit1_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N52 bit1_second clr vss vss nmos_rvt l=20n nfin=1 $ one fin clears while the clock is parked high, so it never fights the precharge
N80 bit1_second state1 vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for a stored high through the read, lets go as state rises
N53 q1 state1 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input and its wire
N54 q1 state1 vss vss nmos_rvt l=20n nfin=2 $ drives the logic input and its wire

* BIT 2
N55 bit2_top state2 vdd vdd pmos_sram l=20n nfin=2 $ stage 1 pull-up, high threshold so a floating low first stage holds through the read
N56 bit2_first state1 bit2_top vdd pmos_sram l=20n nfin=2 $ series with the data pmos, equal size and threshold
N57 bit2_first state2 vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N58 bit2_second state1 vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a bit cycle
N59 bit2_second bit2_first bit2_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N60 bit2_foot2 state1 vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N61 state2 bit2_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N62 state2 state1 bit2_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N63 bit2_foot3 bit2_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N64 bit2_second clr vss vss nmos_rvt l=20n nfin=1 $ one fin clears while the clock is parked high, so it never fights the precharge
N81 bit2_second state2 vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for a stored high through the read, lets go as state rises
N65 q2 state2 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input and its wire
N66 q2 state2 vss vss nmos_rvt l=20n nfin=2 $ drives the logic input and its wire

* BIT 3
N67 bit3_top state3 vdd vdd pmos_sram l=20n nfin=2 $ stage 1 pull-up, high threshold so a floating low first stage holds through the read
N68 bit3_first state2 bit3_top vdd pmos_sram l=20n nfin=2 $ series with the data pmos, equal size and threshold
N69 bit3_first state3 vss vss nmos_rvt l=20n nfin=1 $ one fin, the pmos stack is the slow side
N70 bit3_second state2 vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a bit cycle
N71 bit3_second bit3_first bit3_foot2 vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N72 bit3_foot2 state2 vss vss nmos_rvt l=20n nfin=3 $ evaluates ahead of stage 3 to keep its output glitch small
N73 state3 bit3_second vdd vdd pmos_rvt l=20n nfin=2 $ drives the next clock or data input
N74 state3 state2 bit3_foot3 vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N75 bit3_foot3 bit3_second vss vss nmos_rvt l=20n nfin=2 $ drives the next clock or data input
N76 bit3_second clr vss vss nmos_rvt l=20n nfin=1 $ one fin clears while the clock is parked high, so it never fights the precharge
N82 bit3_second state3 vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for a stored high through the read, lets go as state rises
N77 q3 state3 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input and its wire
N78 q3 state3 vss vss nmos_rvt l=20n nfin=2 $ drives the logic input and its wire

* WIRE LOAD
C1 clock_bar vss {0.15f*wfac*cfac}
C2 clock vss {0.15f*wfac*cfac}
C3 sync1_top vss {0.15f*wfac*cfac}
C4 sync1_first vss {0.15f*wfac*cfac}
C5 sync1_second vss {0.15f*wfac*cfac}
C6 sync1_foot2 vss {0.15f*wfac*cfac}
C7 sync1_foot3 vss {0.15f*wfac*cfac}
C8 sync2_top vss {0.15f*wfac*cfac}
C9 sync2_first vss {0.15f*wfac*cfac}
C10 sync2_second vss {0.15f*wfac*cfac}
C11 sync2_foot2 vss {0.15f*wfac*cfac}
C12 sync2_foot3 vss {0.15f*wfac*cfac}
C13 sync1_out vss {0.15f*wfac*cfac}
C14 sync1_bar vss {0.15f*wfac*cfac}
C15 sync2_out vss {0.15f*wfac*cfac}
C16 ens vss {0.15f*wfac*cfac}
C17 count_clock vss {0.15f*wfac*cfac}
C18 gate_foot vss {0.15f*wfac*cfac}
C19 bit0_top vss {0.15f*wfac*cfac}
C20 bit0_first vss {0.15f*wfac*cfac}
C21 bit0_second vss {0.15f*wfac*cfac}
C22 bit0_foot2 vss {0.15f*wfac*cfac}
C23 bit0_foot3 vss {0.15f*wfac*cfac}
C24 state0 vss {0.15f*wfac*cfac}
C25 bit1_top vss {0.15f*wfac*cfac}
C26 bit1_first vss {0.15f*wfac*cfac}
C27 bit1_second vss {0.15f*wfac*cfac}
C28 bit1_foot2 vss {0.15f*wfac*cfac}
C29 bit1_foot3 vss {0.15f*wfac*cfac}
C30 state1 vss {0.15f*wfac*cfac}
C31 bit2_top vss {0.15f*wfac*cfac}
C32 bit2_first vss {0.15f*wfac*cfac}
C33 bit2_second vss {0.15f*wfac*cfac}
C34 bit2_foot2 vss {0.15f*wfac*cfac}
C35 bit2_foot3 vss {0.15f*wfac*cfac}
C36 state2 vss {0.15f*wfac*cfac}
C37 bit3_top vss {0.15f*wfac*cfac}
C38 bit3_first vss {0.15f*wfac*cfac}
C39 bit3_second vss {0.15f*wfac*cfac}
C40 bit3_foot2 vss {0.15f*wfac*cfac}
C41 bit3_foot3 vss {0.15f*wfac*cfac}
C42 state3 vss {0.15f*wfac*cfac}
.ends moncount
