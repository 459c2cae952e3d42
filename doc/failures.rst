.. ------------------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ------------------------------------------------------------------------------

=====================
LEONS design failures
=====================

Each entry is a failure met while designing, with its cause, the fix and the
run that showed it. Runs named ``signoff sim`` used ``signoff/leons.toml``.

1. Sampling and CDAC
====================

1.1 Break-before-make missed at ss_1v62_m20
-------------------------------------------

With two-stage delay chains in leons_sample and leons_cdac, the input gates
turned on about 20 ps before the CDAC's VREFN switch let go when TRK rose. The
chain in the sampling switches was shorter than the three-gate path to the
reference switch. The input gates now turn on behind six stages and the
reference switches behind four, which leaves at least 0.9 ns at ss_1v62_m20
and 0.47 ns at ff_1v98_85 on both edges (standalone deck of both blocks).

1.2 Inverted gate drive of the input switches
---------------------------------------------

The NMOS gates of the input transmission gates were drawn from the wrong
polarity of TRK. The error was found on reading the netlist, before any run.

2. Integrator
=============

2.1 b above its row with 210 units
----------------------------------

With C1 and C2 of 210 units each, integ gave b1 = 0.759 and b2 = 0.761 at
tt_1v80_27. The comparator's pairs load V1 with 35 fF and V2 with 139 fF, which
counts as part of C1 and C2. C1 was set to 200 units and C2 to 197, which
gives b1 and b2 within 0.0025 of 0.75 at the three corners (``signoff sim``
integ at each corner).

2.2 Slow integ bench
--------------------

The first integ deck took 74 s at one corner, because ngspice caps its step at
the print step and 0.1 ns gave 8,500 points. A print step of 1 ns gives the
same b to four digits in 12 s.

3. Comparator
=============

3.1 Middle stage fired on a threshold
-------------------------------------

With the middle stage enabled when DP and DN fell past a PMOS threshold, it
fired within 1 ns at ff_1v98_85, near the start of integration, and gave no
decision within 10 ns at ss_1v62_m20. It is now enabled a fixed delay after
CLKC rises, from a chain of long-channel inverters.

3.2 Tail drew charge after the decision
---------------------------------------

The tail kept integrating after the latch had decided. The tail switch now
opens when RDY rises, which cut the energy a decision at tt_1v80_27 from 5.9 to
5.1 pJ (``signoff sim`` cmp_noise).

3.3 Path gain g2 about 25% low
------------------------------

cmp_gain gave g2 = 8.2 to 9.2 against 11.4 to 12.6, with g1 within its row.
When CLKC rises the common source drops by about 0.4 V onto the emptied tail
capacitor and pulls every input gate down through its Cgs. The drop of each
node goes as its number of units over its capacitance, which is 1 over C' for
the residue, 3 over 3C' for V1 and 12 over 3C' for V2, so V2 falls four times
as far and its pair's current share drops. Driven from 1 ohm the same
comparator gives g1 = 3.003 and g2 = 12.01 (standalone deck). A drain cascode
moved g2 only from 9.23 to 9.86 and was not kept.

Dummy gate loads now equalise the kick. They are units of the pair device
whose source and drain both sit on the common source, so they form the same
channel charge and carry no signal current. The attempts, each a
``signoff sim`` cmp_gain run, went as follows.

.. list-table::
   :header-rows: 1

   * - Dummies a side (residue, V1)
     - C2 units
     - g2 at tt, ss, ff
     - Result
   * - 3, 9
     - 197
     - 12.61 to 12.87 at tt (3 samples)
     - high, and b2 fell to 0.743 because the dummies add to C'
   * - 3, 9
     - 206
     - 12.82 to 13.09 at tt (3 samples)
     - high, since a dummy takes about 1.5 units of charge (its channel is not
       pinched off)
   * - 2, 6
     - 203
     - 11.48, 11.71, 11.15
     - low at ff_1v98_85
   * - 2.375, 7.125
     - 203
     - 12.00, 12.20, 11.72
     - kept, every gain and b row met with 3 samples

