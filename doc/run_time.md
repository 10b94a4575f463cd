# CI run time

The last CI run, of commit e62149e on 2026-12-23, took 42 min 14 s (2533 s) of wall time for the whole of `.ci/run` on eight cores (00:19 to 01:01), from a clean clone with an empty HOME, and 278 CPU-minutes (277.3 min user and 1.1 min system, as `time bash .ci/run` printed them). That is under the 60 minutes allowed for a landing and under the 300 CPU-minutes that keep a machine with fewer cores inside the 120-minute limit, though above the aim of 240. `make test` took 2528 s of it. The macro's run ended SIGNOFF PASS, and the drawn column's SIGNOFF PASS.

| part | time |
|---|---|
| system and Python packages, Python tests, generated-file check, the column drawing | under 1 min |
| `signoff run signoff/column.toml` on one worker beside the macro's run (DRC 14 s, LVS, extraction, pattern bench at five corners 326 s, planted layout fault) | about 6 min, inside the macro's run |
| `signoff run signoff/kunzite.toml` on eight workers: every row | 2158 s |
| array bench, five corners side by side | 1489 to 1644 s of analysis each (fs_hot 1489, ss_cold 1494, ff_hot 1554, tt 1633, sf_cold 1644) |
| access bench, 11 runs (five corners, the two stretch points and four mismatch samples) | 272 to 432 s of analysis each |
| model bench, five corners | about 3 to 4 min of wall time each, 733 s of ngspice analysis in all (block decks and the two-read macro deck) |
| energy bench at tt | 273 s of analysis |
| leakage bench at ff_hot | 71 s of analysis |
| self-test bench in Icarus | a few seconds |
| stock flow of the self-test controller | about 2 min on one core |
| planted faults, after the rows | 364 s, nearly all of it the access bench at ss_cold under the SAE pull-up fault, on one core |

The planted faults run after every row has ended, so the access run of the SAE pull-up fault adds about six minutes of wall time on one core at the end. It is the cheapest fault that moves a figure of the model, since its row stands at one corner.

## What changed since the earlier runs

| commit | wall time | what changed |
|---|---|---|
| 45994d3 | 70 min 7 s | 45-cycle array bench at a 10 ns maximum step; arrays 3175 to 3604 s of analysis |
| 3d6016c | 66 min 55 s (4015 s) | energy and leakage benches on one macro each |
| c53a51a | 50 min 14 s (3014 s) | read-flag hold latch started in its idle state; trtol 20 in the array and access benches; column sign-off on one worker; arrays 2265 to 2521 s. The access run at tt and 0.40 V (stretch row low_supply) stopped with 'Timestep too small' |
| 94ee6f7 | 45 min 14 s (2714 s) | access bench back to the default trtol; access rows first among the project's rows |
| 5ccdc5c | 44 min 32 s (2672 s) | comments and notes only; the same figures |
| e62149e | 42 min 14 s (2533 s), 278 CPU-minutes | model bench at five corners, self-test bench, stock flow and two more planted faults; the array runs took 1489 to 1644 s of analysis |

The array bench's step settings and the whole cold runs that qualified them are in the note on the cold array runs. Against the architecture's estimates, the model bench took about 3 to 4 minutes a corner (estimate 5), the self-test bench a few seconds (1 min) and the flow about 2 minutes (10 min).
