.subckt moncount vdd vss clk en clr q0 q1 q2 q3

* CLOCK INPUT
N1 clock_bar clk vdd vdd pmos_slvt l=20n nfin=2 $ same gate as every phase dummy
N2 clock_bar clk vss vss nmos_slvt l=20n nfin=2 $ same gate as every phase dummy
N3 clock clock_bar vdd vdd pmos_rvt l=20n nfin=3 $ drives the three synchroniser clocks
N4 clock clock_bar vss vss nmos_rvt l=20n nfin=3 $ drives the three synchroniser clocks

* ENABLE SYNCHRONISER
* All three flops are sense-amplifier flops clocked by the rising clock, as in phase_mux. An en edge on the clock
* edge only delays the decision, because the SR latch holds its old value until one side of the cross-coupled pair
* has fallen, so neither q nor ens ever rests at a mid level. The third flop gives a late sync1 decision a second
* whole cycle to die out in, which the MTBF needs (doc/moncount.md).
Nenp en_n en vdd vdd pmos_lvt l=20n nfin=1 $ complement for the input pair, light load on en
Nenn en_n en vss vss nmos_lvt l=20n nfin=1 $ complement for the input pair, light load on en
Nsync1t sync1tail clock vss vss nmos_lvt l=20n nfin=2 $ tail, carries both sides while they fall together
Nsync1ia sync1left en sync1tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync1ib sync1right en_n sync1tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync1sh sync1left vdd sync1right vss nmos_lvt l=20n nfin=1 $ always on, keeps the low side static after en moves
Nsync1ln sync1high_n sync1low_n sync1left vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync1rn sync1low_n sync1high_n sync1right vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync1lp sync1high_n sync1low_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync1rp sync1low_n sync1high_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync1lc sync1high_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync1rc sync1low_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync1qp sync1q sync1high_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync1qf sync1q sync1q_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1qn sync1q sync1high_n sync1qs vss nmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync1qm sync1qs sync1q_n vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1bp sync1q_n sync1low_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync1bf sync1q_n sync1q vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1bn sync1q_n sync1low_n sync1bs vss nmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync1bm sync1bs sync1q vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
* sync2 samples sync1 on the same clock edge. Its pair has regenerated before sync1's latch moves, and the
* always-on device keeps its low side driven when the input changes after the decision.
Nsync2t sync2tail clock vss vss nmos_lvt l=20n nfin=2 $ tail, carries both sides while they fall together
Nsync2ia sync2left sync1q sync2tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync2ib sync2right sync1q_n sync2tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync2sh sync2left vdd sync2right vss nmos_lvt l=20n nfin=1 $ always on, keeps the low side static after sync1 moves
Nsync2ln sync2high_n sync2low_n sync2left vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync2rn sync2low_n sync2high_n sync2right vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync2lp sync2high_n sync2low_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync2rp sync2low_n sync2high_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync2lc sync2high_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync2rc sync2low_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync2qp sync2q sync2high_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync2qf sync2q sync2q_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2qn sync2q sync2high_n sync2qs vss nmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync2qm sync2qs sync2q_n vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2bp sync2q_n sync2low_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync2bf sync2q_n sync2q vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2bn sync2q_n sync2low_n sync2bs vss nmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync2bm sync2bs sync2q vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
* sync3 samples sync2 in the same way.
Nsync3t sync3tail clock vss vss nmos_lvt l=20n nfin=2 $ tail, carries both sides while they fall together
Nsync3ia sync3left sync2q sync3tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync3ib sync3right sync2q_n sync3tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync3sh sync3left vdd sync3right vss nmos_lvt l=20n nfin=1 $ always on, keeps the low side static after sync2 moves
Nsync3ln sync3high_n sync3low_n sync3left vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync3rn sync3low_n sync3high_n sync3right vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync3lp sync3high_n sync3low_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync3rp sync3low_n sync3high_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync3lc sync3high_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync3rc sync3low_n clock vdd vdd pmos_lvt l=20n nfin=1 $ precharge while the clock is low
Nsync3qp sync3q sync3high_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync3qf sync3q sync3q_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync3qn sync3q sync3high_n sync3qs vss nmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync3qm sync3qs sync3q_n vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync3bp sync3q_n sync3low_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync3bf sync3q_n sync3q vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync3bn sync3q_n sync3low_n sync3bs vss nmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync3bm sync3bs sync3q vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
N25 ens sync3q_n vdd vdd pmos_rvt l=20n nfin=2 $ static copy of the enable for the clock gate
N26 ens sync3q_n vss vss nmos_rvt l=20n nfin=2 $ static copy of the enable for the clock gate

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
N79 bit0_keep state0 vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper for a stored high through the read, two gates in series keep it weak
N83 bit0_second state0 bit0_keep vdd pmos_rvt l=20n nfin=1 $ keeper's second gate, lets go as state rises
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
N80 bit1_keep state1 vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper for a stored high through the read, two gates in series keep it weak
N84 bit1_second state1 bit1_keep vdd pmos_rvt l=20n nfin=1 $ keeper's second gate, lets go as state rises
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
N81 bit2_keep state2 vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper for a stored high through the read, two gates in series keep it weak
N85 bit2_second state2 bit2_keep vdd pmos_rvt l=20n nfin=1 $ keeper's second gate, lets go as state rises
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
N82 bit3_keep state3 vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper for a stored high through the read, two gates in series keep it weak
N86 bit3_second state3 bit3_keep vdd pmos_rvt l=20n nfin=1 $ keeper's second gate, lets go as state rises
N77 q3 state3 vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic input and its wire
N78 q3 state3 vss vss nmos_rvt l=20n nfin=2 $ drives the logic input and its wire

