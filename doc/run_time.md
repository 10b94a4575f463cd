# CI run time

The last CI run, of commit 99b0081 on 2026-12-24, took 39 min 50 s (2390 s) of wall time for the whole of `.ci/run` on eight cores (06:04 to 06:44), from a clean clone with an empty HOME, and 251.6 CPU-minutes (250.1 min user and 1.5 min system, as `time bash .ci/run` printed them). That is under the 60 minutes of wall time, but over the 200 CPU-minutes that keep CI within its 120 minutes on a two-core machine, so the CPU budget stands open in the pending list. `make test` took 2384 s of it. The macro's run and the drawn column's run ended SIGNOFF PASS, and the planted faults passed 3 of 3 (470 s) and 1 of 1.

On a two-core machine the same work implies about 126 minutes (the CPU-minutes over two), past the 120 minutes after which nothing lands. The model bench took 2630 s of CPU in its 17 runs (155 s each, from its own CPU count), against 1022 s in 5 runs at commit 9aa63fa: the row model_crossings runs it at the twelve crossings of 0.45 and 0.55 V with 0 and 70 C at tt, ss_cold and ff_hot, and every run fits the model of its process from block runs at those four crossings (the note on the model at the crossings). That is about 27 CPU-minutes of the 42 by which this run exceeds the run at 9aa63fa. The benches that did not change took from 5% less (decode, 759 to 720 s) to 16% more (write and snm, 573 to 667 s) than in that run (array 3194 to 3616 s, leakage 1592 to 1715 s), the other 15 CPU-minutes.

| part | runs | wall time of the runs, summed (s) |
|---|---|---|
| array bench, five corners (10 cycles, 5 ns step, default trtol) | 5 | 3616 |
| access bench: access time and pin setup at ss_cold (7 cycles), pin hold at ss_cold and ff_hot and four mismatch samples (5 cycles each), two stretch points | 9 | 3132 |
| model bench, five corners and the twelve crossings of tt, ss_cold and ff_hot (block runs at four crossings and a one-read whole-macro run each) | 17 | 2719 (2630 s of its own CPU) |
| leakage bench at ff_hot, two macros, mismatch-free and five seeds | 6 | 1715 |
| pattern bench of the drawn column (its own configuration), five corners and five samples at sf_cold | 10 | 1633 |
| decode bench at tt, ss_cold and ff_hot | 3 | 720 |
| column bench, five corners and 20 samples at ss_cold (2 ns step) | 25 | 669 |
| write and snm benches, 50 samples at five corners each | 500 | 667 |
| sense-amplifier offset, 20 samples (ten trials at a 1 ns step) | 20 | 567 |
| energy bench at tt | 1 | 411 |
| output, startup and high-sigma benches | 11 | 158 |
| planted faults (access time at ss_cold, shifter start-up at five corners, self-test logic) | | 470 |

The wall time of each run is taken from its run folder (first file written to last file written) under eight workers, with the column's configuration on a ninth beside them, so it is above the run's own CPU time. The self-test bench and the flow are command benches whose time is not split here.

The run before it, of commit 9aa63fa, had the model bench at the five corners only, each run fitting its corner at its own supply and temperature and reading the whole macro twice after an idle cycle. It took 33 min 46 s and 209.7 CPU-minutes (208.6 user and 1.1 system), with SIGNOFF PASS for both configurations and the faults 3 of 3.

The CPU time of the same bench moves from run to run on this machine by more than most cuts save. Benches that did not change between the runs at 11c90aa and 9aa63fa took 9 to 28% longer in the second (leakage 1459 to 1592 s, decode 623 to 759 s, energy 317 to 366 s, write and snm 468 to 573 s), and the run at 9c2207d before them read 1168 s, 454 s and 270 s for the same three. The CPU-minutes of one CI run are therefore a noisy measure of a change, and the budget needs a margin of its own.

## Where the CPU goes

Whole-macro runs cost about 40 to 65 s of CPU per simulated microsecond on this machine, nearly the same for a write, a read or an idle cycle, since the 5 ns maximum step sets most of their time points, so their cost is set by their cycles. One whole-macro array run a corner carries function and the select, SAE and recovery timing, and the access bench runs only where its rows need it: access time and pin setup at ss_cold on its whole sequence of 7 cycles, pin hold at ss_cold and ff_hot and two mismatch samples at ss_cold and at sf_cold on its first five cycles, which hold its write and both reads back, and the two stretch points. The array bench went from 45 to 29 cycles by writing and reading the checkerboard on rows 6 and 9 only, since the access bench reads the first and last rows and the decode bench drives every row's lines at three corners, then to 21 cycles with the one-hot words on rows 6 and 9, and then to 10 cycles with the one-hot words of row 6 alone, since the column and pattern benches read both values in every column at every corner. Both whole-macro benches end 50 ns after the falling edge at which their last read is sampled.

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
| 11c90aa | 35 min 17 s (2117 s), 218.0 CPU-minutes | array bench on 14 cycles, access sequence of 7 cycles with the pin-hold and mismatch rows on its first five, offset bisection in ten trials, model composed of block runs, floating-bitline write row on the pattern bench |
| 9aa63fa | 33 min 46 s (2026 s), 209.7 CPU-minutes | array bench on 10 cycles, whole-macro runs ending 50 ns after their last sample, offset bench at a 1 ns step, column bench at a 2 ns step |
| 99b0081 | 39 min 50 s (2390 s), 251.6 CPU-minutes | row model_crossings with the model bench at the twelve crossings of tt, ss_cold and ff_hot; every model-bench run fits its process from block runs at 0.45 and 0.55 V and 0 and 70 C and reads the whole macro once |

The array bench's step settings and the whole cold runs that qualified them are in the note on the cold array runs and the note on pin setup and hold.
