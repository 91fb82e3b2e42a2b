=============================
ifbpf design review findings
=============================

1 Findings of the first review
==============================

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. The table below lists each finding with its failing
case, severity, the fix taken and the test or run that covers it. A covering
run marked "later" belongs to a part that is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_hot against ff_cold needs a 4.3 to 4.85:1 current span when the
       span is centred on a fixed current, so a 3.5:1 span pins at a rail
     - high
     - Constant-gm centre current with rppd matched to the degeneration,
       scaled 0.55 to 1.9 by the V-to-I converter
     - ``lock`` bench at every corner in both ranges, which prints the lock
       point against both span ends (``span_low_pct``, ``span_high_pct``);
       ``benches/blocks/core_dc.sp`` prints tail, pair and load margins at
       the span top at ss_cold and ss_hot
   * - DR2
     - one pump current and filter for both ranges gives 34 deg and 8.4 to
       9.8 us lock at ss_hot, 10.7 MHz
     - high
     - Icp mirrored from the tuning current, halved at 10.7 MHz with a second
       equal rppd switched into R
     - ``pll`` bench at every corner in both ranges; ``lock`` at ss_hot,
       10.7 MHz
   * - DR3
     - loss follows the tail current, so Q runs 7.8 to 11.8 over corners
     - high
     - Loss at each node at most 1% of G at the highest lock current, long
       loads, source-follower common-mode sense
     - ``q`` of the ``lock`` bench at every corner; node loss printed by
       ``benches/blocks/core_dc.sp``
   * - DR4
     - excess phase and fixed sense loads make Q 14% lower at 10.7 MHz
     - medium
     - Excess phase at most 0.3 deg, no resistive sense load, half B of Gq
       sized apart
     - ``q`` of the ``lock`` bench in both ranges at every corner
   * - DR5
     - one negative-g pair cannot both start the master within 2 us and limit
       it near 45 mV
     - high
     - Negative-g pair of at least 0.25 G, trimmed by a separate amplitude
       loop; idle copies keep node loading equal
     - ``startup`` bench from a 64 uV seed at both span ends; amplitude loop
       in the ``stability`` bench; ``offset`` at the settled amplitude
   * - DR6
     - a 60 mV amplitude pulls the master 1.3% at ff_cold
     - medium
     - Amplitude reference from a replica of the pair overdrive (0.3 Vov)
     - ``offset`` bench prints the master amplitude; one ff_cold run outside
       CI (later)
   * - DR7
     - a symmetric master never starts in ngspice and nothing times out
     - high
     - Kick switch in the core driven by tune_ctrl once, and a 64-cycle
       timeout
     - ``lock`` bench at tt; the Icarus reset test with mclk held (later, with
       the logic bench)
   * - DR8
     - a 16-cycle lock window reads a loop 6% off as locked
     - medium
     - 256-cycle windows, one count, no rail flag
     - later, with the lock detector and its logic bench
   * - DR9
     - a 16 us whole-IP two-tone run and the CI total exceed the budget
     - medium
     - ``im3`` as a trim search on the master and a slave-only two-tone run;
       ``lock`` at 12 us or less
     - CPU time of the ss_hot lock run in the README; CI wall time of the
       first full run
   * - DR10
     - the pump leaves saturation at 1.15 V during acquisition at 1.08 V
     - medium
     - Control window and Icp R chosen inside the pump's compliance at
       ss_cold, 1.08 V (see S3)
     - ``benches/blocks/chargepump_match.sp`` at ss_cold
   * - DR11
     - the tail leaves saturation at the span top at ss_hot
     - medium
     - Span kept at 3.5:1 by DR1's centring; margins printed at ss_hot too
     - ``benches/blocks/core_dc.sp``

2 Findings of the second review
===============================

A second reading of the plan and the specification found three more cases.
Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - the master's envelope integrates by itself, so a pure-integrator
       amplitude loop is two integrators in series and rings; an .ac loop gain
       about the quiet operating point cannot see this
     - high
     - Proportional path in amp_loop with its zero below crossover; margin
       judged from an amplitude step on the running master
     - amplitude-disturbance runs of the ``stability`` bench at both span
       ends (own row ``amplitude_loop_margin``)
   * - S2
     - the running master feeds through into the slave during the ring-down
       and pulls the measured centre and Q towards passing
     - high
     - Two opposite input steps a whole number of reference periods apart;
       frequency and Q are fitted to the difference of the two records
     - ``lock`` bench (``benches/lock_post.py``)
   * - S3
     - control range plus Icp R needs 1.3 V of pump compliance from a 1.08 V
       supply
     - medium
     - V-to-I slope doubled and Icp halved (5 uA at the span centre at
       21.4 MHz), R and the capacitors kept, so the loop dynamics stay
     - ``benches/blocks/chargepump_match.sp`` at ss_cold; ``pll`` bench

