Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added the cases S1 to S5. The table keeps each failing case, its severity, the fix and what now covers it. Severity high means a locked row or the lane would fail, medium means margin or schedule at risk.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slicer trim range of +-16 mV against the kit's HBT mismatch (10 % area spread per instance): 5 to 7 mV sigma at the latch input gives end codes in 12 to 98 % of 20-sample runs.
     - high
     - Trim into the summer's resistive loads, +-32 mV at 1 mV a step; every matched device of the summer main pairs, latch data pairs and error input stage is four separate instances; trim units share the loads' bias.
     - slicer_code and slicer_residual, 20 samples at each corner; offset budgets in the summer and error slicer notes
   * - R2
     - The cal_zero dummy pair puts its own offset on the summer inputs, and the search trims it in.
     - high
     - The dummy pair's collectors go to vdd, so both summer inputs sit at vdd with zero differential.
     - the slicer bench searches through cal_zero and takes the flip point with cal_zero released (slicer_residual)
   * - R3
     - Trim current at a latch load needs 0.3 to 0.6 of the latch tail and saturates the latch.
     - high
     - No trim at latch loads; Vbc at most 0.3 V and Vce 0.4 V or more at codes 1 and 62.
     - the summer and error slicer notes (stack at slow-cold and fast-hot); the operating-point run at crossed corners is pending (crossed_corners)
   * - R4
     - One divided clock phase leaves the retimer or a demux half on the edge of its window.
     - high
     - Each divider brings out both phases; each demux half and the retimer take the phase in the middle of its window; a second latch follows the error latch.
     - the lane bench prints setup and hold margins of each demux stage and the retimer
   * - R5
     - Return loss keeps under 1 dB of margin at slow.
     - medium
     - Legs about 46 ohm at 27 C, CTLE input and wiring at most 40 fF a side.
     - return_loss at every corner
   * - R6
     - The eye budget had no line for crosstalk, noise or jitter.
     - medium
     - The signal budget carries them, a 150 mV main cursor at slow and a 70 mV transient eye target at slow.
     - the lane's eye at each corner; stat_eye is pending (model)
   * - R7
     - The error slicer's input stage makes it sample 10 to 15 ps before the data latch, so SS-LMS settles h1 early.
     - medium
     - The error latch's clock passes through a replica of the input stage.
     - the error slicer's block bench prints the sampling-instant difference
   * - R8
     - A self-synchronising PRBS checker locks on an all-zero stream.
     - medium
     - An all-zero checker state or a word below the density minimum is loss of sync; adaptation needs a minimum count of qualified error samples.
     - pending (logic): an idle-transmitter case in the logic bench
   * - R9
     - A 10 ps ladder section does not hold to 20 GHz.
     - medium
     - The model cascades the ladder's own sections; the ladder is stated to hold to 10 GHz.
     - tests of the ladder's pulse against an FFT of the cascaded S21, and of the cascade against the distributed line to 10 GHz
   * - R10
     - The lane runs about ten times in CI.
     - medium
     - No planted fault aims at a lane row; the lane prints its CPU seconds per bit and carries a minutes limit.
     - the lane's cpu_s_per_bit and the wall time that CI prints
   * - B1
     - HBT breakdown on a 2.5 V supply: a follower or level shifter holding Vce above 1.4 V with its base behind a stage that is off at power-up.
     - high
     - Vce over 1.4 V only with a low-impedance base at all times, never over 2.0 V; reverse Vbe under 1.0 V.
     - each block note's worst Vce and reverse Vbe
   * - S1
     - CTLE offset is neither trimmed nor budgeted; at 125 C a single-instance pair gives about 10 mV sigma at the latch input.
     - medium
     - CTLE pairs from four instances (done); the model is to subtract twice the three-sigma CTLE offset at the latch input from the statistical eye.
     - pending (model); the slicer bench does not yet print the CTLE offset
   * - S2
     - Timing from the converters to the capture stage is undefined, so each bench passes alone while the joined circuit corrupts words.
     - medium
     - Capture on the rising edge of clk1g25; the lane prints the earliest and latest data change after that edge, and the capture bench is driven with them.
     - the lane's skew_early_ps and skew_late_ps (191 to 203 ps at typical); the capture bench is pending (capture_stage)
   * - S3
     - Bit order from capture to logic is undefined.
     - medium
     - d0, q0, e0 and word bit 0 are the earliest received.
     - the slice's outputs are in that order, shown by the lane at typical and slow (rotation 0); the first lane runs found the odd second demux stages on the other 1.25 GHz phase, which put d1 and d3 a word behind, and all four now share one phase; the replay case is pending (logic)
   * - S4
     - A ones-density floor of eight in a 64-bit word declares loss of sync on error-free PRBS31.
     - medium
     - Density loss only below three ones in a word, the PRBS31 minimum.
     - pending (logic)
   * - S5
     - All four 1.25 GHz phases land at the same place in a 200 ps error bit, so the retimer cannot be centred by choosing one.
     - medium
     - The second divider takes the 2.5 GHz phase that centres the retimer on the 1.25 GHz Q phase (100 ps steps); the lane compares the retimed error bits with the expected ones.
     - the lane's setup_retimer_ps, hold_retimer_ps, error_position and error_mismatches; the mismatches are printed apart from lane.errors for now
