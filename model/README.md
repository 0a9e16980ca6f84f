# Behavioural loop model

The model closes the loop in ngspice with the logic's own RTL. The DCO is a Verilog-A model compiled by OpenVAF. The phase mux, the divider and the monitor counter are behavioural Verilog, and they run with the logic through d_cosim and Verilator. The bang-bang detector is two d_dff in the deck. The equations, the fit, the gains and the figures at each corner are in the behavioural model notes in doc/.

| file | contents |
|---|---|
| dco.va | ten-phase DCO on a quadrature pair, fitted law of one band with seven fine bit weights |
| loop.sp | the loop deck: reference from reference.spice, register port from regwrites.txt, events to events.vcd |
| phase_mux.v, div16.v, moncount.v | behavioural mux, divider and counter, with their d_cosim wrappers in cosim/ |
| monitor.spice (written by `simulate`) | the monitor counter: moncount.v through d_cosim (`monitor="cosim"`, the default) or the same counter in XSPICE flops (`"native"`, the model bench) |
| dco_kick.sp | transistor DCO with charge kicks into ph0, for the impulse sensitivity |
| dco_noise.sp | transistor DCO held at one bias point of its cycle, for .noise |

## Building

`make model` builds build/model/dco.osdi and the three behavioural libraries, each under a temporary name that is renamed when it is complete. `make cosim` builds the logic's library.

## Python entry points

| call | use |
|---|---|
| `run_model(folder, fit, spread=False, ..., gains=None)` | warm start at 4.000 GHz with a 10 ps phase error, lock, then hold mode or the profile; returns lock, settled codes and the monitor count |
| `run_replay(folder, fit, regwrites_text, reference_text, stop)` | the deck with a given register-write file and PWL reference, for comparing with a transistor run; returns the events and CPU seconds |
| `simulate(folder, fit, regwrites_text, reference_text, stop, time_step, frame=0)` | the deck itself; frame sets the DCO's rotating frame for long steps |
| `Fit(f_band, k_fine, coarse_step, band, fine_preset=None, fine_weights=None)` | the DCO law; with fine_weights the fine term is the sum of the weights of the set bits |
| `default_gains(k_fine)` | KP, KI, KP_ACQ, KI_ACQ, ACQ_CYCLES and FF_GAIN register values from the gains in Hz |

`python3 -m hubrotor.model` runs `run_model` in a scratch folder and prints its figures. `python3 -m hubrotor.benches.model` is the model bench, run by signoff with a corner.

## Limits

- Digital events fall on analog time points, so every edge through adc_bridge moves by up to one step. At the loop benches' 2.5 ps step the phase error reads in 2.5 ps steps, and at the model bench's 10 ps step in 10 ps steps.
- The deck needs each d_cosim instance on its own irreversible rank, and the behavioural libraries must export Cosim_setup alone. ngspice 45 crashes or mixes up the models otherwise.
- Analog vectors are kept on a 1 ns grid (`.options interp`). The figures come from events written by eprvcd.
- The fitted law holds one band. Other bands are placed by a single coarse step, so the band search sees the right order of bands but only the fitted band and its neighbours at their measured frequencies.
