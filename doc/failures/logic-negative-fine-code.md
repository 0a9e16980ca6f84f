# Negative fine code comes out as 127

A fine code below zero, as in hold with a large feed-forward, came out as 127 instead of 0. The filter took the integer part of the signed code with `code[21:8]`, and a part-select of a signed vector is unsigned, so a negative code was zero-extended and then clamped high.

The integer part is now taken with an arithmetic shift and kept signed through the dither carry and the clamp. The Icarus self-check drives codes of 10 - 100, -1 and 136 and expects fine 0, 0 and 127. With the old line both low cases give 127.
