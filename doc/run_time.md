# CI run time

The last CI run, of commit f17df41 on 2026-12-23, took 48 min 26 s (2906 s) of wall time for the whole of `.ci/run` on eight cores (06:17 to 07:05), from a clean clone with an empty HOME, and 318 CPU-minutes (316.8 min user and 1.2 min system, as `time bash .ci/run` printed them). That is under the 60 minutes allowed for a landing but over the 300 CPU-minutes that keep a machine with fewer cores inside the 120-minute limit, and it stands in the pending list as ci_cpu_minutes. The planted faults passed 3 of 3 (479 s). `make test` took 2901 s of it. The macro's run ended SIGNOFF PASS, and the drawn column's SIGNOFF PASS.

| part | runs | wall time of the runs, summed (s) |
|---|---|---|
| array bench, five corners (29 cycles, default trtol) | 5 | 7580 (1466 to 1568 s of analysis each) |
| access bench: access time and pin setup at ss_cold, pin hold at ss_cold and ff_hot, four mismatch samples, two stretch points | 9 | 4747 (366 to 586 s of analysis each) |
| leakage bench at ff_hot, two macros, mismatch-free and five seeds | 6 | 1433 |
| column bench, five corners and 20 samples at ss_cold | 25 | 1046 |
| sense-amplifier offset, 20 samples | 20 | 984 |
| decode bench at tt, ss_cold and ff_hot | 3 | 681 |
| energy bench at tt | 1 | 334 |
| write and snm benches, 50 samples at five corners each | 500 | 537 |
| output, startup and high-sigma benches | 11 | 130 |

The wall time of each run is taken from its run folder (deck written to log last written) under eight workers, so it is somewhat above the run's own CPU time. The model bench, the self-test bench and the flow are command benches, whose time is not split here; the model bench took about 3 to 4 minutes a corner. The column's own configuration runs on one worker beside the macro's run, and the planted faults run after every row has ended.

## Where the CPU goes

The array bench is most of the excess. At the default trtol its runs took 1466 to 1568 s of analysis, against about 1000 s for the same 29 cycles with trtol 20 outside CI, which stopped at tt with these netlists (see the note on pin setup and hold). The access bench at a 5 ns step took 366 to 586 s a run.

Whole-macro runs cost about 35 to 45 s of CPU per simulated microsecond, so their cost is set by their cycles. One whole-macro array run a corner (29 cycles) carries function and the select, SAE and recovery timing, and the access bench (9 cycles) runs only where its rows need it: access time and pin setup at ss_cold in one run, pin hold at ss_cold and ff_hot, two mismatch samples at ss_cold and at sf_cold, and the two stretch points. The array bench was trimmed from 45 to 29 cycles by writing and reading the checkerboard on rows 6 and 9 only, since the access bench reads the first and last rows and the decode bench drives every row's lines at three corners.

## Faster settings tried

Copies of the array and access decks of the CI run at commit f17df41, run outside CI with their options edited, give the analysis time that each setting would save, but none ran through every whole-macro run of the rows: reltol 1e-3 with the 10 ns step (768 to 810 s for an array run, about half) stopped three of the five array corners, trtol 20 with rshunt 1e12 (925 to 1016 s) stopped the array at tt, and reltol 1e-3 with a 5 ns step stopped the array at tt and sf_cold and both access samples at sf_cold. Each stop is a Newton iterate that is NaN at every node (the note on the cold array runs has the runs and what was ruled out). The options stay as they were. The array bench was shortened from 29 to 21 cycles instead, with the one-hot words on rows 6 and 9 in place of the checkerboard there and of the one-hot row 3, and takes a 5 ns step, since the 21 cycles stopped at ss_cold with the 10 ns step; its five runs outside CI then took 966 to 1041 s of analysis.

## What changed since the earlier runs

| commit | wall time | what changed |
|---|---|---|
| 45994d3 | 70 min 7 s | 45-cycle array bench at a 10 ns maximum step; arrays 3175 to 3604 s of analysis |
| 3d6016c | 66 min 55 s (4015 s) | energy and leakage benches on one macro each |
| c53a51a | 50 min 14 s (3014 s) | read-flag hold latch started in its idle state; trtol 20 in the array and access benches; column sign-off on one worker; arrays 2265 to 2521 s. The access run at tt and 0.40 V (stretch row low_supply) stopped with 'Timestep too small' |
| 94ee6f7 | 45 min 14 s (2714 s) | access bench back to the default trtol; access rows first among the project's rows |
| 5ccdc5c | 44 min 32 s (2672 s) | comments and notes only; the same figures |
| e62149e | 42 min 14 s (2533 s), 278 CPU-minutes | model bench at five corners, self-test bench, stock flow and two more planted faults; the array runs took 1489 to 1644 s of analysis |
| d8e4cea | 46 min 39 s, 280 CPU-minutes | the repairs of the second landing's review: timing rows on the array bench, array trimmed to 29 cycles, access bench at a 5 ns step on 10 cycles, leakage bench with two macros, decode bench at three corners, high-sigma bench. The array run at tt stopped with 'Timestep too small' at 2.53 us, so the run ended SIGNOFF FAIL; a whole run would have taken about 17 CPU-minutes more |
| f17df41 | 48 min 26 s (2906 s), 318 CPU-minutes | array bench at the default trtol, access time and pin setup from one access run, access sequence of 9 cycles |

The array bench's step settings and the whole cold runs that qualified them are in the note on the cold array runs and the note on pin setup and hold.
