..
   =============================================================================
   design_review.rst    Findings on the plan of pulse_ring
   =============================================================================

===========================
pulse_ring Review Findings
===========================

``pulse_ring`` is a ring of six leaky ``neuron`` cells and one ``ring_bias``
in which a single spike circulates. This document holds the findings raised
against its plan, *amaxon Architecture*. Each finding is given with the case
that fails, its severity, the fix or the reason for none, the test or run that
covers it, and its state in this repository today.

Severity is critical when a binding row could not be met or the design could
not be checked as planned, major when a row or a check was at real risk, and
minor otherwise. The states used in the tables are listed below. When only part
of a finding is built, its state names both parts.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - State
     - Meaning
   * - built
     - The named part of the fix, or the named figure, is in this repository.
   * - not built yet
     - The part, or the test or run that covers it, is still to be written.
   * - listed miss
     - The test is in and fails, and the case stays listed with its reason.


-------------------------------
1  Findings of the plan review
-------------------------------

The table below holds findings R1 to R9 from *Design review of the plan*,
section 1, and R10 to R14 from its section 2, which concerns the revised plan.
Their fixes are part of *amaxon Architecture* as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 15 12

   * - ID
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - R1
     - A reset gated by OUT leaves the switching region in about 0.3 us.
       The spike width then follows the recharge of node X and the OUT pin load.
       At 200 fF the rate drops to 7.1 kHz from 10 kHz at 100 fF, and the
       divider on OUT6 cuts neuron 6's spike to about 0.2 td, too short to
       fire the seed.
     - critical
     - A feedback capacitor Cfb from the spike node to the membrane makes
       firing regenerative and sets tw = Cfb VDD / (IRST - ISYN). Buffers
       drive OUT and SENSE, which keeps pin and divider loads off the timing.
     - startup bench, spike widths of all six outputs at 3 corners, and a
       run with 200 fF on each OUT pin
     - built for Cfb and buffers in ``neuron``, not built yet for the
       startup widths and the 200 fF run (need ``pulse_ring``)
   * - R2
     - Without bounded gain the gain region is only 2 mV to 4 mV wide,
       narrower than the 4 mV to 12 mV sigma of switching-point mismatch.
       A point A centred at tt falls below the region at ss_cold and above it
       at ff_hot, where all neurons fire on their own.
     - critical
     - A bounded gain in each stage holds the region at least 50 mV wide.
       VB comes from a replica of the whole M1 stage with its drain held at
       the switching level of M1. The sweep steps 0.1 mV or less near A.
     - transfer bench, ``gain_at_start`` at 3 corners, and the 30-sample
       startup run
     - transfer bench built, gain rows not built yet (need ``ring_bias``)
   * - R3
     - The drain of the native steering pair would sit below its source node
       at B (Vds of -0.18 V at tt and -0.42 V at ff). In the review's
       three-device deck VB fell only 150 mV at tt and rose 13 mV at ff, which
       turns the dc loop into positive feedback.
     - critical
     - The steered current is folded through a pMOS mirror near VDD (into
       RSH after R13). Each device in the folded path keeps at least 0.15 V
       at ff_hot.
     - DC sweep of ``ring_bias`` from VINT to VB at 3 corners, in the
       transfer bench
     - not built yet
   * - R4
     - The first single-pulse definition accepted broken rings. A ring that
       dies after 12 rotations, a burst and silence cycle, and a ring with
       one synapse open all give ordered edges, settle at 0 and keep the rate
       within 2 kHz to 20 kHz.
     - critical
     - Each edge must also follow the previous neuron's by 0.5 to 1.5 median
       stage delays, every period must lie within 10 % of the median, and the
       window must reach within 1.5 periods of the end of the run.
     - tests of the pulse measurement on a dead ring, a burst and silence
       train and an open ring, each giving no figure
     - not built yet
   * - R5
     - Half a rotation after its spike, neuron 1 is still 0.5 td to 1.5 td
       from ready. The kick forms no second spike and ``clear_rotations``
       reads 0. A second spike that does form is removed by refractoriness
       alone, and ``second_spike`` then catches no rejection fault.
     - critical
     - KICK lasts at least 1.5 td, with its start set by R11.
       ``clear_rotations`` is printed only after the injected spike is seen.
       Faults ``c2_short_gain`` and ``feedback_open_gain`` aim at
       ``gain_at_steady_state``, and the ``second_spike`` entries stay, listed
       as misses when not caught.
     - inject bench at 3 corners, and the faults check
     - not built yet
   * - R6
     - The refractory window was given as 3 td to 6 td minus tw, while the
       right bound is readiness between 2 td and 5 td from spike start. The
       old band left the leak recovery a range of 1.9 to 1 against a spread
       of 3.6 to 1 over the corners.
     - major
     - Readiness lies between 2 td and 5 td from spike start, capped at
       3.5 td by R11. The transfer bench prints the readiness time.
     - transfer bench, readiness at 3 corners
     - listed miss (the transfer testbench finds the neuron ready at its own spike end, below 2 td)
   * - R7
     - A figure held only by a maximum passes whenever it comes out negative.
       The DC slope at B (1e-17 to 1e-7) went negative at about 10 % of the
       sweep points, and ``settle_rotations`` counted from the ramp end goes
       negative when the seed fires during the ramp.
     - major
     - The gains at A and B are ``.ac`` magnitudes. Settle and clear are
       whole-rotation counts, zero when the mode already holds and no figure
       when the reference event is missing.
     - tests with a value just below zero, and one sweep point compared with
       ``.ac``
     - gains from ``.ac`` built, settle and clear counts not built yet
   * - R8
     - An M1 four times too wide cannot fail the supply row, because the load
       caps the M1 stage current (at most 0.6 uA with six stages stuck on, a
       few nA in practice). It does move the switching point of M1 about
       75 mV from the replica's, which takes A out of the gain region.
     - minor
     - No change to the circuit, because the design is not weakened to catch
       a fault. ``m1_wide`` stays a listed miss with this ceiling, and
       ``m1_wide_gain`` aims at ``gain_at_start``.
     - faults check
     - not built yet
   * - R9
     - The area and time-constant budgets assumed 2 kOhm per square, while
       xhigh_po at 0.35 um gives 2.58 kOhm per drawn square. The resistors
       then take more room, C2 no longer fits over them, and the integrator
       takes 7 to 9.5 rotations at ss_cold.
     - minor
     - Budgets use 2.58 kOhm per square and give C2 its own area line. The
       integrator time constant is about three rotations at tt and at most
       five at ss_cold.
     - area row, and ``settle_rotations`` at ss_cold
     - not built yet
   * - R10
     - With the seed offset just over four sigma and inside the gain region,
       the other neurons follow the seed within about 6 us and all six are
       high together. The seed stops firing before VB is low enough to carry
       one spike, and the ring cycles between bursts and silence and never
       reaches B.
     - critical
     - D is set by the launch condition, between dV tready / (6 td) plus four
       sigma and dV / 2 minus four sigma, outside the gain region (bounds
       reopened by S2). The transfer bench prints VSINGLE and VSEED, and
       VSEED must lie below VSINGLE.
     - transfer bench at 3 corners, and the 30-sample startup run
     - not built yet
   * - R11
     - With KICK starting 0.6 td after the OUT5 edge, the packet of neuron 6
       adds to the kick and neuron 1 fires 0.3 td after OUT6, in its turn. A
       healthy ring then prints no figure for ``second_spike``.
     - critical
     - KICK starts 0.3 td before the OUT5 edge, and the injected spike is an
       OUT1 edge during KICK that comes before OUT6. Readiness is capped at
       3.5 td at all corners.
     - inject bench at 3 corners, and tests of the injected-spike detection
     - not built yet
   * - R12
     - With Cfb at 50 fF the falling spike removes 165 fC from the membrane,
       while one packet brings 160 fC to 200 fC. A neuron is then ready as
       soon as its spike ends, and two evenly spaced spikes both survive.
     - major
     - Cfb is sized from Cfb VDD > ISYN tw + (Cm + Cfb)(h + dVrec), about
       90 fF, with IRST about 2.6 ISYN.
     - transfer bench, readiness at 3 corners
     - listed miss (a kick at the spike end fires the neuron, so the Cfb step is too small)
   * - R13
     - Subtracting the folded current from the replica current moves VB with
       the logarithm of what remains, and B needs 97 % to 99.6 % of it steered.
       At ss_cold a mirror ratio of 0.99 stops 40 mV short of B, 1.01 grows
       the bias loop into bursts, and 1.0 or more starves the replica.
     - major
     - The folded current flows through RSH in series with the replica
       output, so VB = VREP - RSH ISTEER is linear and bounded by ITAIL RSH.
     - DC sweep of ``ring_bias`` from VINT to VB at 3 corners
     - not built yet
   * - R14
     - A 50 mV gain region leaves at most 12 mV between G = 1 and
       G = 1 + Cm / Cfb, against 17 mV of relative mismatch at four sigma.
       The rule that ordinary neurons sit in that slice at A cannot be met.
     - major
     - The upper bound at A is dropped. At VSEED no ordinary neuron may lie
       within four sigma of its self-firing point, and the gain region is at
       least 80 mV wide.
     - transfer bench, gain region width at 3 corners
     - built (gain region width printed by the transfer bench)


