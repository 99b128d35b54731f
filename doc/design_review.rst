Design review
=============

This table follows the findings of the design review of the DPCCII plan and
the cases of its second review. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Where that
test does not exist yet, the row says so and names the part of the design that
will bring it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The alpha budget at ss_hot and code 111 sums to 0.022 to 0.032
       against 0.03, because the Z copy sees an uncascoded r_out of 80 to
       190 kOhm, the X resistances are 14 to 40 Ohm and part of the
       injected current flows into ``rx``.
     - high
     - A folded-cascode first stage with gain above 1000, a ladder unit of
       0.5 kOhm at the worst corner and ``rx`` of 8 kOhm. The sizer prints
       every budget term at every corner.
     - Partly covered. The plan has since moved to R_u(tt) of 2 kOhm and a
       series ``rs`` (second review). The sizer prints every systematic term
       at every corner in ``reports/dpccii_sizing.md``. Its sizing run of
       2026-12-22 gives at most 0.0085 at ss_hot, mostly the Z copy after
       ``rs``. The alpha bench with Y driven measured at most 0.0084, at
       ss_hot and code 111, on the schematic (``signoff run`` of
       2026-12-22).
   * - 2
     - The X-to-Z copy mismatch was left out of the budget. It gives sigma
       of alpha near 0.008 at code 111.
     - high
     - Output and copy devices at gm/ID near 6 with large area, traded by
       the sizer against bandwidth, and alpha held over mismatch.
     - Partly covered. The sizer's mismatch budget at tt gives 0.0111 in
       RSS at code 111, with 0.0075 and 0.0081 from the copies of
       ``ccii_in`` and ``ccii_out`` (sizing run of 2026-12-22). The ladder's
       own share is held by our row cdn_mismatch over 40 samples. The
       alpha_mc bench measured -0.0036 to 0.0075 (mean and 3 sigma of 40
       samples at codes 100 and 111) on the schematic.
   * - 3
     - The Miller rule gives 19 MHz against 40 MHz for the follower at
       ss_hot, because each X sees only ``rx``/2.
     - high
     - Size from the closed-loop two-pole model with the real loads and
       check it once against an ngspice AC run.
     - Partly covered. ``tests/sizing.rs`` holds the model's -3 dB
       frequency against an ngspice AC run of the block, which agreed within
       +4.4% at tt and +11.1% at ss_hot (run of 2026-12-22). The model gives
       28.3 MHz at ss_hot, and the follower bench measured 24.8 to 38.8 MHz
       over the seven corners on the schematic, so the row is missed. Our
       attempt is recorded in ``designs/dpccii_runs.md``.
   * - 4
     - HD3 at code 000 has no carrier, so the ratio is residue over residue.
     - high
     - At code 000 the bench refers the third harmonic to the code-111
       fundamental of the same run.
     - Covered by the hd3 bench, which measured at most -115 dBc at code
       000 on the schematic. Its calibration test holds the figure to a
       hand calculation on the stand-in.
   * - 5
     - ``ccii_out`` clips below the class-AB coupling corner, about -20 dBc
       HD3 in band, and no 1 MHz row sees it.
     - medium
     - ``rx`` of 8 kOhm halves the signal current and ``ccii_out`` runs at
       least 1.5 times its peak current.
     - Covered. ``ccii_out`` runs 22 uA per output device against 1.5
       times the 12.9 uA peak, and the hd3_lowf bench measured at most
       -57.5 dBc on the schematic.
   * - 6
     - The planted ladder fault can escape, because the bench reports the
       mean of both polarities.
     - medium
     - The patch doubles the input-side series unit of the ladder cell that
       both polarities share (3/7 instead of 1/2 at code 100). The alpha
       bench prints each side's alpha under the same figure.
     - Partly covered. The unit test on the ideal-conductance ladder pins
       3/7 (``src/cdn.rs``). The patch ``tests/faults/ladder_series_doubled.patch``
       is caught by our row cdn_division (``signoff run`` of 2026-12-22).
       The alpha bench prints each side's alpha under ``error``, and its
       calibration test swaps the sides. The entry against
       spec:alpha_error waits for the block's layout.
   * - 7
     - The gm and ID prediction check is ill-posed for the ladder units and
       the inverters, which carry no DC current.
     - medium
     - gm and ID are compared above 1 uA, ladder units by on-resistance,
       and inverters are listed as sized by W/L only.
     - Covered by ``tests/sizing.rs``, which holds 204 quantities of an
       operating point of the whole block at tt within 25%. The largest
       error in the run of 2026-12-22 was -18.1%. The planted patch
       ``tests/faults/predicted_gm_doubled.patch`` fails the check on a
       patched copy of the tree.
   * - 8
     - HD3 at a 2 ns step over 49 runs needs about 85 CPU minutes, more than
       a 2-core hour.
     - medium
     - A fixed step of T/128 with two settling and four measured periods,
       checked once against T/512, and a time table in every CI run.
     - Covered. The hd3 bench runs at T/128, and one run at T/512 on the
       schematic at tt and code 111 differed by 0.01 dB (noted in the
       deck). ``.ci/run`` prints the wall time of each stage and of each
       check group of the ``signoff run``.
   * - 9
     - The top of the ``vcm`` window left out the +50 mV Y swing, so the
       tail of ``ccii_in`` lost 9 to 21% of its current at sf_cold.
     - low
     - The window is taken with the swing at both ends, with the pair at no
       more than 0.1 uA/um and L = 0.5 um, and margins printed per corner.
     - Covered by ``captune_sizer window``, which ``make`` runs and which
       fails when ``vcm`` leaves the window at any of the 7 locked corners or
       the 20 corners of the operating range. In the run of 2026-12-22 on
       the tables of that day, sf_cold leaves 0.172 to 0.364 V, a margin of
       64 mV above ``vcm``, and ss_cold 0.173 to 0.398 V.
       ``tests/gmid_tables.rs`` holds both ends at sf_cold against a hand
       calculation from ngspice operating points, within 0.1 mV.

