# Detector retiming chain: the mismatch bench ran past its time-out

The first retiming chain had seven inverters with 200 nm gates and ten spare gate pairs of one fin (0.89 ns at tt,
1.23 ns at ss). Its own bench took 72 to 100 CPU s a corner, but in the CI run of commit c3bb281 the mismatch
bench stopped at its 45-minute time-out at every corner, so the phase spacing, duty and detector-offset rows got
no value. The mismatch deck holds 61 detectors, one a seed, each with its own chain, and their slightly different
edges all set the time step: each of the three detector ramps took about 660 s at tt, where the whole bench had
taken 1047 to 1245 CPU s a corner before.

The chain now has three inverters, each loaded by one spare gate pair of six fins, and a sharp 20 nm stage, so each
detector has four switching nodes in the chain instead of eight and 16 devices instead of 36. Its delay is 0.84,
1.11 and 0.68 ns at tt, ss and ff and 1.21 ns at ss with doubled wire loads (bbpd bench, schematic).
