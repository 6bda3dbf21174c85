Design review findings
======================

The plan was reviewed before design by reading it against the specification, and a
second set of cases came from a later reading of the plan. Each finding below is kept
with its failing case, its severity, the fix and the run or test that covers it. Where
the covering part is not built yet, the table says so and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Node a left the rails because the LSB segment sampled vin (a at -0.32 V for
       vin = 0.95 V, +1.47 V for 15 mV).
     - serious
     - Only the MSB plates sample vin. The LSB plates sit at code 1000 while tracking
       and are cleared with the MSB trial (``phase_gen`` holds them until the drivers
       take over), so the input gain is 63/64 and raw codes run from 8 to 1016.
     - ``dc8`` at every corner with 0.015, 0.90 and 0.98 V among its inputs, printing
       ``x_min_v``, ``x_max_v``, ``a_min_v`` and ``a_max_v``. a stays within 0.07 to
       1.02 V and x within 0.03 to 1.17 V over the corners.
   * - 2
     - The count-to-width offset had the wrong sign, k(n + 1/2), and clipped every
       input above 0.97 V.
     - serious
     - k(n - 1/2), one convention in the controller, in ``thusar.isd.width`` and in
       the error model's copy of the controller's arithmetic.
     - Unit test ``test_width_subtracts_half``; the controller testbench checks that
       six equal counts give the nominal weights, and ``test_controller_weights``
       that the model's arithmetic gives them too and the hand-computed weights of
       a known set of counts.
   * - 3
     - The calibrated full scale clipped in almost half of the draws.
     - serious
     - The weights are scaled to sum to 1008 LSB in the controller.
     - Controller testbench (weight sum). The ``model`` bench prints
       ``clipped_share``, the share of its 200 draws whose corrected full scale
       reaches the top code, and ``full_scale_max_lsb``.
   * - 4
     - ISD switch charge injection exceeded the one-count budget with a 4 fF unit.
     - serious
     - Cu of about 8 fF, complementary switches with half-size dummies, the autozero
       replica on vp.
     - ``isd0`` (zero step, charge per cycle) and ``mct`` at every corner. The
       budget is not met: the integrator loses 250 to 940 aC a cycle (``isd0`` on
       commit a0e998a), against 68 aC for the two switch lines. The chopped count of
       finding 14 cancels the fixed part, and ``mct`` counts within 1 of its ideal
       count at every corner and in the three samples (CI run of commit 5d215f6).
   * - 5
     - The modulator comparator's kickback was frozen into C_f.
     - serious
     - The strobe is cut by ``phase_gen`` to about 8 ns from the middle of phase 2, so
       the comparator is back in reset about 25 ns before C_f opens.
     - ``mct``, which prints the integrator output swing (0.44 to 0.77 V at tt).
       The zero-step runs with the modulator comparator clocked and not clocked gave
       the same charge a cycle within 2 aC.
   * - 6
     - About 200 clocked flip-flops broke the power row.
     - serious
     - Clock gating of the registers that hold still in conversion.
     - ``power`` prints ``ctrl_uw`` apart. The gating is done in synthesis (24
       sg13g2_lgcp_1 cells). The ``power`` bench had not finished one frame after 70
       minutes of ngspice, so ``ctrl_uw`` is not measured yet. A transistor-level run
       of the synthesised controller alone at tt, stopped by ngspice after 643 ns,
       drew 36 uW with the gating and 100 uW without it over its first clocks.
   * - 7
     - The noise budget was referred to x at typical capacitance.
     - serious
     - Cu of about 8 fF, C_h of at least 1 pF (1.2 pF is used), budget referred to the
       input at cap_bcs.
     - The ``model`` bench prints each noise term referred to the input at its
       corner (``noise_*_uv``), with C_x from the DAC's own step (``cx_ff``) and
       C_h from its drawn size at the corner's capacitance, and ``sndr_cal`` runs it
       at 125 C at every corner.
   * - 8
     - Conversion timing did not close at ss_cold (15 + 25 ns against 35.7 ns).
     - serious
     - 10 ns from clock to driver and 20 ns for the DAC.
     - ``edges`` at ss_cold (``make records``): inputs 0.2 LSB either side of raw codes
       256, 512 and 768, printing x - vcmh at every strobe. The decisions are not
       clean: 255 and 256 are right, 768 is read on both sides, and around 512 the
       lower input reads 513 and the higher 512, because bit 0 was kept with x 0.98 mV
       above vcmh. The comparator's threshold in the converter moves by about 1 mV
       from strobe to strobe at ss_cold. Open (``dc_linearity``).
   * - 9
     - The first ISD decision came from the reset cycle.
     - minor
     - The first counted cycle uses decision 0.
     - Controller testbench, with mod forced to 1 during the reset cycle, and the
       planted fault ``isd_first_decision`` (the reset cycle's decision kept), which
       the testbench must catch (``rtl_bench``).
   * - 10
     - The longest runs did not fit the CI aim.
     - minor
     - A test entry runs one MCT; each bench's run time is recorded.
     - ``doc/benches.md``.
   * - 11
     - Nothing showed the OTA's bias coming up.
     - minor
     - Resistor-referenced bias without a self-biased loop.
     - ``ota`` prints ``wake_ns`` at every corner: 233 to 370 ns, against 16 clocks
       (1.14 us).
   * - 12
     - vg floated while the OTA was off.
     - minor
     - S_P ties vg to vcm whenever the OTA is off.
     - ``dc8`` prints ``vg_min_v`` and ``vg_max_v`` at every corner: within 25 mV of
       vcm at ff_hot (0.649 to 0.674 V).
   * - 13
     - A common count bias still moves the self-test's DNL.
     - minor
     - The error model counts with the fixed charge a cycle of each half and the
       flip's gain and offset, measured by its integrator-alone run.
     - The ``model`` bench prints the spread of the INL read from each draw's
       eleven counts by ``thusar.linearity`` against its true INL with those terms
       (``estimate_spread_p95_lsb``) and with an ideal ISD
       (``estimate_spread_ideal_isd_p95_lsb``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vin = 0 V the sampled value sits on the edge between raw codes 7 and 8,
       and raw 7 less the pedestal wrapped to 1023.
     - serious
     - The controller limits the corrected code to 0 at the bottom and to 1023.75 at
       the top.
     - Controller testbench, raw codes 0 to 7 and 1016 to 1023.
   * - 2
     - The OTA's phase margin was only checked with the x load, while the LSB setting
       loads it about three times less.
     - serious
     - A switched load on the OTA output during autozero (``isd_sw``), and the
       ``ota`` bench reports the lowest margin of four loops.
     - ``ota`` at every corner: ``pm_az_x``, ``pm_az_a``, ``pm_int_x``, ``pm_int_a``.
       The lowest is 62.0 degrees at ss_cold.
   * - 3
     - SNDR at 125 C was judged only at 1.32 V, where the sampling gate is strongest.
     - serious
     - The model bench must also run Ron(vin) at ss, 1.08 V and 125 C and use the
       worst tracking error at 125 C in ``sndr_cal``.
     - ``sndr_cal`` runs the ``model`` bench at 125 C at every corner, so at ss and
       1.08 V too, each run with its own tracking block (a full-scale sine near
       Nyquist through the gates onto the MSB plates, ``track_residual_uv``).
   * - 4
     - The ten counts cannot see the bridge capacitor, so a bad bridge reads as linear.
     - serious
     - One more self-test measurement with S_X closed and S_RA open in phase 2,
       stepping b3, so that its charge passes through Cb, used for the LSB-to-MSB ratio.
       S_RA is held open for the whole count rather than toggled, because its drive
       switches 0.1 to 0.2 ns before C_f's connect switch opens (``doc/failures.md``).
     - Controller testbench (the bridge count at power-up and through the test
       entry, its window, cal_ready at 934 clocks); ``bridge`` at tt outside CI
       counts 30 against 31 ideal. With S_X joining vg to x, a's coupling to vg acts
       beside the bridge, so ``thusar.linearity`` takes the share of the count that
       is b3's weight on x in a conversion (``bridge_share`` of the ``model`` bench).

Review of the second converter
------------------------------

The changes of the second converter (hold capacitor on MIM, the chopped self-test, the
controller split for the power bench, the drawn DAC core) were read by hand calculation
before they were built. The table keeps the findings in our words, with the run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Slowing the turn-off of the ISD switches does not remove their charge. A 3 ns
       gate edge still leaves half the channel charge on vg at ff_hot, and an edge slow
       enough to help (about 50 ns) keeps the autozero switch on after C_f connects,
       which shorts C_f.
     - serious
     - The 64 cycles run as two halves of opposite sense with C_f flipped between
       them (``isd_sw`` flip switches, ``phase_gen`` break-before-make drive, the
       controller's chopped sequence), so a fixed charge a cycle cancels.
     - Unit tests of ``thusar.isd`` (a fixed 0.042 Q_ref a cycle moves the count by 0;
       halves that differ by 20 % move it by at most 1); ``isd0`` per half in both
       settings; ``mct`` at every corner. In the CI run of commit 5a5ce76 ``mct`` was
       within 1 count at tt, at ss_cold and in the three mismatch samples, and 2
       counts high at ff_hot; with the flip clock of the causes below, within 1 count
       at every corner.
   * - 15
     - A two-step turn-off cuts too little charge or costs phase margin (a 0.4 um
       switch is about 43 kOhm at ss_cold, a 5 MHz pole with 0.7 pF on vg).
     - serious
     - As 14.
     - As 14.
   * - 16
     - Coupling from a to x acts as part of the bridge, and the first bridge rule
       raised Cb for it instead of lowering it (1 fF of it is about 0.8 LSB of INL).
     - serious
     - Cb = (16 Cu + C_a,gnd)/15 - C_ax from the extraction of the drawn core, the
       LSB units and the bridge fenced from x.
     - ``lsbw`` on the extracted DAC prints each LSB bit's weight on x at every
       corner.
   * - 17
     - The power bench's run time was not shown, and an unclocked latch of the held
       logic has a mid-rail operating point.
     - serious
     - A timed 100 ns slice of the conversion logic set the bench's length; only the
       conversion logic runs on transistors in the frame, and the held logic's leakage
       comes from an operating point with its reset held.
     - ``power`` at tt prints ``logic_uw`` and ``held_uw`` apart.
   * - minor
     - The vcmh copy of S_R was half the size of x's on twice the capacitance, so
       vcmh settled about 3.5 times slower than x.
     - minor
     - The devices on vcmh copy those on x scaled by C_h/C_x (about 1.7): an S_R copy
       for the settling and an off S_X copy for the leakage.
     - ``hold`` at every corner, with x below, at and above vcm: x and vcmh drift
       within 0.05 mV of each other with x at vcm, but not with x 0.45 V away from it
       (``hold-swing`` in ``signoff/pending``).

Causes found in the first converter
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Cause
     - Fix
     - Covered by
   * - The 80 um2 MOS hold capacitor leaked about 12 nA through its gate at ff_hot,
       so vcmh fell 0.73 mV a clock and codes just above a major transition read high
       (2.37 LSB in ``dc8`` at ff_hot).
     - C_h is a 1.0 pF cap_cmim and the devices on vcmh mirror those on x.
     - ``dc8`` prints ``x_droop_mv`` and ``vcmh_droop_mv`` at every corner;
       ``hold`` prints both with x at vcm - 0.45, vcm and vcm + 0.45 V.
   * - The integrator lost a fixed 0.46 fC every cycle, whatever the decision, from
       the autozero and C_f connect switches (count 44 against 47 at tt).
     - The chopped sequence of finding 14.
     - ``isd0`` and ``mct`` at every corner.
   * - The whole controller on transistors costs about 40 minutes of ngspice a
       simulated microsecond, so the power frame never finished in CI.
     - The controller is split, and the power bench runs the conversion logic alone on
       transistors.
     - ``power`` at tt.

Causes found in the second converter
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Cause
     - Fix
     - Covered by
   * - The C_f flip keeps only 0.24 to 0.37 of the integrator state, because both
       plates float during the swap and fo's switch capacitance, about as large as C_f,
       shares the charge of the plate that joins it. The first output of the second
       half lands 90 to 140 mV off, a one-off charge of 5 to 9 fC.
     - The flip takes a clock of its own with C_f in the integrating loop, so the OTA
       drives fo, and the state keeps 1.28 to 1.43 of its size (commit c6a4e7a).
     - ``flip`` bench at every corner; ``mct`` at every corner and in the samples
       (``signoff sim`` on commit c6a4e7a): 0, 1 and 1 count off.
   * - At ff_hot the fixed charge a cycle is about 0.8 fC and differs between the
       halves, so the mean of the halves lies 1.6 % above the static ratio.
     - Open, within the row since the flip clock. A smaller fixed charge a cycle is
       the fix to try.
     - ``mct`` by half at ff_hot (``doc/benches.md``).
   * - KLU keeps the first time point's pivot order, which lost precision on a clock
       edge of the power frame with the extracted DAC (timestep too small at 556 ns).
     - The power frame runs on the default solver.
     - ``power`` at tt in CI (commit 5a5ce76, 49.65 uW).
   * - With the flip clock's logic the power frame stops with a timestep too small
       on the falling clock edge at 985 ns, on the default solver; other step
       controls and solvers stop it on other clock edges. At the stop that was
       traced (591.77 ns) the core stands still and only clk and the logic's
       clock gates move, so the stop lies in the conversion logic's clock
       network on transistors.
     - The cause was found at the review of the drawn converter (below).
     - ``power`` at tt in the CI runs of commits 62c6cab, 6e6f5d0, a0e998a and
       5d215f6 and in a ``signoff run`` of 62c6cab; copies of its frame deck
       (``doc/failures.md``).
   * - ``mct`` took about an hour of one core a run, nine runs a CI. Loading the
       device models set the time, and 460 of the deck's 635 transistors were in
       ``phase_gen``: kit delay gates, kit muxes and drive pairs.
     - Delay stages of one long-channel inverter on MOS gates, code selects of two
       transmission gates; ``phase_gen`` has 266 transistors.
     - ``dc8``, ``mct`` and ``ota`` at every corner and ``mct`` in the samples, in
       the CI run of commit a0e998a, with the figures of before and ``mct`` about
       38 % faster. With ``mct`` at reltol 1e-3 (commit 5d215f6, the same counts
       at every corner in copies run at both tolerances) CI took 40 minutes
       (``doc/benches.md``).
   * - The first cut of those delay stages, on MIM, stopped the ``edges`` bench at
       ss_cold with a timestep too small: the kit's MIM model has 55 mOhm in series.
     - MOS gates load the delay stages.
     - Copies of the ``edges`` deck at ss_cold with an ideal capacitor and with the
       MOS gates (``doc/benches.md``).
   * - With x held far from vcm, the off NMOS channels and the PMOS drain junctions
       of S_X and S_R leak into x (about 1.1 nA more than at vcm, 0.49 V below it, at
       ff_hot), and the comparator's input gate draws while it evaluates; the mirror
       on vcmh sits at vcm and cannot follow.
     - Open (``hold-swing`` in ``signoff/pending``). A cut conversion strobe and an
       NMOS gate drive below ground left about 0.5 mV either way in trials, the PMOS
       junctions' share.
     - ``hold`` at ff_hot and copies of its deck (``doc/failures.md``).

Causes found at the review of the drawn converter
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Cause
     - Fix
     - Covered by
   * - The drawn core's configuration listed the eight blocks around the DAC with an
       empty layout, so signoff judged its ``mct_count`` row on the schematic only.
     - The configuration lists ``cdac`` alone, and its deck (``benches/mct_drawn.sp``)
       includes the other blocks' schematics.
     - ``signoff sim signoff/thusar_cdac.toml mct`` at tt on commit 68f8901: 47
       counts, 0 off, judged on the extracted netlist. The CI run of commit
       cd1f9f1: 0, 1 and 1 count off at tt, ss_cold and ff_hot, on the layout,
       SIGNOFF PASS for the drawn core.
   * - The synthesised conversion logic had no wire capacitance, so every logic net
       was loaded by its pins alone and stiff on every clock edge, and the frame
       stopped on clock edges.
     - Every net of the conversion logic carries 0.5 fF plus 1.0 fF a pin, from the
       routed controller's nets.
     - ``power`` at tt in the CI run of commit cd1f9f1: both runs went through the
       frame, 57.81 uW (``doc/benches.md``).

Review of the milestone-3 plan
------------------------------

The plan for the error model, the linearity code, the controller flow and the power
bench was read before they were built. Each finding is kept here with the run or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - CI could not stay near 30 minutes: nine ``mct`` runs, three ``dc8``, a power
       frame of about an hour and the model runs add to about 330 core-minutes, and
       signoff started the power frame only after the ``dc8`` runs.
     - serious
     - The power bench runs the core with the controller in d_cosim and the
       conversion logic alone as kit cells side by side and adds their supplies.
       The integrator figures of the model and of ``mct`` come from a run of the
       integrator alone through ``phase_gen`` with the OTA already on, not from a
       zero-step run through the whole controller. ``doc/benches.md`` keeps the CI
       budget in core-minutes and its longest chain.
     - The two runs against one run of the whole frame (53.11 against 53.79 uW at
       the earlier wire estimate, ``doc/benches.md``); the CI run of commit
       2e12f3f, with every locked row in it, 77.9 minutes and 423 minutes of
       processor time, with the power bench on its longest chain. The aim of 30
       minutes is not met (``ci-time`` in ``signoff/pending``).
   * - 19
     - Fed the transistor run's own static ratio, the model's count could differ from
       the transistor count only through its ISD half, and a model that let the
       coupling from b8 to a into the MCT charge (0.693 against 0.728) would still
       agree.
     - serious
     - The ``mct`` bench runs the model's own block runs beside the transistor run:
       the DAC's major-carry steps in the MSB test setting (a held, small steps
       about vcm) and the integrator alone through ``phase_gen``. The model counts
       MCT 5 from those and prints ``model_err`` against the transistor count.
     - ``model_agreement`` at every corner; unit test
       ``test_count_of_a_known_ratio``, in which the ratio 0.693 counts 45 against
       47 and ``model_err`` is 2.
   * - 20
     - One output budget for every port could not time both the plate outputs,
       due 10 ns after the rising edge, and the strobes made on the falling edge.
     - serious
     - Each port has its own budget in ``flow/thusar_ctrl.sdc``: plate codes and
       switch controls 10 ns after the rising edge, strobes within 5 ns of the
       edge that makes each of their edges, ``cmp`` and ``mod`` 30 ns after the
       falling edge.
     - ``flow`` bench: slack at the slow and the fast corner.
   * - 21
     - ORFS's own synthesis adds no clock gates, so the routed controller would not
       be the one whose power is simulated, and a wire check by the mean net
       would miss the clock nets, where the switching power is.
     - serious
     - The flow takes the netlist of ``flow/synth.ys`` (SYNTH_NETLIST_FILES), and
       the flow bench prints the conversion logic's routed clock wire, its total
       and the mean of its other nets beside the power bench's estimate.
     - ``flow`` bench: 299 fF on 52 clock nets and 3254 fF on 819 nets routed,
       against 174 and 2327 fF estimated at 0.7 fF a pin, which set the estimate
       to 1.0 fF a pin. The tree's buffers are not in the transistor frame; the
       Liberty estimate of the routed controller stands beside it.
   * - 22
     - At 125 C the model left out the leakage of x and vcmh, which moves x - vcmh
       by millivolts over a frame with x far from vcm, so its INL and SNDR there
       could not show the converter's own error.
     - serious
     - The ``model`` bench runs a hold frame at its corner with x 0.5 V below, at
       and 0.5 V above vcm, fits the drift of x - vcmh to x - vcm, and adds it to
       every decision from the input's own trial sequence.
     - ``model`` bench: ``hold_*_mv`` and ``leakage_uv``, the largest shift of a
       transition by leakage referred to the input, beside the noise terms; unit
       test ``test_leakage_grows_with_the_strobes``.
   * - minor
     - Raw INL at p95 lies within the 1.0 LSB of ``inl_cal``, so that row alone
       does not show that calibration works, and the INL definition decides the
       0.5 LSB stretch row.
     - minor
     - The ``model`` bench prints ``inl_raw_p95_lsb`` beside ``inl_cal_p95_lsb``,
       both at transition levels against a best-fit line over the inputs 0 to
       1.0 V, and ``inl_cal_centres_p95_lsb`` at code centres.
     - Planted fault ``bridge_one_size_short`` (the bridge drawn 2.25 um square in
       the layout and the schematic, so LVS matches) must fail ``inl_cal``.
   * - minor
     - The README and datasheet, as built, gave 56.99 uW of conversion power, without
       the controller's clock tree.
     - minor
     - They give 116.7 uW with the flow's Liberty estimate of the whole controller, the
       frame beside it.
     - ``flow`` bench's ``liberty_power_uw``.
