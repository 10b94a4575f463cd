# Model at the crossings of supply and temperature

## Failure

The row model_crossings compares the model's access time with the whole macro's at 0.45 and 0.55 V with 0 and 70 C at tt, ss_cold and ff_hot, each case with the fit of its process. The model as it stood took each corner's fit at that corner's own supply and temperature, from block copies at VDD - 50 mV, VDD and VDD + 50 mV. It missed at 7 of the 12 crossings (`signoff sim signoff/kunzite.toml model --corner tt,ss_cold,ff_hot` at commit a7cab98):

| fit | VDD (V) | temperature (C) | model (ns) | transistors (ns) | error (%) |
|---|---|---|---|---|---|
| tt | 0.45 | 0 | 32.84 | 42.53 | 22.79 |
| tt | 0.55 | 0 | 11.61 | 14.24 | 18.47 |
| tt | 0.45 | 70 | 24.29 | 23.67 | 2.65 |
| tt | 0.55 | 70 | 11.08 | 11.03 | 0.42 |
| ss_cold | 0.45 | 0 | 140.7 | 141.6 | 0.63 |
| ss_cold | 0.55 | 0 | 17.24 | 32.33 | 46.69 |
| ss_cold | 0.45 | 70 | 46.38 | 55.69 | 16.70 |
| ss_cold | 0.55 | 70 | 9.589 | 20.49 | 53.21 |
| ff_hot | 0.45 | 0 | 9.015 | 18.25 | 50.61 |
| ff_hot | 0.55 | 0 | 4.795 | 8.173 | 41.33 |
| ff_hot | 0.45 | 70 | 10.93 | 12.60 | 13.30 |
| ff_hot | 0.55 | 70 | 6.887 | 6.979 | 1.31 |

## Cause

Every step scaled as C V / I with I = exp((V - VT(T)) / (n UT)), fitted at one supply and one temperature. Temperature entered only through an assumed threshold shift of -0.8 mV/K and through UT. Where the supply sits above the fitted VT (typical and fast transistors), that exponential grows as UT falls, so the model got faster as the die cooled while the transistors got slower: at ff and 0.55 V the macro took 6.98 ns at 70 C and 8.17 ns at 0 C, and the model gave 6.89 and 4.80 ns. The slope factors came from runs 50 mV either side of the corner's own supply, so the exponential was too steep toward the other end of the range: at ss and 0 C the macro took 141.6 ns at 0.45 V and 32.3 ns at 0.55 V, and the model gave 140.7 and 17.2 ns. The row model_agreement could not see this, since it runs only at each fit's own supply and temperature.

## Fix

Each step and the read stack follow a drive law that runs from the subthreshold exponential into the square law, D = (T / T_FIT)^0.5 ln²(1 + exp((V - VT - TEMPCO (T - T_FIT)) / (2 n UT))), with their own VT, n and threshold tempco. The write trip point is a plane in supply and temperature. The model bench fits every law of a process from block runs at 0.45 and 0.55 V and at 0 and 70 C, two copies of each block a deck and each deck run at both temperatures, so one fit serves the process over the whole range, and the datasheet names the fit to take for each process. The four runs of a step fix its four parameters, so the law meets them at the crossings and carries the model between them. Where the four runs do not take the law's shape (the latch and shifter steps of the ss_cold and sf_cold fits, the shifter of ff_hot), a parameter stops at its bound (n at 0.7 or VT at 1.5 V) and the law misses its own runs by up to 5.09%.

The block decks set their own temperature after the run's header, so a fit does not depend on the run that makes it: the five runs of each of tt, ss_cold and ff_hot in the collect below gave the same parameters to the last digit, with headers at 0, 27 and 70 C and at 0.45, 0.50 and 0.55 V. The output deck now runs its reads 1 us apart with SAE 300 ns after the rail in the reads where the rail comes first, in place of 700 ns. At ss, 0.45 V, 0 C the latch opening then read 36.97 ns against 39.02 ns, the other output steps within 3%. In the whole-macro read there SAE rises 326 ns after the rail passes half of VDD, so the shorter wait is the closer one.

The whole-macro read became one read of 1010 over output latches that hold 0101, from the state an idle cycle leaves, 1.05 us long in place of an idle cycle and two reads in 3.5 us. At tt, ss_cold, ff_hot and the four tt crossings its access time stayed within 1.5% of the two-read deck's. It takes a 5 ns step (the note on the model bench's whole-macro read).

## Runs

1. Three supplies (0.45, 0.50 and 0.55 V) at each temperature and a 10 ns step in the whole-macro read: the row met at the 11 crossings that ran, worst 6.98% (tt, 0.45 V, 0 C), and the read at ss, 0.55 V, 0 C stopped with "Timestep too small". Each run took about 210 s of CPU under a full load.
2. Two supplies at each temperature and a 5 ns step: the row met at all 12 crossings, worst 5.94% (tt, 0.45 V, 0 C). At ff the column deck's first guess of the develop time gave 130 to 158 mV at SAEW against 90 and 110 mV, because both rails first fall together there, so the sense step read 0.06 to 0.18 ns and its law missed its own runs by 53%. The column deck now runs again with SAEW earlier for a copy whose pair is more than 25% over 20% of VDD apart, moved by the time at which the difference reached 20%. Moving the copies whose swing fell short as well (63 mV at ss, 0.45 V, 0 C) let the rail pass half of VDD before SAEW and stopped the bench, so only the wide copies move.
3. The model bench at all five corners and their 20 crossings (`python3 scripts/plot_model.py --collect --jobs 7` at commit b1d7e78, and again at commit ba38cc5 with the shorter trip ramp, with the same access figures): every run within 5.96% (sf_cold, 0.45 V, 0 C), and the largest misfit of a step's law to its own runs 5.09% (the ss_cold fit). The 25 runs of the second took 170 s of CPU each on average, seven at a time on eight cores. With the planted SAE pull-up fault at ss_cold the SAE step moved from 83.8 ns to 275.2 ns and the model's access time from 139.1 ns to 330.5 ns.

## Cost

A run of the model bench takes about 155 to 180 s of CPU under a full load, against about 205 s for the run with three supplies at one temperature and the two-read deck. CI runs it 17 times in place of 5, at the five corners and at the 12 crossings, two of which repeat ss_cold and ff_hot. The whole-macro time is about the same (17.9 us in place of 17.5 us), and the rest is the block runs of every fit, which no run can share. In the CI run at commit 99b0081 the 17 runs took 2630 s of CPU (155 s each) against 1022 s for the 5 runs at commit 9aa63fa, and CI took 251.6 CPU-minutes in all, against 209.7 (the CI run-time record).
