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

2.3 b of the first sharing step fitted high
--------------------------------------------

share_b1 read 0.7804 at ff_1v98_85 against its row's 0.78 (``.ci/run`` on
8317432), and 0.7653 in the run before, while the integ bench gives 0.7485 at
that corner. The post script fitted V1 after S1 as b V1 before plus c times
the residue, with no constant. Each sharing also leaves a constant
differential step (S1's charge injection and the comparator's kick), and V1's
mean is not zero, since the loop carries the comparator's offset on it, so the
fit handed the step's share to b, by an amount that moved with the offset.
With a constant in the fit the same run gives 0.7568 at ff_1v98_85, 0.7520 at
tt_1v80_27 and 0.7472 at ss_1v62_m20, and b2, whose fit gains the same
constant, moves by less than 0.001. A unit test with a step of 0.3 mV on each
sharing reads 0.81 with the old fit and 0.750 with the new one.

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

3.5 Noise met with PMOS pairs on refreshed tails
------------------------------------------------

This is the noise row's third attempt, and it meets the row. Single-device
.noise runs at tt_1v80_27 and ff_1v98_85 show that the kit's PMOS channel noise
is 0.5 to 0.7 times full shot noise at L = 0.35 to 2 um, against 1.6 to 2.9 for
nfet_01v8, so a PMOS pair gives about a third of the noise variance for the
same charge. A PMOS tail that is fully recharged to VDD before every decision
was worked through on paper and not built. It starts at VSG = VDD - VCM, which
is 0.72 V at ss_1v62_m20 and 1.08 V at ff_1v98_85, so the pairs would again
spend most of their charge in strong inversion at the fast corner.

The tail that is not emptied became a refreshed tail. Each pair has its own
tail capacitor, which is never reset, and a small refresh capacitor that is
charged to VDD in every reset and shared onto the tail in every decision. The
tail settles where a decision draws the refresh charge Cd (VDD - T), just above
weak inversion at every corner. The runs below are ``signoff sim`` cmp_noise on
scratch copies of the comparator, the last one on the kept netlist.

.. list-table::
   :header-rows: 1

   * - Pair unit, refresh capacitor, window
     - Noise at ss, tt, ff (uV)
     - Energy at tt (pJ)
     - Result
   * - 32/0.35, 0.085 pF, 4 inverters L = 2
     - no decision, 589, 655
     - 2.08
     - the middle stage never fired at ss_1v62_m20, whose outputs rose to
       0.36 V only
   * - 48/0.35, 0.13 pF, 4 inverters L = 2
     - 598, 520, 561
     - 2.29
     - met, but see 3.6
   * - 48/0.35, 0.12 pF, 4 inverters L = 2.5
     - 550, 476, 500
     - 2.50
     - met, but see 3.6
   * - 24/0.35, 0.13 pF, 4 inverters L = 2.5, larger middle stage
     - 565, 502, 554
     - 2.60
     - met, but see 3.10 and the crossing below
   * - 24/0.35, 0.15 pF, MIM-loaded delay, larger middle stage
     - 538, 489, 552
     - 2.73
     - kept
   * - the same, extracted core
     - 507, 450, 494
     - 3.98
     - the figures that the noise row judges, see 3.11 and 3.12

Two inverters of L = 3.5 um in place of four of 2.5 um saved 0.26 pJ but gave
630 uV at ss_1v62_m20, because their shorter window integrates the charge at a
higher current density. With the pair bodies on their own sources, L = 0.5 um
gave 632 to 704 uV and L = 0.7 um 724 to 836 uV, because the longer channel
raises the threshold and the tail then settles closer to VDD.

At the crossing of the fast corner with the low supply and 85 C, 0.13 pF gave
615 uV, because the tail then settles only 0.47 V below VDD. The refresh
capacitor became 0.15 pF, which gives 597 uV there on the schematic core and
543 uV on the extracted core (``make crossings``, whose runs are recorded in
the crossing runs).

On the schematic core the energy of 2.73 pJ a decision at tt_1v80_27 misses
the 2.5 pJ budget by 9%; section 3.12 gives the extracted core's 3.98 pJ.
The refresh charge is 1.8 pJ of it, and the clock buffers, delay cell, tail
logic, middle stage and latch take the rest.

3.6 Path gains compressed by the pairs' offset
----------------------------------------------

