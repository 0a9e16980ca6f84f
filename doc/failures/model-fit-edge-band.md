# Model bench fit at ss: nearest band at the end of the compared run

In the CI run of commit b5d3c5b the model bench stopped at ss in its DCO fit with an IndexError. The survey's
guess was two bands low, so the band nearest 4.000 GHz was the last of the five bands compared in one run and
still lay below 4.000 GHz. The coarse step is taken towards the target, and the band above it had not been
measured.

Fix: when the nearest band closes the compared run, the step on its inner side stands in. A test with a survey
that reads 2 % fast covers it. `signoff sim signoff/hubrotor.toml model --corner ss` then fitted band 58,
locked from cold start at 34.4 us (the logic chose band 59), and gave 19.1 dB of peak reduction, a 0.04 %
readout error and a 0.75 ps random jitter estimate, in 897 CPU s.
