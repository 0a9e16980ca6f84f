# phase_mux: rotation step 4 ps short from ph0 to ph9

The first merge used AOI22 pairs of adjacent phases and a single NAND5 stack. A phase at the bottom of the NAND5
stack sees four internal stack nodes on the output when it switches, and one at the top sees none. The pull-up
of each AOI22 also loaded its two inputs differently. ph9 reached mux_out 4.2 ps later than ph0, so the rotation
from ph0 to ph9 shortened the divided period by 22.6 ps instead of 26.8 ps with the scratch ring.

The NAND5 is now five stacks of one fin with the inputs rotated, so every input sees the same stack nodes. Each
AOI22 pull-up is split into two stacks of opposite order, and each pair holds complementary phases (ph[k] and
ph[k+5]) so that the partner edge is always simultaneous and opposite. The delay from every phase to mux_out now
agrees within 0.03 ps in a test of the merge alone.