--------------------------------
2  Cases from the second review
--------------------------------

The five cases below come from the issue *Cases from a second review of the
plan* and are numbered S1 to S5 in its order. The issue found them by reading
the plan and the specification, without simulation. Their figures were
recomputed from the baseline values of *amaxon Architecture*, and each case
holds for the plan as written. Because the issue gives no severity, each case is
rated on the scale above. The fixes follow the suggestions of the issue and are
not yet part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 15 12

   * - ID
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - S1
     - No row holds tready, and a fast-leak corner with tready of 1.7 td
       passes the inject bench, whose fixed kick lets the returning packet
       die in the new spike of neuron 1. A kick 2 td after OUT1 leaves two
       spikes that persist, because full steering (20 nA through 15 MOhm)
       stretches td only to 30 us, still below tw of 37 us.
     - critical
     - The inject run is repeated with KICK starting in steps of 0.25 td
       from 1.5 td to 4 td after OUT1. It prints the worst
       ``clear_rotations`` of the kicks that fire neuron 1, and no figure
       when none does.
     - inject bench with the kick sweep at 3 corners
     - not built yet
   * - S2
     - The lower bound on D, dV tready / (6 td) plus four sigma, is about
       132 mV at the baseline tready of 2.7 td and 166 mV at 3.5 td, above
       the upper bound of about 105 mV. A D of 85 mV to 105 mV lets start-up
       burst and fall silent, and a larger D makes neuron 1 faster than half
       a median stage delay at B.
     - critical
     - D falls as the steered current rises, above the lower bound (about
       135 mV to 165 mV) at VSEED and below 105 mV at B. Both bounds are
       recomputed at each corner.
     - transfer bench, VSINGLE and VSEED at 3 corners, and the 30-sample
       startup run
     - not built yet
   * - S3
     - Each leak returns its membrane to VB, which must supply about 300 fC
       per spike (12 nA on average) through RSH and so sags a further 180 mV.
       The neurons then rest about 430 mV below firing, where a 187 fC packet
       lifts 0.5 pF by only 375 mV and the spike dies.
     - critical
     - ``neuron`` has a separate leak-gate port (VL), so its leak rail is a
       bias port. Nanowatt unity-gain buffers between RSH and the leak rails
       (VB, VB1) supply the leak current within a few mV, and their current
       and offset go into the budgets.
     - DC run of ``ring_bias`` with the average leak current drawn from VB
       and VB1 at 3 corners
     - not built yet (the buffers belong to ``ring_bias``)
   * - S4
     - With SENSE high for 37 us of each 150 us and an integrator of
       0.45 ms, VINT swings about 100 mV each rotation, and the native pair
       in weak inversion turns that into ISTEER of 4 nA to 16 nA and 180 mV
       on VB. The packet of neuron 1 starts at the VB peak, so its delay
       drops to about 0.26 td, below the half median stage delay that the
       single-pulse definition requires.
     - critical
     - The pair is degenerated so that its linear range covers the VINT
       swing, and a second pole of about one rotation is placed between RSH
       and the leaks. VB ripple is budgeted below 20 mV.
     - VB ripple in steady state from the startup bench at 3 corners
     - not built yet
   * - S5
     - A seed offset taken from a tap of RSH is ISTEER times the tap
       resistance, which is zero at A. For D of 105 mV at B the tap is 39 %
       of RSH, and the seed stops firing while the ordinary neurons are only
       13 mV below firing, far short of the 55 mV to 85 mV that one spike
       needs.
     - major
     - The tap option is dropped. D comes from its own mirrored current and
       resistor, so the full offset is present when ISTEER is zero.
     - transfer bench, VSEED below VSINGLE at 3 corners
     - not built yet


