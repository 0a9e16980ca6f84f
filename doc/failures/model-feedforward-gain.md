# Model: hold mode lost lock with a short feed-forward

The first hold-mode run lost lock and slipped cycles. The DCO settled at 3.9825 GHz instead of 3.980 GHz. The feed-forward gain had been computed as f_ref*0.8/10 per 1000 of A, which is 20 kHz per unit of A, but the frequency moves by f_ref/10/1000 = 25 kHz per unit of A. The loop was left 20 % of the 20 MHz step (about 5.5 LSB) to find through the integrator.

The gain is now f_ref/10/1000/k_fine in Q16 (1820 at 0.9 MHz per LSB). Hold mode then locks at 3.97996 GHz, and the largest phase error at hold entry is 13.5 ps.