With 48/0.35 pair units, cmp_gain with three mismatch samples gave g2 of 13.1
to 16.0 and g1 up to 4.0 at ss_1v62_m20. A 48/0.35 pfet_01v8_lvt unit has a
threshold sigma of 3.1 mV (20 samples at tt_1v80_27), about three times that
of an nfet_01v8 of the same area. The V1 and V2 pairs' mismatch reaches the
residue input multiplied by their gains, four units' worth in all, and the old
bench found the trips with V1 = V2 = 0, where the residue pair carries that
whole offset. In weak inversion at -20 C its linear range is about 57 mV, and
a residue offset of 36 mV lowered its gm by 5%, which raised g1 and g2 by 5%
(deterministic V2 offset of 3 mV, ``signoff sim`` at ss_1v62_m20).

The middle stage and the latch added 20 to 80 mV of offset at ss_1v62_m20,
where the preamplifier's gain is lowest. Their input devices became 8/0.7 and
4/0.5, which brought the spread at ff_1v98_85 from 34 mV to 8 mV. The pair unit
became 24/0.35, which runs nearer moderate inversion.

In the converter the integrators settle where r = v1 = v2 = -offset/16, so the
residue pair works near its own balance. cmp_gain now first finds the one
differential level on TOP, V1 and V2 together that balances the comparator,
and takes the trip points around it. With three samples this gives g1 of 2.98
to 3.04 and g2 of 11.76 to 12.15 over the three corners.

3.7 Preamplifier outputs saturated at ff_1v98_85
-------------------------------------------------

With 0.2 pF loads and 40 um units, the outputs rose to the pairs' sources
within 3 ns at ff_1v98_85, before the middle stage was enabled, and cmp_gain
found no trip point. The loads are now 0.5 pF MIM, which keeps DP and DN below
0.65 V halfway through the window at ff_1v98_85.

3.8 Static current from a shared node name
------------------------------------------

A scratch copy drew 430 uA in every reset, and RDY sat at 0.91 V. The refresh
capacitor of the first pair and the inner node of the RDY gate were both named
R1. The refresh nodes are now RF0 to RF2.

3.9 Offset from the FORCE device
--------------------------------

The FORCE transistor loads the latch node A alone, which gave a systematic
offset of 4 to 11 mV. B now carries an equal device held off, and the offset
without mismatch is 0.3 to 0.8 mV.

3.10 Early decisions from a slow delay line
-------------------------------------------

In the converter at tt_1v80_27 every other decision came 1.3 ns after CLKC,
with the preamplifier barely started, and conv gave 210 decision misses and a
function error of 1.23 LSB (``signoff sim`` conv). The start-up run at
ss_1v62_m20 never settled. CLKC stays low for under 5 ns between the decisions
of a conversion, and the four long-channel inverters that delay the middle
stage's enable had not returned in that time, so the next decision was enabled
at once. cmp_noise and cmp_gain had left CLKC low for 15 ns and did not show
it. Both benches now leave it low for 5 ns.

Inverters with a long device for the delayed edge and a short one for the
return fixed the timing on the schematic. On the extracted core their nodes
gained 4 to 5 fF of wiring each, which stretched the delay at ss_1v62_m20 from
11.5 to 17.4 ns, beyond the clock's high time, so no decision completed. The
delay is now one cell with a 42 fF MIM load, discharged by a long NMOS and
recharged by a wide PMOS.

3.11 Latch timing 40% longer on the extracted core
--------------------------------------------------

On the extracted core the bisection of cmp_gain found no trip point at
ss_1v62_m20: RDY rose 14.5 ns after CLKC, past the 15.5 ns at which the bench
read it (cmp_gain at ss_1v62_m20, three samples, g1 = g2 = 0). The same deck on
the schematic core decides in 10.1 ns. Probes of a decision with the inputs at
VCM give the delay from CLKC to the middle stage's enable:

.. list-table::
   :header-rows: 1

   * - Corner
     - ENB, schematic
     - ENB, extracted
     - RDY, schematic
     - RDY, extracted
   * - tt_1v80_27
     - 6.24 ns
     - 8.61 ns
     - 6.78 ns
     - 9.81 ns
   * - ss_1v62_m20
     - 9.48 ns
     - 12.86 ns
     - 10.11 ns
     - 14.50 ns
   * - ff_1v98_85
     - 4.78 ns
     - 6.58 ns
     - 5.33 ns
     - 7.76 ns

