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
     - built: VB at A is the chain replica's trip point, and
       ``gain_at_start`` and ``gain_at_steady_state`` are met at 3 corners
       on the extracted cells (section 7). The startup run is not built yet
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
     - built: PF and PFO fold the steered current into NF, and NS sinks it
       from VB. The least voltage on the path is 0.44 V or more
       (``folded_headroom``, section 7)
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
     - built (readiness found at 3 corners on the schematic and the
       extracted cell, ``neuron_readiness``)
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
     - gains at A and B from ``.ac`` built and met (section 7), settle and
       clear counts not built yet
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
     - partly built: the transfer bench prints VSEED and an estimate of
       VSINGLE from the cell. VSEED lies 29 mV to 49 mV below it, short of
       four sigma (finding B2). The startup run is not built yet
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
     - built (Cfb 97 fF with IRST of about 1.6 ISYN, after the plan's revision
       of IRST; readiness in ``neuron_readiness``)
   * - R13
     - Subtracting the folded current from the replica current moves VB with
       the logarithm of what remains, and B needs 97 % to 99.6 % of it steered.
       At ss_cold a mirror ratio of 0.99 stops 40 mV short of B, 1.01 grows
       the bias loop into bursts, and 1.0 or more starves the replica.
     - major
     - The folded current flows through RSH in series with the replica
       output, so VB = VREP - RSH ISTEER is linear and bounded by ITAIL RSH.
     - DC sweep of ``ring_bias`` from VINT to VB at 3 corners
     - built: VB = VREP - RSH ISTEER, with a drop of 245 mV to 270 mV from A
       to B (section 7)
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
     - partly built: D falls from 116 mV to 126 mV at A to 14 mV to 32 mV at
       B. Both bounds cannot hold with the measured sigma of 31.6 mV, so
       ``seed_offset_b`` stays pending (finding B2)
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
     - closed by the plan's revision: the leak draws nothing from VB and
       VB1, which drive gates only, so no buffer is built. The transfer bench
       prints the VB pin current of a neuron at B (below 1 fA,
       ``vb_load_pa``)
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
     - built: RS1 and RS2 degenerate the pair, and CB and CB1 form the second
       pole. Under the SENSE train of the transfer bench the ripple is 7.4 mV
       to 8.5 mV (``vb_ripple``). The startup bench is not built yet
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
     - built: D comes from a tenth of VREP / RT through R1, so DA is
       116 mV to 126 mV while no current is steered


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


The changes made in the second drawing of the neuron are listed below. Their
figures come from the transfer testbench on the schematic
(``signoff sim signoff/pulse_ring.toml transfer --schematic``) and on the
extracted cell (``signoff run signoff/pulse_ring.toml``), at tt, ss_cold and
ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - Mirror ratios are set by unit devices (W 0.42 um) repeated with m, or
       by the channel length at W 0.42 um, never by the width
     - ratios by device width
     - with the 5 nA unit reference, pfet_g5v0d10v5 at L 4 um gives 1.51 times
       at W 4.2 um and 2.35 times at W 8.4 um, and W 1.68 um drawn as four
       fingers gives 14 times. nMOS ratios by length at W 0.42 um agree within
       about 6 % over the three corners
     - DC operating points of single devices, tt, ss_cold, ff_hot
   * - Edge currents are series limiters that conduct only while their stage
       input conducts. The spike buffer's pMOS limiter is twice its nMOS
       limiter, so its threshold lies above the diode stack, and the chain
       fires and releases at the same membrane voltage
     - pulse-switched sources on every internal node
     - a PULSE-gated pull-up on the first-stage node raises the release point,
       and every 10 mV of that hysteresis removes about 2.5 us from tw. With
       the limiters the spike width is 1.60, 1.46 and 1.64 td on the
       schematic
     - schematic transient, and the schematic transfer testbench
   * - PULSE has its own buffer limiters (two units each side), apart from OUT
       and SENSE
     - one shared buffer limiter
     - with 40 fF added on every inner node and shared limiters, the release
       lagged the membrane crossing by 3.2 us at tt
     - schematic transient with added node capacitance
   * - Leak is a pMOS pair with an 8 to 1 ratio, tail ILEAK of about 2.1 nA,
       and a constant IDOWN sink of four L 20 um nMOS in series (about
       0.26 nA)
     - follower transconductor bounded by ILEAK and IDOWN
     - recovery ramp 2.69, 2.52 and 2.62 V/ms on the schematic against
       (ILEAK - IDOWN) / (Cm + Cfb) of about 3.1 V/ms
     - schematic transfer testbench
   * - The synapses are held off while the neuron's own pulse is high (series
       switches on SPKB), so tw is Cfb VDD / (IRST + IDOWN), and IRST is
       1.4 ISYN (nMOS L 3.2 um, about 6.6 nA)
     - IN drives the synapse through the whole spike, tw from
       Cfb VDD / (IRST + IDOWN - ISYN (1 - td / tw)), IRST about 1.6 ISYN
     - with the synapse open the net reset current was 3.3 nA, and unit
       mirror mismatch put 43 of 60 sampled neurons outside 1.3 td to 1.7 td
       (finding W2). Held off, tw / td is 1.52, 1.49 and 1.49 on the
       schematic
     - schematic transfer testbench
   * - Cfb is 6.8 um square (97 fF)
     - about 90 fF
     - with 6.55 um (90 fF) and the synapse open the spike lasted 1.34 td at
       ss_cold, at the edge of the 1.3 td floor
     - schematic transient
   * - MN2 is one unit (5 nA), not L 16 um
     - a weak source with a diode-connected share
     - with L 16 um the DC slope at B was 7.3 at ff_hot (finding W1). With one
       unit it is 0.09, 0.01 and 0.41 at tt, ss_cold and ff_hot
     - DC sweep of the schematic
   * - The firing point is where PULSE rises through VDD/2 in a DC sweep of
       the membrane, and B lies 0.25 V below it
     - VB at B from the ring in steady state
     - the firing point is 0.933, 0.977 and 0.893 V. The ring is not built,
       so B comes from the cell alone
     - schematic transfer testbench
   * - Supply current of one neuron firing once per 6 td
     - about 45 nA, edge currents included
     - 97, 66 and 144 nA on the schematic and 106, 72 and 158 nA extracted,
       because the stage limiters carry about 440 nA during the spike. Six
       neurons then take up to 0.95 uA at ff_hot
     - transfer testbench, schematic and extracted
   * - The KLU solver is not used in the testbench
     - none
     - with KLU the DC sweep of the extracted cell converged to a false spike
       at 22 of 2001 points at tt, and the firing point came out at 0.05 V
     - DC sweep of the extracted cell, with and without KLU

The figures of the second drawing are listed below, from
``signoff run signoff/pulse_ring.toml`` on the final layout (extracted cell,
with the schematic run by the same testbench). The limits in the last column
are the project's rows.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - td, extracted (us)
     - 29.52
     - 34.19
     - 25.93
     -
   * - tw / td, extracted
     - 1.692
     - 1.646
     - 1.667
     - 1.3 to 1.7, met
   * - tready / td, extracted
     - 2.516
     - 2.581
     - 2.564
     - 2.2 to 3.5, met
   * - td ratio, extracted over schematic
     - 0.970
     - 0.982
     - 0.966
     - 0.9 to 1.1, met
   * - tw ratio
     - 1.082
     - 1.088
     - 1.083
     - 0.9 to 1.1, met
   * - tready ratio
     - 0.938
     - 0.926
     - 0.917
     - 0.9 to 1.1, met
   * - gain region (mV)
     - 205.9
     - 142.5
     - 278.6
     -
   * - supply of one neuron firing once per 6 td (nA)
     - 109.6
     - 74.5
     - 162.8
     -
   * - area (um2)
     - 2,100
     -
     -
     - at most 2,500, met

The margins are thin. The spike width at tt is 1.692 td against the 1.7 td
ceiling, and the readiness ratio at ff_hot is 0.917 against 0.9. The first
layout of this drawing (1,976 um2, 67 fF of wiring on MEM) gave a spike 1.13
times the schematic's at every corner. Most of that came from the 7 fF
between MEM and PULSE, which adds to Cfb: removing the capacitors on PULSE
from the extracted netlist shortened the spike at tt from 51.95 us to
48.60 us. A wire-length cost on the membrane and spike-path nets in the
placement search brought MEM to 44 fF, but the coupling to PULSE stays near
6.5 fF. The extracted stage delay is now 2 % to 3 % shorter than the
schematic's, which is not explained yet.

-------------------------------------
4  Review of the neuron change
-------------------------------------

One reviewer with no part in the change was given the specification, the plan
and a description of the change with its measured figures. The risks it raised
are listed below with their state after the second drawing of the neuron.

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
     - built: the spike ends when stage 1 releases, and every node is driven
       by a mirrored limiter. The extracted spike width is within 10 % of the
       schematic's (``neuron_timing_extraction_tw``)
   * - N2
     - The leak is exponential below VB, so recovery is almost instant and
       readiness falls below 2 td; the Cfb step can take the membrane below
       ground at ff_hot.
     - critical
     - built: the leak restores along a ramp of ILEAK / (Cm + Cfb), and
       readiness is a project row (``neuron_readiness``)
   * - N3
     - Self-firing now runs through the first buffer, so its trip point,
       which the replica does not model, sets where a neuron fires.
     - major
     - built: the replica holds its spike node at a copy of the spike
       buffer's threshold, and tracks the neuron's firing point within
       4 mV (``replica_tracking``)
   * - N4
     - The knee is set by M2 and the NB source, which an M1-only replica does
       not track, and the m1_wide shift may stay inside the gain region.
     - major
     - built for the replica, which copies both stages. The faults are not
       built yet
   * - N5
     - VL must follow VB after RSH through the descent, and the seed needs its
       own leak bias above VB1.
     - major
     - closed: VL is gone and the leak is a transconductor whose gates are
       VB and the membrane, so VB drives gates only. ``ring_bias`` makes
       VB1 for the seed
   * - N6
     - The limiters add current while the spike is high, and the long
       extracted spike raises the duty.
     - minor
     - open: the limiters carry about 440 nA while the spike is high, so one
       neuron takes 65 nA to 159 nA on average (section 3). The startup bench
       that measures the ring's supply is not built yet


