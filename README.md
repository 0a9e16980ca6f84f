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

The figures below come from the CI run of commit e70b5d4 (`.ci/run` in a fresh clone, which ends with
`signoff run signoff/hubrotor.toml`), on the schematic (transistor cells, no extraction), the behavioural model
and the logic's RTL, as each row says. The run ended SIGNOFF OPEN with 38 of 48 specification items met. Rows
still open are listed in `signoff/pending`, with their reasons.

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
| rotation step error, ten rotations (ps) | ≤ 2.5 | 0.56 | 0.93 | 0.47 | mux, schematic |
| divider edge errors | 0 | 0 | 0 | 0 | mux, schematic |
| phase spacing error, 3 sigma over 30 seeds (ps) | ≤ 3 | 2.52 | 2.56 | 2.16 | mismatch, schematic |
| output duty, mean - 3 sigma / mean + 3 sigma (%) | 48 / 52 | 48.51 / 51.63 | 48.23 / 51.62 | 48.72 / 51.56 | mismatch, schematic |
| closed-loop lock on transistors, spread off | 1 | 0 (open) | 1 | 1 | loop, model and schematic |
| deterministic period jitter, spread off (ps) | ≤ 4 | not printed | 0.50 | 0.43 | loop, schematic, 160 periods |
| closed-loop lock at full depth | 1 | 1 | 1 | 1 | loop_spread, model and schematic |
| deterministic period jitter at full depth (ps) | ≤ 4 | 1.75 | 1.62 | 1.53 | loop_spread, schematic, 160 periods |
| monitor count against the DCO edges | ≤ 1 | 0 | 0 | 0 | loop, schematic with the RTL |
| power of the analog blocks (mW) | ≤ 15 | 1.90 | 1.18 | 3.03 | loop, schematic |
| phase-step agreement, model against transistors (%) | ≤ 20 | 25.7 (open) | 18.6 | 3.4 | loop, model and schematic |
| frequency-step agreement when rotation starts (%) | ≤ 20 | 17.5 | 10.0 | 11.1 | loop_spread, model and schematic |
| model lock from cold start | 1 | 1 | 1 | 1 | model |
| random jitter, 100 kHz to 100 MHz (ps rms, estimate) | ≤ 5 | 0.48 | 0.75 | 0.31 | model, estimate from .noise and charge kicks |
| spectral peak reduction (dB) | ≥ 15 | 18.7 | 19.0 | 19.1 | model |
| spread readout against 5000 ppm (%) | ≤ 10 | 0.42 | 0.40 | 0.64 | model |
| bbpd offset (ps), project row | ±2 | 0.81 | -0.48 | 1.65 | bbpd, schematic |
| monitor counter errors and retention, project rows | 0 | 0, 0 | 0, 0 | 0, 0 | moncount, schematic |
| nominal output duty with the DCO driving (%), project row | 49.5 to 50.5 | 50.01 | 49.87 | 50.08 | outbuf, schematic |
| logic bench failures, cases, calibration failure flagged | 0, ≥ 8, 1 | 0, 15, 1 | | | logic, Verilator on the RTL |
| logic outputs unknown after reset | 0 | 0 | | | logic, Icarus on the RTL |

The closed-loop figures use the specification's two-run form: a settling run on the model fitted at the corner,
and a run on transistors alone (twelve reference cycles with spread off, eleven with hold at full depth from
the third), started in lock with the divider 10 ps ahead and the acquisition gains (doc/loop_bench.md). Lock on
transistors needs the edge count, every divided period, the ±40 ps window, two decision reversals, a last phase
error under 5 ps and every fine step consistent with its decision. At tt the spread-off run made three reversals
and ended 7.4 ps out, at the far turn of the bang-bang limit cycle. At full depth the feed-forward now slows the
DCO in the divided period that the first rotation shortens, and the run locks at every corner with its largest
phase error 12 to 17 ps. Jitter is the deterministic jitter of a noiseless run and is printed only from a locked
run. Power counts the analog blocks only, because the logic is simulated as RTL.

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
