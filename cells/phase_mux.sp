.subckt phase_mux vdd vss rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rot tc mux_out

* RESET AND TC BUFFERS
Nrstp rst rst_n vdd vdd pmos_lvt l=20n nfin=1 $ static reset, any size
Nrstn rst rst_n vss vss nmos_lvt l=20n nfin=1 $ static reset, any size
Ntcap tc_b tc vdd vdd pmos_lvt l=20n nfin=2 $ drives the second synchroniser clock
Ntcan tc_b tc vss vss nmos_lvt l=20n nfin=2 $ drives the second synchroniser clock
Ntcbp tc_buf tc_b vdd vdd pmos_lvt l=20n nfin=2 $ drives a flop clock and the sample gate
Ntcbn tc_buf tc_b vss vss nmos_lvt l=20n nfin=2 $ drives a flop clock and the sample gate

* ROT SYNCHRONISER
* rot is sampled as tc rises, seven mux_out cycles after div rises and so far from the reference edge.
* Both flops are sense-amplifier flops. The cross-coupled pair regenerates a rot edge that lands on the clock edge
* within a few tens of ps, and the SR latch behind it holds the old value until one side has fallen, so neither
* output ever rests at a mid level.
Nrotp rot_n rot vdd vdd pmos_lvt l=20n nfin=1 $ complement for the input pair, light load on rot
Nrotn rot_n rot vss vss nmos_lvt l=20n nfin=1 $ complement for the input pair, light load on rot
Nsync1t sync1tail tc_buf vss vss nmos_lvt l=20n nfin=2 $ tail, carries both sides while they fall together
Nsync1ia sync1left rot sync1tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync1ib sync1right rot_n sync1tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync1sh sync1left vdd sync1right vss nmos_lvt l=20n nfin=1 $ always on, keeps the low side static after rot moves
Nsync1ln sync1high_n sync1low_n sync1left vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync1rn sync1low_n sync1high_n sync1right vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync1lp sync1high_n sync1low_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync1rp sync1low_n sync1high_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync1lc sync1high_n tc_buf vdd vdd pmos_lvt l=20n nfin=1 $ precharge while tc is low
Nsync1rc sync1low_n tc_buf vdd vdd pmos_lvt l=20n nfin=1 $ precharge while tc is low
Nsync1qp sync1q sync1high_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync1qf sync1q sync1q_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1qn sync1q sync1high_n sync1qs vss nmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync1qm sync1qs sync1q_n vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1bp sync1q_n sync1low_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync1bf sync1q_n sync1q vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1br sync1q_n rst_n vdd vdd pmos_lvt l=20n nfin=1 $ reset sets q_n, which clears q while tc is low
Nsync1bn sync1q_n sync1low_n sync1bs vss nmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync1bm sync1bs sync1q sync1bt vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync1bc sync1bt rst_n vss vss nmos_lvt l=20n nfin=1 $ reset cut-off
* sync2 needs no reset of its own: tc is low in reset, so it evaluates the cleared sync1 the whole time.
Nsync2t sync2tail tc_b vss vss nmos_lvt l=20n nfin=2 $ tail, carries both sides while they fall together
Nsync2ia sync2left sync1q sync2tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync2ib sync2right sync1q_n sync2tail vss nmos_lvt l=20n nfin=2 $ input pair
Nsync2sh sync2left vdd sync2right vss nmos_lvt l=20n nfin=1 $ always on, keeps the low side static for 15 cycles
Nsync2ln sync2high_n sync2low_n sync2left vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync2rn sync2low_n sync2high_n sync2right vss nmos_lvt l=20n nfin=2 $ cross-coupled pair, regenerates
Nsync2lp sync2high_n sync2low_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync2rp sync2low_n sync2high_n vdd vdd pmos_lvt l=20n nfin=1 $ cross-coupled pair, regenerates
Nsync2lc sync2high_n tc_b vdd vdd pmos_lvt l=20n nfin=1 $ precharge while tc is high
Nsync2rc sync2low_n tc_b vdd vdd pmos_lvt l=20n nfin=1 $ precharge while tc is high
Nsync2qp sync2q sync2high_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync2qf sync2q sync2q_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2qn sync2q sync2high_n sync2qs vss nmos_lvt l=20n nfin=1 $ SR latch, q set by high_n
Nsync2qm sync2qs sync2q_n vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2bp sync2q_n sync2low_n vdd vdd pmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync2bf sync2q_n sync2q vdd vdd pmos_lvt l=20n nfin=1 $ SR latch feedback
Nsync2bn sync2q_n sync2low_n sync2bs vss nmos_lvt l=20n nfin=1 $ SR latch, q_n set by low_n
Nsync2bm sync2bs sync2q vss vss nmos_lvt l=20n nfin=1 $ SR latch feedback

