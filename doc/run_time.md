# CI run time

The CI run of `make test` at commit f809ca8 on 2026-12-21 took 57 min 51 s of wall time on eight cores (330 CPU minutes), from a clean clone with `.ci/run`. That is over the 45 minutes aimed at, and nearly all of it is the whole-array bench.

| part | time |
|---|---|
| system and Python packages | about 1 min |
| Python tests and generated-file check | under 1 min |
| `signoff run`, spec check | 3460 s |
| array bench at tt, ff_hot, fs_hot (each, in parallel) | 3456, 3336 and 3315 s |
| array bench at ss_cold and sf_cold (each stops early, see the notes) | 1562 and 1558 s |
| decode bench at tt | 775 s |
| energy bench at tt | 743 s |
| access bench at ss_cold | 483 s |
| leakage bench at ff_hot | 214 s |
| offset bench at ss_cold, one of 20 samples | 49 s |

A second CI run at commit 9413eb5, which changed only the pending list and documents, gave the same figures and the verdict SIGNOFF OPEN in 46 min 0 s of wall time (249 CPU minutes), with `make test` itself taking 2757 s.

The five array runs start first and run side by side, so the wall time is that of one array run (58 min) with every core busy. One array run simulates 74 cycles of about 4,000 PSP devices. In a 3.5 us test run of the access bench, which holds the same macro, a Newton iteration took about 33 ms and 90% of it went to device evaluation, so the run time follows the number of time points. Relaxing reltol to 1e-3 was about 1.5 times faster, but gave "Timestep too small" at tt, so the configuration keeps 1e-4 with KLU.

The ss_cold run of the array bench, which the design review asked to time, stopped at 28.4 us of its 74.5 us after 1562 s, which puts a whole run near 68 minutes.