DN1 gains 8.9 fF of wiring beside its 42 fF MIM, and DL4 gains 7.3 fF, which
its long-channel restoring inverter charges slowly on DN1's ramp. CLKB and CLKD
carry 31 to 33 fF each. A smaller MIM does not restore the schematic's timing:
4.0 um and 3.8 um sides in place of 4.6 um moved RDY at ss_1v62_m20 by 1.6 and
2.1 ns, since the inverter's share stays. The longer integration is kept,
because it lowers the noise and still leaves the decision within the clock
generator's timeout at every corner (12.3 ns at ff_1v98_85, 29.4 ns at
ss_1v62_m20, clkgen_force). cmp_gain now holds CLKC high for 20 ns and low for
under 5 ns, as between a conversion's decisions.

On the extracted core one cmp_gain run takes 10 to 30 minutes, depending on
the load. To shorten it, each bisection step now ends a fixed time after the
decision time of the settled decisions, and the trip points are searched
within 15 mV of the operating point in 11 steps (0.1% on g1 and g2 against the
earlier search on the same samples). With 4 ns after the decision time, one
step in 57 at ss_1v62_m20 still had RDY rising when it was read, and the run
stopped on its undecided-decision error. The step now ends 6 ns after it, and
at 22 ns at most, which is the earlier fixed read at ss_1v62_m20.

3.12 Energy a decision up by half on the extracted core
-------------------------------------------------------

cmp_noise at tt_1v80_27 gives 3.98 pJ a decision on the extracted core against
2.73 pJ on the schematic core (``signoff sim`` cmp_noise, with and without
``--schematic``), so the 2.5 pJ budget is missed by 59%. The noise fell from
489 to 450 uV in the same runs, because the longer latch timing of section 3.11
lets the pairs integrate for 9.2 ns in place of 6.6 ns. The tails settle only
8 mV lower (S0 at 1.252 V against 1.261 V), so the refresh charge a decision,
Cd times VDD minus the tail, grows by under 2%. The extraction puts about
240 fF of wiring on the comparator's logic nodes that swing rail to rail in
every decision (TENB 52 fF, RFB 36 fF, CLKB 33 fF, CLKD 31 fF, A or B 19 fF,
VM 18 fF), about 0.8 pJ at 1.8 V. The rest of the difference was not broken
down. The noise row leaves room for a smaller refresh capacitor (506 uV at
ss_1v62_m20 is the highest figure on the extracted core), but the crossing at
ff_1v62_85 read 597 uV on the schematic, so Cd was not cut. The latch as redrawn
in section 3.13 (tracks between VDD shields, RDY's NAND drawn twice) then raised the energy to 4.17 pJ and the
decision time from 9.8 to 10.5 ns at tt_1v80_27 (``.ci/run`` on 1bbdcd2). The
energy stays on the pending list.

3.13 Wrong decisions after the reset and an offset of the extracted comparator
------------------------------------------------------------------------------

The first run of every converter bench on the extracted core (``.ci/run`` on
be16858) missed three rows of the project's own: decisions (99 misses at
ff_1v98_85, 11 at ss_1v62_m20, 8 at tt_1v80_27) and duty10_codes and
duty90_codes (44.1 LSB at ff_1v98_85, 36.2 LSB at tt_1v80_27). Two faults lie
behind them.

**Tails far from their level.** The first record of this fault said that the
tails had not yet charged. They had in fact charged too far: the operating
point from which every converter bench starts puts them at 1.74 V at
tt_1v80_27 and 1.84 V at ff_1v98_85 (conv, first 2.4 us, tails saved), as a
long pause with the clock stopped would too, since only the comparator's own
decisions refresh them. One decision of the extracted core alone from tails
set by ``.ic``, at plus and minus 20 mV of top + 3 V1 + 12 V2, went the right
way only for tails of 1.0 to 1.2 V at ff_1v98_85, 1.2 to 1.4 V at tt_1v80_27
and 1.3 to 1.5 V at ss_1v62_m20, against settled levels of 1.23, 1.28 and
1.35 V. From 1.5 V up at tt_1v80_27 and ss_1v62_m20 no decision came within
20 ns, so the clock generator's timeout forced OUTP, which is the 18 ns first
decision against -288 mV of the first record. The wrong first code put up to
136 mV on V1, and the loop swung between codes 0 and 63 for 4 to 11
conversions.

