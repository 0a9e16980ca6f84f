# Loop bench: monitor count not ready at the end of the window

The 8-cycle monitor window of `loop` is started by a CTRL write (mon_go) before the loop closes, so that its
count is captured and readable by the last edge of the ten-cycle window. With the write six edges before the
closing edge, the run at tt read a count of 0 against 101 DCO edges at the counter. The monitor now queues a
register request for one cycle before its clear starts, so the count was captured one edge after the run had
ended.

The write is now seven edges before the closing edge. The bench checks that the window and the read fit before
the run, and the count is read from the register port after the last edge.
