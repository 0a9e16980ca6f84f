# model: a locked run read as unlocked because the first port window came late

The model bench at ss printed locked = 0 with the note "lock came at 28.64 us, too late for two profile periods
in the run" (schematic fit, tree after the counter's new synchroniser). The loop had locked at 28.6 us and neither
dropped lock nor flagged loss of lock. The bench takes its two profile periods from the first register-port
monitor window after lock, and the port's requests start at cycle 16500. The first port window began at cycle
17481, because a port request waits while the sequencer runs windows of its own, so two periods from there ended
181 cycles past the run's 33300 cycles. The run had left 800 cycles for that wait, about 240 in earlier runs.

Fix: the run now leaves 2048 cycles after the two periods (MONITOR_LATENCY), about 4 % more model time. A lock
that is really too late still reads 0, as before.
