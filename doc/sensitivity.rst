=================
Sensitivity runs
=================

The path gains g1 and g2 rest on the kick from the pairs' sources dividing over
the top plates, C1 and C2, and on the pairs' shares of their tails. Two runs
outside CI move what the gain rows hold fixed:

- ctop: the top-plate MIM of the cmp_gain deck 15% below and above the
  converter's top-plate capacitance (``--at ctop=0.85,1.15``);
- v2cm: the common mode of V2 10 mV below and above the top plates'
  (``--at v2cm=-0.01,0.01``), beyond the 8 mV that the project's rows v1_cm
  and v2_cm allow in the converter.

Both are ``make sensitivity``, which runs ``signoff sim signoff/leons.toml
cmp_gain`` with three mismatch samples at each of the specification's corners,
on the extracted core.

Results
=======

Each cell gives the range over the three samples and both values of the
parameter. The rows are 2.85 to 3.15 for g1 and 11.4 to 12.6 for g2.

.. list-table::
   :header-rows: 1

   * - Corner
     - ctop: g1
     - ctop: g2
     - v2cm: g1
     - v2cm: g2
   * - tt_1v80_27
     - 3.037 to 3.070
     - 12.048 to 12.170
     - 3.040 to 3.067
     - 11.926 to 12.292
   * - ss_1v62_m20
     - 3.033 to 3.110
     - 12.121 to 12.305
     - 3.081 to 3.101 (units merged)
     - 11.924 to 12.598 (units merged)
   * - ff_1v98_85
     - 3.030 to 3.059
     - 11.963 to 12.031
     - 3.020 to 3.047 (units merged)
     - 11.826 to 12.012 (units merged)

At the nominal top plate the same samples give g1 of 3.04 to 3.07 and g2 of
12.06 to 12.16 at tt_1v80_27, and g1 of 3.04 to 3.10 and g2 of 12.13 to 12.29
at ss_1v62_m20 (core_gain2 and gain rows, ``signoff run signoff/core.toml``).
A 15% change of the top-plate capacitance moves g2 by under 0.3% at every
corner, and 10 mV of common mode on V2 moves it by about 1% either way at
tt_1v80_27 and by 2.5% at ss_1v62_m20, where V2 10 mV below the top plates
gives 12.598 against the row's 12.6. The converter holds V2's common mode
within 2.6 mV of the top plates' at every corner (v2_cm row), where the shift
is under 0.7%.

The v2cm runs at ss_1v62_m20 and ff_1v98_85 were made later, with the
extracted core's parallel units merged as every bench now simulates it
(``signoff sim signoff/leons.toml cmp_gain --at v2cm=-0.01,0.01``, two runs
at a time beside the three conv runs of a CI run). Merged units draw other
mismatch values from the same seeds, so their samples are not those of the
other cells. At the nominal common mode the merged samples give g2 of 12.24 to
12.30 at ss_1v62_m20 and 11.97 to 11.98 at ff_1v98_85 (gain2 row).

What was not measured
=====================

The first runs shared the machine with the three conv runs and other cmp_gain
runs, 18 to 30 runs on eight cores. Their v2cm runs at ss_1v62_m20 stopped at
the bench's time-out, then 30 minutes, and gave no figure, and the v2cm runs
at ff_1v98_85 were not started. Both were made later with units merged, as
above. The ctop runs were not repeated with units merged.

The runs at tt_1v80_27 and the ctop runs at ss_1v62_m20 used the cmp_gain deck
with 14-step bisections in a 300 mV window. The committed deck searches each
trip point in 11 steps within 15 mV of the loop's operating point, which gave
the same g1 and g2 within 0.1% at tt_1v80_27 and ff_1v98_85 on the same
samples.
