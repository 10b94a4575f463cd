# CI run time

The last CI run, of commit 9c2207d on 2026-12-23, took 34 min 57 s (2097 s) of wall time for the whole of `.ci/run` on eight cores (10:55 to 11:30), from a clean clone with an empty HOME, and 226 CPU-minutes (225.5 min user and 0.9 min system, as `time bash .ci/run` printed them), under the 60 minutes and the 300 CPU-minutes allowed and under the 240 CPU-minutes aimed at. The planted faults passed 3 of 3 (372 s). `make test` took 2094 s of it. The macro's run ended SIGNOFF PASS, and the drawn column's SIGNOFF PASS.

| part | runs | wall time of the runs, summed (s) |
|---|---|---|
| array bench, five corners (21 cycles, 5 ns step, default trtol) | 5 | 4772 (909 to 993 s of analysis each) |
| access bench: access time and pin setup at ss_cold, pin hold at ss_cold and ff_hot, four mismatch samples, two stretch points | 9 | 3654 (283 to 473 s each) |
| leakage bench at ff_hot, two macros, mismatch-free and five seeds | 6 | 1168 |
| column bench, five corners and 20 samples at ss_cold | 25 | 714 |
| sense-amplifier offset, 20 samples | 20 | 764 |
| decode bench at tt, ss_cold and ff_hot | 3 | 454 |
| energy bench at tt | 1 | 270 |
| write and snm benches, 50 samples at five corners each | 500 | 430 |
| output, startup and high-sigma benches | 11 | 99 |

The run before it, of commit f17df41 with the 29-cycle array bench and a 10 ns step, took 48 min 26 s and 318 CPU-minutes, with the array's runs at 1466 to 1568 s of analysis and the access runs at 366 to 586 s.

The wall time of each run is taken from its run folder (deck written to log last written) under eight workers, so it is somewhat above the run's own CPU time. The model bench, the self-test bench and the flow are command benches, whose time is not split here; the model bench took about 3 to 4 minutes a corner. The column's own configuration runs on one worker beside the macro's run, and the planted faults run after every row has ended.

## Where the CPU goes

Whole-macro runs cost about 35 to 50 s of CPU per simulated microsecond, so their cost is set by their cycles. One whole-macro array run a corner carries function and the select, SAE and recovery timing, and the access bench (9 cycles) runs only where its rows need it: access time and pin setup at ss_cold in one run, pin hold at ss_cold and ff_hot, two mismatch samples at ss_cold and at sf_cold, and the two stretch points. The array bench went from 45 to 29 cycles by writing and reading the checkerboard on rows 6 and 9 only, since the access bench reads the first and last rows and the decode bench drives every row's lines at three corners, and then to 21 cycles by putting the one-hot words of row 3 on rows 6 and 9 in place of the checkerboard (the note on the cold array runs).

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
| 9c2207d | 34 min 57 s (2097 s), 226 CPU-minutes | array bench on 21 cycles with the one-hot words on rows 6 and 9 and a 5 ns step; datasheet currents regenerated |

The array bench's step settings and the whole cold runs that qualified them are in the note on the cold array runs and the note on pin setup and hold.