--------------------------------------------
5  Findings on the second revision of the plan
--------------------------------------------

The table below holds findings V1 to V5 from *Design review of the plan*,
section 3, which concerns the plan as revised after the first neuron. Their
fixes are part of *amaxon Architecture* as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 15 12

   * - ID
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - V1
     - A leak bounded by ILEAK in both directions subtracts ILEAK from every
       packet. tready of 3.5 td then needs ILEAK near 0.6 ISYN, which leaves
       B only 85 mV below firing.
     - critical
     - The leak restores up to ILEAK below VB and sinks at most IDOWN above
       it, and td is (Cm + Cfb) dV / (ISYN - IDOWN).
     - transfer testbench, ``neuron_readiness`` and ``neuron_spike_width``
       at 3 corners, and the hand calculations of td, tw and the recovery
       ramp in the tests
     - built in ``neuron`` (8 to 1 pMOS pair, IDOWN of about 0.26 nA)
   * - V2
     - ITAIL RSH moves with the resistor corner while one packet's reach does
       not, so the window between reaching B at low R and keeping the spike
       at high R closes.
     - major
     - ITAIL is a reference voltage over a resistor matched to RSH, about 0.85
       of one packet's reach.
     - transfer testbench, lowest VB against one packet's reach at 3 corners
     - built: ITAIL is 0.4 VREP / RT, and the lowest VB lies at 0.84 of one
       packet's reach at 3 corners, where one packet still fires the neuron
       (section 7). Not measured over mismatch
   * - V3
     - A seed offset of a mirrored current times an xhigh_po resistor moves
       15 % with the corner, so VB1 would carry 38 mV to 96 mV of ripple.
     - critical
     - DA is a reference voltage over a matched resistor, a resistor ratio.
     - transfer testbench, DA, DB, VSEED and VSINGLE, and ``seed_offset_b``
     - built: DA is VREP R1 / (10 RT). ``seed_offset_b`` is missed
       (finding B2)
   * - V4
     - A chain replica held at its trip point conducts the pulse-switched
       edge currents, which moves its trip point 90 mV to 126 mV.
     - major
     - The replica copies a neuron just before firing, with pulse-switched
       devices held off. In the second drawing the reset switch is the only
       pulse-switched device, and the limiters conduct with their stage.
     - transfer testbench, ``replica_tracking``
     - built: the reset switch is not copied, and the replica tracks within
       4 mV at 3 corners
   * - V5
     - Thirteen kick phases need 169 ring transients, about 49 minutes on 2
       cores, and kicks after 3.75 td can never fire neuron 1 first.
     - major
     - The inject testbench sweeps 9 phases from 1.75 td to 3.75 td.
     - CI time on 2 cores
     - not built yet (inject testbench)



--------------------------------------------
6  Review of the second neuron drawing
--------------------------------------------

One reviewer with no part in the second drawing was given the specification,
the plan, the netlist of the drawing and its measured figures (with the
synapses still open during the spike, IRST of 8 nA and MN2 of L 16 um). The
reviewer ran small decks on the kit's tt, ss and ff models, with 60 mismatch
copies of the mirrors and 12 mismatch samples of the DC sweep at tt. The
findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - W1
     - At ff_hot the slope of the transfer curve stays above 1 from 309 mV
       below the firing point, so B at 0.25 V below it has a gain of 7.3 and
       ``gain_at_steady_state`` fails. The lower end of the gain region is
       where M2 overtakes MN2 (1.2 nA).
     - critical
     - fixed: MN2 is one unit (5 nA). The DC slope at B is 0.09, 0.01 and
       0.41 at tt, ss_cold and ff_hot on the schematic. The row itself needs
       B from ``ring_bias`` and stays pending
   * - W2
     - The spike width rests on IRST + IDOWN - ISYN, only 3.3 nA, so unit
       mirror mismatch (ISYN about 16 %, IRST about 14 %) puts 43 of 60
       sampled neurons outside 1.3 td to 1.7 td.
     - critical
     - fixed in the design: the synapses are held off while the neuron's own
       pulse is high (series switches on SPKB), so tw is Cfb VDD /
       (IRST + IDOWN), with IRST at 1.4 ISYN. The mismatch of IRST alone
       still sets tw. No Monte Carlo run of the neuron exists yet
   * - W3
     - The trip point has a mismatch sigma of 45 mV, mostly from the L 0.5 um
       limiters, and one sample pulled the spike buffer's threshold below
       the top of the diode stack. Four sigma then exceeds the gain region
       at ss_cold, and the seed window of the plan closes.
     - critical
     - open: the trip must depend on long, large devices, which costs area.
       Not changed in this drawing
   * - W4
     - The extracted readiness ratio was 1.13 at tt and 1.20 at ff_hot,
       because of 55 fF of wiring on MEM, 5 fF of it to PULSE.
     - critical
     - met with thin margin: a wire-length cost in the placement search
       took MEM from 67 fF to 44 fF of wiring, and the three ratios now lie
       between 0.917 and 1.088 (section 3). The coupling to PULSE stays near
       6.5 fF
   * - W5
     - The 8 to 1 pair reaches half its current about 80 mV below VB, so at
       5 td the membrane still sits 73 mV below VB, and the ring's stage
       delay is about 1.3 times the bench's, which starts from rest.
     - major
     - open: the ring testbench that would show it is not built
   * - W6
     - The limiters conduct for the whole spike (570 nA while the spike is
       high), the spike buffer draws crossing current while SPK lies between
       1 V and 2.3 V, and a chain replica in ``ring_bias`` would draw a
       further 330 nA to 600 nA, so the ring may exceed 2.0 uA at ff_hot.
     - major
     - open: the neuron's average current is measured by the transfer
       testbench (section 3). The supply row needs the ring
   * - W7
     - The L 0.5 um limiters track poorly over corners (179 nA to 421 nA) and
       mismatch by 30 % to 40 %, which thins the edge-current margin at
       ss_cold.
     - minor
     - open


--------------------------------------------
7  Bias network
--------------------------------------------

``ring_bias`` turns IBIAS into NB and PB, the rest level VB of the ordinary
neurons and the seed rail VB1. IBIAS enters a stacked pair of 20-unit diodes,
so NB is the gate of a unit nMOS at 5 nA and the IBIAS pin is the cascode
gate of the PB branch. A copy of the neuron's M1 and M2 stages holds its
spike node at the threshold of a copy of the spike buffer through a symmetric
OTA and a source follower, and the replica's membrane is VREP. A second OTA
forces VREP across RT, so the reference current is VREP / RT and every
offset below is a resistor ratio times VREP. The native pair compares VINT
with a tap of RT. Its steered current is folded through PF and PFO into NF
and sunk from VB by NS, so VB = VREP - RSH ISTEER. The seed rail VB1 is VREP
plus R1 times the seed current (a tenth of the reference current) less a
mirrored copy of ISTEER. CB and CB1 on VB and VB1 form the second pole with
RSH and R1.

The changes made against *amaxon Architecture*, section 4, while the network
was designed are listed below. Schematic runs are DC and transient decks of
the bias network with the extracted neuron at tt, ss_cold and ff_hot in that
order.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - The chain replica and its threshold copy draw 330 nA to 680 nA with
       IBIAS, and the network's budget line is raised to match
     - replica 40 nA, mirrors and steering 150 nA
     - at the trip point RLIM1 carries 123, 216 nA and RM2 72, 119 nA (tt,
       ff_hot), because the neuron's limiters conduct with their stage. The
       network draws 504, 340 and 682 nA at A
     - transfer testbench, ``bias_supply_a_na``
   * - The spike buffer's threshold is copied by stacks of three devices, with
       the nMOS side doubled
     - a copied buffer threshold
     - a full copy draws 192 nA to 232 nA. Stacks of two and of four moved the
       replica 10 mV and 21 mV off the neuron at ss_cold, where the chain's
       gain at the trip is about 5. The stacks of three track within 3.9 mV
     - schematic DC runs of the replica
   * - The loop amplifier is a symmetric OTA whose output drives a source
       follower onto VREP
     - not specified
     - a two-stage Miller OTA oscillated with 60 mV on VREP (right-half-plane
       zero below its crossover), and the OTA alone could not source the
       steered current (finding B4)
     - schematic transient under the SENSE train
   * - The reference voltage of ITAIL and of the seed current is VREP itself,
       over RT (25 MOhm), and VREF is a tap of RT at 0.41 VREP
     - a reference voltage over a resistor matched to RSH
     - ITAIL RSH is 0.4 VREP RSH / RT, a resistor ratio times the trip point,
       and the lowest VB lies 354, 371 and 344 mV below firing against a
       packet's reach of 423, 412 and 417 mV (0.84 of it)
     - transfer testbench
   * - The second pole is CB (12.7 pF) on VB and CB1 (7.9 pF) on VB1
     - about one rotation between RSH and the rails
     - with 9.5 pF and 6.3 pF VB rippled 18.0, 16.6 and 21.5 mV under the SENSE
       train. The final ripple is 7.4, 7.5 and 8.5 mV
     - schematic transient, transfer testbench
   * - R2 is 40 MOhm and C2 is 12.7 pF (0.60 ms with the divider)
     - 16 MOhm and 19 pF (0.45 ms)
     - VINT ripple 91, 80 and 105 mV peak to peak at B
     - transfer testbench
   * - The steering, tail and seed mirrors are multi-finger devices at
       L 8 um with 2 um fingers, and the pMOS copies are cascoded
     - unit mirrors
     - with W 0.42 um units the lowest VB spread 425 +/- 206 mV over mismatch
       (finding B3). Without the cascodes the steering came out 1.32 times
       its design value (0.394 V against 0.298 V)
     - review mismatch run, schematic DC run
   * - The IBIAS pin sits at the cascode gate, about 1.7 V at tt
     - about 0.9 V
     - a stacked diode gives NB and the cascode bias from one branch
     - schematic operating point
   * - The curve from VINT to VB comes from a slow ramp of a forced VINT,
       up and down, averaged
     - DC sweep
     - the DC sweep of the extracted cell jumped to points of kilovolts at tt
       and ran into singular matrices at ss_cold under the run's simulator
       settings, while single operating points were sound
     - transfer testbench on the extracted cell