* WIRE LOAD
C1 clock_bar vss {0.15f*wfac*cfac}
C2 clock vss {0.15f*wfac*cfac}
Cwen_n en_n vss {0.15f*wfac*cfac}
Cwsync1tail sync1tail vss {0.15f*wfac*cfac}
Cwsync1left sync1left vss {0.15f*wfac*cfac}
Cwsync1right sync1right vss {0.15f*wfac*cfac}
Cwsync1high_n sync1high_n vss {0.15f*wfac*cfac}
Cwsync1low_n sync1low_n vss {0.15f*wfac*cfac}
Cwsync1q sync1q vss {0.15f*wfac*cfac}
Cwsync1q_n sync1q_n vss {0.15f*wfac*cfac}
Cwsync1qs sync1qs vss {0.15f*wfac*cfac}
Cwsync1bs sync1bs vss {0.15f*wfac*cfac}
Cwsync2tail sync2tail vss {0.15f*wfac*cfac}
Cwsync2left sync2left vss {0.15f*wfac*cfac}
Cwsync2right sync2right vss {0.15f*wfac*cfac}
Cwsync2high_n sync2high_n vss {0.15f*wfac*cfac}
Cwsync2low_n sync2low_n vss {0.15f*wfac*cfac}
Cwsync2q sync2q vss {0.15f*wfac*cfac}
Cwsync2q_n sync2q_n vss {0.15f*wfac*cfac}
Cwsync2qs sync2qs vss {0.15f*wfac*cfac}
Cwsync2bs sync2bs vss {0.15f*wfac*cfac}
Cwsync3tail sync3tail vss {0.15f*wfac*cfac}
Cwsync3left sync3left vss {0.15f*wfac*cfac}
Cwsync3right sync3right vss {0.15f*wfac*cfac}
Cwsync3high_n sync3high_n vss {0.15f*wfac*cfac}
Cwsync3low_n sync3low_n vss {0.15f*wfac*cfac}
Cwsync3q sync3q vss {0.15f*wfac*cfac}
Cwsync3q_n sync3q_n vss {0.15f*wfac*cfac}
Cwsync3qs sync3qs vss {0.15f*wfac*cfac}
Cwsync3bs sync3bs vss {0.15f*wfac*cfac}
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

* SHARED DIFFUSION OF THE KEEPER STACKS
* The kit's cards give an inner stack node no junction capacitance, so each carries an estimated 0.02 fF of its
* own diffusion. It is no wire, so it does not scale with wfac.
C43 bit0_keep vss {0.02f*cfac}
C44 bit1_keep vss {0.02f*cfac}
C45 bit2_keep vss {0.02f*cfac}
C46 bit3_keep vss {0.02f*cfac}
.ends moncount
