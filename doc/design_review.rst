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
     - The array bench also writes 0001, 0010, 0100 and 1000 to the four words of row 3 and reads them back.
     - array bench, counted in ``errors``
     - CI run at commit f809ca8: counted in the array bench's errors, 0 at tt, ff_hot and fs_hot
   * - S3
     - No read is simulated with mismatch, and a 3-sigma slow read device gives about 75 mV of swing at ss_cold against an unknown sense offset.
     - high
     - The column bench runs with seeded mismatch samples at ss_cold, and the sense offset is measured.
     - column bench with samples at ss_cold (``errors``, ``swing_pct``); offset bench
     - CI run at commit f809ca8: 20 samples at ss_cold, no read error, smallest swing 82.1 % of VDD; sense offset mean -4.3 mV, sigma 13.2 mV over 20 samples. No whole-macro run with mismatch yet (pending)