The figures of the network are listed below, from ``signoff run
signoff/pulse_ring.toml`` inside ``.ci/run`` on a clean clone of the commit
that added this section, run on two cores (19 minutes for the whole job).
The cells are the extracted ``neuron`` and ``ring_bias``. B is the level that
VB settles to while SENSE is driven at the single-pulse duty and rate (tw
every 6 td).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - gain at A
     - 33.3
     - 4.95
     - 35.2
     - above 1, met
   * - gain at B
     - 0.060
     - 0.013
     - 0.248
     - below 1, met
   * - replica error at A (mV)
     - 1.20
     - 3.91
     - 2.85
     - at most 5, met
   * - replica error at B (mV)
     - 0.66
     - 3.93
     - 3.13
     -
   * - VB at A (V)
     - 0.930
     - 0.973
     - 0.891
     -
   * - VB at B, below firing (mV)
     - 269
     - 250
     - 273
     -
   * - lowest VB, below firing (mV)
     - 354
     - 371
     - 344
     -
   * - one packet's reach (mV)
     - 423
     - 412
     - 417
     -
   * - delay of one packet at the lowest VB (td)
     - 1.46
     - 1.51
     - 1.41
     -
   * - VINT ripple at B (mV)
     - 91
     - 80
     - 105
     -
   * - VB ripple at B (mV)
     - 7.40
     - 7.50
     - 8.52
     - at most 20, met
   * - DA (mV)
     - 120.8
     - 126.2
     - 115.8
     -
   * - DB (mV)
     - 18.2
     - 32.1
     - 14.3
     - at most -1.4, missed
   * - VSEED (V)
     - 0.743
     - 0.839
     - 0.663
     -
   * - VSINGLE, estimated from the cell (V)
     - 0.791
     - 0.870
     - 0.692
     -
   * - least voltage on the folded path (V)
     - 0.556
     - 0.437
     - 0.490
     - at least 0.15, met
   * - network supply at A, IBIAS included (nA)
     - 504
     - 340
     - 682
     -
   * - area (um2)
     - 30,262
     -
     -
     -

The limit of ``seed_offset_b`` is dV / 2 - 4 sigma, with sigma the
firing-point mismatch of one neuron against another on the same bias,
31.6 mV from 30 Monte Carlo samples of the schematic at tt. Four sigma is
then larger than dV / 2, and no seed offset meets the row. The mismatch comes
from the neuron's L 0.5 um limiter MLIM1, whose gate offset moves the firing
point one to one, and the replica copies the same device. VSEED lies 49, 31
and 29 mV below the estimated VSINGLE, against four sigma of 126 mV. VSINGLE
here is the lower of the self-firing point and the firing point less
dV tready / (6 td), because the ring that would measure it is not built.


--------------------------------------------
8  Review of the bias network
--------------------------------------------

