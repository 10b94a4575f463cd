# Kunzite-SRAM datasheet

Kunzite-SRAM is a 256-bit SRAM hard macro for IHP SG13G2 that stores 64 words of 4 bits and runs near threshold, at 0.45 to 0.55 V and 1 MHz over 0 to 70 C. Its control pins and its read data are on your 1.2 V always-on domain, so you can connect it to logic at 1.2 V without level shifters of your own. The array holds 16 by 16 differential 12T cells, interleaved 4:1 so that the four bits of a word sit in four different groups of columns. Reads use a dynamic DCVSL differential scheme: cross-coupled PMOS keepers cancel the leakage of the unselected cells on each read bitline pair, and a cross-coupled sense amplifier with a footer is fired by the falling clock edge, so the macro has no strobe delay line.

Every measured figure in this datasheet comes from simulation in ngspice 45 with the PDK's models. The bitline column is drawn and simulated from its extracted netlist. Every other block is simulated from its schematic with estimated wire loads, so the macro's figures are marked "on the schematic".

## Block diagram

```
 CLK EN WE A[5:0] D[3:0] OE (1.2 V)
        |
     control: input latches (open while CLK is low), hold latches (open while CLK is high),
        |     phase signals RDEN, WREN, SAE, PRE_B and read completion
        v
     decoder -> 16 x RWL/WWL word-line drivers, 4 x WCS drivers, 4 write drivers (WBL, WBLB)
        |
     16 x 16 array of 12T cells in 4 groups of 4 columns
     per column: precharge, keeper, sense amplifier, virtual-ground leg
        |
     4 column muxes (both rails) -> 4 output latches
        |
     4 level shifters on VDDH, enabled by OE -> Q[3:0] (1.2 V)
```

Word `a` sits in row `a / 4` (A5 to A2) at word position `a mod 4` (A1 and A0). Bit `b` of a word is stored in group `b`, in column `4 b + (a mod 4)`.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| CLK | in | 1.2 V | Clock. The rising edge starts an access and the falling edge senses a read. |
| EN | in | 1.2 V | Access enable. While EN is low the macro stays idle. |
| WE | in | 1.2 V | High for a write, low for a read. |
| A0 to A5 | in | 1.2 V | Word address. A5 to A2 select the row, A1 and A0 the word in the row. |
| D0 to D3 | in | 1.2 V | Write data. |
| OE | in | 1.2 V | Output enable. Low holds Q low and stops all current in the level shifters. |
| Q0 to Q3 | out | 1.2 V | Read data, driving up to 10 fF. |
| VDD | supply | | Array and periphery, 0.45 to 0.55 V. |
| VDDH | supply | | Level shifters and Q drivers, 1.08 to 1.32 V. |
| VSS | ground | | |

Each 1.2 V input drives only the gates of one inverter on VDD. Never connect a 1.2 V signal to a diffusion in the VDD domain.

## Pin timing

An access takes one clock cycle. The macro captures EN, WE, A and D for cycle `k` at the rising edge of CLK at `(k + 0.5) tclk`, and a read senses at the falling edge at `(k + 1) tclk`. Read data appear on Q one access time after that falling edge, and you sample them at the following falling edge, at `(k + 2) tclk`. Q then holds until the access time of the next read. The inputs for cycle `k` may change at any time from 200 ns after the rising edge of cycle `k - 1` until 200 ns before the rising edge of cycle `k`. Launching them from the falling edge at `k tclk`, as the self-test controller does, puts them in the middle of that window.

```
 time       k tclk       (k+0.5) tclk   (k+1) tclk     (k+1.5) tclk   (k+2) tclk
              |              |              |              |              |
 CLK     -----\______________/--------------\______________/--------------\______
 EN WE A D  ==|X=== cycle k ================|X=== cycle k+1 ==============|X====
                             |-hold|                 |setup|
                                    inputs of k+1 change here
 Q       ========= earlier read ====================XX== read of cycle k =======
                                            |<-tacc->|                    ^ sample
```

