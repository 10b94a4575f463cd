# Corner crossings

The corner table pairs slow transistors with a cold die, the lowest supply and worst-case passives, and fast transistors with a hot die, the highest supply and best-case passives. The crossings below break those pairings: slow transistors at the highest supply, fast transistors at the lowest, and rsil and cap_cmim at the opposite extreme to the transistors. Each block's shortest bench was run once at each crossing on the schematic. The crossings are not part of CI and carry no rows of their own, so their figures were compared with the rows of the sign-off configuration by reading them.

## Crossings and commands

The two supply crossings keep a corner of the locked table and override its supply with `--at`. The two passive crossings are corners of their own in `doc/crossings.toml`, which lists the same benches as `signoff/kunzite.toml` and no rows.

| crossing | process | VDD | temperature | VDDH | rsil and cap_cmim | command |
|---|---|---|---|---|---|---|
| A | ss | 0.55 V | 0 C | 1.08 V | wcs | `signoff sim signoff/kunzite.toml snm write column control output startup --corner ss_cold --at vdd=0.55 --samples 0 -j 1 --out build/verif_x_ss_055` |
| B | ff | 0.45 V | 70 C | 1.32 V | bcs | `signoff sim signoff/kunzite.toml snm write column control output startup --corner ff_hot --at vdd=0.45 --samples 0 -j 1 --out build/verif_x_ff_045` |
| C | ss | 0.45 V | 0 C | 1.08 V | bcs | `signoff sim doc/crossings.toml snm write column control output startup --corner ss_cold_bcs -j 1 --out build/verif_x_ss_cold_bcs` |
| D | ff | 0.55 V | 70 C | 1.32 V | wcs | `signoff sim doc/crossings.toml snm write column control output startup --corner ff_hot_wcs -j 1 --out build/verif_x_ff_hot_wcs` |

The decode bench was run on its own at each crossing with the same options, for example `signoff sim signoff/kunzite.toml decode --corner ss_cold --at vdd=0.55 --samples 0 -j 1 --out build/verif_x_ss_055_decode`.

Note that `--samples 0` leaves out the mismatch samples of the snm and write rows, and `doc/crossings.toml` has no rows that draw samples. The snm and write figures below are therefore the mismatch-free values, while their rows take the mean minus three sigma of 50 samples.

## Results

| block | bench | figure | row limit | A | B | C | D |
|---|---|---|---|---|---|---|---|
| bitcell | snm | hold SNM, mismatch-free (mV) | at least 60, 3 sigma | 244.08 | 173.55 | 194.65 | 212.96 |
| bitcell | write | write margin, mismatch-free (mV) | at least 40, 3 sigma | 163.31 | 215.62 | 129.75 | 270.53 |
| column periphery | column | swing_pct (% of VDD) | at least 50 | 100.26 | 99.96 | 100.97 | 100.22 |
| column periphery | column | errors (reads) | | 0 | 0 | 0 | 0 |
| control | control | select_settle_ns | | 15.61 | 7.80 | 80.74 | 4.51 |
| control | control | sae_delay_ns | | 9.30 | 5.03 | 47.44 | 2.71 |
| control | control | sae_width_ns | | 19.11 | 7.31 | 151.92 | 3.65 |
| control | control | done_to_sae_ns | | 6.20 | 3.38 | 30.82 | 1.96 |
| control | control | sae_to_precharge_ns | | 5.77 | 2.58 | 34.46 | 1.31 |
| control | control | sae_pulses_min, sae_pulses_max | | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| control | control | rden_low_peak_mv, wren_low_peak_mv | | below 0.001 | 0.002, 0.002 | 0.064, 0.001 | 0.002, 0.001 |
| output path | output | read_errors (bits) | at most 0 | 0 | 0 | 0 | 0 |
| output path | output | total_ns | | 51.74 | 36.05 | 168.39 | 33.05 |
| output path | output | done_margin_ns | | 4.95 | 1.72 | 26.99 | 0.98 |
| level shifter | startup | settle_ns | at most 1000 | 0 | 0 | 37.95 | 0 |
| decoder and line drivers | decode | errors (lines) | at most 0 | 0 | 0 | none, run stopped | 0 |
| decoder and line drivers | decode | addr_row_ns | | 40.82 | 16.30 | 325.83 | 8.38 |
| decoder and line drivers | decode | clk_rwl_ns, clk_wwl_ns, clk_wcs_ns | | 21.26, 26.24, 27.38 | 11.04, 15.43, 15.86 | 116.26, 134.41, 143.83 | 6.14, 8.44, 8.51 |

No figure misses the limit of its row. The decode run at crossing C stopped with "Timestep too small" at 116.2 us of its 129.5 us, at node `xbclk.net1` (the bench's own sg13g2 clock buffer on VDDH), so it gave no error count, and the times above were measured before the stop. The decode bench at the ss_cold corner itself (`signoff sim signoff/kunzite.toml decode --corner ss_cold --samples 0 -j 1 --out build/verif_decode_ss_cold`) stopped at the same time and node, so the failure was not the passives'. It was later traced to the control netlist of that time together with the bench's 50 ns maximum step (see the note on the decode bench stop at ss_cold), and the shortened decode bench now runs at tt, ss_cold and ff_hot.

The bitcell holds no passives, so rsil and cap_cmim have no bearing on its figures at crossings C and D.

## Not run

The whole-macro benches (array, access, leakage and energy), the sense-amplifier offset bench and the pattern bench of the drawn column were not run at the crossings.
