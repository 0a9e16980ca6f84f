# Model: the band search took band 11 at ff because the counter's d_cosim lost a mon_en edge

The model bench at ff printed locked = 0: the logic's band search stayed at band 11 with cal_fail set, where the
fit had chosen band 13. The run `signoff sim signoff/hubrotor.toml model --corner ff --out
build/work-modelff/repro1` showed it again (logic_band = 11, cal_fail = 1, fit band 13, step 39.854 MHz).

Neither suspect was the cause. The model placed the bands as the fit said, and the neighbour counts the DCO made
were right: 4034 p0 edges in band 11, 4075 in band 12 and 4116 in band 13 over 256 reference cycles, against a
target of 4096. The RTL picks band 13 (distance 20 against 21 and 62) from these counts, in the logic bench's
loop and in a Verilator replay of the run's own inputs.

The logic read 4095 for band 11. A debug copy of the logic's wrapper put the band search's registers on
reg_rdata: count_below = 4095, count_centre = 4075, count_above = 4116, so band 11 was nearest (1 against 21)
and the gain check in band 11 then failed (3.905 to 3.975 GHz from fine 16 to 112, against 4.000 GHz), which
set cal_fail. mon_en of the band-11 window fell at cycle 771.01 in the same femtosecond as a p0 rising edge.
The counter never took that fall: mon_q went on counting through the four settle cycles until mon_clr of the
next window at cycle 777, and the 61 extra edges made 4095.

The counter ran in d_cosim with an 8 ps delay, and the model bench runs at a 10 ps step. When an input makes
an output, d_cosim cuts the step if the step reaches more than the delay past that input, and drops the inputs
queued later in the step ("in an alternate future"). It has already recorded their new values, so they never
reach the model. At a 2.5 ps step every delay in the deck is longer than a step and nothing is dropped; at 10 ps
the mux, divider and counter (8 ps) are exposed, and the logic (30 ps) is not. Giving the counter a delay of
10 ps or more did not help: its outputs then never changed at all.

The model bench now runs the counter as XSPICE flops (hubrotor/model.py, `MONITORS["native"]`, included by
model/loop.sp as monitor.spice): a two-flop synchroniser of mon_en and a 4-bit counter on p0, cleared by
mon_clr, with q 8 ps after p0, as model/moncount.v. The loop benches keep the d_cosim counter (the default).
A unit test runs the flops with mon_en falling on a p0 edge.

| run | locked | band, cal_fail | lock | peak_reduction_db | readout_error_pct | rj_ps | cpu_s |
|---|---|---|---|---|---|---|---|
| build/work-modelff/repro1, ff, d_cosim counter | 0 | 11, 1 | never | not printed | not printed | 0.306 | 1560 |
| build/work-modelff/fix-ff, ff, XSPICE counter | 1 | 13, 0 | 29.7 us | 19.11 | 0.64 (4968 ppm) | 0.306 | 1317 |
| build/work-modelff/fix-tt, tt, XSPICE counter | 1 | 43, 0 | 34.7 us | 18.73 | 0.42 (5021 ppm) | 0.483 | 1083 |

In fix-ff every one of the 31 port windows read within one count of the p0 edges. The two fix runs also used the
mux model and logic library rebuilt at 04:53 for the feed-forward timing work, so their readout and lock times
are not a clean comparison with earlier runs.

Still open: the mux and divider run through d_cosim with the same 8 ps delay at the model bench's 10 ps step,
so an input that follows an output-changing one within a step can be lost there too (rot at the mux is the
exposed input). No run has shown it yet.
