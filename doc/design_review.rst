Design review
=============

The plan was reviewed before design began, from the requirements and the plan alone. Concrete cases were worked through it (headroom, range, start-up and stability at the worst corner, the logic's sequences, the run time of the longest bench), and only faults that a failing case shows were kept. A second reading of the plan added cases 12 to 14. Nothing in either reading was simulated. Every fix below is in the design, and no limit of the specification was eased.

"Pending" in the last column means that the test or run named there is not built yet and stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Power undercounted. Four 32-cell fine lines at about 30 fF a cell give 5.0 mW alone, a binary 64:1 tree switches all 63 nodes, and the total reaches 8.4 to 12.6 mW against 8 mW.
     - blocker
     - Budget by switched capacitance. One-hot first mux level, the unselected buffer of each fine cell held quiet, coarse cells beyond the last tap in use stopped, and a replica that passes one edge in four held in reserve.
     - Row ``power`` of the loop run at tt.
   * - 2
     - Band coverage. The window 32 to 59 plus one coarse step spans 1.875, two binary loads cannot give geometric bands, and with band 0 at 46 ps no band is accepted at ff and 200 MHz while a line bench ending at n = 63 still passes.
     - blocker
     - Three thermometer loads spaced 1.6, band 0 between 31 and 40 ps at tt, sized from the measured spread.
     - Rows ``range_low``, ``range_high``, ``band_overlap`` (line bench, pending).
   * - 3
     - Lock at twice the period. At ss and 400 MHz with a heavy band 0, band 1 reads DOWN at 2T and is accepted, and ck_out stops while locked stays 1.
     - major
     - Harmonic check at n/3 before lock and every 256 logic cycles.
     - Logic bench cases for the harmonic check (pending, with the band search).
   * - 4
     - Cold start over budget. At ff and 200 MHz a one-step search, hysteresis and a two-way relock take 1,500 to 1,800 reference cycles against 1,200.
     - blocker
     - Search in strides of 4 then back by one, acquisition in steps of 4, calibration relock by successive approximation.
     - Row ``cold_lock`` (model bench, pending).
   * - 5
     - Carry by the span reverses the delay. At tt, K = 3.9, a carry from (n, 31) to (n+1, 0) moves the delay by -299 ps, so an UP decision makes the master earlier.
     - major
     - Carry by K, the band's nominal K before calibration and the calibrated K after.
     - Logic bench case for a 5% period decrease across coarse boundaries; row ``model_agreement`` (settle bench, pending).
   * - 6
     - Duty budget missed terms (separate rounding, stale P, an asymmetric NAND latch, unequal detector loads), 89 to 127 ps at ss against 75 ps.
     - major
     - One rounding for the reset path, P averaged over 16 decisions and remapped at 0.75 of a step, a symmetric latch, equal end buffers on all four fine lines.
     - Row ``duty`` (channel bench, pending).
   * - 7
     - Quarter shift at ss reaches 52 ps against 50 ps.
     - major
     - Typical fine step of 9 to 11 ps, K to 6 fractional bits.
     - Row ``quarter_shift`` of the loop run.
   * - 8
     - A word write of half a period puts set and reset pulses in one cycle, so the latch can go metastable or drive a runt onto the spine.
     - major
     - The channel walks to a new word in steps of at most 32 codes, one load each.
     - Logic bench case for a write from 0 to 128.
   * - 9
     - Loop run time. About 4,000 devices take about 22 s a reference cycle, so 270 cycles need about 100 minutes a corner.
     - major
     - A short loop run from preset codes with a low LOCKCNT, a separate settle run on the master loop, and the cost of a time point measured on the first deck.
     - The loop run's cost in the README.
   * - 10
     - Jitter seen only at word 0, where the set path is tap 0 and never moves.
     - major
     - Period jitter over the locked cycles at words 0 and 64, hysteresis of 4 decisions in tracking.
     - Row ``period_jitter`` of the loop run.
   * - 11
     - KCAL too narrow. K reaches about 24 at ff and 200 MHz and does not fit 8 bits with fractional bits.
     - minor
     - K as 6.6 fixed point across two registers.
     - Logic bench register case with K = 24.
   * - 12
     - Loss of lock on normal tracking. Lost at 8 steps from the locked value is 80 ps at tt, while a 5% period step is 125 ps (12.5 steps at tt, 19 at ff), so the sequencer restarts instead of resettling, and at ff and 200 MHz a small drift does the same.
     - major
     - Lost is set when the decisions show no reversal for 512 decisions while locked (longer than the slowest resettle from a 5% step), or when n leaves 16 to 63. The counter follows the step and stays locked.
     - Logic bench case for a 5% period decrease while locked; row ``model_agreement`` (settle bench, pending).
   * - 13
     - The line bench counts range that the search never accepts. Ending a band at n = 59 with full fine hides a gap near 236 MHz at ss, where neither band 0 nor band 1 locks.
     - major
     - The line bench ends each band at the delay of n = 60 with fine 0 and computes f_low_mhz and overlap_pct from it. The rule stands in the line bench's description.
     - Rows ``range_low`` and ``band_overlap`` (line bench, pending).
   * - 14
     - Set and reset rounded separately. At ss, K = 3.6, P = 128, word 10 spaces the edges by 64.8 steps instead of 64, and the duty error reaches 86 ps against 75 ps.
     - major
     - The reset target is the set path's realised delay kK + f plus the unrounded P/2, and only the reset fine code is rounded.
     - Logic bench mapping case (K = 3.6, n = 35, F = 2, word 10); row ``duty`` (channel bench, pending).
