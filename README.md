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

The figures below come from the schematic (transistor cells, no extraction) and the behavioural model, one
row per specification limit that a bench prints today. "CI" means the sign-off run `signoff run
signoff/hubrotor.toml`; the other runs were `signoff sim signoff/hubrotor.toml BENCH --corner C` on the same
netlists. Rows still open are listed in `signoff/pending`.

| figure | limit | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| DCO lowest frequency, slowest band | ≤ 3.8 GHz | 2.23 | 1.35 | 3.57 | dco bench, schematic |
| DCO highest frequency, fastest band | ≥ 4.2 GHz | 6.56 | 4.92 | 8.13 | dco bench, schematic |
| adjacent band overlap | ≥ 30 % | 57.9 | 58.0 | 57.6 | dco bench, schematic |
| band overlap within 3.8 to 4.2 GHz | ≥ 20 MHz | 96 | 176 | 49 | dco bench, schematic |
| DCO start-up, ten cycles | ≤ 5 ns | 4.77 | 7.87 (missed) | 2.99 | dco bench, schematic |
| rotation step error, 100 rotations | ≤ 2.5 ps | 0.60 | 0.92 | 0.62 | mux bench, schematic |
| divider edge errors | 0 | 0 | 0 | 0 | mux bench, schematic |
| closed-loop lock, spread off (two-run form) | 1 | 1 | 1 | 0 (open) | loop bench, model and schematic |
| deterministic period jitter, spread off | ≤ 4 ps | 0.12 | 0.22 | 0.08 | loop bench, schematic, 160 cycles |
| closed-loop lock at full depth (two-run form) | 1 | 0 (open) | 0 (open) | 0 (open) | loop_spread bench, model and schematic |
| deterministic period jitter at full depth | ≤ 4 ps | 1.65 | 2.33 | 1.39 | loop_spread bench, schematic, 175 cycles |
| power of the analog blocks | ≤ 15 mW | 1.90 | 1.18 | 3.00 | loop bench, schematic |
| logic outputs unknown after reset | 0 | 0 | | | logic bench, Icarus on the RTL |

The closed-loop figures use the specification's two-run form: a settling run on the model fitted at the corner,
and a short run on transistors alone started in lock (doc/loop_bench.md). Jitter is deterministic jitter of a
noiseless run; no random jitter is estimated yet. Power counts the analog blocks only, because the logic is
simulated as RTL.

## Commands

The main job runs the closed loop on transistors at the typical corner and prints its figures:

```
make build && make loop
```

The tests, the same command that CI runs, build everything from source, run the unit and logic tests and the
whole sign-off, and print the pending list:

```
make check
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
| doc/ | design review, loop bench, logic notes, CPU times, design failures |
| signoff/ | sign-off configuration, locked limits and the pending list |
