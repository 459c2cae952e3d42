.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ------------------------------------------------------------------------------

=========================
LEONS design review table
=========================

1. Findings
===========

The plan was reviewed twice before design work. Each finding below is a case
that failed on paper, with its severity, the fix taken and the test or run that
covers it now. Cases DR1 to DR6 come from the first review and DR7 to DR10 from
the second. A cover marked pending is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Switches with both terminals near VCM are below threshold at
       ss_1v62_m20. A standard 10/0.15 gate measures 49 kohm at 0.9 V, so
       sharing stays unfinished (b near 0.9) and the top plate keeps part of
       the last residue.
     - serious
     - Every switch near VCM (top plate, input gates, S1, S2, RST) is an LVT
       transmission gate with a PMOS of at least 0.35 um, sized at ss_1v62_m20
       from the switch table.
     - ``make tables`` (``tables/switch_lvt_*.csv``), rows b1 and b2 at every
       corner, function row at every corner.
   * - DR2
     - Grounded-source input pairs need 58 to 118 uW for 600 uV of comparator
       noise at ff_1v98_85, against a 15 uW budget.
     - serious
     - Dynamic-bias preamplifier with one tail capacitor shared by the three
       pairs, sized from the noise row at ff_1v98_85. Comparator budget 30 uW.
     - Row noise at every corner, with the energy a decision printed beside it
       (``cmp_noise.e_pj``), and the power row at tt_1v80_27.
   * - DR3
     - Tracking on the CLK high time gives DRDY at 405 ns with a 50% clock,
       and a high time over 345 ns cuts every conversion during S2.
     - serious
     - The CLK rise is the sampling instant, conversion and sharing follow,
       and tracking fills the rest of the period. A cut conversion sets FLAG.
     - Row conv_time with a 50% clock, and the project rows of the duty10 and
       duty90 benches (CLK high for 10% and 90% of the period) at every
       corner.
   * - DR4
     - After a short reset V1 and V2 stay near 0 V, the 3x and 12x pairs are
       off and no decision ever completes, so the converter never recovers.
     - serious
     - The clock generator raises FORCE 30 ns after CLKC, which tips the
       latch, so RDY rises with a defined bit. RST switches are LVT.
     - Project rows startup (from V1 = V2 = 0 V after a 20 ns reset) and
       meta_complete (a zero differential input) at every corner. The
       meta_flag row is pending, because a zero input does not make the latch
       metastable in simulation and the logic does not yet flag a forced
       decision.
   * - DR5
     - Two converter runs per corner and the model runs put CI near its time
       limit with no margin.
     - serious
     - One transistor run a corner serves the function, time, power and
       agreement rows. The deck is timed on 10 and on 100 conversions, and
       was made faster by its solver settings. 100 conversions still take far
       more than 10 minutes, which stays open.
     - Bench wall times in the README, the record in the design failures,
       the open item conv-runtime.
   * - DR6
     - C1 and C2 (11.6 pF) do not fit the planned 8,000 um2 core.
     - serious
     - The core is planned at about 120 um x 120 um, and stacked MIM in C1 and
       C2 is allowed.
     - The core's area once drawn (pending).
   * - DR7
     - A cut S2 line leaves V2 at VCM. The NTF falls to first order (SNDR
       about 61.6 dB) while every transistor row still passes.
     - serious
     - The conv run fits b of each sharing step from V1, V2 and the top plates
       just before and after S1 and S2, and checks every decision against the
       sign of top + 3 V1 + 12 V2 within the allowed gain error.
     - Project rows share_b1, share_b2 and decisions of conv at every corner.
       The planted fault with a cut S2 line is pending.
   * - DR8
     - Nothing ordered the fall of TRKT before the fall of TRK, so the input
       gates could inject signal-dependent charge while the top plates were
       still on VCM.
     - serious
     - TRK is made from TRKT in the clock generator with a transistor delay on
       its fall, and the first CLKC waits for TRK low.
     - Project row trk_gap of conv at every corner.
   * - DR9
     - The power row left out the logic, so the analog blocks could grow to
       the whole 80 uW.
     - moderate
     - The logic's power from the flow report at typical is added to the
       power figure once the flow exists.
     - The power row stays pending until the flow reports the logic's power.
   * - DR10
     - b was measured with hand-typed S1 and S2 widths, so a shorter width from
       the clock generator would shift b outside its row unseen.
     - moderate
     - The integ bench holds leons_clkgen, whose SREQ to SACK delay at the
       same corner, plus the bridge delays, times S1 and S2.
     - Rows b1 and b2 at every corner.