3 Findings of the review of the first whole circuit
===================================================

The landed netlists and benches of the first whole circuit were reviewed, and
each finding below was measured on the circuit as landed. Findings that the
circuit redesign fixes name their fix and cover as later.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - frequencies were read by rounding a period count to the nominal
       frequency, so a master 30% off read as near nominal; the offset bench
       printed +9.53% at tt, 21.4 MHz, and the trim search returned about
       10 uA at every corner where ss_hot needs about 22 uA
     - high
     - Frequencies counted from zero crossings and the slave's centre taken
       from the phase zero (``meas/frequency.py``), the trim search in
       ``meas/trim.py``; every forced-current bench prints its current and
       the frequency it counted; stability and startup run at 0.55 and 1.9
       of the corner's own constant-gm current
     - ``tests/test_frequency.py`` (masters 0.5, 0.7, 1.3 and 2 times
       nominal, too few cycles, missing records); ``offset`` bench with no
       mismatch at every corner; ``itune_ua`` and ``fmaster_mhz`` of the
       ``im3`` and ``pll`` benches
   * - RV2
     - Q came from parasitics: damping half A is a 19 fF capacitor at f0,
       Gq is 1.5% of G, and Q at fixed currents runs from 7.8 to 12.2
     - high
     - later: one unit half cell for every transconductor, Gq by unit count
     - later: core block bench rows, ``q`` of the ``lock`` bench
   * - RV3
     - the master's amplitude was set by offsets, and 6 of 60 offset samples
       did not oscillate
     - high
     - later: set amplitude from a replica of the pair overdrive, detected
       after gain
     - later: ``master_amp_mv`` of the ``lock`` bench, ``offset`` mismatch run
   * - RV4
     - one tt, 21.4 MHz lock run cost about 44 CPU-minutes, and seven of
       eight corner and range runs stopped early
     - high
     - tune_ctrl's gate netlist in d_cosim with a kit buffer on every bridge,
       and an enable buffer inside the IP
     - every ``lock`` run completes; ``cpu_minutes`` of the ``lock`` bench
   * - RV5
     - gmc_core was generated, with computed sizes and one comment template
     - medium
     - later: hand-written core with the unit half in the same file
     - later: reading ``ip/gmc_core.spice``
   * - RV6
     - the master did not start from the kick at ss_hot, and ran at 0.90 of
       the reference at release at tt, 10.7 MHz
     - medium
     - later: kick and release after bias and tuning current have settled
     - later: ``lock`` bench at every corner
   * - RV7
     - the pair's own loss of 3.7% to 4.5% of G cannot be budgeted by size
       to hold Q
     - high
     - later: net damping spread of at most 1.2% of G, NMOS cascode, longer
       loads
     - later: net damping of the core block bench at every corner and span
       end
   * - RV8
     - a 20 mV to 30 mV amplitude gives a rectified signal below the
       rectifier's own offset
     - high
     - later: detection after a gain of 10 or more
     - later: amplitude mean and 3 sigma of the ``offset`` mismatch run
   * - RV9
     - amplitude pull and mismatch together exceed the offset row
     - medium
     - later: threshold offset plus pull under 0.6% at every corner
     - later: ``lock`` and ``offset`` benches
   * - RV10
     - the lock run cost more than its 10 CPU-minute budget, and a unit-cell
       core adds more
     - medium
     - The lock run stops after lock, settling and the ring-down (10 us at
       21.4 MHz, 11.5 us at 10.7 MHz), and prints its CPU time; the
       extracted core's cost is measured with the drawn core
     - ``cpu_minutes`` of the ``lock`` bench, recorded in the README for
       ss_hot, 10.7 MHz
   * - RV11
     - an adc_bridge gave unknown on slow edges, the kit flip-flop model then
       held x, and the count never completed
     - medium
     - in_low equal to in_high on every adc_bridge; the lock bench fails on
       any unknown that the cosimulated controller logs; the mclk counter is
       held in reset until the kick
     - ``lock`` bench at every corner; ``logic_reset`` row of the ``logic``
       bench
   * - RV12
     - the constant-gm current does not track the core, so the lock point
       lies at the V-to-I ceiling at ss_cold and beyond it at ss_hot
     - high
     - later: the reference built from the unit's own devices at the
       unit's current density, with the unit's rppd
     - later: ``span_low_pct`` and ``span_high_pct`` of the ``lock`` bench at
       every corner in both ranges

4 Findings of the review of the trusted benches
===============================================

