# Design failures

Each design attempt that failed, with its cause and its fix, newest last within
each block. Figures name the run that made them.

## Channel and benches (lead)

