# Tracking gain too low for the DCO's own wander

With the tracking gains derived for 1.4 ps rms at the detector (Kp 90 kHz, Ki 0.9 kHz), the logic bench with the budgeted DCO random walk (0.63 ps a reference cycle) measured 4.6 ps rms of phase error and excursions to 60 ps in the profile case, outside the ±40 ps lock window. The larger error lowers the bang-bang detector gain, so the loop ran at about 0.6 MHz instead of 2 MHz.

We doubled Kp to 180 kHz and raised Ki four times to 3.6 kHz, which keeps the damping. The logic bench (behavioural loop) then measures 2.0 ps rms and 10.8 ps worst over 20000 cycles, and the detector gain at that error gives about 2.3 MHz. These are the reset values of KP_HZ and KI_HZ. The warm-start registers KP and KI keep their old reset values.
