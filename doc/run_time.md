# CI run time

The CI run of `make test` at commit 45994d3 on 2026-12-22 took 70 min 7 s of wall time for the whole of `.ci/run` on eight cores (04:06 to 05:16), from a clean clone with an empty HOME. That is over the 60 minutes allowed for a landing and under the 120-minute limit. That run ended with SIGNOFF FAIL for the macro because its pending list did not yet hold read_energy and still held access_mismatch, which the run met. The pending list was corrected after it, and no circuit or bench changed. Nearly all of the time goes to the whole-array bench, which now runs the drawn column at a 10 ns maximum step.

| part | time |
|---|---|
| system and Python packages | about 1 min |
| Python tests, generated-file check and the column drawing | under 1 min |
| `signoff run signoff/column.toml` beside the macro's run (DRC, LVS, extraction, pattern bench at five corners, planted layout fault) | about 8 min of its own |
| `signoff run signoff/kunzite.toml` | 4189 s (spec check) |
| array bench at tt, ss_cold, ff_hot and fs_hot, side by side | 3175 to 3297 s of analysis each |
| array bench at sf_cold | 3604 s of analysis |
| access bench, 11 runs (five corners, the two stretch points and four mismatch samples) | 555 to 755 s of analysis each |

The five array runs start first and take five of the eight cores for about 55 minutes, so the access runs that follow (the new rows select_margin and recovery at every corner, and the two mismatch samples at ss_cold and sf_cold) run mostly after them. A whole array run of 45 cycles simulates about 4,300 devices at reltol 1e-4. An array run at ss_cold with reltol 1e-3 stopped with "Timestep too small" at 20.4 us (see the note on the cold array runs), so it gave no faster option that holds. The levers left are fewer access runs after the arrays and a shorter array bench.