Cases of the second review
--------------------------

These cases came from a reading of the plan. We ran the shortest simulation
that shows each one where a part to run exists. Both runs are decks in
``studies/``, run with ``studies/run`` on 2026-12-22 at ss, 125 C, 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The alpha bench holds Y at ``vcm``, so X never moves. With 200 mVpp
       at Y the X node moves 50 mV per side while the Z node of ``ccii_in``
       barely moves, and the shared-gate copy errs by
       (``rx``/2 - R_u)/r_out. The case held. An output stage of an NMOS
       sink and a PMOS source at 30 uA each has r_out of 65, 87 and 93 kOhm
       at L of 0.5, 1 and 2 um (``studies/copy_error.sp``), so the copy
       errs by 5.4, 4.0 and 3.8%, which is 0.033 to 0.047 of alpha at code
       111, past the 0.03 limit before any mismatch. The devices sit at
       gm/ID of 7.6 to 7.9. At L = 1 um the chord over +-50 mV agrees with
       1/(gds_n + gds_p) at the operating point, 95 kOhm, within 9%.
     - high
     - The alpha bench must also drive Y to +-100 mV differential and print
       Z current over ``rx`` current under alpha.error. The sizer must carry
       the term in its budget and size against it. One way is a res_high_po
       of ``rx``/2 - R_u in front of each ladder input, so that Z swings with X.
     - Covered. The alpha bench drives Y to +-100 mV differential, and
       ``rs`` in front of each ladder keeps the Z of ``ccii_in`` moving
       with X. The bench measured at most 0.0084 on the schematic.
   * - S2
     - The ``o1`` nodes sit at ``vcm`` plus the X offset of ``ccii_out``
       while ``o2`` sits at ``vcm``, so the offset drives a DC current
       through the ladder that Z copies. The case held. With o1 5 mV above
       o2 at code 010 the ladder carries 3.27 uA through 1.53 kOhm, which is
       3.2 units of 478 Ohm (``studies/ladder_offset.sp``). A biquad loop
       would cancel it with 105 mV of differential Y offset.
     - high
     - Our row z_offset holds the differential Z offset current referred to
       Y (Iz_os x ``rx`` / alpha) within +-15 mV over 40 mismatch samples at
       codes 001 to 111, the bound of the X offset row. The sizer sets the
       X offset of ``ccii_out`` and the size of its pairs from it.
     - Missed. The z_offset bench measured -108 to 102 mV (mean and 3
       sigma of 40 samples, worst at code 001) on the schematic. Listed
       under ``dpccii:spec:z_offset/schematic``, out of reach.
   * - S3
     - At code 000 every o1 switch is off, so X of ``ccii_out`` loses its
       resistive load and its output pole falls about 70 times. The loop
       may ring unseen, since no row reads ``ccii_out`` in the time domain.
       The reasoning holds for the plan. No simulation was run, because no
       CCII exists yet.
     - high
     - The sizer chooses Cc of ``ccii_out`` with its real X load at every
       code, the open case included. Our row settling holds the ringing of
       the Z current after a fast Y step at every code.
     - Partly covered. The sizer chooses Cc of ``ccii_out`` with its X
       load at every code, open X included. The step bench measured a
       ringing of at most 3.7e-4 of the code 111 step on the schematic,
       and the loop row holds the open X of code 000 (A3 below).
   * - S4
     - Every bench ties Z to sources at ``vcm``, which absorb the
       correction current, so a common-mode loop at Z with a reversed sense
       or no stability passes every row. The reasoning holds for the plan.
       No simulation was run, because no CMFB exists yet.
     - high
     - Our row cmfb_settle loads each Z with 2 pF alone, starts Z at vss
       and at vdd, and holds the Z common mode within 1 mV of ``vcm`` on
       the extracted block at every corner.
     - Covered on the schematic. The cmfb bench measured at most 0.72 mV
       over the seven corners after the loop became an error amplifier
       (``designs/dpccii_runs.md``). The row stays under
       ``dpccii:spec:cmfb_settle`` until CI runs it on the extracted
       block.

