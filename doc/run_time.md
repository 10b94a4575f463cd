# CI run time

The last CI run, of commit 5ccdc5c on 2026-12-22, took 44 min 32 s (2672 s) of wall time for the whole of `.ci/run` on eight cores (19:07 to 19:54), from a clean clone with an empty HOME. That is under the 60 minutes allowed for a landing. `make test` took 2668 s of it, and the macro's `signoff run` 2660 s. It printed the same table of figures as the run at commit 94ee6f7 before it, whose split is given below (45 min 14 s, `make test` 2709 s, the macro's run 2701 s); in the run at 5ccdc5c the array runs took 1811 to 2040 s of analysis and the access runs 347 to 601 s. The macro's run ended SIGNOFF OPEN, with only the six rows of the model, the self-test controller and the flow failing, all of them on the pending list as not built; the drawn column's run ended SIGNOFF PASS.

| part | time |
|---|---|
| system and Python packages, Python tests, generated-file check, the column drawing | under 1 min |
| `signoff run signoff/column.toml` on one worker beside the macro's run (DRC 23 s, LVS, extraction, pattern bench at five corners 520 s, planted layout fault) | about 10 min, inside the macro's run |
| `signoff run signoff/kunzite.toml` on eight workers | 2701 s |
| array bench, five corners side by side | 1957 to 2172 s of analysis each (ss_cold 1957, ff_hot 1970, fs_hot 1989, tt 2142, sf_cold 2172) |
| access bench, 11 runs (five corners, the two stretch points and four mismatch samples) | 348 to 581 s of analysis each |
| energy bench at tt | 376 s of analysis |
| leakage bench at ff_hot | 97 s of analysis |

The five array runs start first and hold five of the eight cores for about 36 minutes. signoff starts runs in the order of the rows, so the access bench's rows at every corner (select_margin, recovery, access_mismatch) now stand first among the project's own rows, and their runs share the other three cores with the short benches while the arrays run. In this run the decode bench at tt (one run of 128 cycles, after the rows above it in that order) started about two minutes before the arrays ended and ended the run some ten minutes after them; moving its row up too is the next lever.

## What changed since the earlier runs

| commit | wall time | what changed |
|---|---|---|
| 45994d3 | 70 min 7 s | 45-cycle array bench at a 10 ns maximum step; arrays 3175 to 3604 s of analysis |
| 3d6016c | 66 min 55 s (4015 s) | energy and leakage benches on one macro each |
| c53a51a | 50 min 14 s (3014 s) | read-flag hold latch started in its idle state; trtol 20 in the array and access benches; column sign-off on one worker; arrays 2265 to 2521 s. The access run at tt and 0.40 V (stretch row low_supply) stopped with 'Timestep too small' |
| 94ee6f7 | 45 min 14 s (2714 s) | access bench back to the default trtol; access rows first among the project's rows |
| 5ccdc5c | 44 min 32 s (2672 s) | comments and notes only; the same figures |

The array bench's step settings and the whole cold runs that qualified them are in the note on the cold array runs. The run-time estimates of the model bench (5 min a corner), the self-test bench (1 min) and the flow (10 min) in the architecture's table of benches are not measured yet, since those benches are not built.