| parameter | value | condition |
|---|---|---|
| clock period tclk | 1 us | 50% duty cycle |
| input setup before the rising edge | at least 200 ns | row pin_setup, run at ss_cold |
| input hold after the rising edge | at least 200 ns | row pin_hold, run at ss_cold and ff_hot |
| access time tacc, falling edge to Q at half of VDDH, 10 fF | at most 300 ns | ss_cold, limit of the specification |
| Q sampled | at the falling edge at `(k + 2) tclk` | |
| Q hold after the falling edge (shortest access time) | 6.8 ns | ff_hot, see below |

The row pin_setup runs the access bench's sequence with every input launched 200 ns before the rising edge at ss_cold, where the address path is slowest. The row pin_hold runs its first five cycles, which hold its write and both reads back, with every input changed 200 ns after the rising edge at ss_cold, where the input latches close latest, and at ff_hot, where the pin path is fastest. The write sits between cycles whose address differs from its own in one bit, every data pin and every cell of the written word change, and both words that a late or an early address could write are read back next. Both rows read without a wrong bit (results table below). Outside CI, the whole sequence read without a wrong bit at all five corners both with 200 ns of setup and with 200 ns of hold (`signoff sim signoff/kunzite.toml access --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 --at cycles=7`, on the files of commit 9d8f38b). With 200 ns of setup at ss_cold, a row that rises settles up to about 46 ns after the rising edge, and its word line then rises about 25 ns later than with a launch at the falling edge. The access time does not change, and the high-sigma read of the results table uses that later word line. A row that falls, the one that a late address could write, settles about 110 ns before the write enable rises.

The worst access time that was measured is in the results table below. Note that a read in cycle `k + 1` moves Q one access time after the falling edge at `(k + 2) tclk`, the same edge at which you sample the read of cycle `k`. The hold time of your sampling register, with its clock skew to the macro's CLK, must therefore be shorter than the shortest access time. The earliest Q bit crossed half of VDDH after the falling edge as follows, in the same runs with the whole sequence and the pins launched 200 ns before the rising edge (four reads a corner, taken by `python3 scripts/datasheet.py --shortest-access` from each run folder).

| corner | shortest access (ns) |
|---|---|
| ff_hot | 6.8 |
| tt | 18.7 |
| fs_hot | 24.0 |
| sf_cold | 49.0 |
| ss_cold | 132.4 |

## Operating conditions

| parameter | range |
|---|---|
| VDD | 0.45 to 0.55 V |
| VDDH | 1.08 to 1.32 V |
| junction temperature | 0 to 70 C |
| clock | 1 MHz |
| Q load | up to 10 fF |

The macro is signed off at five corners. sf_cold is the worst case for writing and for the level shifter, and fs_hot the worst case for hold stability and for bitline leakage against the keeper.

| corner | process | VDD | VDDH | temperature | rsil, cap_cmim |
|---|---|---|---|---|---|
| tt | tt | 0.50 V | 1.20 V | 27 C | typical |
| ss_cold | ss | 0.45 V | 1.08 V | 0 C | worst case |
| ff_hot | ff | 0.55 V | 1.32 V | 70 C | best case |
| sf_cold | sf | 0.45 V | 1.32 V | 0 C | typical |
| fs_hot | fs | 0.45 V | 1.08 V | 70 C | typical |

## Power-up and power-down

Hold OE low whenever VDD is not good, that is while VDD ramps up, while it is off and while it ramps down. OE low turns off the footer of every level shifter and holds its internal node at VDDH, so Q stays low and the shifters draw almost nothing from VDDH. With VDD at 0 V and OE high, that node floats near mid-rail instead and each shifter draws current from VDDH. The startup bench gives, for the four shifters with VDD at 0 V:

| OE | corner | current from VDDH | highest Q |
|---|---|---|---|
| low | ff_hot | 2.42 nA (row shifter_vdd_off, at most 10 nA) | below 1 uV |
| low | tt | 0.049 nA | below 1 uV |
| high | ff_hot | 6.21 uA | 5.8 mV |
| high | tt | 0.457 uA | 0.7 mV |