Findings on the amended plan
----------------------------

The plan's review document records a further review of the amended plan,
with five findings. We took them along with the sizer. The figures below come from the sizing run of 2026-12-22 in
``reports/dpccii_sizing.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The Z offset budget took ``ccii_out`` below its own class-A current
       and left the pairs of ``ccii_in`` sized for the X offset alone, which
       gave 16 to 19 mV against 15 mV.
     - high
     - The sizer prints the budget per code at the real quiescent current
       of ``ccii_out``.
     - Not met. The budget gives 147.5 mV at code 001, 10 times the row.
       The X offset of ``ccii_out`` dominates, about 3.2 mV sigma per half
       against the plan's 0.45 mV, from its fold sinks and mirror loads.
       The sizer does not yet size those devices against the row. The
       z_offset bench measured 108 mV at code 001 on the schematic. Three
       recorded attempts on ``ccii_out`` reached 61.8 mV but cost the loop
       its margin at fs_hot (``designs/dpccii_runs.md``).
   * - A2
     - Output devices of 300 um2 in ``ccii_in`` load its first stage with
       about 4 pF, so the 40 MHz follower needs an 80 uA tail per half.
     - high
     - ``ccii_in`` output devices near 100 um2, the pair's gm/ID taken at
       ss_hot, peaking within 2 dB.
     - Not met. The first-stage load is 1.85 pF and the pair runs at gm/ID
       14.6 at ss_hot. The model reaches 28.3 MHz there, and no tail up to
       200 uA reaches 40 MHz with 2 dB of peaking, because the X node and
       the output stage set the limit. The model agrees with ngspice AC
       (finding 3 above).
   * - A3
     - A Miller Cc cannot hold ``ccii_out`` with the open X of code 000.
     - high
     - A nulling resistor in series with Cc, the loop held at every code,
       and the X impedance at 1 MHz below 2% of 2.2 R_u.
     - Partly met. The loop bench breaks the follower loop of ``ccii_out``
       at its X sense input and prints the phase margin with X loaded by
       the ladder at each code, and our row loop holds it at 45 degrees
       at every code and corner. Its calibration test runs it on a
       two-pole stand-in against a hand calculation. The sizer now also
       holds its model's phase margin at 62 degrees (Cc of 3.00 pF), since
       the model read up to 14 degrees high at code 000. The loop row
       measured at least 50.9 degrees, at fs_hot and code 000, on the
       schematic. The X impedance at 1 MHz stays 4 to 7 times its limit.
   * - A4
     - The step bench cannot see code 000.
     - medium
     - The step row covers codes 001 to 111, and the loop row holds code
       000.
     - Covered. Our settling row now takes codes 001 to 111, and its
       description says that the loop row holds code 000.
   * - A5
     - The Z copy error after ``rs`` is twice its budget line.
     - medium
     - ``rs`` centred on the residue span over the locked corners, and the
       line taken from drain conductance over the real swing at peak
       current.
     - Covered in the sizer. The residue spans -0.41 to +0.41 R_u(tt) and
       the line gives at most 0.0080 at ss_hot. The alpha bench with Y
       driven measured 0.0084 there, against 0.0085 for the sizer's whole
       systematic total at ss_hot (``signoff run`` of 2026-12-22).

