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
     - Partly covered. The ladder unit of W/L = 19 gives 478 Ohm at ss,
       125 C, 1.62 V (``studies/ladder_offset.sp``, run of 2026-12-22). The
       alpha bench (spec row alpha_error) and the sizer's budget report are
       not built yet. The benches and the sizer will bring them.
   * - 2
     - The X-to-Z copy mismatch was left out of the budget. It gives sigma
       of alpha near 0.008 at code 111.
     - high
     - Output and copy devices at gm/ID near 6 with large area, traded by
       the sizer against bandwidth, and alpha held over mismatch.
     - Not built yet. The alpha_mc bench (spec row alpha_mismatch) and the
       sizer will bring it. The ladder's own share is held now by our row
       cdn_mismatch over 40 samples.
   * - 3
     - The Miller rule gives 19 MHz against 40 MHz for the follower at
       ss_hot, because each X sees only ``rx``/2.
     - high
     - Size from the closed-loop two-pole model with the real loads and
       check it once against an ngspice AC run.
     - Not built yet. The sizer's model test and the follower bench (spec
       row follower_bw) will bring it.
   * - 4
     - HD3 at code 000 has no carrier, so the ratio is residue over residue.
     - high
     - At code 000 the bench refers the third harmonic to the code-111
       fundamental of the same run.
     - Not built yet. The hd3 bench (spec row hd3_off) will bring it.
   * - 5
     - ``ccii_out`` clips below the class-AB coupling corner, about -20 dBc
       HD3 in band, and no 1 MHz row sees it.
     - medium
     - ``rx`` of 8 kOhm halves the signal current and ``ccii_out`` runs at
       least 1.5 times its peak current.
     - Not built yet. The sizer and the hd3_lowf bench (stretch row
       hd3_lowf) will bring it.
   * - 6
     - The planted ladder fault can escape, because the bench reports the
       mean of both polarities.
     - medium
     - The patch doubles the input-side series unit of the ladder cell that
       both polarities share (3/7 instead of 1/2 at code 100). The alpha
       bench prints each side's alpha under the same figure.
     - Partly covered. The unit test on the ideal-conductance ladder pins
       3/7 (``src/cdn.rs``). The patch ``tests/faults/ladder_series_doubled.patch``
       is caught by our row cdn_division at 0.0705 (``signoff run`` of
       2026-12-22). The entry against spec:alpha_error waits for the alpha
       bench.
   * - 7
     - The gm and ID prediction check is ill-posed for the ladder units and
       the inverters, which carry no DC current.
     - medium
     - gm and ID are compared above 1 uA, ladder units by on-resistance,
       and inverters are listed as sized by W/L only.
     - Not built yet. The sizer's operating-point prediction test will
       bring it.
   * - 8
     - HD3 at a 2 ns step over 49 runs needs about 85 CPU minutes, more than
       a 2-core hour.
     - medium
     - A fixed step of T/128 with two settling and four measured periods,
       checked once against T/512, and a time table in every CI run.
     - Partly covered. ``.ci/run`` prints the wall time of each stage. The
       hd3 bench and its step check will bring the rest.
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
     - Not built yet. The alpha bench and the sizer will bring it. Listed
       under ``dpccii:spec:*`` and ``captune_sizer:sizer``.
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
     - Not built yet. The z_offset bench and the sizer will bring it.
       Listed under ``dpccii:spec:*`` and ``captune_sizer:sizer``.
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
     - Not built yet. The step bench and the sizer will bring it. Listed
       under ``dpccii:spec:*`` and ``captune_sizer:sizer``.
   * - S4
     - Every bench ties Z to sources at ``vcm``, which absorb the
       correction current, so a common-mode loop at Z with a reversed sense
       or no stability passes every row. The reasoning holds for the plan.
       No simulation was run, because no CMFB exists yet.
     - high
     - Our row cmfb_settle loads each Z with 2 pF alone, starts Z at vss
       and at vdd, and holds the Z common mode within 1 mV of ``vcm`` on
       the extracted block at every corner.
     - Not built yet. The CMFB and its bench will bring it. Listed under
       ``dpccii:spec:*``.