One reviewer with no part in the network was given the specification, the
plan, the netlist of ``ring_bias`` as first drawn (unit W 0.42 um mirrors,
OTA output on VREP, NS1 of six sevenths) and its measured figures. The
reviewer ran the network with one neuron on the kit's models, with 30
mismatch samples at tt and 20 at ss_cold and ff_hot. The findings and their
state after the changes of section 7 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - B1
     - VB1 at B (0.694 V) lay above the self-firing point (0.692 V) at
       ff_hot, so the seed would never stop firing on its own.
     - critical
     - fixed: R1 and the mirrored copy give D a steeper fall and B lies
       deeper, so VB1 at B is 0.634 V at ff_hot, 58 mV below the self-firing
       point
   * - B2
     - The seed window cannot open. VSEED lies 40 mV to 58 mV below VSINGLE
       against four sigma of about 155 mV, and DB must be negative.
     - critical
     - changed: the neuron with its trip devices split into separate
       units (MLIM1 as three strings of three, MD1, MLIM2 and the spike
       buffer's limiters) is merged, and the replica copies it. Sigma is
       12.1, 9.8 and 13.3 mV at tt, ss_cold and ff_hot (30 samples each, two
       neurons on one bias), so ``seed_offset_b`` allows 71.9 mV. The ring's
       own mismatch runs (section 9) show that the stage delays spread more
       than this sigma explains
   * - B10
     - Found after the review: the replica loop of the extracted cell as
       merged also oscillates with SENSE low, VREP 6.2 mV and 9.2 mV peak to
       peak at tt and ff_hot (still at ss_cold), in a 1 ms transient with
       VINT held at 0.3 V. The schematic is still. The figures of section 7
       are averages over it, and no row or testbench figure catches it.
     - critical
     - fixed: CR is three 28 um MIM units (4.7 pF) in the MIM grid, and CB
       gave up one unit. Phase margin 56, 86 and 58 degrees on the schematic,
       and the extracted cell holds VREP still at three corners (section 9)
   * - B3
     - Unit mirrors in the steering and seed paths spread the lowest VB over
       159 mV to 884 mV below firing, past one packet's reach in 13 of 30 tt
       samples.
     - critical
     - changed: W 2 um units at L 8 um, drawn as fingers, with cascoded
       pMOS copies. In 30 mismatch samples of the schematic at tt the drop
       to B is 273 +/- 36 mV and the lowest VB lies 348 +/- 73 mV below
       firing (217 mV to 513 mV), mostly from the neuron's own firing-point
       spread of 57 mV. The schematic draws one sample for all m units of a
       device, so the mirror part is pessimistic
   * - B4
     - The OTA's output could source only 40 nA, and VREP collapsed in 10 of
       30 tt samples at full steering.
     - critical
     - fixed: a source follower drives VREP. Its sink is 20 nA, because
       with 10 nA a state with VREP near 2.4 V held itself (the seed
       current, which grows with VREP, flows back into VREP through R1).
       No sample of the 30 latched
   * - B5
     - The replica's own mismatch (VREP sigma about 40 mV) is as large as a
       neuron's.
     - major
     - open: the replica copies MLIM1 (finding B2)
   * - B6
     - At ff_hot B lay 17 mV below the gain region and 39 mV below the
       self-firing point.
     - major
     - changed: with the pulse train B lay 273 mV below firing at ff_hot.
       The ring's own run at ff_hot lost its spike before B was reached
       (section 9, finding P4)
   * - B7
     - The network draws 515 nA to 695 nA, against 290 nA in the budget.
     - major
     - open: the network draws 479, 344 and 636 nA at A, and the whole ring
       1.14 uA at tt and 1.63 uA at ff_hot in single-pulse mode, inside the
       2.0 uA row (section 9); ss_cold reached no single-pulse mode
   * - B8
     - The replica was checked only when unloaded, and at ss_cold it missed
       by about 9 mV at B.
     - minor
     - fixed: the testbench prints the error at B, 0.03 mV at tt and
       1.60 mV at ss_cold with B from the ring's own run
   * - B9
     - VB takes about 5 rotations after power-up to settle at ss_cold.
     - minor
     - open: the ring's own run at ss_cold lost its spike after about 32
       rotations (section 9, finding P2)


--------------------------------------------
9  Ring
--------------------------------------------

``pulse_ring`` holds six ``neuron`` cells and one ``ring_bias``. Each neuron's
synapse is driven by the SENSE buffer of the neuron before it, so every spike
node carries the same load, and neuron 6's SENSE also drives the divider.
Neuron 1 takes VB1 and KICK, and the others take VB and tie KICK to VSS. The
layout places ``ring_bias`` across the top and the neurons in two columns of
three below it, with the signal wiring in the channel between the columns and
a p-tap guard ring on VSS around the whole. It measures 161.06 um by
298.19 um (48,026 um2), and LVS matches 414 devices and the ten pins.

The changes made while the ring was assembled and measured are listed below.
Extracted runs are ``signoff sim`` of the startup testbench on the build of
commit 8647acb, at tt, ss_cold and ff_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - CR on the replica OTA's output is three 28 um MIM units (4.7 pF), and
       CB on VB is seven units (11.1 pF)
     - not specified
     - with CR at 0.97 pF the loop crossed unity at 543 kHz with no phase
       margin (finding B10). With 4.7 pF it crosses at 175, 25 and 168 kHz
       with 56, 86 and 58 degrees, and the extracted cell holds VREP still
       with VINT at 0.3 V (0.55, 0.0 and 0.03 mV peak to peak; ss_cold still
       slewing at 1.5 ms). VREP now reaches 0.8 V 0.90, 1.09 and 0.75 ms
       after the supply ramp starts, limited by the 10 nA tail into CR
     - schematic AC loop break at AF's gate, extracted transient of
       ``ring_bias``
   * - The neuron's trip devices are split into separate units, and the
       replica copies them
     - one device each
     - firing-point sigma 12.1, 9.8 and 13.3 mV between two neurons on one
       bias (30 samples each), against 31.6 mV at tt before
     - schematic mismatch runs of two neurons
   * - The startup testbench runs outside CI (``make startup``,
       ``signoff/startup.toml``)
     - 33 runs of about 33 s in CI
     - one extracted run to 45 rotations takes 16.5 minutes on one core at
       tt. ngspice needs about 600 Newton iterations for each spike edge,
       and options (reltol 3e-3, abstol 1e-10, KLU, gear) saved at most 28 %
     - extracted startup run at tt; schematic ring over 2.5 ms with each
       option
   * - The transfer testbench takes B from a 30-rotation run of the extracted
       ring, and VSINGLE from six extracted neurons held at one VB
     - the same
     - see the figures below
     - transfer testbench

The startup testbench ramps VDD from 0 V to 3.3 V in 100 us with IBIAS drawn
from the same source, loads every OUT with 100 fF and stops after 45 rising
edges of SENSE. Its figures on the extracted ring are listed below. The run
is ``signoff sim`` of the startup testbench on the build of commit 8647acb
(tt, ss_cold and ff_hot); the settling and FFT figures at tt come from the
nominal run of the mismatch set, which is the same simulation.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - rotation rate, mean of the last ten SENSE periods (kHz)
     - 5.22
     - 4.80
     - 5.85
     - 2 to 20, met
   * - rotation rate from the FFT of SENSE over the window (kHz)
     - 5.30
     - none
     - 5.92
     - 2 to 20
   * - supply current over whole rotations of the window (uA)
     - 1.14
     - none
     - 1.63
     - at most 2.0
   * - least spike amplitude of the six outputs (V)
     - 3.23
     - none
     - 3.26
     - at least 2.5
   * - rotations from the ramp's end to single-pulse mode
     - 13
     - none
     - 11
     - at most 30
   * - spike width of OUT1 to OUT6 (us)
     - 48.1 to 49.3
     - none
     - 40.3 to 42.1
     -

The same deck was run again at tt and ss_cold with reltol 1e-4, gear
integration and a largest step of 0.5 us, which the committed deck now uses.
At tt the ring settled after 12 rotations at 5.161 kHz (FFT 5.160 kHz),
1.144 uA, 3.229 V and widths of 48.6 us to 49.5 us. At ss_cold it kept its
spike to the 45th rotation, settled after 14 rotations at 4.786 kHz (FFT
4.787 kHz), 0.790 uA, 3.092 V and widths of 54.3 us to 56.0 us. The rate at
tt moved 1.1 % with the settings, and the loss of the spike at ss_cold is a
result of the default settings. ff_hot and the mismatch set are not yet run
with the new settings.

The transfer testbench now takes B from its own 30-rotation run of the
extracted ring and averages over the last seven rotations. Its figures at B
are listed below (``signoff sim`` of the transfer testbench on commit
f62dcf3, whose ring run could last 20 ms). At ff_hot four neurons fired at
one instant 3.9 ms into the run, the spike was lost, and no B was found.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - VB at B (V), and below the firing point (mV)
     - 0.750, 182
     - 0.835, 155
     - none
     -
   * - VB peak to peak over seven rotations (mV)
     - 34.5
     - 16.6
     - none
     - at most 20
   * - spread of VB's mean from one rotation to the next (mV)
     - 19.9
     - 7.7
     - none
     -
   * - seed offset DB (mV)
     - 51.3
     - 69.3
     - none
     - at most 71.9
   * - gain at B
     - 0.403
     - 0.108
     - none
     - below 1
   * - VSEED (V)
     - 0.745
     - 0.843
     - none
     -
   * - VSINGLE, the highest VB at which six neurons carry one kicked spike
       (V), from the CI run of commit af56f57
     - 0.863
     - 0.913
     - none
     -
   * - VSINGLE less VSEED (mV), against four times the largest sigma, 53 mV
     - 118
     - 70
     - none
     -

The findings of these runs, where they differ from the plan, are listed
below with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - P1
     - One startup run of the extracted ring takes 16.5 minutes on one core
       at tt, against the plan's 33 s, so the 33 runs of the startup rows
       would take about 4.5 hours on two cores. About 600 Newton iterations
       are spent on each spike edge.
     - critical
     - changed: one rotation now costs 10.1 core-s at tt against 34.3 core-s
       on the same machine, and the startup testbench is back in
       ``signoff run`` at three corners and 30 samples (section 11)
   * - P2
     - At ss_cold the ring carried one spike from 1.9 ms for about 32
       rotations and then lost it. The seed fired once more at 8.44 ms and
       not again up to 22.5 ms, so the ring did not restart.
     - critical
     - changed: with reltol 1e-4 and gear the ring kept its spike at
       ss_cold and settled after 14 rotations, so the loss came from the
       solver's default settings. The deck now uses the tight settings.
       VB at B still lies only 155 mV below firing at ss_cold in the
       transfer testbench, which runs at the default settings
   * - P3
     - Mismatch breaks the single-pulse definition. Of the 30 samples at tt
       (``signoff sim`` of the startup testbench on the build of commit
       8647acb, seeds 1 to 30, figures from the committed post script run
       again over each finished run's waveforms), 12 settled within 30
       rotations (9 to 19, median 13), sample 19 settled after 42, 10 reached
       no single-pulse window, and 7 had not finished when this was written,
       six of them with SENSE stopped for more than an hour. The failures
       show a stage gap held at 1.51 to 1.64 median stage delays (samples 2
       before it settled, and 3), the seed firing 0.4 median stage delays
       after neuron 6 (sample 1), and rings that burst and die.
     - critical
     - open: ``single_pulse_startup`` is not met. The firing-point sigma of
       13 mV does not explain the spread of the stage delays; the synapse
       source MSYN is one W 0.42 um, L 4 um device at 5 nA, whose current
       mismatch is the likely cause (not measured yet). Changed: the unit
       spreads 18 % to 26 % against its neighbour, the timing currents are
       strings of units and the seed offset is clamped, and the runs of
       section 12.4 settled
   * - P4
     - A neuron half-way through its packet fires at once when the neuron two
       places before it ends its spike: on the schematic at tt, gaps of 0.49
       and 0.43 median stage delays at 8.36 ms and 8.82 ms. At every such
       instant the spike node of the neuron being charged jumps (from 0.1 V
       to 1.7 V within 1.5 us at 8.18 ms, while NB dipped 1.4 mV), and when
       the jump meets a membrane close enough to its trip the neuron fires.
       2 pF from PB to VDD (PB ripple from 10 mV to
       1.7 mV) and 1.6 pF from NB to VSS did not remove such firings. In the
       transfer testbench's run at ff_hot four neurons fired at one instant,
       while the startup deck's run of the same circuit stayed clean, so the
       outcome of one run depends on the simulator's time steps.
     - critical
     - open: most likely numerical (finding C5). The ff_hot ring run of the
       transfer testbench, repeated with reltol 1e-4, gear and a largest step
       of 0.5 us, counted 26 rotations of SENSE by 5.5 ms, past the instant at
       3.9 ms where the run at the default settings lost its spike. Its
       waveforms were not written, because the copied deck still ended its
       loop at 20 ms, so its edges were not checked against the definition.
       Changed: the transfer testbench's ring run now takes the startup
       testbench's solver line, and in the sign-off run of commit 64faa35 it
       reached B at all three corners, ff_hot included (section 11)
   * - P5
     - The dc-level loop rings: the mean of VB moves by 19.9 mV from one
       rotation to the next at tt, and VB spans 34.5 mV over seven rotations
       against the 20 mV of ``vb_ripple``.
     - major
     - changed: with the ring run at reltol 3e-4 and gear, VB spans 11.4,
       9.2 and 13.8 mV at tt, ss_cold and ff_hot and its mean moves by 3.4,
       4.5 and 1.3 mV, so most of the ringing came from the solver
       (sign-off run of commit 64faa35, section 11). ``vb_ripple`` is met
   * - P6
     - The replica OTA slews CR at its 10 nA tail after power-up, so VREP
       reaches 0.8 V 0.75 ms to 1.09 ms after the ramp starts, and the ring
       first fires at 1.2 ms to 1.9 ms. This wait counts in the settling
       figure.
     - minor
     - fixed: the start-up path of section 12.1
   * - P7
     - The SENSE net of neuron 6 climbs to ``ring_bias``'s pin and carries
       about 52 fF of wiring, against 10 fF to 23 fF on SENSE1 to SENSE5.
     - minor
     - open: not measured against the other stages
   * - P8
     - The ring exceeds the area row (48,026 um2 against 40,000 um2).
     - major
     - open: ``area`` is pending at 53,296 um2 (section 12.5)
   * - P9
     - With every OUT loaded by 200 fF instead of 100 fF, the extracted ring
       at tt rotates at 5.237 kHz against 5.219 kHz, with spike widths of
       47.9 us to 48.9 us against 48.1 us to 49.3 us, and settles after 12
       rotations against 13 (finding R1 of the plan review).
     - minor
     - closed: the OUT load does not move the ring's timing


--------------------------------------------
10  Review of the ring
--------------------------------------------

One reviewer with no part in the ring was given the specification, the plan,
the schematic netlists of the three cells and the measured figures of
section 9, and ran schematic checks of its own at three corners (loop gain
with the old and new CR, VREP start-up, DC maps of the network, the
neuron's transfer and reach, rail dips on ideal rails, solver settings on a
three-neuron chain and the tt ring to 4.5 ms, and the ss_cold ring from a
fully steered silent state to 5.5 ms). It ran nothing on an extracted
netlist, no mismatch and no supply other than 3.3 V. The findings and their
state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - C1
     - The loop's 180 degree point is set by the replica's internal nodes
       (534 kHz on the schematic with either CR), and the extracted cell
       oscillated at 155 kHz, below the new crossover of 172 kHz to 177 kHz
       at tt and ff_hot. 20 fF more on each of nine high-impedance nodes
       leaves about 10 degrees and 1.8 dB. A still VREP with nothing driving
       it does not show margin.
     - major
     - fixed: the extracted cell had -7.3 and -16.1 degrees at tt and
       ff_hot and held an oscillation of 2.4 mV. CR of four units behind a
       300 kOhm resistor gives 55.4, 97.7 and 47.7 degrees, held by
       ``replica_phase_margin`` (section 12.1)
   * - C2
     - The slow start of VREP takes about 7 of the 13 settling rotations at
       tt and about 9 at ss_cold.
     - major
     - fixed: a start-up path brings VREP within 5 mV of its level 0.12 ms
       to 0.22 ms after the ramp, held by ``vrep_start`` (section 12.1)
   * - C3
     - At full steering VB falls 352, 371 and 340 mV below VREP, against one
       packet's reach of 390 mV to 400 mV, 380 mV to 390 mV and 370 mV to
       380 mV (0.89, 0.96 and 0.91 of it, against the plan's 0.85), and in
       the ring each packet starts 75 mV to 100 mV below VB. A VINT swing
       above about 0.5 V at ss_cold loses the spike.
     - major
     - open: ITAIL RSH is not reduced yet (finding P2)
   * - C4
     - The seed's failure to restart at ss_cold was not reproduced on the
       schematic, where the seed fired at VREP + 42 mV and the ring returned
       to single-pulse mode. A neuron whose rail lies from about 10 mV below
       to 30 mV to 45 mV above its trip point rests at the trip, never fires
       and draws 0.13 uA to 0.42 uA.
     - major
     - open: the partly-on window is not measured on the extracted neuron
   * - C5
     - A dip of 1.4 mV on NB moves a firing by less than 0.05 us on ideal
       rails. With reltol 1e-3 the tt ring fired a neuron 0.43 median stage
       delays after its predecessor (MEM jumped 0.44 V in one 0.81 us step),
       and with reltol 1e-4 it did not. The early firings of finding P4 are
       most likely numerical.
     - major
     - changed: the startup deck and the transfer testbench's ring run
       share the studied settings (section 11). The VSINGLE trials still
       run at the default settings
   * - C6
     - No ring result has been shown to be independent of the solver's
       settings, so the loss of the spike at ss_cold, the missing restart and
       the early firings are unproven.
     - critical
     - changed: the startup deck runs at reltol 1e-4 with gear and a 0.5 us
       largest step, under which tt and ss_cold settled (section 9). The tt
       rate moved 1.1 % between the two settings. The transfer testbench's
       ring run and the VSINGLE trials still run at the default settings, and
       a convergence check (one corner with reltol and the largest step each
       divided by four, edges within 0.5 %) is not built. Changed: the
       convergence study of section 11 ran four settings at three corners,
       and the startup deck and the ring run now use the cheapest that
       passed. The VSINGLE trials are not covered
   * - C7
     - Six binding rows are pending in CI, and the plan's CI arithmetic is
       about 30 times too short. The inject runs and the ``second_spike``
       faults will be as long.
     - major
     - changed: the startup rows run in CI, 1,074 rotations of the extracted
       ring in 31 minutes on 8 cores (section 11). The inject runs and the
       faults are not built yet
   * - C8
     - B from a 30-rotation run ties the transfer rows to the start-up.
     - major
     - open: the testbench prints no figure at B without a single-pulse window
       of ten rotations, settled over two windows of seven
   * - C9
     - Cheaper simulation must keep tight tolerances and the full 45
       rotations.
     - minor
     - changed: the tolerance is set by the convergence study and the run
       length by the plan's ending rule, whose early end is compared with
       full runs (findings X1 and X3, section 11)
   * - C10
     - CB of seven units raises VB's ripple roughly as 1 / CB.
     - minor
     - measured: VB spans 34.5 mV at tt and 16.6 mV at ss_cold in the ring's
       own run, mostly from the loop's wander (finding P5). At the studied
       solver settings it spans 9.2 mV to 13.8 mV (section 11)
   * - C11
     - A neuron resting within 165 mV of its trip draws about 110 nA at
       ff_hot, against 10 nA to 30 nA below the M2 stage's step.
     - major
     - open: ``supply_current`` at ff_hot with mismatch and at 3.6 V is not
       run
   * - C12
     - The replica-to-neuron sigma is not reported, and the sigma behind
       ``seed_offset_b`` comes from 30 samples (about 13 % standard error).
     - minor
     - open


--------------------------------------------
11  Simulation cost
--------------------------------------------

The first drawn ring cost about 70 core-s a rotation on a busy machine, so its
startup rows ran outside CI (finding P1). The steps below bring one rotation
of the extracted ring at tt to 10.1 core-s, 3.4 times less than the landed
ring measured on the same machine at the same time, and put the startup
testbench back into ``signoff run`` at three corners and 30 samples.

Each cost figure comes from a 3 ms transient of the startup testbench's
circuit at tt on the extracted ``pulse_ring``, in ngspice 45 on one thread,
with four such runs at once on an otherwise idle machine of 8 cores. The
cost of a rotation is the run's CPU time over the 9 rotations of SENSE in
those 3 ms, which includes the wait before the first spike, as in section 5.3
of *amaxon Architecture*. The time points per rotation are counted between
the first and the last SENSE edge. The rows are listed below in the order in
which the steps were taken.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Netlist and settings
     - CPU (s)
     - core-s per rotation
     - accepted time points
     - points per rotation
     - against the landed ring
   * - landed ring (commit 747a4df), 184 resistor segments, reltol 1e-4,
       gear, sparse solver
     - 309.1
     - 34.3
     - 12,272
     - 1,035
     - 1
   * - one snake device per resistor (9)
     - 137.9
     - 15.3
     - 12,233
     - 1,032
     - 2.24 times less
   * - the same with KLU
     - 104.5
     - 11.6
     - 12,221
     - 1,030
     - 2.96 times less
   * - the same at reltol 3e-4, the setting that the convergence study chose
     - 90.9
     - 10.1
     - 9,465
     - 726
     - 3.40 times less

The rotation periods of the four runs agree within 0.1 us, so none of the
steps changed what the ring does. The target of 15 core-s a rotation is met
on this machine. Section 5.3 of the plan took its 70 core-s on a busier
machine, where the landed ring ran about twice as slowly as here, and on that
machine the same ratio gives about 21 core-s.

The changes of this section are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - Each resistor of ``ring_bias`` is one snake from Magic's generator,
       and the extracted ring holds 9 resistor devices instead of 184
     - one device per resistor (section 4)
     - extracted l within 0.003 % of the schematic L for all nine. Magic
       reads a snake as the fingers' lengths plus 1.20 um plus 0.13 um a
       bend, from seven generator runs. ``ring_bias`` is 30,339 um2 and
       ``pulse_ring`` 47,670 um2, against 30,783 um2 and 48,026 um2. DRC and
       LVS pass for the three cells
     - ``make extract``, sign-off run of commit 64faa35
   * - No string of unit transistors is drawn as one device
     - merge where the width bin, gate area and matching allow
     - the models bin by length as well as width (0.5 um to 0.6 um, 1 um to
       2 um, 2 um to 4 um, 8 um to 20.2 um), so every merged string changes
       its bin. Each MLIM1 string of three W 0.42 um, L 0.5 um units drawn
       as one L 1.5 um device (neuron and replica) narrowed the gain region
       from 182, 125 and 252 mV to 98, 78 and 115 mV at tt, ss_cold and
       ff_hot, lengthened tw from 1.56 to 1.61 td to 1.83 to 1.91 td and
       tw_ratio to 1.134 at ss_cold, and left VSINGLE 54 mV below VSEED
       at ss_cold. The change was taken back. Two parallel units make
       0.84 um, past the 0.75 um edge of the first width bin, and the
       four L 20 um units of MDN would need 80 um
     - transfer testbench on the merged build against commit 747a4df
   * - The ring runs at reltol 3e-4 with gear, and KLU solves the matrix
     - reltol and step chosen by the convergence study
     - see the study below. KLU gave the same accepted time points within
       0.1 % and the same periods as the sparse solver
     - convergence study, 3 ms runs above
   * - The startup testbench ends two rotations after ten rotations that
       meet the single-pulse definition with VINT moving at most 2 mV a
       rotation, or at 42, and prints its rotations and time points
     - section 8.2
     - 21 to 25 rotations for a sample that settles, against 45 before
     - sign-off run of commit 64faa35
   * - The transfer testbench's ring run ends by the same rule over 14
       rotations, at the startup testbench's solver line
     - section 8.2
     - 26, 27 and 28 rotations at tt, ff_hot and ss_cold, where it ran 30
       before at every corner
     - sign-off run of commit 64faa35
   * - The startup testbench is in ``signoff/pulse_ring.toml``.
       ``signoff/startup.toml`` and ``make startup`` are removed
     - section 5.3
     - the 33 startup runs and the three transfer runs took 31 minutes of a
       sign-off run on 8 cores
     - sign-off run of commit 64faa35
   * - A port track of the neuron that lies wholly under its MIMs runs out
       past them
     - not specified
     - the neuron with merged strings hid OUT, IN and SENSE under Cm, and the
       ring's router found no via stack to them. The drawn neuron is
       unchanged by the rule
     - ``make layout``

Steps that were tried and not kept are listed below, each measured as in the
first table on the landed netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Measured
   * - ``.option bypass=1``
     - 255.4 s against 255.3 s at reltol 1e-4, no gain
   * - largest step of 2 us at ngspice's defaults
     - 109.4 s against 141.1 s, but the ring carried only 7 rotations in
       3 ms against 9 and its spike stalled after 2.5 ms
   * - largest step of 2 us at reltol 1e-4 with gear
     - 249.9 s against 255.3 s, fewer accepted points and more rejected ones
   * - merged MLIM1 strings
     - 309.6 s and 1,277 points a rotation against 1,035, because the
       changed neuron rotated 8 % more slowly

11.1  Convergence study
=======================

``python3 benches/startup/study.py convergence`` runs each candidate
setting and the same setting with reltol and the largest step divided by
four, at the three corners, on the extracted ring of commit b9da8ab. The run
with the finer setting must give the same settle count, and the period, the
six stage gaps, the six spike widths and the supply current must each move by
less than 0.5 %. Each figure is the median, or the mean for the current, over
the whole rotations that both runs hold from the first OUT1 edge of their
windows. The largest move of each setting at each corner is listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - tt
     - ss_cold
     - ff_hot
     - Verdict
   * - reltol 1e-3, trapezoidal (ngspice's defaults)
     - stage gap 0.748 %
     - stage gap 1.122 %
     - settle 11 against 10, spike width 3.274 %
     - fails
   * - reltol 1e-3, gear
     - spike width 0.148 %
     - stage gap 0.174 %
     - spike width 0.711 %
     - fails
   * - reltol 3e-4, gear
     - stage gap 0.123 %
     - stage gap 0.077 %
     - stage gap 0.103 %
     - passes
   * - reltol 1e-4, gear (the landed deck)
     - stage gap 0.062 %
     - stage gap 0.048 %
     - stage gap 0.084 %
     - passes

Every setting used a largest step of 0.5 us, 0.125 us in its finer run,
and KLU. At ngspice's defaults the startup runs at tt and ff_hot did not end
early and ran 42 rotations. On the schematic ring at tt the defaults fell
into bursts in which neurons 2 to 6 fired 9 us apart, and no single-pulse
window formed (``--schematic`` run of the same study). The testbench keeps
reltol 3e-4 with gear, which in the 3 ms runs above cost 13 % less than
reltol 1e-4.

11.2  Startup and bias rows in CI
=================================

The sign-off run of commit 64faa35 (``signoff run signoff/pulse_ring.toml``
on 8 cores, 31 minutes, 222 core-minutes) gave the figures below. The
startup rows of the three corners are met, and so are ``vb_ripple``,
``seed_offset_b`` and ``folded_headroom`` at B, which the transfer
testbench's ring run now reaches at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - rotation rate, .meas and FFT (kHz)
     - 5.14, 5.15
     - 4.78, 4.82
     - 5.75, 5.75
     - 2 to 20, met
   * - supply current (uA)
     - 1.148
     - 0.793
     - 1.640
     - at most 2.0, met
   * - least spike amplitude (V)
     - 3.239
     - 3.114
     - 3.256
     - at least 2.5, met
   * - rotations to single-pulse mode, and rotations run
     - 12, 22
     - 14, 24
     - 10, 23
     - at most 30, met
   * - VB peak to peak at B, and the spread of its mean (mV)
     - 11.4, 3.4
     - 9.2, 4.5
     - 13.8, 1.3
     - at most 20, met
   * - seed offset DB (mV)
     - 47.9
     - 68.9
     - 42.6
     - at most 71.9, met
   * - VB at B below the firing point, and the gain there
     - 190.6 mV, 0.31
     - 156.3 mV, 0.11
     - 190.4 mV, 151.9
     - gain at most 1, missed at ff_hot

Of the 30 samples at tt, 17 settled within 30 rotations (10 to 16, median
12), and 13 reached no single-pulse window in 42 rotations (samples 4, 7, 9,
10, 14, 16, 18, 19, 21, 22, 24, 25 and 28). Sample 24 lost its spike at
5.0 ms, after 11 rotations, and did not restart by the 21 ms cap. Sample 6
settled after 13 rotations but ran to 42, because its last ten rotations
never met the ending rule. ``single_pulse_startup`` stays pending, and the
causes in the mismatch of the timing currents and the seed offset are the
subject of the next issue.

The runs of that sign-off that kept rotating took 10.0 to 17.2 core-s a
rotation with eight runs at once, 12.3 on average over all startup runs, and 993 startup and 81 transfer ring
rotations in all. The startup testbench's ``minutes`` of 31 covers its 42
rotations at 17.2 core-s on a machine 2.5 times slower, and the transfer
testbench's 20 covers its longest run of 421 s likewise. On two cores the
222 core-minutes of the sign-off run take about 115 minutes, past the
100 minutes that CI allows. A whole ``.ci/run`` on a clean clone of commit
b9d339f, tests and build included, took 40.5 minutes on 8 cores and
253 core-minutes, so about 127 minutes on two cores, with the same verdicts.

11.3  Findings of the third revision
====================================

The findings of *Design review of the plan*, section 5, that concern the
cost and the ending rule are listed below with the test or run that covers
each and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Finding
     - Severity
     - Test or run that covers it
     - State
   * - X1
     - A run that ends two rotations after ten regular periods can pass a
       dying ring, and a check on periods alone can end a run too soon.
     - critical
     - ``python3 benches/startup/study.py early --corner ss_cold`` and
       ``early --corner tt --samples 4`` (sample 4 fails), each against a
       copy of the deck with ``let early  = 0``
     - listed miss: the settle counts agree at ss_cold and at tt with
       samples 1, 2 and 4, and every other figure within 0.5 %, but sample 3
       at tt prints a settle count of 13 when it ends early and 12 when taken
       to 42 rotations, and at ss_cold the FFT rate is 4.817 kHz against
       4.784 kHz (0.70 %). Both come from the window, whose start and median
       period, and the span of the FFT, depend on how many rotations it
       holds. Sample 4 reaches no window either way. The runs took 406 and
       632 CPU-s at ss_cold, 2,277 and 3,204 at tt
   * - X3
     - A convergence check on every edge within 0.5 % of a stage delay can
       never pass.
     - major
     - convergence study of section 11.1, on the figures that the rows use,
       at three corners
     - built: reltol 3e-4 with gear passes, the defaults fail
   * - X4
     - The CI count of rotations left out the faults and jitter.
     - major
     - rotations printed by every ring run, CI time in the closing note
     - built for the startup and transfer testbenches: 1,074 rotations in
       31 minutes on 8 cores (section 11.2). The inject and jitter
       testbenches and the faults are not built
   * - X5
     - A run past signoff's 30 minutes fails its row on time alone.
     - major
     - each ring bench's ``minutes`` against its measured run time
     - built: startup 31 minutes against at most 12.0 minutes measured,
       transfer 20 against 7.0. Inject is not built

The figures of these runs give the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - Q1
     - At ff_hot the ring settles with VB 190 mV below firing, but the gain
       region reaches 222 mV below firing there, so the neuron's gain at B
       is 151.9 against at most 1. Before, no B was found at ff_hot.
     - critical
     - open: ``gain_at_steady_state`` is pending with this figure
   * - Q2
     - Most of the VB ripple and wander of finding P5 came from the solver:
       at reltol 3e-4 with gear VB spans 9.2 mV to 13.8 mV.
     - major
     - closed: ``vb_ripple`` is met at three corners
   * - Q3
     - The early end changes the rate and supply figures a little, because
       the ring's slow state still moves after VINT holds within 2 mV: on
       the extracted ring at tt, at reltol 1e-4, the rate moved by 0.22 %
       and the supply current by 0.36 % against the same run taken to 42
       rotations.
     - minor
     - measured: both lie inside the 0.5 % that the convergence study
       allows, and the settle count is the same
   * - Q4
     - The ring's router drew metal2 spacing errors or found no access for
       some neuron placements (the merged neuron from seeds 1 to 4 and 9 to
       20). The build's DRC or the router stopped each build.
     - minor
     - open: the drawn neuron of commit 64faa35 routes clean


--------------------------------------------
12  Start-up in every sample
--------------------------------------------

The changes below aim at single-pulse start-up in every mismatch sample. They
follow *Design review of the plan*, section 5, finding X2, and *amaxon
Architecture*, section 3, which ask for a seed offset of about zero at B and
for timing currents whose mismatch moves td or tw by at most 5 % (one sigma).
Schematic runs are ngspice decks on the kit's models at the three corners,
extracted runs are ``signoff sim`` on the extracted cells, and each run names
its commit.

12.1  Changes
=============

The changes made against the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Change
     - Plan
     - Measured
     - Run
   * - The seed current meets a copy of the steered current (NSD, eight
       units against NF's seven) at node Q, and only the remainder, never
       less than nothing, is passed through R1 from VB1 to VB and drawn back
       out of VB (MQ, MQP with cascode MQPC, MPQ, MPQS with cascode MPQSC,
       MQS). D is R1 times that remainder, so it falls from DA to zero at a
       knee 155 mV to 170 mV below VREP and stays at zero below it. VB1 is VB
       filtered by R1 and CB1 (three units, 0.15 ms)
     - D as its own current less a copy of the steered current through the
       same resistor, within 0.1 dV of zero at B
     - the linear fall left DB at 47.9, 68.9 and 42.6 mV at B, and VB1 at
       B only 5 mV below the seed's self-firing point at tt. With the clamp,
       D over the depth below VREP is 0.002, 0.006 and 0.001 under the
       SENSE train of the ring, and DA is 241, 256 and 230 mV
     - schematic bias runs of commit 0d36271 under the SENSE train and a DC
       sweep of VINT
   * - The two copies of the remainder are cascoded
     - not specified
     - without the cascodes MPQS sourced 8.28 nA against 7.49 nA in MQS at
       A, because their drains sat 1.1 V and 1.6 V away from their diodes,
       and VB at A lay 17.8, 18.4 and 17.1 mV above VREP. With them it lies
       1.8, 1.5 and 2.3 mV below
     - schematic DC sweep, commits ce1c2e0 and 0d36271 (finding R4)
   * - Each timing current is drawn as series strings of the bias
       reference's own unit, W 0.42 um and L 4 um: ISYN four strings of
       four pMOS, ILEAK two strings of four pMOS, IRST four strings of three
       nMOS
     - each drawn large enough for at most 5 % one sigma
     - the unit alone spreads 18 % to 26 % (pMOS) and 10 % to 13 % (nMOS)
       against its neighbour at a fixed gate voltage. A first trial of
       single long devices (four W 0.42 L 14 pMOS, W 2 L 12 and W 3.5 L 12)
       met the sigma but changed the mirror ratio with the corner, ISYN 5.06,
       7.94 and 4.17 nA at tt, ss_cold and ff_hot, so td fell to 19.2 us at
       ss_cold and tw/td rose to 1.92. The strings carry 5.51, 5.54 and
       5.53 nA (ISYN) and 7.05, 6.61 and 7.33 nA (IRST)
     - 24 mismatch samples of single devices at the bias's gate voltages at
       each corner; schematic transfer testbench of commits ce1c2e0 and
       ec41fc8
   * - The leak strings hold four units each, not five
     - ILEAK about 2.0 nA, set by tready
     - with five units tready/td was 3.36, 2.94 and 3.85, past the 3.5 of
       ``neuron_readiness`` at ff_hot. With four it is 2.95, 2.61 and 3.29,
       with tw/td 1.56, 1.67 and 1.50 and td 27.8, 31.8 and 24.2 us
     - schematic transfer testbench, ``build/sch_unit2_transfer``
   * - The neuron's layout weighs the wire on S1 and R1 like that on the
       membrane and spike nets
     - not specified
     - S1 stands at VDD between packets. With the four strings it carried
       22.8 fF of wiring, whose charge, about 60 fC, reached the membrane at
       each packet start (about 97 mV). In the extracted ring of commit
       0d36271, samples 1, 2 and 5 of the first five then fell into a mode
       in which neuron 1 fires about every 300 us and neurons 2 to 6 follow
       it within 3 us each. With the weight S1 carries 5.5 fF and R1 6.0 fF
       (15.1 fF before)
     - extracted neuron; startup runs of the sign-off run of commit 0d36271,
       stopped after 15 runs
   * - A start-up path (SP1, SP2, SD, SI) draws from AD2 while VREP lies low,
       so that AO charges CR, and turns itself off as VREP rises
     - not specified (finding C2)
     - VREP came within 5 mV of its settled value 0.84, 1.08 and 0.65 ms
       after the end of the supply ramp. With the path and the compensation
       below it does so after 0.16, 0.12 and 0.19 ms, and the path adds
       2.8 nA
     - schematic ring_bias with the supply ramp, before; extracted
       ``ring_bias`` of commit 32e9169, after
   * - CR is four units (6.3 pF) behind a 300 kOhm nulling resistor RZ
     - not specified (finding C1)
     - the replica loop of the extracted cell of commit ce1c2e0 crossed
       unity at 142.0, 22.7 and 152.8 kHz with -7.3, 82.0 and -16.1 degrees,
       and VREP held an oscillation of 2.4 mV peak to peak at 127 kHz after
       a kick. Now it crosses at 99.3, 18.0 and 86.9 kHz with 55.4, 97.7 and
       47.7 degrees. Half the OTA tail with five units reached 88, 95 and 81
       degrees but left VREP 0.44, 0.31 and 0.52 ms to settle
     - loop testbench's break at AF's gate on the extracted cell, commits
       ce1c2e0 and 32e9169
   * - The neuron is laid out in seven rows
     - a neuron of at most 2,500 um2
     - two columns of the grown neuron fit the width of ``ring_bias``, and
       ``pulse_ring`` took 53,064 um2 against 63,430 um2 with five rows
     - builds of commit cc9ffaa
   * - The neuron's placement search runs 13,000 steps
     - not specified
     - with 12,000 steps the ring held a metal2 hole of less than 0.14 um2
       that the kit's KLayout deck refused (m2.7), though Magic found none
     - ``signoff run --only drc`` on builds of commit 5f55425

12.2  Bias loops
================

The loop testbench measures both loops of ``ring_bias`` at each corner. The
replica loop is broken at the gate of its follower AF on the extracted cell,
with VINT held at B and SENSE low. The dc-level loop is taken in two parts,
the bias network from SENSE to VB in ``.ac`` at B, and the change of the
mean of SENSE with VB in two runs of six extracted neurons whose VB is held
5 mV either side of B, with one rotation of delay between them. Its figures
on the ring of commit ce1c2e0, which held the first trial of the timing
devices, are listed below (``signoff sim`` of the loop testbench at tt and
ss_cold). At ff_hot that ring reached no single-pulse window in the
testbench's closed run, so no figure was printed there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain from SENSE to VB at dc
     - -0.610
     - -0.761
     - none
   * - change of SENSE's mean per volt of VB
     - 1.538
     - 0.385
     - none
   * - dc-level loop gain
     - 0.937
     - 0.293
     - none
   * - gain margin at the -180 degree point
     - 18.7 dB at 832 Hz
     - 32.1 dB at 838 Hz
     - none

The dc-level loop's gain stays below 1, so it has no crossover and no phase
margin, and it is damped without a change. In the ring's own start at tt VB
fell by 222 mV and undershot its final level by 5.8 mV (2.6 %), against 5.2 %
from the two-part model. Its figures are printed in every sign-off run but
hold no row, because a loop gain below 1 leaves the phase margin undefined.
The replica loop's margins are held by ``replica_phase_margin`` (at least
45 degrees) and are given in section 12.1. ``vb_ripple`` and the seed offset
at B are measured by the transfer testbench in the sign-off run.

12.3  Mismatch of the timing currents
=====================================

The mismatch testbench holds two extracted neurons on one ``ring_bias``,
forces each membrane in turn and reads ISYN, IRST, ILEAK, IDOWN and the
firing point of each. The difference of the two neurons over root 2 is the
mismatch of one neuron against another, without the reference's share. Its
figures over 30 samples at tt on the extracted cells of commit ce1c2e0 (the
first trial, single long devices) are listed below, and the rows
``neuron_isyn_sigma``, ``neuron_irst_sigma`` and ``neuron_ileak_sigma`` hold
the strings of the present design to 5 % in every sign-off run. The nominal
ISYN of the testbench agrees with an operating point of the synapse devices
alone at the same PB within 0.013 %, and a test repeats that comparison on
the schematic of the strings.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - mean
     - sigma
   * - ISYN, one neuron against another (%)
     - -0.32
     - 3.93
   * - IRST (%)
     - 0.18
     - 3.37
   * - ILEAK (%)
     - 0.96
     - 4.04
   * - IDOWN (%)
     - -0.36
     - 3.05
   * - firing point (mV)
     - -0.60
     - 13.25

The strings give 3.9 %, 4.0 % and 5.0 % for ISYN, IRST and ILEAK in 24
samples of the devices alone at tt. In a train of packets on the schematic
neuron, ISYN 10 % higher moved td by -9.3 %, IRST 10 % higher moved tw by
-8.7 %, ILEAK 10 % higher moved td by -4.6 % and IDOWN 10 % higher moved td
by 1.3 %, so IDOWN holds no row. The firing point's sigma of 13 mV moves a
stage delay by about 6 % of a 200 mV gap and is left as it was.

12.4  Start-up
==============

The extracted ring of commit 5f55425 settled in every run made on it with
``signoff sim`` of the startup testbench: at tt after 12 rotations, at
ss_cold after 14 and at ff_hot after 10, and samples 1 to 7 at tt after 5 to
13 rotations. Its rate at tt was 5.51 kHz and its supply current 1.15 uA.
The largest stage gap over the median reached 1.28 and the least 0.52
(sample 7), both in the first rotations of the window, so the stage-gap rows
stay pending. In the clean-clone ``.ci/run`` of commit 05ec124 the ring
settled at tt after 12 rotations, at ss_cold after 14 and at ff_hot after 10,
and samples 1 to 30 at tt after 6 to 14 rotations. The least stage gap
reached 0.602 (sample 21) and the largest 1.217 (sample 22). The post script
printed no figure for sample 19, whose ring was in single-pulse mode, and
three errors voided other runs (section 12.4.1). Before the wire on S1 was
weighed (commit 0d36271), samples 1, 2 and 5 fell into the mode of section
12.1 in which neuron 1 paces the ring every 300 us.

In the clean-clone ``.ci/run`` of commit 7f57c4f (84 minutes on this
machine's eight cores, beside a second job at the lowest priority) the
verdict was SIGNOFF OPEN. The ring settled in all 30 samples at tt, after 6
to 14 rotations, and at tt, ss_cold and ff_hot after 12, 14 and 10. The
rate was 5.04 kHz to 6.59 kHz (4.996 kHz to 6.557 kHz by FFT), the supply
current 0.814 uA to 1.679 uA and the least amplitude 3.16 V. ``vb_ripple``
was 8.48 mV to 10.3 mV, ``seed_offset_b`` -0.0005 to 0.0015, the least
folded headroom 0.430 V, ``vrep_start`` 0.143 ms to 0.220 ms and the
replica's phase margin 48.1 to 97.9 degrees. The largest stage gap over
the median was 1.217 (sample 22) and the least 0.564, 0.602 and 0.608
(samples 19, 21 and 30), under the 0.65 of ``neuron_stage_gap_low``; at the
corners the gaps lay between 0.796 and 1.074. ``gain_b`` was 1.123 at
ff_hot. The mismatch testbench gave sigmas of 3.76 % (ISYN), 2.56 % (IRST)
and 5.76 % (ILEAK). Those unmet rows stay pending.

The second draw, ``signoff sim`` of the startup testbench at tt with 30
samples and ``--seed 100`` on commit 7f57c4f outside CI, is a score and not
a gate: 30 of 30 samples settled, after 8 to 13 rotations. Its least stage
gaps over the median were 0.646 and 0.649 (samples 8 and 4 of that draw)
and its largest 1.410 (sample 8). Samples 1 to 7 and the nominal run were
run a second time with ``--samples 7``, because their first runs, at the
lowest priority beside the clean-clone run, passed the testbench's
45 minutes and were stopped.

12.4.1  Errors of the CI run of commit 81f515c
----------------------------------------------

The project's CI run of commit 81f515c failed after 4,487 s on the first
three errors below, and the logs of the clean-clone ``.ci/run`` of commit
05ec124 on this machine hold all four. None came from the ring; each voided
a run or a figure.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Error
     - Cause and change
     - Test or run
   * - ngspice printed "2.93455e+210, 2 out of range for ^" in the startup
       run at ss_cold and in the transfer testbench's ring run at ss_cold,
       so every startup row at ss_cold and the bias rows there had no
       value.
     - The operating point at zero supply fell back to gmin stepping, whose
       Newton steps overflowed the body model of an xhigh_po resistor. The
       supply and IBIAS start from zero, so each ring run now starts from
       all nodes at 0 V (``uic``) in place of an operating point. On the
       extracted ``ring_bias`` of commit 7f57c4f alone, with SENSE low,
       VREP crossed 0.5 V within 0.02 us of the same time from ``uic`` and
       from the operating point at tt, ss_cold and ff_hot (51 us to 60 us
       after the start of the ramp), and 0.9 V within 0.3 us at tt and
       ss_cold (VREP settles at 0.89 V at ff_hot).
     - ``signoff sim`` of the startup and transfer testbenches at ss_cold
       on commit 7f57c4f: no error, figures below
   * - "indexing a scalar (batch_order)" in the ring run of sample 4 at
       tt, twice.
     - When one neuron alone fired between two SENSE edges, the ending
       script sorted a single value, and ngspice's sortorder gives a scalar
       that cannot be indexed. The edge was not recorded. A lone edge is
       now copied without sorting.
     - ``test_single_edge_between_two_sense_edges_is_recorded`` (fails on
       the script of commit 81f515c); sample 4 settled after 11 rotations
       in ``signoff sim`` on commit 7f57c4f
   * - The post script printed no figure for sample 19 at tt ("SENSE has 20
       rising edges in the window, which do not follow the 19 of neuron
       6").
     - The window started at neuron 1, 13.6 us after neuron 6, within half
       a stage delay (13.9 us), so SENSE's copy of that earlier edge fell
       inside the span searched while neuron 6's edge lay outside the
       window. SENSE is now followed from half a stage delay before
       neuron 6's first edge in the window to half a stage delay after its
       last.
     - ``test_sense_edge_just_before_a_window_that_starts_at_neuron_1``
       (fails on the script of commit 81f515c); on the data of the
       clean-clone run of commit 05ec124 sample 19 gives settle_rotations
       8, gap_low 0.563 and gap_high 1.114
   * - "1.21756e+200, 2 out of range for ^" in sample 21 of the mismatch
       testbench.
     - Every operating point of that testbench falls back to gmin stepping.
       The testbench now solves with KLU, which gave the same figures to
       seven digits on sample 21 without the overflow. Source stepping in
       place of gmin stepping gave ISYN 1.2 % lower, and with 50 steps
       other states of the bias network, so it was not taken.
     - decks of sample 21 with each solver, on the cells of the clean-clone
       run of commit 05ec124

``signoff sim`` of the startup testbench on commit 7f57c4f gave, at
ss_cold, 14 rotations to single-pulse mode, 5.04 kHz (4.996 kHz by FFT),
0.814 uA, 3.16 V, stage gaps 0.796 to 1.074 and ``vrep_start`` 0.143 ms; at
ff_hot 10 rotations, 6.59 kHz, 1.679 uA, 3.26 V, gaps 0.821 to 1.051 and
0.220 ms; at tt 12 rotations, 5.69 kHz and 0.180 ms; and in samples 1 to 4
at tt 11 to 12 rotations with gaps 0.723 to 1.135. Its transfer testbench at
ss_cold gave ``vb_ripple`` 8.48 mV, ``db_ratio`` -0.0005, the least folded
headroom 0.430 V, ``gain_b`` 0.031 and replica error 1.59 mV; the extracted
tw/td there was 2.002 and td over the schematic's 0.893, which keep the
neuron's rows pending.

12.5  Area
==========

``pulse_ring`` takes 53,296 um2 against the 40,000 um2 of ``area``, with six
neurons of 3,300 um2 and a ``ring_bias`` of 30,914 um2. The strings of the
timing currents add 38 unit devices to each neuron. The three attempts of
this issue are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - Result
     - Run
   * - Placement of the multi-unit devices of both cells as fingers, a
       longer neuron search, and router fixes for the grown neuron
     - ``ring_bias`` 32,787 to 30,266 um2, the trial neuron 3,043 to
       2,721 um2, ``pulse_ring`` 48,070 um2 with the trial neuron
     - builds of branch ``layout`` at commit 0c81631
   * - The neuron with its strings in seven rows instead of five, and the
       wire on S1 and R1 weighed
     - ``pulse_ring`` 63,430 to 53,064 um2, the neuron 3,635 to 3,300 um2
     - builds of commits cc9ffaa and 3a343f5
   * - Fewer megohms in ``ring_bias``: no divider (R2 of 47.5 MOhm from
       SENSE, VREF at 0.86 VREP, RS1 and RS2 2.5 times longer), R1 halved
       and CB1 of two units
     - 3,619 um (17 %) less xhigh_po and three MIM units less, with VB's
       ripple 12.7, 12.1 and 15.6 mV under the SENSE train; not built, as
       about 3,000 um2 cannot close a gap of 13,300 um2
     - schematic bias runs under the SENSE train

The row would need a ``ring_bias`` of about 17,000 um2 next to six neurons
of the present size. The 5 % rule of *amaxon Architecture*, section 3, and
the area of its section 5.2 cannot both be met with the present structure,
and the conflict goes back to the plan.

12.6  Findings
==============

Finding X2 of *Design review of the plan*, section 5, and the findings of
the reviewer of this issue's changes are listed below. The reviewer had no
part in the changes, was given the specification, the plan and the
schematics of commit cc9ffaa, and ran schematic operating points, DC
sweeps and 30 mismatch samples of the bias network and the timing devices.
It ran no ring transient.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - X2
     - A seed offset at B of dV / 2 minus four firing-point sigmas puts
       neuron 1's gap near the 0.65 of the margin rows.
     - major
     - changed: ``seed_offset_b`` holds DB over the gap that the ring
       settles to in the same run within 0.1, and the clamp of section 12.1
       takes D to zero below its knee. Covered by the transfer testbench at
       three corners and the stage-gap rows over 30 samples in the sign-off
       run
   * - R1
     - The seed and start-up figures first quoted came from the trial
       neuron.
     - critical
     - changed: the figures of sections 12.1 and 12.4 name the commit of
       the present neuron where they were measured on it
   * - R2
     - ``gain_at_steady_state`` is likely to fail at ff_hot, where B lies
       above the bottom of the gain region.
     - critical
     - open: pending, B is not deepened at ff_hot (finding Q1);
       ``gain_b`` 1.123 there in the clean-clone run of commit 7f57c4f
   * - R3
     - The clamp's knee lay 137 mV below VREP, at the self-firing depth at
       tt, so D was only 0 mV to 5 mV where the seed stopped firing on its
       own.
     - major
     - changed: NSD holds eight units and the knee lies 155 mV to 170 mV
       below VREP. No knee fits at ff_hot, where the self-firing depth
       (200 mV) reaches B; that goes back to the plan with finding Q1
   * - R4
     - Unequal drain voltages of MPQS and MQS raised VB at A by 18 mV.
     - major
     - fixed: cascodes MPQSC and MQPC, VB at A 1.5 mV to 2.3 mV below VREP
   * - R5
     - The shared references spread ISYN by 27 % and IRST / ISYN by 19 %
       from sample to sample in the schematic.
     - major
     - open: the reference branches MPB and MPBN are not enlarged
   * - R6
     - The stage-gap rows failed in the first rotations of the window,
       while VB1 still lagged VB.
     - major
     - changed: CB1 of three units (0.15 ms). The least gaps of 0.564,
       0.602 and 0.608 (samples 19, 21 and 30 in the clean-clone run of
       commit 7f57c4f) keep the rows pending
   * - R7
     - A restart after a lost spike may rest on an ordinary neuron firing
       on its own.
     - minor
     - open: no lost-spike testbench
   * - R8
     - CB1 now loads VB through R1.
     - minor
     - measured: the dc-level loop's gain margin, section 12.2
   * - R9
     - The area row is out of reach with the present neuron.
     - critical
     - open: section 12.5
   * - R10
     - Packet reach over the floor depth is under four sigma.
     - minor
     - open

12.7  Crossings
===============

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - ID
     - Finding and failing case
     - Severity
     - State
   * - K1
     - ss devices at 85 C with low resistors and capacitors fail the spike
       amplitude on OUT6; ff devices at 85 C with high resistors and
       capacitors fail the steady-state gain.
     - major
     - open: listed in pending