* SHIFT PULSE
* shift is high for exactly one mux_out cycle, from the falling edge after tc to the next falling edge.
Nshift1xs shift1xc sync2q vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, a full cycle to settle
Nshift1xt shift1xc tc_buf vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up, a full cycle to settle
Nshift1xc shift1x mux_out shift1xc vdd pmos_lvt l=20n nfin=1 $ clock device next to x, so tc falling cannot share charge into it
Nshift1xn shift1x tc_buf shift1xm vss nmos_lvt l=20n nfin=1 $ NAND pull-down, a full cycle to settle
Nshift1xm shift1xm sync2q vss vss nmos_lvt l=20n nfin=1 $ NAND pull-down, a full cycle to settle
Nshift1yp shift1y mux_out shift1yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nshift1yn shift1y shift1x shift1ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nshift1yc shift1ys mux_out vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nshift1yr shift1yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nshift1yq shift1y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nshift1zp shift1z shift1y vdd vdd pmos_lvt l=20n nfin=2 $ drives one half-cycle path
Nshift1zn shift1z shift1y shift1zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nshift1zc shift1zs mux_out vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nshift2xp shift2xc shift1z vdd vdd pmos_lvt l=20n nfin=1 $ data pull-up, half a cycle to settle
Nshift2xc shift2x mux_b shift2xc vdd pmos_lvt l=20n nfin=1 $ clock device next to x, so the stack cannot share charge into it
Nshift2xn shift2x shift1z vss vss nmos_lvt l=20n nfin=1 $ data pull-down, half a cycle to settle
Nshift2yp shift2y mux_b vdd vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nshift2yn shift2y shift2x shift2ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nshift2yc shift2ys mux_b vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nshift2yr shift2y rst_n vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up, static only
Nshift2zp shift2z shift2y shift2zt vdd pmos_lvt l=20n nfin=2 $ feeds the shift buffers
Nshift2zr shift2zt rst vdd vdd pmos_lvt l=20n nfin=2 $ reset cut-off in series with the pull-up
Nshift2zn shift2z shift2y shift2zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nshift2zc shift2zs mux_b vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nshift2zq shift2z rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nshbp shift_b shift2z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to ten enable flops
Nshbn shift_b shift2z vss vss nmos_lvt l=20n nfin=2 $ fans out to ten enable flops
Nshap shift shift_b vdd vdd pmos_lvt l=20n nfin=2 $ fans out to ten enable flops
Nshan shift shift_b vss vss nmos_lvt l=20n nfin=2 $ fans out to ten enable flops

