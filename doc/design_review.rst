Design review
=============

Before circuit work, concrete cases were worked through the architecture by reading and hand calculation (R1 to R9), and a second reading of the plan and the specification added three cases (S1 to S3). Nothing was simulated for them then. Each row names the failing case, its severity, the fix, and the test or run that covers it. The result column gives what that test printed and the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - A write right after a write to another word of the same row fired the old word's WCS with the new data, and the row predecode changed while RWL and SAE were still up.
     - high
     - Word lines, WCS, VGND and write drivers are gated by RDEN or WREN (CLK high) and fed from the input latches, which reopen only after every phase signal has fallen. The hold latches feed only the mux select and the read flag.
     - array bench (writes to all four words of a row back to back, then reads), with ``stray_peak_mv``, the highest level of any RWL, WWL or WCS in a cycle where it must stay low
     - CI run at commit f809ca8: no wrong bit and no disturbed cell at tt, ff_hot and fs_hot; highest stray line 5.5 mV (tt), 7.8 mV (ff_hot), 3.3 mV (fs_hot), against the project's own 50 mV limit. The runs at ss_cold and sf_cold stop early (pending)
   * - R2
     - A weak cell at ss_cold read after the opposite bit: SAE fell before the bit crossed the mux, or never fired when the pair resolved in the high phase.
     - high
     - Both rails pass the mux, a group is done only when SAE has reached its output latch and the latch agrees with both rails, and the completion latch clears at the next rising edge.
     - access bench printing ``sae_margin_ns`` (SAE width minus the latch's D to Q time) and ``sae_pulses_min`` and ``sae_pulses_max`` per read
     - CI run at commit f809ca8: one SAE pulse per read at ss_cold and ff_hot; SAE outlasts the latch by 22.1 ns at ff_hot and 410.7 ns at ss_cold
   * - R3
     - Write at sf_cold, 0.45 V, with WBL at 120 mV: short write devices would need W/L near 300.
     - high
     - Longer write devices, a short and narrow latch PMOS, a write driver that drops under 10 mV.
     - write bench at sf_cold, mismatch-free and over 50 samples; leakage bench at ff_hot
     - CI run at commit f809ca8: write margin at sf_cold 120.8 mV mismatch-free, mean 114.2 mV, sigma 12.1 mV, mean minus 3 sigma 78.1 mV over 50 samples; standby leakage 296.5 nA at ff_hot
   * - R4
     - Standby at ff_hot summed to 310 to 370 nA with standard-cell latches.
     - high
     - Custom minimum-size control and output latches.
     - leakage bench at ff_hot printing the current of each block
     - CI run at commit f809ca8: 296.5 nA at ff_hot (limit 300): muxes 55.3, write-driver supply with the cells' write stacks 105.4, array 63.7, decoder 30.0, control 20.2, output latches 10.5, word-line drivers 7.7, column-select drivers 2.9, shifters 0.7
   * - R5
     - The smaller butterfly lobe sits 0.8 sigma below its mismatch-free value, so 110 mV nominal gave 45 to 55 mV at mean minus 3 sigma.
     - high
     - Mismatch-free hold SNM of at least 115 mV and write margin of at least 110 mV, each with a sigma of at most 15 mV.
     - snm and write benches at all five corners, printing the mismatch-free value beside each sample's
     - CI run at commit f809ca8: hold SNM mismatch-free 151.2 mV and mean minus 3 sigma 121.4 mV at fs_hot (the worst corner); write margin as in R3; both sigmas 5 to 18 mV, the write sigma over 15 mV at fs_hot only, where the margin is 273 mV
   * - R6
     - The whole-array bench at 66 cycles takes 22 to 37 minutes.
     - medium
     - The bench saves only measured nodes, the stretch rows use the short access bench, and faults aim at short benches.
     - one array run at ss_cold with its CPU time recorded
     - CI run at commit f809ca8: the ss_cold array run stopped at 28.4 us of 74.5 us after 1562 s; the whole runs at tt, ff_hot and fs_hot took 3315 to 3456 s each with eight runs sharing eight cores. See the CI run-time record
   * - R7
     - Read energy missed the latch clocks and the read-stack nodes on each VGND net.
     - medium
     - Custom latches, VGND budgeted with its stack nodes.
     - energy bench at tt printing the charge of each block
     - CI run at commit f809ca8: 0.427 pJ per read at tt (limit 0.5), charge of each block kind printed by the energy bench
   * - R8
     - At 2 MHz and ss_cold, Q sampled at the next rising edge fails.
     - medium
     - Q is sampled at the next falling edge, and precharge and VGND recover within 100 ns.
     - access bench at ss_cold with tclk = 500 ns (row fast_clock)
     - CI run at commit f809ca8: missed, 12 wrong bits at ss_cold with tclk = 500 ns (stretch row, pending with the slow-corner reads)
   * - R9
     - Power-up with CLK low and random latch states held RDEN and an RWL up, leaking 50 to 170 nA more.
     - medium
     - RDEN and WREN include CLK high, and one idle cycle sets every latch.
     - leakage bench from seeded random latch states through one idle cycle
     - CI run at commit f809ca8: 296.5 nA at ff_hot after one idle cycle from seeded random cell, latch and completion states
   * - S1
     - Rows 0, 5, 10 and 15 give both predecoders the same code, so both wired to A[3:2] passes the array bench while 48 words are lost.
     - high
     - The array bench writes rows 0, 6, 9 and 15, and a decode bench steps through all 64 addresses.
     - decode bench (``errors``, lines that rise or stay low wrongly over 64 reads and 64 writes)
     - CI run at commit f809ca8: 0 wrong lines at tt. During design a shortened copy of the bench with both predecoders on A[3:2] gave 8 wrong lines in 13 cycles
   * - S2
     - Every checkerboard word is 0000 or 1111, so crossed data bits or a stuck mux select pass.
     - high
     - The array bench also writes 0001, 0010, 0100 and 1000 to the four words of row 3 and reads them back. Since the run-time repair of the second landing's review, row 6 takes these one-hot words and row 9 their inverse in place of the checkerboard, and row 3 is no longer written. Since the repair for two-core CI (N4), only row 6 is written and read, each one-hot word over its complement, so every output path reads both values and every column of row 6 flips. Reads of both values in every column come from the column and pattern benches at every corner.
     - array bench, counted in ``errors``
     - CI run at commit f809ca8: counted in the array bench's errors, 0 at tt, ff_hot and fs_hot
   * - S3
     - No read is simulated with mismatch, and a 3-sigma slow read device gives about 75 mV of swing at ss_cold against an unknown sense offset.
     - high
     - The column bench runs with seeded mismatch samples at ss_cold, and the sense offset is measured.
     - column bench with samples at ss_cold (``errors``, ``swing_pct``); offset bench
     - CI run at commit f809ca8: 20 samples at ss_cold, no read error, smallest swing 82.1 % of VDD; sense offset mean -4.3 mV, sigma 13.2 mV over 20 samples. No whole-macro run with mismatch yet (pending)

Review of the first landing
---------------------------

The landed netlists, benches and pending list were read, and the access bench was run at ss_cold with the select, rail, completion and precharge nodes saved (L1 to L4). A second reading of the revised plan worked cases through the new select path, the low-phase budget and the run time (L5 to L8). The result column gives what the named run printed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - L1
     - Read of address 0 after a write to address 62 at ss_cold. The held SEL[1:0] settled 276 ns after the rising edge and the mux's own select decoding took 300 to 400 ns more, so the mux passed column 2's falling rail and the read returned 0000 against 1111.
     - high
     - The column select is decoded in the low phase, held by four latches that are transparent while CLK is high, and driven as four active-low lines (SELB0 to SELB3) straight onto the mux's nor2 inputs. The mux has no select decoding of its own.
     - access bench at every corner, ``select_margin_ns`` (mux outputs passing only the selected column's falling rail, to the rise of SAE), at least 0
     - CI run at commit 94ee6f7: select_margin_ns at least 503.8 ns at every corner (ff_hot the smallest, 573.9 ns at ss_cold), and 0 wrong bits in the access bench at all five corners and in two mismatch samples at ss_cold and sf_cold; access time 141.1 ns at ss_cold
   * - L2
     - The read's low phase at ss_cold was never budgeted. Completion took 106 ns from DONE to SAE low and 64 ns more to PRE_B low, and after a late completion the next read started from unprecharged bitlines.
     - high
     - Completion ends SAE three gates after the last DONE (NAND4, a NAND completion latch cleared by the next rising edge, and a NOR2 final SAE stage), and PRE_B falls two gates after SAE.
     - access bench at every corner, ``recovery_ns`` (last bitline back within 10% of VDD to the next rising edge), at least 0
     - CI run at commit 94ee6f7: recovery_ns at least 173.7 ns at every corner (ss_cold the smallest), one SAE pulse per read at ss_cold and ff_hot
   * - L3
     - Standby at ff_hot was 296.5 nA against 300 nA, with the write stacks at 105 nA and the column muxes at 55 nA.
     - medium
     - The column device of each write stack is shorter (0.4/0.18 um), which trades 23 mV of mismatch-free write margin for 38 nA, and the muxes lost their select decoding.
     - leakage bench at ff_hot printing current per block; write and snm benches at every corner
     - Leakage bench at ff_hot at commit 45994d3: 261.3 nA (limit 300), muxes 33.3 nA and the write-driver supply with the cells' write stacks 73.4 nA. The aim of 240 nA is missed, mostly by the VGND legs and phase drivers that the drawn column needed. CI run at commit 94ee6f7: 263.6 nA with the word-position enables. Write margin 55.6 mV mean minus 3 sigma at sf_cold, 39% over its limit
   * - L4
     - CI took 46 to 58 minutes with the cold array runs stopping early, and run through it would take 80 to 100 minutes.
     - high
     - The binding pattern moved to a 22-cycle pattern bench on the drawn column. The array bench starts its four rows from the inverse of the checkerboard and has 45 cycles.
     - one whole CI run on a clean clone, recorded in the CI run-time record
     - CI run at commit 45994d3: 70 min 7 s of wall time on eight cores, over the 60-minute budget. CI run at commit 94ee6f7: 45 min 14 s, with the array runs at 1957 to 2172 s of analysis after the changes of L6. See the CI run-time record
   * - L5
     - 2 MHz at ss_cold (250 ns phases): completion and precharge overrun the low phase and the next row's rail crosses half of VDD only after the falling edge.
     - medium
     - The plan no longer claims 2 MHz with this sequence. The stretch row stays printed as a miss, and another sequence is later work.
     - access bench at ss_cold with tclk = 500 ns (stretch row ``fast_clock``)
     - CI run at commit 94ee6f7: missed as expected, 12 wrong bits at ss_cold with tclk = 500 ns (stretch row, listed as pending)
   * - L6
     - A 74-cycle array run at sf_cold runs near 71 minutes, and the listed options saved under 2%.
     - medium
     - The shorter array bench of L4, and an options change counted only if it holds accuracy on a whole cold array run outside CI.
     - whole array runs at ss_cold outside CI, with reltol 1e-4 and 1e-3; whole array runs at ss_cold and sf_cold outside CI with trtol 12 and 20 and 10, 20 and 50 ns maximum steps
     - CI run at commit 45994d3: the 45-cycle array bench runs through at all five corners with no wrong bit and no disturbed cell, with reltol 1e-4 and a 10 ns maximum step. A run at ss_cold with reltol 1e-3 stopped at 20.4 us with 'Timestep too small'. Whole runs at ss_cold and sf_cold outside CI with the read-flag hold latch started idle and trtol 20 ran through with 20% less analysis time and no crossing moved by more than 1.4 ns, while 20 and 50 ns steps stopped (see the note on the cold array runs). CI run at commit 94ee6f7 with trtol 20 in the array bench: no wrong bit and no disturbed cell at all five corners, stray line peak at most 5.06 mV
   * - L7
     - The low-phase table left out the return of the mux outputs, so recovery as first defined came to -20 ns by the plan's own numbers.
     - low
     - ``recovery_ns`` is taken on the bitlines. The mux outputs need only be back before the next SAE, which ``select_margin_ns`` covers.
     - access bench, ``recovery_ns`` and ``select_margin_ns``
     - CI run at commit 94ee6f7: recovery_ns 173.7 ns and select_margin_ns 573.9 ns at ss_cold
   * - L8
     - A 4-cycle column bench cannot carry the binding pattern, and in one column the checkerboard gives no read with all 15 other cells opposite.
     - low
     - A separate pattern bench on the drawn column carries the pattern, and the column bench keeps its short .ic deck for the swing.
     - pattern bench at every corner in the column's own configuration; column bench
     - CI run at commit 94ee6f7: the pattern bench reads no wrong bit and disturbs no cell at all five corners on the extracted column (SIGNOFF PASS of the column's configuration); the column bench gives a swing of 98.7 to 99.9 % of VDD at the five corners

A review of the second landing read the landed netlists, benches, readout and pending list, and ran the leakage bench with the clock stopped high and with five fixed mismatch seeds, the level shifter with VDD at 0 V, and whole-macro access runs with 200 ns of setup and of hold, all outside CI. Findings M1 to M6 were then repaired, each with a row of the project's own. The results below come from ``signoff sim`` runs in the working tree on 2026-12-23, before the commit that lands them, and the CI run of that commit is recorded in the README's results table and the CI run-time record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - M1
     - Standby at ff_hot with the clock stopped high and the address, data and WE pins high was 278.1 nA, and five fixed mismatch seeds with the clock stopped low gave 277.3 to 283.7 nA, so the worst die sits near 298 nA against 300 nA.
     - high
     - The column mux's nor2 pairs take their supply through a header gated by their own select and its nor4 pair its ground through a footer on while any select is low. The write bitlines are held high only while WREN is high and float near ground in standby, so the write stacks of the cells storing 0 see almost no voltage.
     - leakage bench at ff_hot with one macro stopped with the clock low and one with it high, mismatch-free and over five fixed mismatch seeds (rows standby_leakage, standby_clock_high, standby_mismatch, standby_aim)
     - 208.7 nA with the clock stopped low and 220.3 nA with it high, mismatch-free (column muxes 7.5 nA from 33.3 nA, write drivers and array 113 nA from 146 nA); the worse state over five seeds 226.2 to 236.6 nA before the input-latch change of M4, which added 3.6 nA with the clock low. Hold SNM 121.5 mV and write margin 55.6 mV, the cell's own, over 20% above their limits
   * - M2
     - With VDD at 0 V, VDDH up and OE high, node y of each shifter floats to 0.8 to 0.9 V and draws 0.1 uA at tt and 1.6 uA at ff_hot from VDDH.
     - medium
     - OE is the isolation control. It must be low whenever VDD is not good, which the datasheet states, and the self-test controller holds OE low in reset.
     - startup bench with four shifters at VDD 0 V and VDDH up, with OE low (row shifter_vdd_off, at most 10 nA at ff_hot) and with OE high (recorded)
     - 2.42 nA with OE low at ff_hot (0.049 nA at tt), Q at most 1 uV; 6.21 uA with OE high at ff_hot (0.457 uA at tt), Q at most 5.8 mV. settle_ns at ss_cold 37.96 ns as before
   * - M3
     - ``sae_margin_ns`` finds the mux output's return after precharge and ``select_margin_ns`` looks for a case that the per-word VGND enables make impossible, so neither row can fail.
     - high
     - ``sae_margin_ns`` is now SAE fall minus the instant each output latch settles within 10% of VDD of the bit read after its data rail (MXB for a 1, MX for a 0) has fallen, worst group and read. ``select_margin_ns`` is SAE rise minus the instant the last SELB line settles within 10% of VDD of the read's one-hot state, the lines held so until SAE falls. A record that names a trace twice now fails.
     - array bench at every corner, which now carries the timing rows; access bench with the same figures; readout tests with known answers, worst values in both orders and missing traces
     - ss_cold: SAE margin 68.1 ns and select margin 459.4 ns (array); ff_hot: SAE margin 4.3 ns and select margin 498.2 ns (array). With the old readout the access bench had printed 379 ns for the SAE margin at ss_cold
   * - M4
     - With 200 ns of setup at ss_cold, the access sequence read address 0 as 0000 against 1111 in both reads (8 wrong bits), while every timing row of the access bench read as met.
     - high
     - The late line was WE, not the address: its minimum pin inverter and latch took about 400 ns to turn a write into a read, so the read after a write wrote 0000 into word 0. EN and WE now take the address latches' sizes and a wider latch output. Rows rise 213 to 246 ns after their pin and fall after 89 ns, so a late rising row only delays its word line. The same sequence with 200 ns of hold failed at ss_cold (word 63 took the data written to word 62), because the input latches closed 270 ns after the rising edge. The devices that close them now take L = 0.25 um, and the latches close 56 ns after the edge.
     - access sequence with every write between cycles one address bit away, and every word a late address could write read back: pins launched 200 ns before the rising edge at ss_cold (row pin_setup) and changed 200 ns after it at ss_cold and ff_hot (row pin_hold)
     - 0 wrong bits in both, access 141.6 ns at ss_cold with 200 ns of setup. With 200 ns of setup RWL0 rose about 25 ns later than with the 10 ns launch
   * - M5
     - The weakest of 512 read stacks at ss_cold sits near 3.3 sigma slow, about a quarter of the nominal current, with the macro's own window from RWL to SAE near 420 ns, which no bench runs.
     - medium
     - High-sigma bench on the extracted column: both read devices of the selected cell 48.0 mV slow (3.3 sigma of the kit's threshold mismatch for 0.4 by 0.18 um, stack current times 0.265) and 31.8 mV of sense offset against the read (the offset bench's mean plus three sigma), with the macro's RWL edge at 200 ns of setup and its SAE edge at ss_cold.
     - high_sigma bench at ss_cold (row high_sigma_read)
     - 0 wrong reads; swing at SAE 157.8 mV (448.2 mV with the nominal stack), the falling rail at 10% of VDD 184 ns after SAE
   * - M6
     - The decode bench stops at ss_cold at its own clock buffer, so ten rows' line timing at the slow corner is not run.
     - medium
     - The stop needed the control netlist of commit 9f05bb7 together with the bench's 50 ns maximum step, during a read's completion. The bench now takes a 10 ns step and the loads of the per-word read enables, and has 33 cycles, each row read once and written once.
     - decode bench at tt, ss_cold and ff_hot (row decode_every_address)
     - 0 wrong lines at all three corners; address to row 324.1 ns at ss_cold

The CI run at commit f17df41, which lands these repairs with the access bench's pins launched 200 ns before the rising edge, read the rows as follows (README results table): standby at ff_hot 208.71 nA with the clock stopped low and 220.31 nA with it stopped high, 226.17 to 236.60 nA over the five mismatch seeds, hold SNM 121.55 mV and write margin 55.556 mV (M1); 2.4178 nA from VDDH with VDD at 0 V and OE low (M2); select margin at least 460.24 ns (ss_cold), SAE margin at least 4.271 ns (ff_hot; 69.863 ns at ss_cold) and recovery at least 175.19 ns (ss_cold), from the array bench at every corner (M3); no wrong bit with 200 ns of setup at ss_cold or 200 ns of hold at ss_cold and ff_hot, and an access time of 141.65 ns (M4); no wrong read in the high-sigma bench (M5); no wrong line in the decode bench at tt, ss_cold and ff_hot (M6). That run took 318 CPU-minutes, over the 300 allowed; the faster step settings tried since, and the shorter array sequence taken instead, are in the note on the cold array runs.

Review of the third landing
---------------------------

A review of the third landing read the landed netlists, model, benches, self-test and pending list, ran a clean clone of commit f910402 through CI (304 CPU-minutes with a few other jobs beside it), and ran the pattern bench with 8 mismatch samples at sf_cold and ss_cold outside CI. Findings N1, N2 and N4 were repaired before the 2 MHz sequence and the sleep mode, and N3 and N5 to N12 belong to those. The results below come from ``signoff sim`` runs on the working tree before the commit that lands them, and the CI run of that commit is recorded in the README's results table and the CI run-time record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 18 15

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - N1
     - The model's access time at each corner was the delay of one falling-edge path deck, a copy of the macro's own path in one column, so the model and the transistors agreed within 0.7% by construction and a wrong supply law or composition of the steps would still pass.
     - medium
     - The model's access time is the sum of the read's low-phase steps (SAE drive, sense amplifier, column mux, output latch, level shifter with 10 fF), and its word-line and precharge times are steps too. The model bench fits each step from its own block run with copies at VDD - 50 mV, VDD and VDD + 50 mV (the control with its loads, one column into its mux, and the mux, latch and shifter), each step with its own slope factor in the read stack's law. The path deck is gone.
     - model bench at every corner (row model_agreement against the whole-macro read); planted SAE pull-up fault on the model bench at ss_cold; whole-macro reads at a second supply at every corner, outside CI, in the datasheet's plot
     - Model against the whole macro within 6.32% (tt), 0.63% (ss_cold), 1.31% (ff_hot), 4.70% (sf_cold) and 2.57% (fs_hot), from ``python3 scripts/plot_model.py --collect`` on the working tree at commit f4caa38. With the planted fault at ss_cold the SAE step moved from 83.8 ns to 275.3 ns and the model's access from 140.7 ns to 332.1 ns. At a second supply the model was faster than the transistors at every corner, by 3.7 to 18.4% (ss_cold at 0.50 V), because the fitted slopes take the bend of the 0.40 V runs at ss_cold; the datasheet gives the model's figure off the corner's supply as an estimate
   * - N2
     - A write after an idle stretch starts with both write bitlines floating near ground and lifts the undriven one during the write, and no row ran that start with mismatch. A count of wrong bits that is zero in every sample shows nothing of mismatch acting.
     - medium
     - The pattern bench times every write that flips a cell, from WWL rising through half of VDD to the rising storage node above half of VDD and the falling one below, and prints the margin of that instant to WWL falling. A write that cannot be timed counts as failed with a margin of minus one period. Its first write starts from the standby level of the bitlines, and the bench now loads WBL and WBLB with the group's three other columns.
     - pattern bench at sf_cold over 5 mismatch samples (row ``floating_bitline_write`` of the column's configuration, ``write_margin_ns`` at least 0 ns), and mismatch-free at every corner
     - Bitlines at 22.8 to 55.8 mV before the first write at the five corners, every write done at least 268.2 ns before WWL falls (ss_cold, slowest write 148.7 ns); at sf_cold over five samples 463.9 to 470.8 ns, slowest write 47.8 ns. The write at 2 MHz was not run
   * - N4
     - CI at 226 CPU-minutes on a quiet machine would take about 113 minutes on a two-core machine, at the 120-minute limit after which nothing lands, and 304 CPU-minutes with other jobs beside it would pass it.
     - high
     - The array bench writes the one-hot words of row 6 and reads them back in 10 cycles in place of 21, dropping the writes and reads of row 9 and the write, write, read on row 10, which the back-to-back writes of row 6 cover. The access sequence runs 7 cycles in place of 9, with one write of 1010 over 0101 after an idle cycle that carries 0101 on the data pins, and the pin-hold and mismatch rows run its first five cycles, which hold the write and both reads back. Both whole-macro benches end 50 ns after the falling edge at which their last read is sampled, in place of 500 ns. The offset bench bisects in ten trials of 1 ns steps in place of fourteen of 0.5 ns, and the column bench takes a 2 ns step in place of 1 ns.
     - the changed array and access sequences at all five corners outside CI, with 200 ns of setup and of hold; the mismatch samples of the access rows; ``time bash .ci/run`` on a clean clone, recorded in the CI run-time record
     - The 10-cycle array run read no wrong bit and disturbed no cell at all five corners, with the timing figures of the 21-cycle run (select margin at least 460.4 ns, SAE margin at least 4.271 ns, recovery at least 176.5 ns). The 7-cycle access sequence read no wrong bit at all five corners with 200 ns of setup and of hold, access 141.8 ns at ss_cold, and two mismatch samples of its first five cycles at ss_cold and at sf_cold read no wrong bit (access 141.6 to 159.3 ns at ss_cold). The planted SAE pull-up fault gives 402.5 ns of access at ss_cold on the 7-cycle sequence. The offset bench's 1 ns step gave the offsets of the 0.5 ns step in all 20 samples, and the column bench's 2 ns step moved the swing at SAE by at most 0.5% of VDD. A 10 ns step was tried again on both whole-macro benches and stopped runs (the note on the cold array runs). These runs are ``signoff sim`` runs on the working tree before the commit that lands them; the CI run is recorded in the paragraph below
   * - N13
     - Model up to 53% fast at supply and temperature crossings
     - high
     - Drive law into strong inversion, fitted at 0.45 and 0.55 V, 0 and 70 C
     - row model_crossings
     - Within 5.96% at every corner and crossing (datasheet's model tables)

The CI run at commit 9aa63fa, which lands these repairs, read the rows as follows (README results table): the model within 6.32% (tt), 0.63% (ss_cold), 1.31% (ff_hot), 4.70% (sf_cold) and 2.57% (fs_hot) of the whole macro (N1); every write of the pattern bench done at least 463.86 ns before WWL falls at sf_cold over five mismatch samples, 463.86 to 470.82 ns (N2); no wrong bit and no disturbed cell in the 10-cycle array bench at any corner, no wrong bit in the access rows, and the planted faults caught 3 of 3. That run took 33 min 46 s and 209.7 CPU-minutes, over the 200 CPU-minutes of N4, and the run before it at commit 11c90aa 218.0 CPU-minutes; benches that did not change between the two took 9 to 28% longer in the second, so N4 stays open in the pending list (CI run-time record).
