# Logic self-check stalls

The first run of the self-check produced no output for ten minutes. The behavioural DCO clock ran at 4 GHz through the whole run, including 400,000 reference cycles that never use it, and Icarus spent its time on those events. A later case also waited for A = 7 with AMAX = 5, which never happens.

The DCO clock now starts only for the monitor cases, and the profile case waits for a value below AMAX. The bench runs in about 5 s.