Findings of the third review
----------------------------

The plan's review document records a third review, of the amendment on the
speed of ``ccii_in`` and the Z offset. The reviewer worked from the plan and
ran no simulation. The figures below come from the sizing of commit 9a82ab8
and the ``signoff run`` of 2026-12-23 on its schematic, with the sinks and
sources of ``ccii_in`` at L = 1 um, 42 uA and Cc of 0.88 pF
(``designs/dpccii_runs.md``, follower_bw attempt 2).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The Z offset figures seemed to come from the first ladder unit of
       275 Ohm.
     - wrong
     - None needed. The measured design uses the 2 kOhm unit (W = 4.98 um,
       L = 2 um), as ``reports/dpccii_sizing.md`` lists.
     - None needed. The z_offset bench ran on that unit.
   * - T2
     - Output devices of ``ccii_out`` near 300 um2 load its first-stage
       output, so its loop gain at 1 MHz falls to 20 or less, and longer
       NMOS sinks would cut it to about 5. No bench measures it.
     - serious
     - Z offset attempt 4 puts length into the fold sinks and loads of
       ``ccii_out`` and keeps its NMOS sinks at 4 um. Its PMOS sources stay
       at 4 um too, since 8 um cost hd3 5 dB at ss_cold.
     - The x_impedance bench measures the X of ``ccii_out`` at 1 MHz. At tt
       it read 689 Ohm before attempt 4 and 849 Ohm after, with Cc from
       3.04 to 4.44 pF, and the model reads 0.81 to 0.85 of the bench
       (``signoff sim`` runs of 2026-12-23, sizing note). The biquad of
       release 3 holds the effect.
   * - T3
     - Short output devices of ``ccii_in`` add a Z offset that is the same
       at every code, near 5 mV sigma, so z_offset would stay near 18 mV at
       code 111 with a perfect ``ccii_out``.
     - serious
     - The sizer holds the code-independent Z offset terms of ``ccii_in``
       at 10.6 mV (half of the row's variance) while it searches, and prints
       its budget against the z_offset bench at codes 001 and 111.
     - Not met. No candidate that meets the follower aim meets the hold.
       The z_offset_terms bench at the sizing of Z offset attempt 4 puts
       the two terms of ``ccii_in`` at 11.5 and 9.6 mV, a floor of 15.0 mV
       at every code, which takes the whole of the row's 15 mV (``signoff sim`` run of
       2026-12-23, sizing note). The row is recorded as out of reach.
   * - T4
     - The short devices of the plan's run break the half of each alpha
       bound (0.025 and 0.0164 against 0.015), and centring ``rs`` over the
       eight corners widens the residue to about +-0.65 R_u(tt).
     - serious
     - The sizer centres ``rs`` over every corner of our configuration,
       holds both halves while it searches, and takes the point with the
       most alpha margin that meets every binding row where none meets
       both. Its mismatch line is fitted to two alpha_mc runs.
     - Superseded by the replica in ``rx`` of the fourth review, which
       removed the centring of ``rs``. Before it the finding was not met,
       and the binding rows held. The residue spanned -0.60 to
       +0.60 R_u(tt). No candidate that meets the follower aim keeps the
       alpha error within 0.015 at ss_hot_passives_low. The alpha bench
       measured 0.0196 there (the sizer 0.0199), and at most 0.0092 at the
       seven other corners. The alpha_mc bench measured 0.0207 (the fitted
       line 0.0198), also above 0.015.