These figures come from `signoff sim signoff/kunzite.toml startup --corner C` in the working tree on 2026-12-23, and the row's figure in CI is in the results table.

After both supplies are up, give one clock cycle with EN low. It sets every control latch, and until then the state of the macro is undefined. The contents of the array are kept as long as VDD stays within its range, and are lost when VDD is removed.

For standby, stop CLK low or high with EN and OE low. The address, data and WE pins may rest at either level. Standby current at ff_hot is given in the results table for both clock states, and the leakage bench signs off the worse of the two over five fixed mismatch seeds.

## Results

The table holds every row of the specification and the project's own rows, each with its limit, its worst figure and where that figure was found. A row marked pending is not met yet or not measured yet. Stretch rows are printed for information and do not gate sign-off. Open items that are not rows of the table stand in the pending list (`signoff/pending`), which `make pending` prints.

<!-- datasheet results: start -->
Generated by scripts/datasheet.py from the results table of README.md, which scripts/results.py wrote from `signoff run signoff/kunzite.toml` in a CI run of `make test` (.ci/run, clean clone, empty HOME) at commit 99b0081 on 2026-12-24.

| row | limit | worst figure | where | status | open item |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0 bits | tt | met on the schematic |  |
| read_write | at most 0 | 0 bits | tt | met on the schematic |  |
| half_select | at most 0 | 0 cells | tt | met on the schematic |  |
| bitline_swing | at least 50 | 99.194 % of VDD | fs_hot | met on the schematic |  |
| access_time | at most 300 | 141.84 ns | ss_cold | met on the schematic |  |
| hold_snm | at least 60 | 121.55 mV | fs_hot vdd=0.45, 3sigma of 50 samples | met |  |
| write_margin | at least 40 | 55.556 mV | sf_cold vdd=0.45, 3sigma of 50 samples | met |  |
| standby_leakage | at most 300 | 208.71 nA | ff_hot | met on the schematic |  |
| read_energy | at most 0.5 | 0.35399 pJ | tt | met on the schematic |  |
| shifter_startup | at most 1000 | 37.959 ns | ss_cold | met on the schematic |  |
| model_agreement | at most 15 | 5.956 % | sf_cold | met on the schematic |  |
| bist_bench | at most 0 | 0 | tt | met |  |
| bist_reset | at most 0 | 0 | tt | met |  |
| flow_violations | at most 0 | 0 | tt | met |  |
| flow_setup_slack | at least 0 | 8.1649 ns | tt | met |  |
| flow_hold_slack | at least 0 | 0.1314 ns | tt | met |  |
| low_supply | at most 0 | 0 | tt vdd=0.4 | met on the schematic (stretch) |  |
| fast_clock | at most 0 | 6 | ss_cold tclk=500n | missed on the schematic (stretch), pending | the stretch row fast_clock (2 MHz at ss_cold) misses as the architecture expects for this sequence: the next row's rail crosses half of VDD only after the 250 ns falling edge, and a late completion holds precharge off into the next read; 6 wrong bits at ss_cold with tclk = 500 ns in the CI runs at commits 9aa63fa and 99b0081, on the 7-cycle access sequence (8 on the 9-cycle one at commit 9c2207d) |
| the write of the access sequence and both reads back (its first five cycles), with mismatch | at most 0 | 0 bits | ss_cold cycles=5 sample 1 | met on the schematic |  |
| access sequence with the pins launched 200 ns before the rising edge, as the access bench launches them | at most 0 | 0 bits | ss_cold | met on the schematic |  |
| the write of the access sequence and both reads back (its first five cycles), with the pins changed 200 ns after the rising edge | at most 0 | 0 bits | ss_cold cycles=5 launch=-300n | met on the schematic |  |
| SAE rise minus the last SELB line settling to the read's one-hot state, worst read | at least 0 | 460.36 ns | ss_cold | met on the schematic |  |
| last bitline back within 10% of VDD before the next rising edge | at least 0 | 176.53 ns | ss_cold | met on the schematic |  |
| decode_every_address | at most 0 | 0 lines | tt | met on the schematic |  |
| stray_word_line | at most 50 | 5.05 mV | ff_hot | met on the schematic |  |
| sae_once_per_read | at most 1 | 1 | tt | met on the schematic |  |
| sae_fires | at least 1 | 1 | tt | met on the schematic |  |
| SAE fall minus the output latch settling after its data rail falls, worst group and read | at least 0 | 4.271 ns | ff_hot | met on the schematic |  |
| column_read_mismatch | at most 0 | 0 reads | ss_cold sample 1 | met on the schematic |  |
| sense-amplifier offset, sigma of 20 samples | no limit | 10.314 mV | ss_cold, sigma of 20 samples | measured on the schematic (stretch) |  |
| standby with the clock stopped high and the address, data and WE pins high | at most 300 | 220.31 nA | ff_hot | met on the schematic |  |
| worse of the two clock states, five fixed mismatch seeds | at most 300 | 236.6 nA | ff_hot sample 5 | met on the schematic |  |
| worse of the two clock states without mismatch, so that every seed stays under the limit | at most 240 | 220.31 nA | ff_hot | met on the schematic |  |
| VDDH current of the four shifters with VDD at 0 V and OE low | at most 10 | 2.4178 nA | ff_hot | met on the schematic |  |
| read of a cell whose read devices sit 3.3 sigma slow, with the macro's own RWL and SAE edges and the sense offset at 3 sigma against it | at most 0 | 0 reads | ss_cold | met on the schematic |  |
| output_path_reads | at most 0 | 0 bits | tt | met on the schematic |  |
| model access time against the whole macro at the four crossings of supply and temperature, with the fit of the corner's process | at most 15 | 5.943 % | tt temp=0 vdd=0.45 | met on the schematic |  |
<!-- datasheet results: end -->

