# Model: singular matrix in the DCO's operating point

The first closed-loop run stopped with "singular matrix: check node ndco#x". With the DCO disabled, the amplitude term and the pull to the rest phase cancelled in the Jacobian at x = y = 0, which is where the operating point search starts.

The pull to the rest phase is now twice the amplitude rate, so the Jacobian at the origin is never zero. The rest point itself does not move.