Fix, first form: while RST_N was low the logic ran 15 warm-up decisions with
tracking held off. A review of that change found two serious faults. The count
was cleared only while RST_N was high, so from power-up it was unknown (every
output of the logic read X in an Icarus run that drove RST_N from 1 to 0). And
the tails leak back towards VDD once the decisions stop, from 1.3 V to 1.82 V
in 0.5 ms at ff_1v98_85 (the schematic comparator alone at rest), so a long
reset undid the warm-up.

Fix, second form: the warm-up ran after RST_N rose, still with tracking held
off. The DAC's reset code then split the top plates by 0.54 V, so the residue
pair's tail settled 0.15 V below the others at ss_1v62_m20 and the first codes
of duty10 were 2.4 to 3.2 LSB off (duty10, whole, at the three corners).

Fix, third form: the warm-up ran after RST_N rose while the top plates
tracked. Its decisions kicked the floating V1 and V2, whose common mode then
sat 12.5 and 12.9 mV above the top plates' in the first conversion at
ss_1v62_m20 and fell by a quarter a conversion (``.ci/run`` on 8317432, rows
v1_cm and v2_cm).

Fix, fourth form: the integrators were held at VCM during the warm-up only.
Their hold ended at the RDY rise of the last warm-up decision, so the kick of
that decision's reset stayed on C1 and C2, and V2's common mode sat 19.7 mV
below the top plates' in the first conversion at ff_1v98_85 (``.ci/run`` on
7cdd7f6, row v2_cm).

Fix, kept: the warm-up runs after RST_N rises. Its count is cleared in reset
like every other register, and the comparator makes 10 decisions while the top
plates track and the integrators are held at VCM, so every pair sees VCM as in
a conversion. The integrators stay held until the first CLK rise. Over the
first 4 conversions of conv the common modes of V1 and V2 then sit within
1.15 and 1.14 mV of the top plates' at ff_1v98_85, 1.28 and 1.60 mV at
ss_1v62_m20 and 0.68 and 0.54 mV at tt_1v80_27, and the codes are within 1.42
LSB of their inputs. Over the 100 conversions of conv (``.ci/run`` on 1bbdcd2)
they sit within 2.49 and 2.58 mV at ff_1v98_85, 1.42 and 1.41 mV at
tt_1v80_27 and 1.71 and 1.82 mV at ss_1v62_m20, and both rows are met. The start-up
bench's 20 ns reset now ends in a warm-up that also returns V1 and V2 to VCM,
so that bench now pulls them to ground itself (section 3.14). The logic
signals the warm-up decisions
with CEN while TRKT is high, which never happens in a conversion, and the clock
generator lets CLKC run on it. The first CLK rise ends the warm-up. The
converter benches release RST_N 400 ns before the first CLK rise. The post
script judges only the decisions of conversions, from each sampling edge to its
DRDY. A pause with the clock stopped and RST_N high still lets the tails leak,
so RST_N must be pulsed after one (open item tail-rest), and a CLK rise within
the warm-up is not flagged yet (open item early-clk).

**Offset of the extracted comparator.** A decision deck of the core alone,
cmp_gain's search for the balance x0 with mismatch off (16 x0, referred to the
residue input), reads 9.2 mV at ff_1v98_85, 2.9 mV at tt_1v80_27 and 7.2 mV at
ss_1v62_m20 on the extracted core, and 0.2 mV on the schematic core at
ff_1v98_85. With every wiring capacitor taken out of a copy of the netlist it
reads 0.6 mV at ff_1v98_85, and with only those of the latch nodes taken out
1.8 mV. Setting one pair of mirror capacitors to their mean in a copy moved the
offset at ff_1v98_85 by 16 mV for IP to A (0.66 fF) against IN to B (0.79 fF),
by 10.5 mV for IP to OUTP (0.04 fF) against IN to OUTN (0.17 fF), and by 10 mV
for IP to R1 (0.31 fF) against IN to R1 (0.19 fF). The latch's inputs follow
two stages of low gain, and the residue pair is a sixteenth of the
preamplifier, so 0.1 fF between mirror nodes of the latch moves the residue's
threshold by about 10 mV. The offset also grows with the tail level, and at
ff_1v98_85 the settled tail lies just above the range in which 20 mV was
resolved.