The benches that count frequencies from crossings were reviewed on the landed
netlists. RV13 is fixed, and the others wait for the circuit redesign or
for the model and the placed controller.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV13
     - ``ip/ifbpf.spice``, the netlist that a user takes, instanced
       ``tune_ctrl_cosim``, an XSPICE d_cosim that loads an Icarus binary
       from the build folder, so an LVS or a simulation of ``ifbpf`` ran no
       controller of kit cells
     - medium
     - ``ifbpf`` instances ``ifbpf_analog`` (every block but the controller,
       ``ip/ifbpf_analog.spice``) and ``tune_ctrl``; the whole-IP benches
       build their top ``ifbpf_cosim`` from ``ifbpf_analog`` and the d_cosim
       view, which lives in ``benches/cosim/``
     - ``tests/test_netlist.py`` (``ifbpf`` resolves to kit devices and
       cells with matching port counts, holds no XSPICE device, and
       instances ``tune_ctrl``); ``lock`` and ``startup`` benches on
       ``ifbpf_cosim``
   * - RV14
     - the flow places a netlist synthesised from the RTL by itself, which
       no bench runs; the whole-IP runs and the logic bench use another
     - low
     - later: the flow bench runs the logic bench's checks on the flow's
       final netlist
     - later: a failures figure of the ``flow`` bench
   * - RV15
     - no bench prints noise; a review run gave 201 nV/rtHz at f0 and
       235 uVrms in the 3 dB band at tt, 21.4 MHz, about 30 dB below one
       20 mV pp tone
     - medium
     - later: a noise bench (``.noise`` without KLU, rppd noise checked) at
       every corner, and the redesign keeps or lowers the noise
     - later: own noise rows at every corner in both ranges
   * - RV16
     - at ss_hot, 10.7 MHz the kick gives the master 2 mV that decays, and
       the master grows only from 4 us out of the solver's noise
     - high
     - later: the negative-g pair above threshold at every corner and span
       end before the kick, kick after bias and tuning current settle
     - later: master amplitude one microsecond after the kick, printed by
       the ``lock`` bench at every corner
   * - RV17
     - Gm2's pair at the lock current runs at gm/Id 26 (33 mV overdrive) at
       ff_cold, so IM3 is -30.1 dBc there, while only 0.49 mA of the 1.2 mA
       is used
     - high
     - later: overdrive and degeneration chosen together at the smallest
       lock current, the headroom set at the largest
     - later: ``intermodulation`` at every corner in both ranges; gm/Id and
       overdrive printed by the core bench

5 Findings of the review of the changed plan
============================================

One reviewer read the changed plan against the specification and the
earlier findings, by hand calculation. Every finding below changes the plan,
and the circuit redesign carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV18
     - the largest current is at ss_hot, where an overdrive of 0.12 V at
       ff_cold grows to 0.32 V to 0.40 V and leaves the tail 0.12 V to
       0.20 V against the 0.22 V it needs at 1.08 V
     - high
     - later: ff_cold overdrive from the im3 bench (about 0.08 V to 0.09 V),
       pair sized at the ss_hot span top (at most about 0.28 V)
     - later: overdrive and tail margin of the core bench at every corner and
       span end
   * - RV19
     - an NMOS cascode gated from vdd keeps Vth less 0.28 V of margin, about
       0.1 V at ss_cold and triode at ff_cold's span floor, so the loss it
       removes follows the corner
     - high
     - later: the cascode gate from a replica at Vdsat plus 0.1 V, or a
       longer pair where both do not fit
     - later: both margins of the core bench at four corners and both span
       ends; the net damping spread
   * - RV20
     - with G near the square root of current the lock factor needs 0.57 to
       1.72, and 3.7:1 with 10% inside each end, against the converter's
       0.55 to 1.9
     - high
     - later: the converter spans about 0.5 to 2.1, its headroom at 2.1
       checked at ss_hot
     - later: ``span_low_pct`` and ``span_high_pct`` of the ``lock`` bench at
       every corner in both ranges
   * - RV21
     - one detector stage with a gain of 10 swings 180 mV a side at ss_hot
       and keeps a gain of about 7, so the loop reads low and the pull
       reaches 0.66% to 0.87% against 0.6%
     - medium
     - later: two level-shifted, resistor-loaded stages of about 3.3, the
       overdrive replica through an identical stage
     - later: amplitude and pull printed by the ``lock`` bench at every
       corner
   * - RV22
     - loads held to 0.28 V cannot follow a pair whose gm/Id falls to about 9,
       so the output noise rises by about 1.6 dB at tt and 2.5 dB at ss_hot
     - medium
     - later: the lower overdrive of RV18 and Cint about 1.2 times larger,
       with G and the core current scaled with it
     - later: the noise bench at every corner

6 Findings of the review of the cascoded unit
=============================================