----------------------------------------
3  Changes to the plan from measurement
----------------------------------------

This section records each place where a measurement moved the design away from
*amaxon Architecture*, with the plan value, the measured value and the run that
showed it.

The changes made while the neuron was built are listed below. The figures are
from `signoff run signoff/pulse_ring.toml` (transfer testbench on the extracted
neuron, corners tt, ss_cold and ff_hot) unless the row names a schematic run.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - M1 stage load is a diode-connected pMOS behind a current limiter; M2
       stage load is a weak current source in parallel with two stacked
       nMOS diodes behind a limiter
     - current source in parallel with a diode-connected share
     - with the plan's load the slope after the knee falls to 1.0 to 1.2,
       so the gain region has no upper edge. The new loads give a gain region
       of 130.9 mV (tt), 103.2 mV (ss_cold) and 167.8 mV (ff_hot)
     - transfer testbench, extracted neuron
   * - Cfb is driven from the buffered pulse (node PULSE), not from the
       amplifier output
     - Cfb from the spike node to the membrane
     - the bounded-gain output can sink only the weak source current, so with
       Cfb on it the spike stretched to about 110 us while the membrane was
       held by the leak
     - schematic transient at tt, VB 0.40 V
   * - Leak gate biased from its own port VL
     - leak biased to VB
     - a leak gate tied to a fixed bias does not track VB; VL is VB plus one
       leak Vgs and is made by ring_bias
     - none (design choice)