- Attempt 1 (the first record): every wiring capacitor of DP and DN, then also
  of TOP, V1 and V2, mirrored in copies of the netlist: -17 to -19 mV in conv
  at ff_1v98_85.
- Attempt 2: the comparator's metal1 tracks reordered so that A, B, IP and IN
  each lie between two VDD shields, with X, Y, OUTP and OUTN on one row between
  shields: -5.3, -0.2 and +3.3 mV at ff_1v98_85, tt_1v80_27 and ss_1v62_m20.
- Attempt 3: on top of attempt 2, RDY's NMOS stack drawn twice at half width
  in opposite order, A over B and B over A: +2.9, +1.4 and +5.7 mV. Shields around the stack's two
  inner nodes and the middle stage's enable switch split between the stage's
  ends, tried on top of it, read +6.4, +1.4 and +5.7 mV: the split moved only
  the share of DP and DN, and the shields nothing. In conv over 24 conversions
  at ff_1v98_85 the NAND alone missed 6 decisions (top + 3 V1 + 12 V2 of -3.9
  to -5.8 mV) and the tried variant 13 (-4 to -13 mV), so the NAND alone is
  kept. The wiring of A and B, IP and IN, X and Y, and OUTP and OUTN now
  differs by at most 0.05 fF between mirror nodes.

With every wiring capacitor of the latch nodes, DP, DN, TOP, V1 and V2 set to
the mean of its mirror pair in a copy of the tried variant's netlist, the
offset is 0.2 mV at ff_1v98_85 and ss_1v62_m20, so the rest is layout. DP and
DN alone (DN carries 4 to 5 fF more than DP) move it by -5.9 mV (kept layout)
or -2.3 mV (tried variant) at ff_1v98_85 and by +2.7 mV at ss_1v62_m20, so no
single correction of the loads serves both corners. A mirror match of 0.01 fF
is beyond what drawing can hold, so the decisions row stays on the pending list with its figure. The lever left is the
comparator's gain ahead of the latch, or a lower tail level at ff_1v98_85 (a
smaller refresh capacitor), each of which moves the comparator's noise, energy
and timing at every corner, and is recorded here as the next step with the
energy of section 3.12.

3.14 Start from V1 = V2 = 0 V hidden by the warm-up, then mixed with an overload
-------------------------------------------------------------------------------

The warm-up of section 3.13 holds V1 and V2 at VCM until the first CLK rise, so
the start-up bench's .ic of 0 V on both integrators was undone before the first
conversion, and its row read 0 conversions at every corner without testing the
loop's own recovery (design review, DR21).

The bench now pulls V1 and V2 to ground through kit NMOS switches (w = 4 um,
15 ns) and then opens them. Its first form pulled from the first CLK rise, when
the hold lets go, which is also when the first conversion's decisions run.
With the pairs of V1 and V2 near 0 V those decisions went wrong (codes 11 and
0, 22 and 33 LSB off, at tt_1v80_27 and ff_1v98_85), and the residue they
shared overloaded the loop on top of the 0 V state: the codes swung between 0
and 63 for 18 conversions at tt_1v80_27, and the row read 22 at tt_1v80_27, 14
at ff_1v98_85 and 7 at ss_1v62_m20 (``signoff sim`` of startup on the
extracted core, one corner a run). A disturbance within a conversion's
decisions is a case of its own, which no row holds yet; the row is about the
integrators' state.

Fix, kept: the switches pull while the input tracks after the first
conversion, 350 ns after the first CLK rise, past DRDY at every corner (at most
256 ns) and before the next CLK, with S1 and S2 open and no decision running.
The second conversion then starts with the common modes of V1 and V2 within
2.4 mV of 0 V and no differential state, and the codes are valid after 9
conversions at tt_1v80_27, 13 at ss_1v62_m20 and 15 at ff_1v98_85 (the same
runs). The codes in between are up to 20 LSB off at tt_1v80_27, 42 at
ss_1v62_m20 and 35 at ff_1v98_85, since the pairs of V1 and V2, far from their
working point, draw most of the preamplifier's current until sharing brings
their common modes back.

3.15 Noise row judged on the preamplifier alone
-----------------------------------------------

cmp_noise froze the preamplifier alone, so the row's 504 uV left out every
stage after it. The residue pair is one unit of the preamplifier's sixteen,
so the residue reaches DP - DN with a gain of 0.07 to 0.5, and the reset noise
of DP and DN, the middle stage, the reset noise of IP and IN and the latch's
input pair count at their own size divided by that gain. The bench now
estimates each of them at its own operating point, with each core clocked by
its own clock generator and its top plates on 1.1 pF, and the comparator as
it stood missed the row at every corner (``signoff sim`` cmp_noise, extracted
core, figures in uV at the residue input):