* ENABLE FLOPS
* Each flop is clocked by the complement of its own phase, so its enable only moves while that phase is low.
* The first stage picks the next enable, en[j+1] while shift is high and en[j] otherwise.
* input 0, clocked by ph5
Nen0_xs en0xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen0_xu en0xm en1 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen0_xb en0xc shift_b en0xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen0_xh en0xc en0 en0xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen0_xc en0x ph5 en0xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen0_xr en0x shift en0xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen0_xv en0xr en1 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen0_xk en0x shift_b en0xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen0_xe en0xh en0 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen0_yp en0y ph5 vdd vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen0_yn en0y en0x en0ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen0_yc en0ys ph5 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen0_yr en0y rst_n vdd vdd pmos_lvt l=20n nfin=1 $ reset pull-up, static only
Nen0_zp en0z en0y en0zt vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen0_zr en0zt rst vdd vdd pmos_lvt l=20n nfin=2 $ reset cut-off in series with the pull-up
Nen0_zn en0z en0y en0zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen0_zc en0zs ph5 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen0_zq en0z rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen0_op en0 en0z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen0_on en0 en0z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 1, clocked by ph6
Nen1_xs en1xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen1_xu en1xm en2 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen1_xb en1xc shift_b en1xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen1_xh en1xc en1 en1xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen1_xc en1x ph6 en1xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen1_xr en1x shift en1xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen1_xv en1xr en2 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen1_xk en1x shift_b en1xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen1_xe en1xh en1 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen1_yp en1y ph6 en1yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen1_yn en1y en1x en1ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen1_yc en1ys ph6 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen1_yr en1yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen1_yq en1y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen1_zp en1z en1y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen1_zn en1z en1y en1zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen1_zc en1zs ph6 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen1_op en1 en1z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen1_on en1 en1z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 2, clocked by ph7
Nen2_xs en2xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen2_xu en2xm en3 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen2_xb en2xc shift_b en2xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen2_xh en2xc en2 en2xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen2_xc en2x ph7 en2xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen2_xr en2x shift en2xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen2_xv en2xr en3 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen2_xk en2x shift_b en2xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen2_xe en2xh en2 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen2_yp en2y ph7 en2yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen2_yn en2y en2x en2ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen2_yc en2ys ph7 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen2_yr en2yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen2_yq en2y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen2_zp en2z en2y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen2_zn en2z en2y en2zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen2_zc en2zs ph7 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen2_op en2 en2z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen2_on en2 en2z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 3, clocked by ph8
Nen3_xs en3xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen3_xu en3xm en4 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen3_xb en3xc shift_b en3xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen3_xh en3xc en3 en3xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen3_xc en3x ph8 en3xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen3_xr en3x shift en3xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen3_xv en3xr en4 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen3_xk en3x shift_b en3xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen3_xe en3xh en3 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen3_yp en3y ph8 en3yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen3_yn en3y en3x en3ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen3_yc en3ys ph8 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen3_yr en3yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen3_yq en3y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen3_zp en3z en3y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen3_zn en3z en3y en3zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen3_zc en3zs ph8 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen3_op en3 en3z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen3_on en3 en3z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 4, clocked by ph9
Nen4_xs en4xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen4_xu en4xm en5 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen4_xb en4xc shift_b en4xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen4_xh en4xc en4 en4xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen4_xc en4x ph9 en4xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen4_xr en4x shift en4xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen4_xv en4xr en5 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen4_xk en4x shift_b en4xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen4_xe en4xh en4 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen4_yp en4y ph9 en4yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen4_yn en4y en4x en4ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen4_yc en4ys ph9 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen4_yr en4yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen4_yq en4y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen4_zp en4z en4y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen4_zn en4z en4y en4zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen4_zc en4zs ph9 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen4_op en4 en4z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen4_on en4 en4z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 5, clocked by ph0
Nen5_xs en5xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen5_xu en5xm en6 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen5_xb en5xc shift_b en5xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen5_xh en5xc en5 en5xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen5_xc en5x ph0 en5xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen5_xr en5x shift en5xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen5_xv en5xr en6 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen5_xk en5x shift_b en5xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen5_xe en5xh en5 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen5_yp en5y ph0 en5yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen5_yn en5y en5x en5ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen5_yc en5ys ph0 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen5_yr en5yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen5_yq en5y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen5_zp en5z en5y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen5_zn en5z en5y en5zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen5_zc en5zs ph0 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen5_op en5 en5z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen5_on en5 en5z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 6, clocked by ph1
Nen6_xs en6xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen6_xu en6xm en7 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen6_xb en6xc shift_b en6xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen6_xh en6xc en6 en6xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen6_xc en6x ph1 en6xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen6_xr en6x shift en6xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen6_xv en6xr en7 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen6_xk en6x shift_b en6xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen6_xe en6xh en6 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen6_yp en6y ph1 en6yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen6_yn en6y en6x en6ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen6_yc en6ys ph1 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen6_yr en6yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen6_yq en6y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen6_zp en6z en6y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen6_zn en6z en6y en6zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen6_zc en6zs ph1 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen6_op en6 en6z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen6_on en6 en6z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 7, clocked by ph2
Nen7_xs en7xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen7_xu en7xm en8 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen7_xb en7xc shift_b en7xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen7_xh en7xc en7 en7xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen7_xc en7x ph2 en7xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen7_xr en7x shift en7xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen7_xv en7xr en8 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen7_xk en7x shift_b en7xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen7_xe en7xh en7 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen7_yp en7y ph2 en7yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen7_yn en7y en7x en7ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen7_yc en7ys ph2 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen7_yr en7yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen7_yq en7y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen7_zp en7z en7y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen7_zn en7z en7y en7zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen7_zc en7zs ph2 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen7_op en7 en7z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen7_on en7 en7z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 8, clocked by ph3
Nen8_xs en8xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen8_xu en8xm en9 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen8_xb en8xc shift_b en8xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen8_xh en8xc en8 en8xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen8_xc en8x ph3 en8xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen8_xr en8x shift en8xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen8_xv en8xr en9 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen8_xk en8x shift_b en8xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen8_xe en8xh en8 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen8_yp en8y ph3 en8yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen8_yn en8y en8x en8ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen8_yc en8ys ph3 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen8_yr en8yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen8_yq en8y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen8_zp en8z en8y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen8_zn en8z en8y en8zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen8_zc en8zs ph3 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen8_op en8 en8z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen8_on en8 en8z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
* input 9, clocked by ph4
Nen9_xs en9xm shift vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen9_xu en9xm en0 vdd vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen9_xb en9xc shift_b en9xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen9_xh en9xc en9 en9xm vdd pmos_lvt l=20n nfin=1 $ next-enable pull-up, settles in a cycle
Nen9_xc en9x ph4 en9xc vdd pmos_lvt l=20n nfin=2 $ clock device next to x, so a shift edge cannot share charge into it
Nen9_xr en9x shift en9xr vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen9_xv en9xr en0 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen9_xk en9x shift_b en9xh vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen9_xe en9xh en9 vss vss nmos_lvt l=20n nfin=1 $ next-enable pull-down, settles in a cycle
Nen9_yp en9y ph4 en9yp vdd pmos_lvt l=20n nfin=1 $ precharge while clock is low
Nen9_yn en9y en9x en9ys vss nmos_lvt l=20n nfin=2 $ fast evaluate keeps the stage-3 dip short
Nen9_yc en9ys ph4 vss vss nmos_lvt l=20n nfin=2 $ clocked foot, same as the evaluate device
Nen9_yr en9yp rst vdd vdd pmos_lvt l=20n nfin=1 $ reset cut-off in the precharge path
Nen9_yq en9y rst vss vss nmos_lvt l=20n nfin=1 $ reset pull-down, static only
Nen9_zp en9z en9y vdd vdd pmos_lvt l=20n nfin=2 $ drives only the output inverter
Nen9_zn en9z en9y en9zs vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nen9_zc en9zs ph4 vss vss nmos_lvt l=20n nfin=2 $ clocked foot
Nen9_op en9 en9z vdd vdd pmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs
Nen9_on en9 en9z vss vss nmos_lvt l=20n nfin=2 $ fans out to the mux and two flop inputs