Findings of the fourth review
-----------------------------

The plan's review document records a fourth review, of the alpha repair.
A reviewer with no part in it ran the project's benches on a hand-edited
schematic with one ladder unit at each end of ``rx`` and ``rx`` at
10 kOhm. The generator now writes that circuit. The figures below come
from ``signoff sim --schematic`` and ``signoff run`` of 2026-12-24 on the
sized block, at the nine corners of our configuration, our new corner
sf_cold_high included.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The X load per side moves with R_u, so the follower peaked by
       3.36 dB at ss_hot_passives_low and 3.17 dB at fs_hot against the
       2 dB aim. Only the bandwidth was reported.
     - serious
     - The sizer's follower model takes ``rx``/2 as R_u at the corner plus
       one segment, and Cc is chosen again. The model reads about 1 dB
       less peaking than AC, so the design file's phase margin for the
       Cc choice of ``ccii_in`` rose from 51 to 54 degrees. The follower
       bench prints the peaking beside the bandwidth.
     - The follower bench on the schematic gave at most 1.66 dB of
       peaking, at ss_hot_passives_low, and 1.63 dB at fs_hot, with 49.3 MHz at
       ff_hot_low the least bandwidth. ``tests/sizing.rs`` holds the model
       against AC at tt, ss_hot and ff_cold, and at fs_hot and
       ss_hot_passives_low. The second is a listed miss: the model read
       0.45 and 0.71 dB of peaking against 1.63 and 1.66 dB, past the
       1 dB that the test allows at fs_hot.
   * - F2
     - The Y-referred Z offset grows with ``rx`` at the corner, up to 1.72
       times at ss_hot_passives_low.
     - medium
     - Figures mended. The out-of-reach record of z_offset gains a run at
       ss_hot_passives_low. The biquad, which is to take ``rx`` at the
       corner in its window check, is not built yet.
     - z_offset reads -69.6 mV at tt and -59.1 mV at
       ss_hot_passives_low, both at code 001 (``designs/z_offset/attempt_4.md``,
       Later runs).
   * - F3
     - Every res_high_po instance has its own head of about 221 Ohm, so
       one long body split in two would leave ``rs`` 138 Ohm above half
       of it at tt.
     - minor
     - ``rx`` is written and drawn as two segments identical to ``rs``,
       joined on metal.
     - ``tests/sizing.rs`` holds that each ``rs`` has the width and length
       of each segment of ``rx``, that both units of ``rx`` equal the
       ladder unit with gate on ``vdd`` and bulk on ``vss``, and that the
       chain runs ``xp``, unit, segment, segment, unit, ``xn``. An ngspice
       operating point of ``rx`` alone gave 9935 Ohm against the sizer's
       10000 Ohm at tt.

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Current into X outside ``rx``, or a code high below ``vdd``, misses
       the alpha row.
     - medium
     - The port tables bound both uses. No circuit change.
     - Probe copies of the alpha deck, ``signoff sim --schematic`` of
       2026-12-25.