The unit-cell core's first cut showed that the pairs' own loss sets Q (node
loss 4.5% to 5.7% of G with L = 1 um pairs, and only 0.4% to 0.9% less with
4 um loads). A changed plan gave every unit half an NMOS cascode whose gate
comes from a replica that holds the pair at Vdsat plus 0.1 V. One reviewer
who had no part in it read only the specification and that plan, and worked
the cases by hand from the device figures of the SG13G2 process
specification (sections 2.1, 2.2, 2.12 and 2.16). The cascode is not built;
the fixes below stand for the next cut of the unit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - with the cascode's drain at vcm, 0.28 V below vdd, its gate must sit
       at vdd less 85 mV at the ss_hot span top (above vdd with the
       conservative Vdsat), out of reach of the replica amplifier's output
     - high
     - later: no stacked NMOS cascode; the loss is cancelled instead (for
       example a small cross-coupled share of each PMOS load), and Gq is
       centred on what remains
     - later: the core bench's node loss, net damping and Q at every corner
       and span end
   * - RC2
     - the pole at the cascode's source gives 0.8 to 1.1 degrees per
       integrator at the ff_cold span floor for a cascode of four times the
       pair's W/L, and spreads the net damping by 1.1% to 1.4% of G alone
     - high
     - later: as RC1
     - later: the core bench's excess phase per integrator at ff_cold and
       ss_hot in both ranges
   * - RC3
     - at fast and hot with 1.08 V the pair's Vgs is 0.44 V at lock where the
       stack needs 0.49 V, and the usable window at 85 C (40 mV) is smaller
       than the threshold spread between process corners (80 mV)
     - high
     - later: as RC1; the core bench also runs the ff, 1.08 V, 85 C
       crossing
     - later: ``make crossings`` with the core bench at that crossing
   * - RC4
     - a saturated copy gives Vgs, not Vdsat; the two-copy difference reads
       285 mV at the ss_hot span top against about 215 mV
     - medium
     - later: any replica bias compares currents (the replica's current held
       at a fixed share of a copy deep in saturation)
     - later: a DC sweep of the replica at every corner and span end
   * - RC5
     - the replica amplifier's inputs sit at 0.46 V (ss_cold, 1.08 V) to
       0.82 V (ff_cold, 1.32 V), outside an NMOS input's range at the low end
       and a PMOS input's at the high end
     - medium
     - later: a current comparison as in RC4, or a level-shifted input
     - later: as RC4
   * - RC6
     - about 22 pF of gate line charged by 2 uA takes about 10 us, longer than
       the 8 us lock limit
     - medium
     - later: any shared bias line of the core is precharged at enable or
       driven with at least C dV per microsecond
     - later: the startup bench's bias settling at every corner

7 Status after the circuit redesign
===================================

The redesign of the core, the constant-gm bias, the V-to-I converter and the
amplitude loop addressed the findings as follows. The figures come from the
block benches and the sign-off run named in the README, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 60 12

   * - Finding
     - What was built
     - State
   * - RV5
     - ``ip/gmc_core.spice`` is written by hand: one unit half (``gm_half``)
       with its count as a width factor, each size with its reason once; the
       generator is removed
     - done
   * - RV2, RV7
     - Gq is one unit run at 1/35 (half A) and 1/15 (half B) of the unit
       current. A longer pair did not lower the loss (F80), the cascode
       stays rejected (RC1 to RC3), so the parasitic net damping (7% to 11%
       of G) still sets most of Q and spreads with the lock current
     - open
   * - RV12
     - the constant-gm bias is built from unit pair devices at the unit's
       density with the unit's rppd, and the core's tuning-current input is
       a replica of pair and tail (F82, F85); the core bench finds the ss_hot
       and ss_cold lock points inside the span
     - built, rows open
   * - RV20
     - the converter was sized for a floor of 0.43 of the constant-gm
       current (F85), but at ff_cold its output stays above the current
       that centres the slave, so no control voltage centres it (F95)
     - open
   * - RV17, RV18
     - the pair keeps 0.7u/1u with D about 0.3; tails of 16u/4u; the ss_hot
       span top leaves the tail 27 mV of margin
     - open
   * - RV3, RV8, RV9, RV21
     - two degenerated, resistor-loaded detector stages with an overdrive
       replica through identical stages, a follower on the negative-g gate
       line and a proportional path; the loop does not yet hold the master
       at every corner (F86, F87, F91 to F93)
     - open
   * - RV16
     - the controller kicks at 40 and 20 reference edges (about 1.9 us),
       but the integrators' common-mode loops are unstable closed loop, so
       the common modes that the delay waits for still ring at tt (F90)
     - built, rows open
   * - RV15, RV22
     - the noise bench and its own rows; Cint is a 35u x 35u MIM (1.84 pF)
     - built
   * - RC6
     - three quarters of every load follow a replica of the tail current, and
       the CMFB trims the rest (F88)
     - built
