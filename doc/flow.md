# Logic layout

The loop logic (`hubrotor_logic`, rtl/*.sv) is laid out by the stock OpenROAD-flow-scripts (ORFS) flow on its asap7 platform, from synthesis to a routed, filled block with extracted parasitics. We add nothing to the flow itself. Our files set its variables (flow/config.mk), constrain the block (flow/constraint.sdc), run it (flow/run.sh), and time the routed block again at one library corner at a time (flow/timing.tcl).

## Running it

    make flow                                           # or: python3 -m hubrotor.benches.flow
    python3 -m hubrotor.benches.flow --run build/flow   # read a finished run
    $PYTHON_EXE flow/plot_routed.py build/flow/results/asap7/hubrotor_logic/base/6_final.gds doc/plots/flow_routed.png \
        --label "CI run of COMMIT"                      # the scale bar and title name the run

flow/run.sh empties build/flow, runs `make finish` of ORFS there at nice 10 with four threads (FLOW_THREADS), and then runs flow/timing.tcl in OpenROAD once for the slow and once for the fast library. Each timing session loads only that corner's Liberty files, the routed database (6_final.odb), the SPEF that the flow extracted from the routing (6_final.spef) and the committed SDC, with propagated clocks. The bench (hubrotor/benches/flow.py) reads the reports through hubrotor/flow_report.py and prints these figures:

| figure | source |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of the two one-corner sessions (report_worst_slack, checked against the worst path report) |
| setup_slack_slow_ns and so on | each corner alone |
| derate_pct | least derate over early and late, cell and net delays, clock and data, as the timer writes its constraints back (write_sdc) |
| route_violations | last violation count of the detailed router (5_2_route.log) |
| cells, area_um2, utilisation_pct | final cell usage without fill cells, and the final design area (6_report.log) |
| power_slow_mw, power_fast_mw, power_mw | report_power of the flow's final report (6_finish.rpt) at each corner, and the higher of the two |
| cpu_s, wall_s | user and system time of the flow and the two timing sessions |

A report that is missing, a section that is missing or can't be read, an OpenROAD error in a timing session, or a worst slack that differs from its worst path stops the bench with exit code 1, and no figure is printed.

## Settings

- Synthesis reads the SystemVerilog through Yosys's slang front end (SYNTH_HDL_FRONTEND = slang).
- Synthesis maps against the slow library (CORNER = WC). Placement, clock tree and routing repair at both corners, with CORNERS = slow fast, SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) and FAST_LIB_FILES = $(BC_NLDM_LIB_FILES).
- HOLD_SLACK_MARGIN is 20 ps. The flow times both corners in one session, and the margin covers the difference from the one-corner sessions that the bench reads.
- The core is placed at 45 % utilisation with a 0.60 placement density and a 2 µm margin.
- Port delays count from the clk_ref port, not from the mean clock arrival at the registers, so the flow's own timing repair after the clock tree serves and no POST_CTS_TCL is set.
- NUM_CORES is four (FLOW_THREADS), and every tool runs at nice 10. The only seed in the flow, the detailed router's OR_SEED, is left unset, so the router keeps its built-in default.

The asap7 kit's fast SIMPLE library (asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz) is a link to a later release (250407) whose XOR, XNOR and half-adder cells carry arcs that the slow library lacks. The flow's two-corner sessions warn of this (STA-1111). The one-corner sessions of the bench are not affected.

## Constraints

The SDC is in ps and fF. clk_ref has a 4000 ps period. The upper monitor counter is clocked by the falling edge of mon_q[3], the DCO divided by 16, and its clock mon_q3 has a 1800 ps period, for a DCO at 8.9 GHz. That is 13 % above the fastest band at ff (7.89 GHz, doc/dco.md), which the coarse override register can select. The two clocks are asynchronous groups: the count crosses to clk_ref only after the counter has stopped for at least three reference cycles, and mon_clr clears it while it is stopped. A derate of 0.95 early and 1.05 late applies to every cell and net delay.

| port | delay (ps) | reason |
|---|---|---|
| early | in, 450 to 1350 after the rising clk_ref edge | retimed by the detector on ref delayed through an inverter chain (0.68, 0.86 and 1.15 ns at ff, tt and ss, 1.25 ns at ss with doubled wire loads); the window holds 50 ps of skew between ref at the detector and clk_ref at the logic; the filter takes it on the falling edge and registers it there |
| mon_q[3:0] | in, max 2000, no hold check | a DCO-domain count captured four reference cycles after mon_en falls, and changed again only after mon_clr rises a cycle later |
| reg_addr, reg_wdata, reg_we | in, 0 to 2000 | SoC bus flops on clk_ref, half the period to the block |
| rst_n | in, max 2000 (set_max_delay), no hold check | asserted asynchronously and released through the reset synchroniser |
| coarse, fine | out, 0 to 3000 after the falling clk_ref edge | launched on the falling edge; the DCO's switches have no clock, and the code settles within 1 ns of the edge |
| dco_en | out, 0 to 3000 | the DCO's switches have no clock; the enable settles within 1 ns of the edge |
| rot | out, 0 to 2500 | the mux samples rot at tc, 1.72 ns after the edge in lock, so rot settles by 1.5 ns |
| div_rst_n | out, 0 to 2000 | asynchronous reset of the mux and divider, released four cycles after dco_en |
| mon_en, mon_clr | out, 0 to 2000 | taken by the counter's two-flop TSPC synchroniser in the DCO domain |
| reg_rdata, lock, lol, cal_done, cal_fail | out, 0 to 2000 | SoC flops on clk_ref, half the period to the block |

The reference may run at 40 to 60 % duty. The timing sessions of the bench time clk_ref at exactly 40 % and at 60 % (falling edge at 1600 and 2400 ps) at both libraries, and the report reader fails when a session's clock is not at its stated duty. The flow itself sizes and repairs against one 50 % waveform, so it adds 400 ps of setup uncertainty between the two edges, which leaves each half-cycle path the time of the tighter duty limit. Reference jitter adds 20 ps of setup uncertainty. Outputs carry the gate fins they drive in the core at 0.11 fF a fin plus 1 fF of wire, and early and mon_q are driven by the kit inverters that match the cells' output stages.

In the flow run of commit 63452bd (signoff sim of the flow bench, 2938 CPU s) the worst setup slack was 0.185 ns at 40 % duty (early to pi_filter.integ[14], slow library) and 0.111 ns at 60 % (pi_filter.integ[0] to sequencer.coarse_step[8], slow library), and the worst hold slack 0.029 ns at both, in the monitor's clock domain at the fast library. The netlist timing bench of the same tree gave 0.033 and 0.256 ns of setup slack at 40 and 60 % and 0.007 ns of hold slack. The Results below predate the duty limits.

The hold exception on mon_q is needed because mon_q[3] is a clock net. The capture of user_count[3] hangs on the buffers of the mon_q3 tree, and hold repair does not touch a clock net. In a first run of the same flow on 890ac61, earlier the same day with a zero minimum input delay on mon_q, that path was left 91 ps short of hold at slow and 61 ps at fast. The count is steady at its capture, so the check is not a real one.

## Results

The figures below come from one run of the flow bench (`signoff sim signoff/hubrotor.toml flow`) on d5d9da9, with
the PI filter and the band register on the falling edge of clk_ref, started on 2026-12-22 at 20:58 UTC with three
router threads (FLOW_THREADS=3). They are read from the stock flow's routed, filled layout and its extracted parasitics.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.337 | 0.419 |
| setup path | early to pi_filter.dither_residue[0] | the same |
| worst hold slack (ns) | 0.063 | 0.029 |
| hold path | reset_sync.stage to reset_sync.rst_sync_n | the same |
| power (mW) | 1.77 | 2.84 |

| figure | value |
|---|---|
| setup_slack_ns | 0.3365 (slow) |
| hold_slack_ns | 0.0288 (fast) |
| derate_pct | 5, read back at both corners |
| route_violations | 0 (2343 after the first pass) |
| cells | 11,396 |
| area_um2 | 1332.3 |
| utilisation | 49 % |
| power_mw | 2.84 (fast) |
| cpu_s | 2145 |
| wall time | 895 s with three router threads |

The worst setup path at both corners starts at early, which arrives up to 1500 ps after the rising clk_ref edge,
and ends at a falling-edge flop of the filter. It passes two buffers and the decision's select before the flop, in
the 500 ps left to the falling edge. The half-cycle paths from the falling-edge integrator into the sequencer keep
0.43 ns at the slow library (integ to sequencer.coarse_step, timed again on the same routed block). In a first run
of the same tree without the rewritten step arithmetic (da3912a with this SDC, stopped after global routing), that
path was left 96 ps short. The recovery of the falling-edge flops from the reset synchroniser has 1.66 ns. The
worst hold path is the flop-to-flop step of the reset synchroniser, at both corners. The flow inserted 222 hold
buffers after the clock tree.

The cell count holds 998 tie cells, 581 tap and end cells, 537 buffers from timing repair, 95 clock buffers and
102 clock inverters (one on the clock pin of each falling-edge flop), beside 1077 flops. The falling-edge stage
registers, the feed-forward's two products and the second band register add 116 flops to the 961 of a4dd222.
The logic stays well over the plan's 2,000 to 4,000 cells (doc/failures/logic-area.md).

The power is the flow's own report_power at each corner in its final report, with clocks at their constraint
periods. The fast library gives the higher figure, 2.84 mW against the plan's 1 mW logic budget.

Before the filter moved to the falling edge, the CI run of a4dd222 gave 0.269 ns of setup slack (early, then
300 ps after the falling edge, into the filter's adders), 0.029 ns of hold slack, 10,815 cells on 1249.2 µm² and
1.38 and 2.21 mW at the slow and fast libraries, in 2848 CPU s. The CI run of 4388bdd, with the band-pair step
table in the sequencer, placed 13,760 cells on 1615.9 µm² at 2.01 and 3.21 mW in 3275 CPU s, and
doc/plots/flow_routed.png shows its layout (metals M1 to M7), drawn by flow/plot_routed.py from its 6_final.gds
with a 10 µm scale bar. An earlier run on one
thread at nice 10 (890ac61, the machine's other cores busy) took 54 minutes, 44 of them in detailed routing. The
router's CPU time is the same on several threads, and its wall time falls with them.

## Netlist timing bench

The timing bench (hubrotor/benches/timing.py, flow/synth.sh) runs only the flow's synthesis in build/timing and
times the synthesised netlist (1_synth.odb) at the slow and fast libraries with the same flow/timing.tcl and SDC,
with ideal clocks and no wires. It prints the same slack and derate figures as the flow bench. Only the derate has
a row (`timing_derate`, at least 5 %). The netlist's setup slack at the slow library is negative (-2.20 ns in its
first run on the tree after fbf5b6e), because synthesis leaves high-fanout nets unbuffered and the flow's repair
comes later, so that figure says nothing about the routed block and no row reads it. The bench took 28 CPU s. On the tree of d5d9da9
it read -4.43 ns at slow and -0.75 ns at fast, both on the recovery of the falling-edge flops from the unbuffered
reset net (the routed block meets it with 1.66 ns), and 0.009 and 0.002 ns of hold slack. Its worst flop input
there is early into the filter, with 0.28 ns at slow. That run took 31 CPU s.

The planted fault tests/faults/flow_no_derate.patch leaves the derate out of the SDC. `signoff run` reruns the
timing bench with it, not the whole layout, and the bench must then read a derate of 0 % against the row's 5 %
(it did in a patched copy of that tree: derate_pct = 0). The routed timing still reads the same SDC, so the
flow bench's own `flow_derate` row guards the layout's timing in every CI run.

## Known limitations

- OpenROAD writes the names of the clock buffers on mon_q[3] (clkbuf_0_mon_q[3] and five more) into the SPEF with escaped brackets, and its SPEF reader then does not find these nets (STA-1648, STA-1650). These six nets of the mon_q3 tree are timed without wire parasitics. They carry the upper counter's clock, whose paths keep over 0.9 ns of setup slack, and the mon_q[3] capture, which has no hold check.
- The power figure rests on OpenSTA's default activity (0.1 transitions per clock period on every input, propagated through the logic), not on a simulated one. The upper counter is counted at its constraint frequency (556 MHz), above its rate in operation.
