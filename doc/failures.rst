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

3.4 Noise and energy above their budgets
----------------------------------------

cmp_noise gave 626 to 751 uV against the 600 uV row, with 5.1 pJ a decision at
tt_1v80_27 against the 2.5 pJ budget. In the kit's models the drain noise of
the pairs is 1.6 to 2.4 times full shot noise (single-device .noise runs), so
the effective gamma is about twice the planning value. The emptied tail also
starts every decision in strong inversion, which spends about half the charge
before the pairs reach weak inversion. A 2 pF tail gave 1.59 mV at
ff_1v98_85, and the 12 pF tail gives 751 uV.
