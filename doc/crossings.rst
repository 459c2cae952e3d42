=============
Crossing runs
=============

The three corners of the specification set process, supply, temperature and
passives together: slow, low and cold with slow passives, fast, high and hot
with fast passives. The crossing runs set them against each other, with each
block's shortest bench once at each crossing, so that a block that only works
where its devices and supply move together is found. They are a make target
outside CI::

    make crossings

which runs ``signoff run crossings/leons_crossings.toml``. That configuration is
kept outside ``signoff/``, so ``make test`` never runs it, and it repeats the
specification's rows for these figures (gain1, gain2, b1, b2, noise) with the
project's own force_timeout and force_release. The core (comparator, C1, C2 and
their switches) is simulated extracted from its layout, the other blocks from
their schematics.

Crossings
=========

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors and MIM
   * - ss_1v62_m20
     - ss
     - 1.62 V
     - -20 C
     - high (slow)
   * - ff_1v62_85
     - ff
     - 1.62 V
     - 85 C
     - low (fast)
   * - ss_1v62_m20_rclow
     - ss
     - 1.62 V
     - -20 C
     - low (fast)
   * - ff_1v98_85_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high (slow)

Slow and cold is one of the specification's corners, and is run here so that
the crossing table has its reference beside it. Fast and hot at the low supply
is the corner where the comparator's tails settle closest to VDD, and the two
last rows set the passives against the transistors, both ways.

Benches
=======

- cmp_gain: path gains g1 and g2 at the loop's operating point, nominal
  devices (no mismatch sample).
- cmp_noise: comparator noise from .noise, with the energy a decision
  (``e_pj``), the integration window (``tw_ns``) and the decision time
  (``tdec_ns``).
- integ: b of both sharing steps, with the sampling switches, CDAC, clock
  generator and core.
- clkgen_force: the clock generator with RDY withheld by a kit cell, FORCE
  timeout and release.

Results
=======

Run of ``make crossings`` on the committed design, with the extracted core.
Every row passed (``SIGNOFF PASS leons_crossings``, 7 of 7 items). The run took
22 minutes of wall time, while four conv runs and a cmp_gain run shared the
eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m20
     - ff_1v62_85
     - ss_1v62_m20_rclow
     - ff_1v98_85_rchigh
     - Row
   * - g1
     - 3.076
     - 3.046
     - 3.082
     - 3.040
     - 2.85 to 3.15
   * - g2
     - 12.24
     - 11.99
     - 12.23
     - 11.98
     - 11.4 to 12.6
   * - b1
     - 0.7502
     - 0.7513
     - 0.7491
     - 0.7499
     - 0.72 to 0.78
   * - b2
     - 0.7496
     - 0.7483
     - 0.7510
     - 0.7497
     - 0.72 to 0.78
   * - noise (uV)
     - 506.6
     - 543.1
     - 521.2
     - 476.2
     - at most 600
   * - energy a decision (pJ)
     - 2.49
     - 3.51
     - 2.41
     - 6.06
     - (printed)
   * - decision time (ns)
     - 14.62
     - 10.99
     - 12.77
     - 8.71
     - (printed)
   * - FORCE timeout (ns)
     - 29.41
     - 18.12
     - 22.59
     - 16.52
     - 10 to 30
   * - FORCE release (ns)
     - 0.226
     - 0.157
     - 0.226
     - 0.120
     - at most 1

The cmp_gain offset without mismatch is 2.0 to 7.1 mV (``offset_mv``), the
extracted core's own imbalance.

Findings
========

- The comparator's noise is highest at fast and hot with the low supply
  (543 uV), where the tails settle only about 0.5 V below VDD. An earlier run
  on the schematic core, with a 0.13 pF refresh capacitor, missed the noise row
  there with 615 uV, and the capacitor became 0.15 pF (design failures,
  section 3.5). On the extracted core the longer latch timing (design failures,
  section 3.11) lowers every noise figure.
- The FORCE timeout comes closest to its 30 ns bound at ss_1v62_m20
  (29.41 ns), where the timer's long NMOS is slow and its MIM load at the
  high end of its corner. With the MIM at the low end the same MOS corner
  gives 22.59 ns.
- The MIM corner moves the comparator's latch timing, since its delay cell is
  a MIM load: the decision at ss_1v62_m20 takes 14.62 ns with slow passives and
  12.77 ns with fast ones.
- The energy a decision is highest at ff_1v98_85 with slow passives
  (6.06 pJ), at the high supply. It is a printed figure; the power row is
  judged at tt_1v80_27 in the converter.

No block stopped working at a crossing, and no row of the project's own was
added for them.