* SELECT AND MERGE
* Each AOI pairs complementary phases and splits its pull-up into two stacks of opposite order, and the NAND5
* is five stacks with the inputs rotated, so every phase sees the same path to mux_out.
Nm0na select0 ph0 select0a vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm0ea select0a en0 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm0nb select0 ph5 select0b vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm0eb select0b en5 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm0p0f select0m0 ph0 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0e0f select0m0 en0 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0p0s select0 ph5 select0m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0e0s select0 en5 select0m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0p1f select0m1 ph5 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0e1f select0m1 en5 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0p1s select0 ph0 select0m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm0e1s select0 en0 select0m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1na select1 ph1 select1a vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm1ea select1a en1 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm1nb select1 ph6 select1b vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm1eb select1b en6 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm1p0f select1m0 ph1 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1e0f select1m0 en1 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1p0s select1 ph6 select1m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1e0s select1 en6 select1m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1p1f select1m1 ph6 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1e1f select1m1 en6 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1p1s select1 ph1 select1m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm1e1s select1 en1 select1m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2na select2 ph2 select2a vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm2ea select2a en2 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm2nb select2 ph7 select2b vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm2eb select2b en7 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm2p0f select2m0 ph2 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2e0f select2m0 en2 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2p0s select2 ph7 select2m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2e0s select2 en7 select2m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2p1f select2m1 ph7 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2e1f select2m1 en7 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2p1s select2 ph2 select2m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm2e1s select2 en2 select2m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3na select3 ph3 select3a vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm3ea select3a en3 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm3nb select3 ph8 select3b vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm3eb select3b en8 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm3p0f select3m0 ph3 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3e0f select3m0 en3 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3p0s select3 ph8 select3m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3e0s select3 en8 select3m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3p1f select3m1 ph8 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3e1f select3m1 en8 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3p1s select3 ph3 select3m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm3e1s select3 en3 select3m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4na select4 ph4 select4a vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm4ea select4a en4 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm4nb select4 ph9 select4b vss nmos_lvt l=20n nfin=2 $ phase nearest the output, every phase the same device
Nm4eb select4b en9 vss vss nmos_lvt l=20n nfin=2 $ enable foot, held on while selected
Nm4p0f select4m0 ph4 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4e0f select4m0 en4 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4p0s select4 ph9 select4m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4e0s select4 en9 select4m0 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4p1f select4m1 ph9 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4e1f select4m1 en9 vdd vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4p1s select4 ph4 select4m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Nm4e1s select4 en4 select4m1 vdd pmos_lvt l=20n nfin=1 $ half of the split pull-up
Ng0p merged select0 vdd vdd pmos_lvt l=20n nfin=2 $ rising output edge is the counted edge
Ng1p merged select1 vdd vdd pmos_lvt l=20n nfin=2 $ rising output edge is the counted edge
Ng2p merged select2 vdd vdd pmos_lvt l=20n nfin=2 $ rising output edge is the counted edge
Ng3p merged select3 vdd vdd pmos_lvt l=20n nfin=2 $ rising output edge is the counted edge
Ng4p merged select4 vdd vdd pmos_lvt l=20n nfin=2 $ rising output edge is the counted edge
Ng00n merged select0 merged01 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng01n merged01 select1 merged02 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng02n merged02 select2 merged03 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng03n merged03 select3 merged04 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng04n merged04 select4 vss vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng10n merged select1 merged11 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng11n merged11 select2 merged12 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng12n merged12 select3 merged13 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng13n merged13 select4 merged14 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng14n merged14 select0 vss vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng20n merged select2 merged21 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng21n merged21 select3 merged22 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng22n merged22 select4 merged23 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng23n merged23 select0 merged24 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng24n merged24 select1 vss vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng30n merged select3 merged31 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng31n merged31 select4 merged32 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng32n merged32 select0 merged33 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng33n merged33 select1 merged34 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng34n merged34 select2 vss vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng40n merged select4 merged41 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng41n merged41 select0 merged42 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng42n merged42 select1 merged43 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng43n merged43 select2 merged44 vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Ng44n merged44 select3 vss vss nmos_lvt l=20n nfin=1 $ one of five rotated stacks
Nobp mux_b merged vdd vdd pmos_lvt l=20n nfin=3 $ clocks the retiming flop and the output stage
Nobn mux_b merged vss vss nmos_lvt l=20n nfin=2 $ clocks the retiming flop and the output stage
Noap mux_out mux_b vdd vdd pmos_lvt l=20n nfin=4 $ drives the divider, a flop clock and the port wire
Noan mux_out mux_b vss vss nmos_lvt l=20n nfin=3 $ drives the divider, a flop clock and the port wire