.. list-table::
   :header-rows: 1

   * - Corner
     - Total
     - Preamplifier
     - DP, DN reset
     - Middle stage
     - IP, IN reset
     - Latch
     - Gain to DP - DN, to IP - IN
   * - tt_1v80_27
     - 1134
     - 447
     - 187
     - 854
     - 403
     - 400
     - 0.504, 1.44
   * - ss_1v62_m20
     - 1237
     - 494
     - 221
     - 925
     - 442
     - 433
     - 0.375, 1.20
   * - ff_1v98_85
     - 10356
     - 493
     - 1601
     - 7909
     - 4643
     - 4510
     - 0.068, 0.137

At ff_1v98_85 DP and DN run up to the tails before the middle stage is
enabled, and their difference collapses. The row was never met as the
specification defines it, so its attempts are counted from one. Attempt 1 was
measured on a cmp_noise that left out both resets and was never drawn, and
attempts 2 and 3 on the bench as it is now.

- Attempt 1, the middle stage sized for noise, with its devices edited in
  place in the extracted netlist: pair 32/0.35 in weak inversion behind a
  limited tail (1/0.5) that a PMOS gated by RDY cuts, 4 um MIMs on IP and
  IN, and a latch pair of 8/0.5. Without the resets it gave 558 uV at
  tt_1v80_27 and 654 uV at ss_1v62_m20, but 11,770 uV at ff_1v98_85, where
  the preamplifier still ran into its tails.
- Attempt 2, drawn: attempt 1 with 3 um MIMs and a level trigger, so that the
  middle stage is enabled once DP and DN both pass an NMOS threshold if that
  comes before the fixed delay, and the preamplifier's tails open at the
  enable, so that DP - DN holds. It gave 574 uV at tt_1v80_27, 613 uV at
  ss_1v62_m20 and 938 uV at ff_1v98_85 at 4.23 pJ a decision.
- Attempt 3, kept: the middle stage's pair 48/0.35 with its tail and RDY
  switch doubled (2/0.5, 4/0.15), 4.25 um MIMs on IP and IN, so that the
  window stays as it was, and a latch pair of 12/0.5. It costs 0.21 pJ a
  decision more than attempt 2.

