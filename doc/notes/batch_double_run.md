# Transient run twice in batch mode

A deck with a `.tran` card and a `.control` block that calls `run` was simulated twice by `ngspice -b`: once by `run` and once more after the control block ended. Every measure was printed twice, and on the second pass a `.meas ... param=` line that combined two integrals printed `failed`, which voids a signoff run. The whole-macro benches would also have taken twice their CPU time.

The control blocks of the benches now end with `quit` after `wrdata`, so the analysis runs once. A small deck with two integrals and a `min()` of them showed one pass and no failed measure after the change.
