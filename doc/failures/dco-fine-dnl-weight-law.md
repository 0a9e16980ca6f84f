# dco: fine DNL from the weight law at a 0.8 MHz LSB

With the 20 nm banks the fine LSB is 0.73 to 1.05 MHz, half the capacitor bank's. The dco bench reads
fine_dnl_lsb as 0.69 LSB at ff, 0.78 LSB at ss with doubled wire loads and 0.85 LSB at ff with doubled wire
loads (limit 0.5), all from the weight law. The adjacent codes that the same runs read directly at every
thermometer boundary are within 0.21, 0.11 and 0.30 LSB (dco bench, schematic, tree of commit 27292a2).

## Cause

The weight law adds eleven single-element readings, each against code 0, and each reading is 1.6 periods long
and carries about 0.07 MHz of cycle-to-cycle variation from the running divider. At ff the four LSBs read 0.24
MHz more alone than together, which the law turns into a step of 0.5 LSB at the unit carries. Read over ten
periods a code in a deck of its own, the same cell's LSBs add up within 0.06 MHz, and every binary carry and
boundary lies within 0.06 LSB of the mean step at ff and 0.13 LSB at ss with doubled wire loads. The design
review's P4 describes the same reading error at the wider LSB.

## Fix

Not made yet. The DNL is to be read directly as adjacent codes at every binary carry and thermometer boundary,
over windows long enough for this LSB, with the repeatability of a second window printed beside it, as the plan
defines it. The LSB stays sized for the loop.