The kept comparator gives, in uV at the residue input (``signoff sim``
cmp_noise, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Total
     - Preamplifier
     - DP, DN reset
     - Middle stage
     - IP, IN reset
     - Latch
     - Gain to DP - DN, to IP - IN
     - Energy (pJ)
   * - tt_1v80_27
     - 547
     - 428
     - 171
     - 238
     - 103
     - 140
     - 0.532, 2.64
     - 4.44
   * - ss_1v62_m20
     - 588
     - 469
     - 196
     - 238
     - 95
     - 149
     - 0.411, 2.53
     - 2.89
   * - ff_1v98_85
     - 826
     - 521
     - 275
     - 435
     - 236
     - 301
     - 0.382, 1.30
     - 5.80

The row is met at tt_1v80_27 and ss_1v62_m20 and missed at ff_1v98_85, where
the preamplifier and the reset of DP and DN alone give 589 uV. No stage after
the preamplifier can then meet the row there. The gain to DP - DN is about
the pairs' gm/ID times the rise of DP and DN over 16. The rise is bounded by
the pairs' sources, about 1.2 V at ff_1v98_85, and the refreshed tails settle
a fixed charge below VDD, so at 1.98 V the LVT pairs start each decision in
moderate inversion, with a gm/ID near 6 against 12 at tt_1v80_27. Raising the
gain at ff_1v98_85 needs the tails held nearer the pairs' threshold there,
which the refresh from VDD cannot give, and a larger load on DP and DN costs
energy that the power row does not leave. The reset of DP and DN is referred
through the gain from the residue, which holds only while DP - DN does not
compress near the tails, so the figure at ff_1v98_85 leans high. The loop
shapes comparator noise by its NTF, whose in-band gain is about 1/16, so
826 uV adds about 9 uV in the band against the 78 uV of every source in the
architecture's noise budget.

3.16 Start-up missed at ss_1v62_m20 with the level trigger
---------------------------------------------------------

In the start-up bench (V1 and V2 pulled to 0 V after the first conversion,
-3 dBFS sine) the comparator of section 3.15 gave no valid code within the
bench's 22 conversions at ss_1v62_m20, against 13 before it. While the common
modes of V1 and V2 climbed back (V2's reached 0.88 V after 20 conversions),
the loop fell into the orbit of codes 0 and 63 that an overload leaves, with
V1's differential up to 148 mV. At tt_1v80_27 and ff_1v98_85 the row reads 0
(``.ci/run`` on b1e3161). Runs of the start-up bench at ss_1v62_m20 on
variants of the extracted core, each edited alike in the schematic:

- Level trigger removed, tails opened at the fixed delay's enable: 12, but
  the gain from the residue to DP - DN fell to 0.029 at ff_1v98_85, where DP
  and DN again ran into the tails before the enable.
- Tails opened at RDY as before, with the level trigger: 22, and 22 with the
  trigger removed as well.
- Drawn: the trigger allowed to act only once an inverter of high threshold
  on the delay node has switched. With the gate at about two thirds of the
  fixed delay the row read 12, but the gain at ff_1v98_85 fell to 0.050. With
  the gate earlier (two sizings of the inverter) the row read 22 and the gain
  at ff_1v98_85 0.30 to 0.32, and the energy at tt_1v80_27 rose to 4.62 to
  4.69 pJ.

No enable timing tried gives both the gain at ff_1v98_85 and the recovery at
ss_1v62_m20 after this disturbance. The comparator of section 3.15 is kept,
because the noise row is a row of the specification, and the start-up row
stands in the pending list. The orbit's codes of 0 and 63 are the condition
that the open item overload must handle; whether a recovery from it meets the
start-up row has not been run.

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

A second round of trials was timed against the first cut's deck, which holds
the kept settings above. Each trial ran together with that deck on the same
machine at tt_1v80_27. Screening covered two conversions, and the codes and the
differential states of C1 and C2 at each rise of DRDY were compared with a run
at reltol=1e-5 and a 0.5 ns largest step, which the first cut's deck matches
within 0.11 uV. ngspice's statistics (``rusage all``) put 75% of the time in
device evaluation, with 4.3 Newton iterations on each time point tried and 26%
of the points rejected. A conversion takes about 1,500 time points, 1,400 of
them in the 150 ns after the sampling edge, where truncation error holds the
steps at 10 to 40 ps.

The table below gives each run time as a ratio to the first cut's deck. A ratio
marked "points" is the ratio of accepted time points, for a trial that was not
timed side by side.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run time
     - Codes and states
     - Kept
   * - xtrtol=2
     - 0.72 on two conversions, 0.74 on 100
     - same on two conversions. Over 100 (with the CDAC groups merged as
       below), a decision on 7.3 mV went the wrong way in the fourth
       conversion and 43 of 600 decisions missed the sign of top + 3 V1 +
       12 V2. Alone over six, a decision on 25.8 mV went wrong in the fourth.
     - no
   * - xtrtol=3 with xmu=0.4
     - 0.63 (points)
     - a decision on 42.7 mV wrong in the first conversion
     - no
   * - xtrtol=7 with chgtol=1.4e-15, which keeps the tolerance of small charges
     - 0.72
     - the first decision (-24.3 mV) wrong
     - no
   * - chgtol=1e-13
     - 0.47 (points)
     - the first decision (-24.3 mV) wrong
     - no
   * - method=gear with xtrtol=7
     - 0.64 (points)
     - the first decision wrong
     - no
   * - reltol=2e-3
     - 0.77
     - a decision on 9.5 mV wrong in the first conversion
     - no
   * - bypass=1
     - 0.74
     - V1 off by 216 uV and V2 by 62 uV
     - no
   * - xmu=0.4, a damped trapezoidal rule
     - 0.99 (points)
     - same
     - no, it ends the ringing of CLKC from step to step, but other charges
       still bind the steps
   * - vntol=1e-5, abstol=1e-11, print step 1 ns or minbreak=0.2 ns
     - 1.00 (points), 0.97 to 1.01 where timed
     - same
     - no
   * - Largest step 10 ns
     - 0.95 on 20 conversions
     - same codes over 20 conversions, V1 and V2 within 2.8 uV, but S1 down
       to 15.2 ns and the busy time up to 5.5 ns shorter
     - no
   * - Five nodes saved in place of the 47 that the post script reads
     - 1.04
     - not compared
     - no, saving costs nothing measurable
   * - Each CDAC group as one MIM instance with mult and m
     - 0.97 on two conversions, 1.01 on 20
     - same codes over 20 conversions, V1 and V2 within 1.1 uV
     - no, as it saves nothing

Every setting that lengthens the steps in the decisions fails in the
comparator first. It decides inputs of 7 to 42 mV the wrong way while C1 and
C2 still agree within 0.6 uV, and the first wrong decision can come after
several good conversions, so a setting must hold over 20 conversions at least.

S1 and S2 are timed by the slow ramp of the clock generator's sharing delay,
whose crossing moves with the largest step. With a 0.5 ns step they last
19.05 ns. The first cut's 2 ns step already gives 17.4 to 18.2 ns and a busy
time 2 ns shorter, which the conv_time row's margin covers.

The breakpoints of the logic's events are not the cost. A trial deck with
0.5 ns edges on the bridges, kept for this count alone, took 3,454 points
against 3,478.

The comparator holds 51 parallel units (the three and twelve units of the V1
and V2 pairs and the dummy gates). Merged into 12 instances with mult and m on
a copy of the block, they gave 0.87 with the same codes and states within
0.3 uV on two conversions. That change belongs to the comparator's redesign.
The run time stays open.

The redesigned comparator draws its pairs as three instances with mult and m,
and on the schematic core the conv deck took 0.84 of the first cut's time at
tt_1v80_27, run side by side (3,466 s against 4,115 s), but with early
decisions from the delay line of section 3.10. With the extracted core in
place the deck is slower than the first cut's. Run side by side at tt_1v80_27
(``signoff sim`` conv, the first cut's deck from its own clone), with 18 to 30
other runs sharing the eight cores, the first cut's 100 conversions took
6,218 s, and the extracted core's had not finished when the bench's 120-minute
time-out stopped it at 7,218 s, as had the runs at ss_1v62_m20 and ff_1v98_85
started with it. The ratio is therefore above 1.16. The extracted core adds
about 1,000 wiring capacitors to the 290 devices of the comparator and
integrator. The run time stays open.

Magic's extraction writes every drawn unit as a device of its own: 289 MOS
units and 933 MIM units in the core, where the schematic has 98 MOS instances
with mult. The converter then evaluates about 680 MOS devices a Newton
iteration, 190 more than with the schematic core, and the whole project did
not finish within CI's two hours (the run on record stopped during the conv
runs, after 7,200 s).

The simulated netlist is now signoff's extraction with its parallel units
merged (``tools/merge_parallel.py``, run by ``make`` after the layout). Units
merge only where model, width, length, gate, bulk and the pair of source and
drain nets are all equal, and the merged instance carries mult=N and m=N, so
the kit's mismatch scales as 1/sqrt(N) as it does in the schematic. Its
diffusion areas and perimeters are the means of its units, so the junction
load is kept. Every wiring capacitor stays. The 1,222 units become 107
instances (99 MOS), and signoff matches the netlist to the schematic and reads
the same 2,427 fF of wiring from it as from its own extraction. Both trials
below ran side by side on the same machine at tt_1v80_27, with four ngspice
runs on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Units as extracted
     - Units merged
     - Ratio
     - Codes and states
   * - conv, first 20 conversions (MOS units merged, MIM units as drawn)
     - 1,185 s
     - 814 s
     - 0.69
     - same 20 codes, differential V1 within 2.0 uV and V2 within 1.4 uV at
       every DRDY rise
   * - cmp_gain, sample 1 of 3
     - 521 s
     - 158 s
     - 0.30
     - g1 3.064 and g2 12.139 with merged units (each mismatch sample draws
       other values once units are merged)

The deck as committed (MOS and MIM units merged) was then run side by side with
the first cut's deck, from its own clone, over the same 20 conversions at
tt_1v80_27. It took 817 s against 848 s, a ratio of 0.96, with 44,272 time
points tried against 43,260, and the same 20 codes as the unit-by-unit core
with V1 and V2 within 3.8 uV. Device evaluation takes 77% of the time, and
each point tried needs 4.3 Newton iterations, with 27% of the points rejected
(ngspice's ``rusage all``). The budget is half the first cut's time, so the run
time stays open.