-------------------------------------
4  Review of the neuron change
-------------------------------------

One reviewer with no part in the change was given the specification, the plan
and a description of the change with its measured figures. The risks it raised
are listed below. None of them is fixed yet, and each stays open with the
neuron's readiness miss or with the ring_bias work.

.. list-table::
   :header-rows: 1
   :widths: 8 52 12 28

   * - ID
     - Risk and failing case
     - Severity
     - State
   * - N1
     - The spike ends only when the amplifier output discharges through its
       weak source, so extraction sets the spike width (3.1 to 4.8 td) and
       readiness can pass 3.5 td.
     - critical
     - listed miss (neuron readiness)
   * - N2
     - The leak is exponential below VB, so recovery is almost instant and
       readiness falls below 2 td; the Cfb step can take the membrane below
       ground at ff_hot.
     - critical
     - listed miss (neuron readiness)
   * - N3
     - Self-firing now runs through the first buffer, so its trip point,
       which the replica does not model, sets where a neuron fires.
     - major
     - not built yet (ring_bias replica)
   * - N4
     - The knee is set by M2 and the NB source, which an M1-only replica does
       not track, and the m1_wide shift may stay inside the gain region.
     - major
     - not built yet (ring_bias replica, faults)
   * - N5
     - VL must follow VB after RSH through the descent, and the seed needs its
       own leak bias above VB1.
     - major
     - not built yet (ring_bias)
   * - N6
     - The limiters add current while the spike is high, and the long
       extracted spike raises the duty.
     - minor
     - not built yet (startup bench)
