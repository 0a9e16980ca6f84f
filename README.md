# hubrotor

hubrotor is a 4.0 GHz spread-spectrum clock generator IP for the half-rate transmit clock of an 8 GT/s PCIe
Gen3 lane, with a built-in frequency and spread monitor. It is an all-digital PLL with a bang-bang phase detector
on ASAP7 predictive FinFET models at 0.7 V ±5 % from -20 to 100 °C. The clock is spread by phase rotation: a
first-order delta-sigma modulator picks which of the DCO's ten phases clocks the divider, and each rotation
shortens one divided period by a tenth of a DCO cycle (25 ps). The loop answers by slowing the DCO, so the
output is 250 MHz × (16 - 0.1 d) for a rotation density d, down to 3.980 GHz (5000 ppm) at d = 0.8 under a
31.25 kHz triangle. The profile is also fed forward into the fine code, so the loop only corrects the residue.

```
             early                     coarse, fine                ph[9:0]
 ref ──► bbpd ──────► logic (clk_ref) ───────────────► dco ───────────────► phase_mux ──► div16 ──┐
          ▲            │  ▲        │                    │ ph[0], ph[5]          ▲  ▲ mux_out │      │
          │            │  │ q[3:0] │ rot                ├──────► outbuf ──► clk_out │  └──tc───┘      │
          │            │  │        └────────────────────┼───────────────────────┘                  │
          │            │  └──── moncount ◄── ph[3] ─────┘                                         │
          └────────────┼────────────────────────────────────────────── div ────────────────────────┘
                       └──► registers, status (lock, lol, cal_done, cal_fail)
```

## Results