The gain bench drives the top plates through a MIM of 21.4 um x 21.4 um, which
gives 996 fF with the core against 990 fF on the converter's own top plate at
tt_1v80_27 (AC injection deck). g2 is sensitive to this capacitance, so the MIM
must follow any change of the CDAC or the sampling switches.

3.4 Noise and energy above their budgets
----------------------------------------

cmp_noise gave 626 to 751 uV against the 600 uV row, with 5.1 pJ a decision at
tt_1v80_27 against the 2.5 pJ budget. In the kit's models the drain noise of
the pairs is 1.6 to 2.4 times full shot noise (single-device .noise runs), so
the effective gamma is about twice the planning value. The emptied tail also
starts every decision in strong inversion, which spends about half the charge
before the pairs reach weak inversion. A 2 pF tail gave 1.59 mV at
ff_1v98_85, and the 12 pF tail gives 751 uV.

The dummy gate loads moved noise and energy by less than 1%. A smaller source
step at the start of integration, from a tail that is not emptied to 0 V, is
the next attempt for both rows.

4. Clock generator and logic
============================

4.1 Extra decision and stale DAC code
-------------------------------------

A seventh CLKC pulse began before CEN fell and overlapped S1, and at tt and ff
the next CLKC rose before the new DAC code arrived. The settling delay started
when RDY fell, and the 3 ns through the logic's bridges is longer than that
delay at tt and ff. CEN now follows RDY through the logic, and the settling
delay starts on CEN (standalone deck of the clock generator and logic).

4.2 Conversion stall on a short RDY pulse
-----------------------------------------

With a latch in the clock generator, CLKC fell on an RDY pulse of about 0.7 ns
that the logic never saw, because the adc_bridge samples only at accepted time
points. No bit was captured and the conversion stopped until the next CLK rise
cut it. CLKC now falls only when the logic drops CEN, so RDY stays high until
the logic has taken the bit.

4.3 S2 overlapped tracking
--------------------------

TRKT rose 30 ps before S2 fell at the buffer outputs, because both left the
logic in the same event through different buffers. Tracking now waits for the
fall of SACK after S2.

4.4 Flag lost on a second cut
-----------------------------

A toggle-compare flag cleared itself when two cuts came with no finished
conversion between them. It was replaced by a register in the clock domain
(Icarus testbench of the logic, outside the project).

5. Converter run time
=====================

The first conv runs took about 100 s a conversion at tt_1v80_27 (17 minutes
for 10 conversions), against the budget of 10 minutes for 100. ngspice's own
statistics show 73% of the time in device evaluation, about 4 Newton
iterations a point and a quarter of the points rejected on truncation error,
around the comparator's edges. The circuit holds about 560 MOS devices and 137
MIM units. The deck was made faster as follows, each setting measured on two
conversions. Run times are relative to the reference (reltol=1e-4, Sparse,
0.5 ns largest step) for reltol and xtrtol, and to reltol=1e-3 alone for the
others.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run time
     - Codes and states
     - Kept
   * - Only the 47 nodes that the post script reads are saved
     - (already so)
     - same
     - yes
   * - reltol=1e-3
     - 0.60
     - same codes, V1 and V2 within 0.2 uV
     - yes
   * - KLU in place of Sparse
     - 0.89
     - same
     - yes
   * - Largest step 2 ns in place of 0.5 ns
     - 0.84
     - same
     - yes
   * - abstol=1e-10, chgtol=1e-13
     - 0.67
     - wrong codes
     - no
   * - itl4=40
     - 1.12
     - same
     - no, the rejections come from truncation error
   * - method=gear
     - 1.23
     - V1 within 1 uV
     - no
   * - xtrtol=7 (restores trtol, which XSPICE cuts to 1)
     - 0.48 at reltol=1e-4
     - same at reltol=1e-4, wrong codes at reltol=1e-3
     - no
   * - kit buffers of drive 1 in place of 2 and 4
     - 0.96
     - same
     - no, the drive strength is the design's

With the kept settings a conversion costs about 30 s at tt_1v80_27, so 100
conversions still take far over 10 minutes. The remaining cost is the device
count and the comparator's fast edges, and the run time is listed as open.
