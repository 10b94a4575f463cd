# Energy figures cut from the summary line of signoff sim

The first run of `scripts/currents.py` read every figure from the line `energy CORNER: name=value, ...` that `signoff sim` prints. The energy bench prints 71 figures, and signoff shortens that line after 30 of them with `and 40 more`, so `read_pj` and `vddh_read_pj` were never on it. The script refused the line as garbled, and every energy cell would have read as a failed run although the simulations had ended normally (exit 0 at tt, ss_cold and sf_cold, exit 1 at ff_hot because the read_energy row, whose limit holds at tt only, missed at that corner with 0.638 pJ).

The script now takes the figures from the `name = value` lines of each run's own ngspice log (`build/currents/BENCH_CORNER/spec/BENCH/CORNER/run.log`) and uses the summary line only to see whether signoff reported a fault. The tables were rewritten from the same runs with `python3 scripts/currents.py --reuse`, without simulating again.