The figures below come from the CI run of commit 4ec1f64 (`.ci/run` in a fresh clone, which ends with
`signoff run signoff/hubrotor.toml`), on the schematic (transistor cells, no extraction), the behavioural model
and the logic's RTL, as each row says. That run met 40 of 53 specification items and ended SIGNOFF FAIL: the
model did not lock in time at tt (below), and three pending rows had become met. Rows still open are listed in
`signoff/pending`, with their reasons.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| DCO lowest frequency, slowest band (GHz) | ≤ 3.8 | 2.21 | 1.33 | 3.52 | dco, schematic |
| DCO highest frequency, fastest band (GHz) | ≥ 4.2 | 6.35 | 4.75 | 7.89 | dco, schematic |
| adjacent band overlap (%) | ≥ 30 | 57.2 | 58.2 | 56.2 | dco, schematic |
| band overlap within 3.8 to 4.2 GHz (MHz) | ≥ 20 | 93 | 166 | 48 | dco, schematic |
| DCO start-up, ten cycles of the slowest and fastest bands (ns) | ≤ 5 | 4.82 | 7.97 (open) | 3.03 | dco, schematic |
| start-up at the reset code (ns), project row | ≤ 5 | 3.20 | 5.02 (open) | 2.17 | dco, schematic |
| fine DNL (LSB), project row | ≤ 0.5 | 0.10 | 0.38 | 0.24 | dco, schematic |
| fine range in coarse steps, project row | ≥ 1.7 | 2.27 | 2.39 | 2.17 | dco, schematic |
| rotation step error, ten rotations (ps) | ≤ 2.5 | 0.61 | 0.87 | 0.41 | mux, schematic |
| divider edge errors | 0 | 0 | 0 | 0 | mux, schematic |
| phase spacing error, 3 sigma over 30 seeds (ps) | ≤ 3 | 2.52 | 2.56 | 2.16 | mismatch, schematic |
| output duty, mean - 3 sigma / mean + 3 sigma (%) | 48 / 52 | 48.51 / 51.63 | 48.23 / 51.62 | 48.72 / 51.56 | mismatch, schematic |
| closed-loop lock on transistors, spread off | 1 | 1 | 1 | 1 | loop, model and schematic |
| deterministic period jitter, spread off (ps) | ≤ 4 | 0.51 | 0.79 | 0.45 | loop, schematic, 160 periods |
| closed-loop lock at full depth | 1 | 1 | 1 | 1 | loop_spread, model and schematic |
| deterministic period jitter at full depth (ps) | ≤ 4 | 1.58 | 1.86 | 1.61 | loop_spread, schematic, 160 periods |
| monitor count against the DCO edges | ≤ 1 | 0 | 0 | 0 | loop, schematic with the RTL |
| power of the analog blocks (mW) | ≤ 15 | 1.90 | 1.18 | 3.03 | loop, schematic |
| phase-step agreement, model against transistors (%) | ≤ 20 | 33.6 (open) | 43.6 (open) | 6.8 | loop, model and schematic |
| frequency-step agreement when rotation starts (%) | ≤ 20 | 11.6 | 14.5 | 11.7 | loop_spread, model and schematic |
| model lock from cold start | 1 | 0 (lock at 62.8 us, after the run's window) | 1 | 1 | model |
| random jitter, 100 kHz to 100 MHz (ps rms, estimate) | ≤ 5 | 0.48 | 0.65 | 0.31 | model, estimate from .noise and charge kicks |
| spectral peak reduction (dB) | ≥ 15 | not measured | 19.1 | 19.0 | model |
| spread readout against 5000 ppm (%) | ≤ 10 | not measured | 0.01 | 0.64 | model |
| divider periods and tc pulses wrong with doubled wire loads, project rows | 0 | 0, 0 | 0, 0 | 0, 0 | divider, schematic |
| bbpd offset (ps), project row | ±2 | 0.81 | -0.48 | 1.65 | bbpd, schematic |
| monitor counter errors and retention, project rows | 0 | 0, 0 | 0, 0 | 0, 0 | moncount, schematic |
| nominal output duty with the DCO driving (%), project row | 49.5 to 50.5 | 50.01 | 49.87 | 50.08 | outbuf, schematic |
| logic bench failures, cases, calibration failure flagged | 0, ≥ 8, 1 | 0, 15, 1 | | | logic, Verilator on the RTL |
| logic outputs unknown after reset | 0 | 0 | | | logic, Icarus on the RTL |

The closed-loop figures use the specification's two-run form: a settling run on the model fitted at the corner,
and a run on transistors alone (twelve reference cycles with spread off, eleven with hold at full depth from
the third), started in lock with the divider 10 ps ahead and the acquisition gains (doc/loop_bench.md). Lock on
transistors needs the edge count, every divided period, the ±40 ps window, two decision reversals, a last phase
error under 5 ps and every fine step consistent with its decision. The spread-off run now locks at every corner;
at tt its last phase error is 4.9 ps, near a turn of the bang-bang limit cycle, so the margin is small. At full
depth the feed-forward slows the DCO in the divided period that the first rotation shortens, and the run locks at
every corner with its largest phase error 11 to 17 ps. Jitter is the deterministic jitter of a noiseless run and is printed only from a locked
run. Power counts the analog blocks only, because the logic is simulated as RTL.

At tt the model's cold start finished its band search and gain calibration at 23.4 us but asserted lock only at
62.8 us (28.1 us before the div16 mend and the refitted band), too late for the two profile periods that the run
held, so it printed no spectrum or readout. The run now leaves room for a lock that late (doc/failures/model-late-lock-tt.md).

## Wire loads and corner crossings

`make wireload` reruns every transistor bench with every wire load doubled and compares each row's margin with
`signoff run`'s (doc/wire_load.md); `make crossings` runs each block's shortest bench at the corner crossings
(doc/crossings.md). Both are schematic runs outside CI. The worst margin move is the fine DNL at tt: 0.10 LSB
becomes 2.37 LSB against 0.5, -565 % of its margin, because the four LSB capacitors were sized against the 0.15 fF
load of their open plates. Band overlap at tt fell from 57 % to 31 % (limit 30), the detector offset moved by
-2.5 ps at tt and -3.5 ps at ss (-3.99 ps, limit ±2), and the closed loop at ss lost lock on a divided period of 8
mux cycles: bit 3 of div16 toggled twice a cycle. div16 is mended (doc/failures/div16-doubled-wire-load.md) and the
case is kept as the divider rows; with it the loop at ss still misses lock on its last phase error (-7.3 and
8.2 ps against 5), as does the spread-off loop at ff (5.7 ps). At the crossings the detector offset is 2.07 ps at
ff, 100 °C, 0.665 V. What was not mended is listed in signoff/pending with its figure. Thirteen of the 52 runs
gave no figures, because signoff stopped them at its 30-minute limit on an oversubscribed machine or because they
were made before a cell or the configuration changed, and the model bench at ff with doubled loads stopped in its
noise run; both documents name them.

## Commands

The main job runs the closed loop on transistors at the typical corner and prints its figures:

```
make build && make loop
```

The tests, the same command that CI runs, build everything from source (the d_cosim libraries, the
behavioural model and the Verilator logic bench), run the unit and logic tests and the whole sign-off, and print
the pending list:

```
make check
```

The wire-load study and the corner crossings run outside CI, each bench and corner once through `signoff sim`,
and write doc/wire_load.md and doc/crossings.md (with eight cores, about an hour and half an hour):

```
make -j8 wireload     # every transistor bench at tt, ss and ff with wfac = 2, against signoff run's figures
make -j8 crossings    # each block's shortest bench at slow-cold, fast-hot at low supply, passives against transistors
```

The synchroniser sweep of the phase mux (the rot edge stepped through the tc window at ss) is not read by any row
and runs by hand:

```
signoff sim signoff/hubrotor.toml mux_sync --corner ss
```

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the design machines (`signoff help`). The
configuration is `signoff/hubrotor.toml`, which includes the locked specification rows in
`signoff/hubrotor.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failing row is listed in `signoff/pending` with its reason, and anything else is a failure.

## Tools

ngspice 45 with OSDI and XSPICE d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys, GNU make, Python 3.11 with
NumPy, pytest and Matplotlib, and the ASAP7 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and
Icarus if they are missing.

## Layout

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each analog block |
| top/ | the analog blocks wired together, with the wire loads between them |
| rtl/ | the loop logic in SystemVerilog (rtl/cosim holds the d_cosim wrapper) |
| model/ | the behavioural loop: OpenVAF DCO, behavioural blocks, ngspice deck |
| benches/ | plain ngspice decks for the benches |
| hubrotor/ | Python: ngspice runner, measurements, bench commands, model driver |
| tests/ | pytest tests, logic tests and test inputs |
| doc/ | block notes (dco, phase_mux, blocks, mismatch, model, logic, loop bench), design review, CPU times, design failures |
| signoff/ | sign-off configuration, locked limits and the pending list |