* WIRE LOAD
Cwrst rst vss {0.15f*wfac*cfac} $ local wire load
Cwtc_b tc_b vss {0.15f*wfac*cfac} $ local wire load
Cwtc_buf tc_buf vss {0.15f*wfac*cfac} $ local wire load
Cwrot_n rot_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync1tail sync1tail vss {0.15f*wfac*cfac} $ local wire load
Cwsync1left sync1left vss {0.15f*wfac*cfac} $ local wire load
Cwsync1right sync1right vss {0.15f*wfac*cfac} $ local wire load
Cwsync1high_n sync1high_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync1low_n sync1low_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync1q sync1q vss {0.15f*wfac*cfac} $ local wire load
Cwsync1q_n sync1q_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync1qs sync1qs vss {0.15f*wfac*cfac} $ local wire load
Cwsync1bs sync1bs vss {0.15f*wfac*cfac} $ local wire load
Cwsync2tail sync2tail vss {0.15f*wfac*cfac} $ local wire load
Cwsync2left sync2left vss {0.15f*wfac*cfac} $ local wire load
Cwsync2right sync2right vss {0.15f*wfac*cfac} $ local wire load
Cwsync2high_n sync2high_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync2low_n sync2low_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync2q sync2q vss {0.15f*wfac*cfac} $ local wire load
Cwsync2q_n sync2q_n vss {0.15f*wfac*cfac} $ local wire load
Cwsync2qs sync2qs vss {0.15f*wfac*cfac} $ local wire load
Cwsync2bs sync2bs vss {0.15f*wfac*cfac} $ local wire load
Cwsync1bt sync1bt vss {0.15f*wfac*cfac} $ local wire load
Cwshift1x shift1x vss {0.15f*wfac*cfac} $ local wire load
Cwshift1xc shift1xc vss {0.15f*wfac*cfac} $ local wire load
Cwshift1xm shift1xm vss {0.15f*wfac*cfac} $ local wire load
Cwshift1y shift1y vss {0.15f*wfac*cfac} $ local wire load
Cwshift1ys shift1ys vss {0.15f*wfac*cfac} $ local wire load
Cwshift1yp shift1yp vss {0.15f*wfac*cfac} $ local wire load
Cwshift1z shift1z vss {0.15f*wfac*cfac} $ local wire load
Cwshift1zs shift1zs vss {0.15f*wfac*cfac} $ local wire load
Cwshift2x shift2x vss {0.15f*wfac*cfac} $ local wire load
Cwshift2xc shift2xc vss {0.15f*wfac*cfac} $ local wire load
Cwshift2y shift2y vss {0.15f*wfac*cfac} $ local wire load
Cwshift2ys shift2ys vss {0.15f*wfac*cfac} $ local wire load
Cwshift2z shift2z vss {0.15f*wfac*cfac} $ local wire load
Cwshift2zs shift2zs vss {0.15f*wfac*cfac} $ local wire load
Cwshift2zt shift2zt vss {0.15f*wfac*cfac} $ local wire load
Cwshift shift vss {0.15f*wfac*cfac} $ local wire load
Cwshift_b shift_b vss {0.15f*wfac*cfac} $ local wire load
Cwen0x en0x vss {0.15f*wfac*cfac} $ local wire load
Cwen0xc en0xc vss {0.15f*wfac*cfac} $ local wire load
Cwen0xm en0xm vss {0.15f*wfac*cfac} $ local wire load
Cwen0xr en0xr vss {0.15f*wfac*cfac} $ local wire load
Cwen0xh en0xh vss {0.15f*wfac*cfac} $ local wire load
Cwen0y en0y vss {0.15f*wfac*cfac} $ local wire load
Cwen0ys en0ys vss {0.15f*wfac*cfac} $ local wire load
Cwen0z en0z vss {0.15f*wfac*cfac} $ local wire load
Cwen0zs en0zs vss {0.15f*wfac*cfac} $ local wire load
Cwen0zt en0zt vss {0.15f*wfac*cfac} $ local wire load
Cwen0 en0 vss {0.15f*wfac*cfac} $ local wire load
Cwen1x en1x vss {0.15f*wfac*cfac} $ local wire load
Cwen1xc en1xc vss {0.15f*wfac*cfac} $ local wire load
Cwen1xm en1xm vss {0.15f*wfac*cfac} $ local wire load
Cwen1xr en1xr vss {0.15f*wfac*cfac} $ local wire load
Cwen1xh en1xh vss {0.15f*wfac*cfac} $ local wire load
Cwen1y en1y vss {0.15f*wfac*cfac} $ local wire load
Cwen1ys en1ys vss {0.15f*wfac*cfac} $ local wire load
Cwen1yp en1yp vss {0.15f*wfac*cfac} $ local wire load
Cwen1z en1z vss {0.15f*wfac*cfac} $ local wire load
Cwen1zs en1zs vss {0.15f*wfac*cfac} $ local wire load
Cwen1 en1 vss {0.15f*wfac*cfac} $ local wire load
Cwen2x en2x vss {0.15f*wfac*cfac} $ local wire load
Cwen2xc en2xc vss {0.15f*wfac*cfac} $ local wire load
Cwen2xm en2xm vss {0.15f*wfac*cfac} $ local wire load
Cwen2xr en2xr vss {0.15f*wfac*cfac} $ local wire load
Cwen2xh en2xh vss {0.15f*wfac*cfac} $ local wire load
Cwen2y en2y vss {0.15f*wfac*cfac} $ local wire load
Cwen2ys en2ys vss {0.15f*wfac*cfac} $ local wire load
Cwen2yp en2yp vss {0.15f*wfac*cfac} $ local wire load
Cwen2z en2z vss {0.15f*wfac*cfac} $ local wire load
Cwen2zs en2zs vss {0.15f*wfac*cfac} $ local wire load
Cwen2 en2 vss {0.15f*wfac*cfac} $ local wire load
Cwen3x en3x vss {0.15f*wfac*cfac} $ local wire load
Cwen3xc en3xc vss {0.15f*wfac*cfac} $ local wire load
Cwen3xm en3xm vss {0.15f*wfac*cfac} $ local wire load
Cwen3xr en3xr vss {0.15f*wfac*cfac} $ local wire load
Cwen3xh en3xh vss {0.15f*wfac*cfac} $ local wire load
Cwen3y en3y vss {0.15f*wfac*cfac} $ local wire load
Cwen3ys en3ys vss {0.15f*wfac*cfac} $ local wire load
Cwen3yp en3yp vss {0.15f*wfac*cfac} $ local wire load
Cwen3z en3z vss {0.15f*wfac*cfac} $ local wire load
Cwen3zs en3zs vss {0.15f*wfac*cfac} $ local wire load
Cwen3 en3 vss {0.15f*wfac*cfac} $ local wire load
Cwen4x en4x vss {0.15f*wfac*cfac} $ local wire load
Cwen4xc en4xc vss {0.15f*wfac*cfac} $ local wire load
Cwen4xm en4xm vss {0.15f*wfac*cfac} $ local wire load
Cwen4xr en4xr vss {0.15f*wfac*cfac} $ local wire load
Cwen4xh en4xh vss {0.15f*wfac*cfac} $ local wire load
Cwen4y en4y vss {0.15f*wfac*cfac} $ local wire load
Cwen4ys en4ys vss {0.15f*wfac*cfac} $ local wire load
Cwen4yp en4yp vss {0.15f*wfac*cfac} $ local wire load
Cwen4z en4z vss {0.15f*wfac*cfac} $ local wire load
Cwen4zs en4zs vss {0.15f*wfac*cfac} $ local wire load
Cwen4 en4 vss {0.15f*wfac*cfac} $ local wire load
Cwen5x en5x vss {0.15f*wfac*cfac} $ local wire load
Cwen5xc en5xc vss {0.15f*wfac*cfac} $ local wire load
Cwen5xm en5xm vss {0.15f*wfac*cfac} $ local wire load
Cwen5xr en5xr vss {0.15f*wfac*cfac} $ local wire load
Cwen5xh en5xh vss {0.15f*wfac*cfac} $ local wire load
Cwen5y en5y vss {0.15f*wfac*cfac} $ local wire load
Cwen5ys en5ys vss {0.15f*wfac*cfac} $ local wire load
Cwen5yp en5yp vss {0.15f*wfac*cfac} $ local wire load
Cwen5z en5z vss {0.15f*wfac*cfac} $ local wire load
Cwen5zs en5zs vss {0.15f*wfac*cfac} $ local wire load
Cwen5 en5 vss {0.15f*wfac*cfac} $ local wire load
Cwen6x en6x vss {0.15f*wfac*cfac} $ local wire load
Cwen6xc en6xc vss {0.15f*wfac*cfac} $ local wire load
Cwen6xm en6xm vss {0.15f*wfac*cfac} $ local wire load
Cwen6xr en6xr vss {0.15f*wfac*cfac} $ local wire load
Cwen6xh en6xh vss {0.15f*wfac*cfac} $ local wire load
Cwen6y en6y vss {0.15f*wfac*cfac} $ local wire load
Cwen6ys en6ys vss {0.15f*wfac*cfac} $ local wire load
Cwen6yp en6yp vss {0.15f*wfac*cfac} $ local wire load
Cwen6z en6z vss {0.15f*wfac*cfac} $ local wire load
Cwen6zs en6zs vss {0.15f*wfac*cfac} $ local wire load
Cwen6 en6 vss {0.15f*wfac*cfac} $ local wire load
Cwen7x en7x vss {0.15f*wfac*cfac} $ local wire load
Cwen7xc en7xc vss {0.15f*wfac*cfac} $ local wire load
Cwen7xm en7xm vss {0.15f*wfac*cfac} $ local wire load
Cwen7xr en7xr vss {0.15f*wfac*cfac} $ local wire load
Cwen7xh en7xh vss {0.15f*wfac*cfac} $ local wire load
Cwen7y en7y vss {0.15f*wfac*cfac} $ local wire load
Cwen7ys en7ys vss {0.15f*wfac*cfac} $ local wire load
Cwen7yp en7yp vss {0.15f*wfac*cfac} $ local wire load
Cwen7z en7z vss {0.15f*wfac*cfac} $ local wire load
Cwen7zs en7zs vss {0.15f*wfac*cfac} $ local wire load
Cwen7 en7 vss {0.15f*wfac*cfac} $ local wire load
Cwen8x en8x vss {0.15f*wfac*cfac} $ local wire load
Cwen8xc en8xc vss {0.15f*wfac*cfac} $ local wire load
Cwen8xm en8xm vss {0.15f*wfac*cfac} $ local wire load
Cwen8xr en8xr vss {0.15f*wfac*cfac} $ local wire load
Cwen8xh en8xh vss {0.15f*wfac*cfac} $ local wire load
Cwen8y en8y vss {0.15f*wfac*cfac} $ local wire load
Cwen8ys en8ys vss {0.15f*wfac*cfac} $ local wire load
Cwen8yp en8yp vss {0.15f*wfac*cfac} $ local wire load
Cwen8z en8z vss {0.15f*wfac*cfac} $ local wire load
Cwen8zs en8zs vss {0.15f*wfac*cfac} $ local wire load
Cwen8 en8 vss {0.15f*wfac*cfac} $ local wire load
Cwen9x en9x vss {0.15f*wfac*cfac} $ local wire load
Cwen9xc en9xc vss {0.15f*wfac*cfac} $ local wire load
Cwen9xm en9xm vss {0.15f*wfac*cfac} $ local wire load
Cwen9xr en9xr vss {0.15f*wfac*cfac} $ local wire load
Cwen9xh en9xh vss {0.15f*wfac*cfac} $ local wire load
Cwen9y en9y vss {0.15f*wfac*cfac} $ local wire load
Cwen9ys en9ys vss {0.15f*wfac*cfac} $ local wire load
Cwen9yp en9yp vss {0.15f*wfac*cfac} $ local wire load
Cwen9z en9z vss {0.15f*wfac*cfac} $ local wire load
Cwen9zs en9zs vss {0.15f*wfac*cfac} $ local wire load
Cwen9 en9 vss {0.15f*wfac*cfac} $ local wire load
Cwselect0m0 select0m0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect0m1 select0m1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect0 select0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect0a select0a vss {0.15f*wfac*cfac} $ local wire load
Cwselect0b select0b vss {0.15f*wfac*cfac} $ local wire load
Cwselect1m0 select1m0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect1m1 select1m1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect1 select1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect1a select1a vss {0.15f*wfac*cfac} $ local wire load
Cwselect1b select1b vss {0.15f*wfac*cfac} $ local wire load
Cwselect2m0 select2m0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect2m1 select2m1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect2 select2 vss {0.15f*wfac*cfac} $ local wire load
Cwselect2a select2a vss {0.15f*wfac*cfac} $ local wire load
Cwselect2b select2b vss {0.15f*wfac*cfac} $ local wire load
Cwselect3m0 select3m0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect3m1 select3m1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect3 select3 vss {0.15f*wfac*cfac} $ local wire load
Cwselect3a select3a vss {0.15f*wfac*cfac} $ local wire load
Cwselect3b select3b vss {0.15f*wfac*cfac} $ local wire load
Cwselect4m0 select4m0 vss {0.15f*wfac*cfac} $ local wire load
Cwselect4m1 select4m1 vss {0.15f*wfac*cfac} $ local wire load
Cwselect4 select4 vss {0.15f*wfac*cfac} $ local wire load
Cwselect4a select4a vss {0.15f*wfac*cfac} $ local wire load
Cwselect4b select4b vss {0.15f*wfac*cfac} $ local wire load
Cwmerged01 merged01 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged02 merged02 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged03 merged03 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged04 merged04 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged11 merged11 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged12 merged12 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged13 merged13 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged14 merged14 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged21 merged21 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged22 merged22 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged23 merged23 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged24 merged24 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged31 merged31 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged32 merged32 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged33 merged33 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged34 merged34 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged41 merged41 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged42 merged42 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged43 merged43 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged44 merged44 vss {0.15f*wfac*cfac} $ local wire load
Cwmerged merged vss {0.15f*wfac*cfac} $ local wire load
Cwmux_b mux_b vss {0.15f*wfac*cfac} $ local wire load
.ends phase_mux
