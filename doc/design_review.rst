.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ------------------------------------------------------------------------------

=========================
LEONS design review table
=========================

1. Findings
===========

The plan was reviewed twice before design work, and the first cut was reviewed
once it converted. Each finding below is a case that failed on paper or in a
run, with its severity, the fix taken and the test or run that covers it now.
Cases DR1 to DR6 come from the first review, DR7 to DR10 from the second,
DR11 to DR15 from the review of the first cut, DR16 and DR17 from the first
runs on the extracted core, DR18 to DR20 from the review of the warm-up that
DR16 added, DR21 from the start-up bench after it, and DR22 from the review of
the corners-and-core stage. A cover marked pending is
listed in ``signoff/pending``.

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
     - The drawn core's area, 33,361 um2 (124.5 um x 268.0 um,
       ``leons_core.area_um2``), with C1 and C2 as single-layer MIM arrays.
   * - DR7
     - A cut S2 line leaves V2 at VCM. The NTF falls to first order (SNDR
       about 61.6 dB) while every transistor row still passes.
     - serious
     - The conv run fits b of each sharing step from V1, V2 and the top plates
       just before and after S1 and S2, and checks every decision against the
       sign of top + 3 V1 + 12 V2 within the allowed gain error.
     - Project rows share_b1, share_b2 and decisions of conv at every corner.
       The decisions row is missed on the extracted core and pending (design
       failures, section 3.13). The planted fault with a cut S2 line is
       pending.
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
   * - DR11
     - The comparator missed the noise row at every corner (622 to 749 uV)
       while spending 5.05 pJ a decision at tt_1v80_27, twice its budget. The
       emptied tail started every decision in strong inversion.
     - serious
     - PMOS input pairs, whose channel noise in the kit is a third of the
       NMOS's, each on a refreshed tail that settles just above weak inversion
       at every corner. On the extracted core 450 to 507 uV at 3.98 pJ
       (2.73 pJ on the schematic core).
     - Row noise at every corner, with ``cmp_noise.e_pj`` printed beside it.
       The 2.5 pJ budget is missed by 59% on the extracted core (design
       failures, sections 3.5 and 3.12), listed as comparator-energy.
   * - DR12
     - g1 and g2 passed within 0.7% of their limits at ff_1v98_85, balanced
       by dummy gate loads whose charge extraction would change.
     - serious
     - The dummies are gone. Each pair has its own tail, and the second
       pair's is 0.5% larger against its larger source kick. cmp_gain takes
       its trip points at the loop's operating point, and its top-plate MIM
       equals the converter's top-plate capacitance. With three samples on
       the extracted core g1 is 3.04 to 3.10 and g2 11.98 to 12.29 over the
       corners.
     - Rows gain1 and gain2 with three samples at every corner, core_gain2 on
       the extracted core, and ``make sensitivity`` with the top-plate
       capacitance 15% above and below its value.
   * - DR13
     - Only sharing sets the common mode of C1 and C2, and on a shared source
       a common-mode offset of a few millivolts moves the path gains by 1.6%
       a millivolt.
     - serious
     - Separate tails make a pair's share depend on the offset over VDD minus
       its tail, not exponentially. A 10 mV offset on V2 moves g2 by 2.5% at
       ss_1v62_m20 and less at the other corners.
     - Project rows v1_cm and v2_cm of conv at every corner, and ``make
       sensitivity`` with V2's common mode 10 mV off.
   * - DR14
     - A zero input never made the latch metastable in simulation, so FORCE
       never acted and meta_flag read 0.
     - moderate
     - A bench of the clock generator alone in which a kit cell withholds RDY
       shows FORCE after the timeout and its release. meta_flag stays a
       listed miss, and the FLAG of a forced decision comes with the logic.
     - Project rows force_timeout and force_release of clkgen_force at every
       corner. meta_flag and forced-flag are pending.
   * - DR15
     - 100 conversions took 29 to 63 minutes a corner, and CI 38 to 66
       minutes, against a budget of half the first cut's time.
     - serious
     - Solver settings and merged units were tried and recorded. None kept
       the comparator's decisions while halving the time. The benches
       simulate the extracted core with its parallel units merged, which
       took 0.69 of the unit-by-unit time in conv and 0.30 in cmp_gain. The
       conv deck then takes 0.96 of the first cut's time, run side by side
       over 20 conversions at tt_1v80_27.
     - The design failures, section 5, and the open item conv-runtime.
   * - DR16
     - Only the comparator's decisions refresh its tails, so the operating
       point, or a pause with the clock stopped, leaves them near VDD. From
       1.5 V up no decision came within 20 ns at tt_1v80_27, the timeout
       forced OUTP, and the first codes after the reset swung between 0 and
       63 for 4 to 11 conversions.
     - serious
     - After RST_N rises the logic runs 10 warm-up decisions while the top
       plates track and the integrators stay at VCM until the first CLK rise,
       then rests, so the first conversion starts from settled tails. CEN with TRKT high lets the clock generator run CLKC for them.
       The post script judges only the decisions of conversions.
     - Rows duty10_codes and duty90_codes at every corner, and the warm-up
       case of the post script's unit tests.
   * - DR17
     - The extracted comparator trips 9 mV from zero at ff_1v98_85 (referred
       to the residue input, mismatch off) where the schematic trips within
       0.2 mV: 0.1 fF between mirror nodes of the latch moves the threshold
       by about 10 mV.
     - serious
     - The latch's tracks lie between VDD shields and RDY's NMOS stack is
       drawn twice in opposite order, which leaves 2.9 mV at ff_1v98_85 and
       5.7 mV at ss_1v62_m20. More gain ahead of the latch, or a lower tail
       level at the fast corner, is the recorded next step.
     - Row decisions at every corner, pending (design failures, section
       3.13).
   * - DR18
     - Review of the first warm-up, run while RST_N was low: its count was
       unknown from power-up (X on every output in Icarus), and the tails
       leak back to 1.82 V within 0.5 ms of reset at ff_1v98_85, so a long
       reset undid it.
     - serious
     - The warm-up runs after RST_N rises, and its count is cleared in reset
       like every other register.
     - Rows duty10_codes and duty90_codes; the Icarus reset test of the logic
       (logic_reset) is pending.
   * - DR19
     - With the clock stopped and RST_N high the tails leak towards VDD (from
       1.1 V they rise 91 mV in 10 ms at tt_1v80_27), and no warm-up follows.
     - moderate
     - None in the circuit yet: RST_N must be pulsed after a pause.
     - Open item tail-rest.
   * - DR20
     - A CLK rise within the warm-up ends it early and cuts tracking short:
       12 ns of tracking gave a code 5.7 LSB off at ss_1v62_m20. Nothing
       checks how many warm-up decisions ran.
     - moderate
     - The converter benches release RST_N 400 ns before the first CLK rise,
       which the datasheet must state. The post script counts the CLKC rises
       before the first sampling edge and those outside every conversion
       after it. The logic does not flag an early first conversion yet.
     - Rows warm_up (conv), warm_up_tails (startup, from tails at 0 V) and
       idle_decisions (conv) at every corner, with two unit tests of the
       post script; open item early-clk.
   * - DR21
     - The warm-up holds V1 and V2 at VCM until the first CLK rise, so after
       the start-up bench's 20 ns reset the loop no longer starts from
       V1 = V2 = 0 V, and the startup row of DR4 no longer tests the loop's
       own recovery.
     - moderate
     - The start-up bench pulls V1 and V2 to ground through kit NMOS
       switches for 15 ns while the input tracks after the first
       conversion, and then opens them, so the second conversion starts
       with both integrators near 0 V and no reset to help.
     - Row startup at every corner (design failures, section 3.14).
   * - DR22
     - Noise counted the preamplifier alone, while later stages reach the
       residue through gains of 0.07 to 0.5.
     - serious
     - Every stage in cmp_noise, a quieter middle stage, a level-triggered
       enable.
     - Row noise, pending at ff_1v98_85; startup pending at ss_1v62_m20
       (design failures, 3.15, 3.16).
   * - DR23
     - The README's figures and warm-up times described the comparator before
       DR22, and it promised recoveries that no bench showed.
     - minor
     - Figures retaken from one ``.ci/run``; recovery stated as seen.
     - That run (README, Run times).
