# Cosim outputs one nanosecond late

In the first deck every output changed 1 ns after the clock edge, and values sampled 1 ns after an edge looked a cycle late. d_cosim delays its outputs by its `delay` parameter, which defaults to 1 ns.

The check deck sets `delay=20p`. A deck that uses the library must set the delay it wants, since the default is a quarter of the reference period.