## Standby and read currents

The table gives the macro's currents at each corner, without mismatch. The specification limits standby current from VDD at ff_hot (300 nA) and read energy from VDD at tt (0.5 pJ per word), and the other corners are given for your power budget. Leakage is exponential in the threshold voltage, so a die with mismatch draws somewhat more in standby: over five fixed mismatch seeds at ff_hot the worse of the two clock states drew 226.17 to 236.60 nA from VDD in the CI run at commit f17df41 (row standby_mismatch in the results above).

<!-- currents: start -->
Generated by `python3 scripts/currents.py`, which ran `signoff sim signoff/kunzite.toml leakage --corner C --samples 0 --out build/currents/leakage_C` and the same for energy at each corner C on commit 816e3c3. Standby is the mean current over the microsecond from 1 us after the clock stops, low in one copy of the macro and high in another with the address, data and WE pins high, EN and OE low in both, without mismatch. Read energy is the largest charge of four reads (1111, 0000, 1111, 0000) times the supply, precharge included, and the read current is that energy over the supply and a 1 us cycle.

| corner | VDD | VDDH | standby from VDD, clock low (nA) | standby from VDD, clock high (nA) | standby from VDDH (nA) | read energy from VDD (pJ) | read energy from VDDH (pJ) | read current from VDD at 1 MHz (uA) | read current from VDDH at 1 MHz (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.50 V | 1.20 V | 6.542 | 6.72 | 0.0837 | 0.354 | 0.0951 | 0.708 | 0.0792 |
| ss_cold | 0.45 V | 1.08 V | 1.303 | 1.458 | 0.0361 | 0.258 | 0.121 | 0.574 | 0.112 |
| ff_hot | 0.55 V | 1.32 V | 208.7 | 220.3 | 2.96 | 0.625 | 0.173 | 1.14 | 0.131 |
| sf_cold | 0.45 V | 1.32 V | 3.325 | 3.424 | 0.076 | 0.278 | 0.214 | 0.618 | 0.162 |
| fs_hot | 0.45 V | 1.08 V | 59.91 | 62.83 | 0.492 | 0.318 | 0.0888 | 0.706 | 0.0822 |

Standby current from VDD by block with the clock stopped low (nA). Figures of about 0.01 nA and less are at the noise floor of the simulation, where a negative sign means no current.

| block | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| control | 1.02 | 0.0844 | 31.7 | 0.854 | 8.37 |
| decoder | 0.633 | 0.0577 | 30 | 0.425 | 3.29 |
| wordline_driver | 0.345 | 0.0375 | 8.91 | 0.144 | 3.26 |
| column_select_driver | 0.117 | 0.0206 | 2.89 | 0.0544 | 1.15 |
| write_driver | 0.172 | 0.0378 | 10.1 | 0.0629 | 2.65 |
| array | 3.92 | 1.06 | 103 | 1.67 | 35.8 |
| column_mux | 0.191 | -0.0118 | 7.47 | 0.0617 | 1.15 |
| output_latch | 0.129 | 0.0192 | 14.1 | 0.0579 | 4.16 |
| level_shifter | 0.00591 | -0.00143 | 0.659 | -0.00463 | 0.0648 |
| decoupling | 0 | 2.02e-06 | 4.04e-06 | 2.02e-06 | -2.02e-06 |
<!-- currents: end -->

The standby figures at ff_hot and the read energy at tt in the table agree with the CI run at commit f17df41 (208.7 nA with the clock stopped low, 220.3 nA with it stopped high, 0.354 pJ). `make datasheet` regenerates the table at every corner.

In standby WBL and WBLB float near ground, so the little current left in the cells' write stacks flows between cells and appears under array.

## Area

The drawn bitline column measures 7.00 um by 65.38 um (457.7 um2), drawn by `scripts/draw_column.py` and extracted for every bench. The 16 columns of the array take about 7,300 um2. The other blocks are not drawn yet, so the area of the macro is an estimate.

<!-- area: start -->
Generated by `python3 scripts/area.py` on the working tree at commit 60724c4 with uncommitted changes from cells/kunzite_sram.sp, the drawn column (7.00 um by 65.38 um in build/gds/column.gds) and the sg13g2_stdcell LEF of the PDK. The array is the drawn column 16 times. Standard cells take their LEF area at a placement density of 70%. Each custom MOS takes its gate area grown by 0.8 um along L and 0.4 um along W, times 2.60, the ratio of the drawn column's area to the same sum over its own devices. A cap_cmim takes its plate grown by 1.2 um, and an rsil resistor 2 times its own area. The macro adds 20% to the sum of the blocks for the channels and supply rings between them.

| block | instances | area (um2) |
|---|---|---|
| array | 1 | 7,323 |
| decoupling | 2 | 7,296 |
| control | 1 | 914 |
| level_shifter | 4 | 891 |
| wordline_driver | 36 | 738 |
| column_mux | 4 | 456 |
| decoder | 1 | 337 |
| output_latch | 4 | 286 |
| column_select_driver | 4 | 218 |
| write_driver | 4 | 164 |
| sum of the blocks | | 18,624 |
| macro estimate | | 22,349 |
<!-- area: end -->

![Upper part of the drawn bitline column](column_layout.png)

## Cell stability

Hold stability at 0.45 V is signed off as the mean minus three sigma of the hold static noise margin over 50 mismatch samples at each corner. Because the read stack never touches the storage nodes, the read SNM equals the hold SNM. The worst figure, 121.55 mV at fs_hot against the specification's 60 mV, is in the results table.

The butterfly below is the mismatch-free cell at fs_hot. It was made by `python3 scripts/plot_butterfly.py` (ngspice, fs models, 0.45 V, 70 C) on the working tree at commit 60724c4, whose bitcell netlist is that of the commit. Both lobes measure 151.48 mV, which the snm bench also printed for its mismatch-free cell (`signoff sim signoff/kunzite.toml snm --corner fs_hot --samples 0`, same tree).

![Hold butterfly of the bitcell at fs_hot, without mismatch](butterfly_fs_hot.png)

The write margin, the highest write-bitline low level that still flips the cell, is signed off the same way without any write assist. Its worst figure is 55.556 mV at sf_cold against 40 mV.

The write bitlines float a little above ground between writes, so a write after an idle stretch starts with both low, and the write driver lifts the undriven one during the write. The pattern bench of the drawn column times every write that flips a cell, from WWL rising through half of VDD until the rising storage node is above half of VDD and the falling one below. Over five mismatch samples at sf_cold, the worst corner for writing, every write completed at least 463.9 ns before WWL fell (row floating_bitline_write of the column's configuration, CI run at commit 9aa63fa). Mismatch-free, the slowest write took 148.7 ns at ss_cold and completed 268.2 ns before WWL fell, in runs outside CI at every corner (the note on writes from floating write bitlines).

## Sense-amplifier offset

The sense amplifiers are not trimmed, and the macro has no trim. The offset bench measured an offset sigma of 10.314 mV over 20 mismatch samples at ss_cold, in the CI run at commit 9aa63fa (10.304 mV in the CI runs at commits 5ccdc5c and e62149e, with fourteen bisection trials at a 0.5 ns step in place of ten at 1 ns). The differential bitline swing at sense enable is at least 99.2% of VDD at every corner in that run (bitline_swing row, worst at fs_hot), so the untrimmed offset takes a small share of the signal.

## Running the self-test

The March C- self-test controller (`rtl/kunzite_bist.sv`, module `kunzite_bist`) runs on the 1.2 V domain from the macro's own CLK. Connect its `mem_*` ports to the macro pins of the same name, and drive `rst_n` and `start` from registers on the rising edge of CLK. While `rst_n` is low, every output is low, OE included, so the macro stays idle and its outputs stay isolated. Hold `rst_n` low until VDD is good.

| port | direction | function |
|---|---|---|
| clk | in | The macro's CLK. Every register switches on its falling edge. |
| rst_n | in | Asynchronous reset, active low. Holds every output low. |
| start | in | High after reset runs the test once. |
| mem_en, mem_we, mem_oe | out | To EN, WE and OE of the macro. OE is high from the idle cycle until done. |
| mem_a[5:0], mem_d[3:0] | out | To A5 to A0 and D3 to D0. |
| mem_q[3:0] | in | From Q3 to Q0. |
| done | out | High once the test has ended, until reset. |
| pass | out | High with done when every read matched. |
| fail | out | High with done when any read differed. In simulation an unknown Q also counts as a difference. |

When `rst_n` is released with `start` high, the controller launches one idle cycle (EN low, OE high) and then runs March C- {⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0)} over the 64 words with each of the backgrounds 0000, 0101 and 0011. That is 1,920 operations, 960 writes and 960 reads, and `done` rises at the 1,924th falling edge of CLK after the release (1.924 ms at 1 MHz). `pass` and `fail` are both low while the test runs, and exactly one of them is high with `done`. FAIL does not say which word failed.

Pins are launched from falling-edge registers, as in the pin timing above, and each read is compared two falling edges after its launch. A solid background finds stuck-at, transition and address-decoder faults and couplings between different words. All four bits of a word are written together, so a coupling that forces a bit to the value its neighbour is given cannot show with a solid background. 0101 makes neighbouring bits differ and 0011 bits two apart, so every pair of bits in a word is tested while they hold unequal values.

The self-test bench runs the controller in Icarus around the real-number model at 0.5 V and 27 C with a 1 us clock. The controller reported PASS on the clean model and FAIL on each of 14 faults injected into the model's storage (stuck-at, transition, address-decoder, and inversion and idempotent coupling inside one word and between two words), and its reset test found no unknown output (`signoff sim signoff/kunzite.toml bist`, working tree at commit 60724c4). In the stock OpenROAD flow with slow and fast corners and a 5% derate, the controller (247 instances, 3,865 um2 of cells) routed with no violation (the KLayout deck's density and fill rules left to the chip's own fill, since they judge the block as if it were a die) and kept 8.16 ns of setup slack at the slow corner and 0.13 ns of hold slack at the fast corner (`signoff sim signoff/kunzite.toml flow`, same tree). The results table gives the figures of the CI run.

## Real-number model

A real-number SystemVerilog model of the macro (`model/kunzite_sram.sv`, module `kunzite_sram`) lets you simulate your logic around the macro. It has the macro's pins (CLK, EN, WE, OE, A[5:0], D[3:0], Q[3:0]) and takes VDD and TEMP as reals. It stores 64 words of 4 bits. Q goes unknown where the transistors would fail: a swing under three sigma of the sense offset, an access that overruns the low phase, or a precharge that is not back by the next rising edge.

Take the fit of your die's process, at any supply and temperature of the operating range:

| process | fit |
|---|---|
| typical | tt |
| slow | ss_cold |
| fast | ff_hot |
| slow NMOS, fast PMOS | sf_cold |
| fast NMOS, slow PMOS | fs_hot |

A fit is the `parameters` of that corner's run in `doc/model_fit.json` (`runs.tt.parameters` and so on). Pass them as parameter overrides of `kunzite_sram`. The module's defaults are the tt fit. Each fit comes from block runs on its process at 0.45 and 0.55 V and at 0 and 70 C, with the VDDH and the passives of its corner in the operating conditions above, so a fit is the same whatever the supply and temperature of the run that made it.

Every step of the read, and the read stack, follows its own drive law D = (T / T_FIT)^0.5 ln²(1 + exp((V - VT - TEMPCO (T - T_FIT)) / (2 n UT))), with T in kelvin, its own threshold VT, slope factor n and threshold tempco. Below VT the law is the subthreshold exponential exp((V - VT) / (n UT)), and above it the square law (V - VT)² with the mobility falling as T^-1.5, so a step gets faster with heat below its threshold and slower above it, as the transistors do. A step's delay scales as C V / D from its delay at V_FIT and T_FIT (0.50 V and 27 C), and the read current as D. The write trip point is a plane in supply and temperature.

The falling rail passes half of VDD during the high phase if the develop gets it there before SAE, and otherwise one sense step after SAE. The output latch settles at the later of SAE plus the latch opening and the rail plus the mux and the latch. Q follows one shifter step later. The precharge step counts from the settled latch to the bitlines back at 90% of VDD, and the word-line step sets the develop time. At 1 MHz the rail has passed the mux long before SAE at every supply and temperature of the range, so the access time is the SAE, latch opening and shifter steps. The sense, mux and latch steps decide it at shorter high phases and at the low end of the shmoo below.

The model bench (`benches/model.py`) fits every step from its own block run, with two copies of the block at 0.45 and 0.55 V, each deck run at 0 and 70 C. Each block is driven through real drivers and loaded with its next stage. The four runs of a step set its delay, VT, n and tempco (least squares in log delay), so the law meets the block runs at the four crossings of the range, within the misfit given below, and carries the model between them. The output path's figures are the slower of a read of 1 and a read of 0.

| step | block run | from | to |
|---|---|---|---|
| word line | control, pins through sg13g2 buffers on VDDH, a word-line driver with the read gates of 16 columns | CLK rising at half VDDH | RWL at half VDD |
| SAE | the same run, with the control bench's loads | CLK falling at half VDDH | the later of SAE and the selected word's SAEW at half VDD |
| sense | one column reading against 15 opposite cells into its column mux, SAEW fired at a part swing | SAEW at half VDD | falling rail at half VDD |
| mux | column mux, output latch and level shifter with 10 fF, rails from inverters on 25 fF | rail at half VDD, SAE high | mux output at half VDD |
| latch | the same run | mux output at half VDD | latch output at half VDD |
| latch opening | the same run, rail settled before SAE | SAE at half VDD | latch output at half VDD |
| shifter | the same run | latch output at half VDD | Q at half VDDH |
| precharge | the output run, the control run and the column run | latch output | DONE, then PRE_B falling, then the bitline back at 90% of VDD |

The bench then runs the model in Icarus and a one-read deck of the whole macro with the extracted column and 10 fF on each Q, which reads 1010 over output latches that hold 0101, so that two Q bits rise and two fall. It compares the two access times against a limit of 15% at the five corners (row model_agreement) and at 0.45 and 0.55 V with 0 and 70 C at tt, ss_cold and ff_hot, each with the fit of its process (row model_crossings). The results table gives the rows' worst figures in CI. The write margin comes from the trip point of one cell in the same four runs. The tables below give the steps at each corner's own supply and temperature, and the access time at every crossing of each fit.

<!-- model: start -->
Generated by `python3 scripts/plot_model.py --collect`, which ran `signoff sim signoff/kunzite.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --out build/model_collect -j 7` on commit ba38cc5, and wrote `doc/model_fit.json`. Each run fits the model of its process from block runs at 0.45 and 0.55 V and 0 and 70 C, and reads the whole macro at its own supply and temperature.

| corner | word line (ns) | SAE (ns) | sense (ns) | mux (ns) | latch (ns) | latch opening (ns) | shifter (ns) | precharge (ns) | model access (ns) | transistor access (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.73 | 11.7 | 1.563 | 6.023 | 3.747 | 4.013 | 3.117 | 28.45 | 18.83 | 19.29 | 2.41 |
| ss_cold | 107.9 | 83.78 | 62.87 | 98.63 | 37.49 | 36.97 | 18.36 | 213.2 | 139.1 | 142.5 | 2.38 |
| ff_hot | 5.475 | 4.319 | 0.4671 | 1.475 | 1.369 | 1.49 | 1.097 | 9.778 | 6.907 | 6.911 | 0.06 |
| sf_cold | 37.92 | 30.3 | 40.42 | 25.05 | 12.14 | 12.57 | 10.19 | 62.05 | 53.06 | 50.08 | 5.96 |
| fs_hot | 20.13 | 14.92 | 1.149 | 7.845 | 5.184 | 5.233 | 3.655 | 41.33 | 23.81 | 24.47 | 2.72 |

| fit | VDD (V) | temperature (C) | model access (ns) | transistor access (ns) | error (%) |
|---|---|---|---|---|---|
| tt | 0.45 | 0 | 39.95 | 42.47 | 5.94 |
| tt | 0.55 | 0 | 13.64 | 14.22 | 4.11 |
| tt | 0.45 | 70 | 22.46 | 23.57 | 4.69 |
| tt | 0.55 | 70 | 10.63 | 10.94 | 2.85 |
| ss_cold | 0.45 | 0 | 139.1 | 142.5 | 2.38 |
| ss_cold | 0.55 | 0 | 31.44 | 32.56 | 3.44 |
| ss_cold | 0.45 | 70 | 52.18 | 55.08 | 5.27 |
| ss_cold | 0.55 | 70 | 19.6 | 20.38 | 3.82 |
| ff_hot | 0.45 | 0 | 17.44 | 18.24 | 4.37 |
| ff_hot | 0.55 | 0 | 7.9 | 8.089 | 2.35 |
| ff_hot | 0.45 | 70 | 12.35 | 12.58 | 1.88 |
| ff_hot | 0.55 | 70 | 6.907 | 6.911 | 0.06 |
| sf_cold | 0.45 | 0 | 53.06 | 50.08 | 5.96 |
| sf_cold | 0.55 | 0 | 14.72 | 15.21 | 3.23 |
| sf_cold | 0.45 | 70 | 26.06 | 26.28 | 0.84 |
| sf_cold | 0.55 | 70 | 11.22 | 11.55 | 2.91 |
| fs_hot | 0.45 | 0 | 47.1 | 48.15 | 2.18 |
| fs_hot | 0.55 | 0 | 15.16 | 15.68 | 3.33 |
| fs_hot | 0.45 | 70 | 23.81 | 24.47 | 2.72 |
| fs_hot | 0.55 | 70 | 11.24 | 11.39 | 1.31 |

The largest error of these 25 runs is 5.96% (sf_cold at 0.45 V and 0 C). The largest misfit of a step's law to its own four block runs is 5.09% (the ss_cold fit). The model passes 318 of the 441 points of its shmoo at ss_cold.
<!-- model: end -->

The model has not been compared with the transistors below 0.45 V or above 0.55 V, and the plots extend its laws to 0.40 and 0.60 V.

![Access time against VDD for each process's fit at the temperatures of its runs, with the whole-macro reads](model_access_vdd.png)

![VDD against clock frequency at ss_cold, from the model](model_shmoo.png)
