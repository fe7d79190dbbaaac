=====================================
thaquadexciter design review findings
=====================================

1 Review of the plan
====================

The plan was reviewed by reading and hand calculation before any circuit was
simulated. The table below carries each finding with its severity, the fix that
the plan took, and the testbench row that covers it. Results are from the
schematic in the sign-off run of the CI, so the CI log holds the numbers; a row
that is not met stands in the open items with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - Reference topology with the loss across C1 and C1/C2 = 1.97 settles at
       Gt = 0.97 G1, f0 falls to 17% and stops at 1.5% ratio error
     - high
     - k = 0.6 on the Z2N output of exccii_a, 18% excess gain
     - rows f0 (osc) at every corner
   * - 1
     - f0 ratio of 3.49 at IC 0.4, before sinh and VMID losses
     - high
     - translinear devices at W/L 14 (NMOS) and 34 (PMOS), 48 um2 each
     - rows f0_ratio (tune) and rx_inversion (rx at codes 0 and 15)
   * - 2
     - C1 and C2 start at 0 V, the core runs into clipping at power-up
     - high
     - start-up hold of A, B and C_int with a seed on release, plus a
       watchdog that restarts the hold when A or B runs to a rail
     - rows function, settling (osc) and recovery (node A to either rail,
       0.1 V VMID step)
   * - 3
     - With Q lagging I the quadrature error reads -180 degrees
     - high
     - direct copies on both outputs, IO_Q leads IO_I
     - row quadrature (osc); measurement tests with Q leading I and a
       swapped pair
   * - 4
     - Integrator with the full error current needs a 34 nS stage and
       3.5 to 17.6 V on C_int
     - high
     - PTAT feed-forward, error current scaled by 1/100, two-sided trim,
       integral path held (and C_int returned to its start level) until
       the amplitude is up, tail limit of about 12 Ib
     - rows loop_stability and loop_cint (agc) at every corner
   * - 5
     - A model of scalar Rx, gains and C1/C2 reads about 10% high
     - high
     - one pole per path and node capacitances from AC block benches
     - rows model_f0, model_f0_code_0 and model_f0_code_15 (model bench at
       every corner, core extracted)
   * - 6
     - Rx mismatch of 4 to 5% at 15 to 25 um2 per device
     - high
     - 48 um2 per translinear device
     - row rx_mismatch (rx, 30 samples)
   * - 7
     - Y buffer and Z2P mirror of exccii_b lag 2 to 4.6 degrees
     - medium
     - Q output through a Y-node and X2-mirror replica in exccii_a
     - rows path_phase (pathphase) and quadrature (osc)
   * - 8
     - Start-up peaks of 4.9 to 13.5 times the settled amplitude
     - medium
     - fast-attack branch (gain 10 above 2 IREF instantaneous, 1.27 times
       the settled peak)
     - rows start_peak and node_a_excursion (osc)
   * - 9
     - IREF in the proportional path overshoots 23 to 27% on a step
     - medium
     - IREF in the integral path only
     - row loop_stability (agc) at every corner
   * - 10
     - Switched unit sources run in triode at ss_cold and 3.0 V
     - medium
     - code switching in bias_mirror, one unswitched source per branch
     - row headroom (headroom at ss_cold, 3.0 and 3.6 V); row thd (osc)
   * - 11
     - Body effect in the translinear loop makes Iq/Ib follow the
       temperature
     - high
     - diodes and X devices sourced at the Y and X level, PMOS wells on VDD
       as the NMOS bulks on VSS, so both halves see the same body effect
     - row rx_temperature (rx at -40, 27 and 85 C)

2 Second review
===============

Two further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 46 30 20

   * - #
     - Case
     - Resolution
     - Covered by
   * - 1
     - Feed-forward plus the standing proportional current can exceed the
       settled tail, so the integrator rails
     - held for the first cut: it railed at tt. Fixed by a PTAT offset source
       of 0.3 Ib into the tail node, which makes the trim two-sided, and a
       feed-forward of Ib/8
     - row loop_cint (agc) at every corner, and loop_cint_mismatch over the
       30 osc samples, which carry the spread of k; no separate run with k
       three sigma low is made
   * - 2
     - Model f0 checked at code 4 only, wrong at the other codes
     - the model takes Rx, gains and delays from block benches at codes 0, 4
       and 15 and is compared with the transistors at those codes
     - rows model_f0_code_0 and model_f0_code_15 (model bench)

3 Review of the first circuit
=============================

The first circuit that oscillated was read as netlists and run again whole,
with a harmonic fit of every osc run and 30 fixed-seed mismatch samples of the
osc bench at tt. The cases below were found there. Each names the run that
now covers it; results stand in section 5 of the README and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - DC latch under mismatch: one sample never oscillates, node B 34 mV
       above VMID, the DC of the X2 port read as amplitude and the tail
       raised past the DC-stability bound
     - high
     - DC servo ahead of the rectifier, largest tail under the bound
       (k2 = 2.2, limit of 4 Ib on the trim and fast attack)
     - locked 30-sample osc rows; recovery (IREF at a tenth for 300 us)
   * - 13
     - Arm comparator held in its low-amplitude state, C_int clamped at
       its start level, IO_I 242 nA
     - high
     - arm threshold at 0.45 of the target from 15 and 128 um2 devices;
       the filter node held at the IREF diode during the hold; start level
       of C_int near the settled trim, where the proportional path alone
       holds at least 0.7 of the target
     - amplitude_i_mismatch, amplitude_q_mismatch, loop_cint_mismatch
   * - 14
     - Amplitude spread of 13% from the 10 um2 copies of the integral path
     - high
     - 1/100 copies built as ten unit devices in series, 250 and 500 um2
     - amplitude_i_mismatch, amplitude_q_mismatch
   * - 15
     - Output DC up to 288 nA
     - medium
     - printed as dc_i_na and dc_q_na; stretch rows of 40 nA
     - output_dc_i, output_dc_q and their mismatch rows (stretch)
   * - 16
     - Amplitude centred 9 to 11% high
     - medium
     - cause found (copies of 2 um against 10 um length, see the design
       failure notes); unit copies and kR = 1.94
     - amplitude_i, amplitude_q at both supplies
   * - 17
     - Harmonics 3 to 6 on IO_I alone
     - low
     - cause found (design failure notes, entries 31 to 33): the switching
       input of the rectifier kicks back into the I mirror of exccii_b; a
       buffer that holds ZR still cut THD to 0.26% but moved the I path
       2.2 degrees against the drawn Q replica, and was taken back
     - thd, thd_typical (stretch)
   * - 18
     - Headroom read at one instant inside the start-up
     - low
     - minimum of VDS - VDSsat over the last 100 us of a 700 us run
     - headroom at ss_cold, 3.0 and 3.6 V
   * - 19
     - start_peak run only at the corner's own supply
     - low
     - row run at 3.0 and 3.6 V
     - start_peak
   * - 20
     - Leaf schematics without wires
     - low
     - every leaf cell redrawn with wires, signal from left to right, with
       unchanged netlists
     - LVS of the core (core configuration); netlists compared line by line
       before and after

4 Review of revision 3 (DC in the current domain)
=================================================

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A core DC servo at node B turns the current into C2 and moves IO_Q
     - high
     - no core DC servo is used
     - quadrature, path_phase
   * - 22
     - Output mirrors large enough for 30 nA of DC lag 13 to 27 degrees
     - high
     - output DC kept as a stretch row; the output mirrors of exccii_b
       grew 3 times in area only, with their replica in exccii_a
     - quadrature_mismatch, path_phase, core_quadrature
   * - 23
     - The amplitude budget left out the Q chain and k
     - high
     - Q replica mirrors 3 times larger, kQ retuned with C2
     - amplitude_q_mismatch
   * - 24
     - A core servo winds up during the start-up hold
     - medium
     - no core servo; the detector servo is local to the rectifier
     - settling, recovery
   * - 25
     - The landed tail limit lies above the DC-stability bound
     - high
     - k2 = 2.2 and a limit of 4 Ib on the trim and fast attack, with the
       proportional sink beside it
     - recovery, locked 30-sample osc rows

5 Review of revision 4 (the circuits of the five rules)
=======================================================

The changed plan (detector servo, tail limit, unit copies of the integral
path, arm threshold, output DC printed) was given with the specification to
one reviewer who had no part in it and worked by reading and hand
calculation, before the revision was simulated. Its five cases follow, with
the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The servo capacitor returned to the rectifier's bias node R (6.25 nA,
       about 11 Mohm) pushes 17 nA peak into it at 170 nA on ZR, cuts off
       the lower bias chain for part of each cycle and, with a DC of 130 to
       150 nA at start-up, pulls R down by 0.3 to 0.75 V
     - high
     - the servo capacitor and the pair's reference gate return to their own
       node RF, two diodes at 50 nA
     - rectifier_offset (rect, 30 samples); osc at every corner
   * - R2
     - Servo range of 32 IB is 155 nA at -40 C against up to 173 nA of DC at
       ZR in the worst sample at the tail limit
     - medium
     - tail of 48 IB (300 nA at 27 C, 233 nA at -40 C)
     - locked 30-sample osc rows; crossings
   * - R3
     - One series limiter of 3.25 Ib under the proportional, trim and
       fast-attack sinks squeezes every sink (incremental gain 0.42 to 0.48,
       three times the settled tail out of reach, damping ratio down to 0.6)
     - high
     - held in part: the first cut with the proportional sink inside the
       limiter overshot 21.8% on the IREF step and ran away at start-up at
       ss_cold (design failure notes). k2 went to 2.2, the limit to 4 Ib on
       the trim and fast attack alone, and the proportional sink stays beside
       the limiter
     - loop_stability (agc) at every corner; start_peak; recovery
   * - R4
     - Q/I spread of 4.5% sigma exceeds the 8.5% IO_Q budget at 3 sigma
     - medium
     - output mirrors of exccii_b and the Q replica mirrors 3 times larger;
       the k mirror was left, since its larger poles raised the settled loss
       by 60% and cut f0 by 7%
     - amplitude_q_mismatch
   * - R5
     - 1224 um2 of gate on IRECT puts its pole near 1.5 f0 and delays the
       fast attack
     - low
     - unit copies cut the gate area to 650 um2 (MR 50u/5u, fast-attack copy
       at half scale)
     - start_peak

6 Review of revision 5 (start-up and restart)
=============================================

Revision 5 changed the start-up and the amplitude loop only: the filter node
of the proportional path held at the IREF diode during the hold, a faster
bias start of the rectifier, a start level of C_int raised to 13.5u/8u with
the arm level at 0.45, the arm latch and the gating switches of the integral
path removed, and a watchdog on the filter node that empties the release
timer. The circuits had already been simulated at code 4 when the
specification and the changed plan were given to one reviewer who had no
part in them and worked by reading and hand calculation. Its four cases
follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The start level scales with the bias and the proportional gain does
       not, so at code 0 at ss_cold the proportional path alone holds the
       amplitude under the arm level and C_int stays clamped (about 140 nA
       by hand)
     - high
     - confirmed, 52 nA (tune at ss_cold, schematic, start level 13.5u/8u)
       and 167 nA with the start level back at 8u/8u. MOQ, a 0.7 copy of
       IREF into the tail, now cancels most of the settled proportional
       current, so the trim scales with the code
     - rows amplitude_code_0 and amplitude_code_15 (tune at every corner,
       extracted core): 340 nA at code 0 and 423 nA at code 15 at ss_cold
   * - R7
     - The proportional sink sits outside the tail limiter, so at code 0
       the tail passes 0.7 k2 G2 x 2nUT at 1.2 to 1.5 times IREF of
       rectified current, and by far in the rail-to-rail state
     - high
     - every sink and source of the loop now meets in one summing diode,
       and one limit source in series under the diode of the tail gate,
       copied 1:4 under the tail sink, holds the net tail at 11 Ib whatever
       the demand
     - row tail_bound (taillimit at every corner, codes 0 and 15) and rows
       tail_reach_code_0 and tail_reach_code_15 (tune at every corner)
   * - R8
     - The standing current into PF grows with the code and temperature
       while the arm reference does not, so at code 15 and 85 C the arm
       trips at 3% of the target and the clamp does nothing
     - medium
     - the standing current MPC was removed, since the hold precharges PF;
       the arm reference MA2 went to 1.5u/5u, about 0.25 of the target at
       every code
     - locked 30-sample osc rows (osc at tt, extracted core)
   * - R9
     - A restart by the filter-node watchdog holds for only 2 to 13 us,
       and the hold does not reset the rectifier's servo node
     - low
     - a restart latch empties the release timer once either watchdog
       trips, so every restart holds as long as the power-up, and the hold
       resets the servo (MSR), the filter node (MPS) and C_int (MC)
     - row recovery (recovery at every corner, codes 0, 4 and 15, with a
       VMID step and a pull on IRECT that trips the filter-node watchdog)

7 Review of revision 6 (IREF copy in the tail)
==============================================

Revision 6 added MOQ, a 0.7 copy of IREF into the tail, doubled the
proportional gain (MP3 40u/16u) and set the start level of C_int to 2.5
times BIASOK into a start-level diode equal to MT. The osc run at tt on the
extracted core had been made when the specification and the changed plan
were given to one reviewer who had no part in them and worked by reading
and hand calculation. Its three cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At code 4 the tail at the release is about 135 nA against a settled
       348 nA, while PF sits on the IREF diode and the proportional path
       lags by the 27 us of its log-domain filter, so the envelope grows
       by e every 10 us and peaks at about twice the target
     - high
     - the start level of C_int follows the settled trim's law (R12), the
       proportional path is precharged to a quarter of the target, and the
       arm is latched
     - row start_peak (osc at every corner and both supplies, extracted
       core)
   * - R11
     - MLIM runs in weak inversion in series with MT and the fast attack
       MF4, so TAILS sits near 37 mV, both devices run in triode, and the
       sum is S L/(S + L) rather than the smaller of the two: the start
       trim is 190 instead of 250 nA and the fast attack brakes only near
       2.2 times the target
     - high
     - MLIM was removed; MT and MF4 sink straight into the summing diode,
       and the limit acts at the gate of the tail sink, so every sink stays
       saturated
     - rows tail_bound and start_peak
   * - R12
     - The start trim follows the bias while the settled trim is about
       (alpha + 0.175) Ib - 1.3 IREF, so at code 15 at ff_hot the start
       trim lies 340 to 420 nA under the settled one and the start-up burst
       reaches 2.7 to 3.1 times the target
     - medium
     - the start level is a mirror of the bias less a share of IREF into a
       diode equal to the trim device, 0.95 BIASOK less 0.16 IREF. Code 15
       settles in well under 150 cycles at every corner, but peaks at about
       twice its target at ss_cold (design failures, entries 38 and 39)
     - locked rows settling, quadrature and THD at codes 0 and 15 (tune at
       every corner and both supplies); rows start_peak_code_0 and
       start_peak_code_15; open item start_peak_code_15

8 Review of the landed specification and of revision 4 of the plan
===================================================================

The landed design was reviewed again with a harmonic fit of every osc run and a
second draw of 30 mismatch samples, and sections 1.4 to 1.6 of the plan were
read against it. Its findings are numbered as in that review. The output
findings (26 and 31 to 33) belong to the revision of the outputs, and the power
pin of finding 36 to the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - IO_I carries 51 to 91 nA of DC with nominal devices, and -108 to
       +292 nA over the 30 samples; H2 follows the DC sample by sample
     - medium
     - not in this revision; the DC budget by source and the copy-side
       cascodes come with the outputs
     - rows output_dc_i and output_dc_q and their 30-sample rows (stretch,
       printed); open item output_dc
   * - 27
     - start_peak was left out of reach after three attempts on one knob,
       while the fixes of R10 to R12 were not tried
     - medium
     - R10 to R12 were taken (section 7); three further attempts at code 15
       are recorded in doc/attempts
     - rows start_peak, start_peak_code_0 and start_peak_code_15
   * - 28
     - At code 15 the start-up burst peaks at 3.6 to 5.1 times the settled
       amplitude and settles in 153 to 177 cycles; no row runs the start-up
       at codes 0 and 15
     - high
     - one net tail limit, the start level on the settled trim's law, the
       arm latch, and ML and MLI sized for the start window at code 15
       (design failures, entries 36 to 39)
     - locked rows settling, quadrature and THD at codes 0 and 15 (tune at
       every corner and both supplies); rows start_peak_code_0 and
       start_peak_code_15; open item start_peak_code_15
   * - 29
     - The planted Z1N fault moves k2 of the model but is caught on the rx
       bench alone
     - medium
     - row model_k2 on the k_2 that the model bench fits, and the fault
       z1n_mirror_width_model aimed at it
     - the faults of the sign-off run
   * - 30
     - This table said twice that the model was not built and named a k-low
       run that the open items no longer listed
     - low
     - sections 1 and 2 brought up to date
     - reading
   * - 31
     - The quadrature error of the samples has a mean of -0.38 and a sigma
       of 0.51 degrees, a capability of 1.08 against the 2-degree row
     - medium
     - not in this revision; the error is centred with the outputs
     - row quadrature_mismatch (osc, 30 samples)
   * - 32
     - No cascode or stack can hold an output diode's drain at the VMID
       level at ss_cold and 3.0 V
     - medium
     - not in this revision; cascodes go on the copy side
     - rows output_dc_i, output_dc_q, headroom and path_phase
   * - 33
     - The nominal DC of IO_I is about 2.2 times node A's DC current, so
       cascodes on the output halves alone leave about +70 nA
     - high
     - not in this revision; node A's DC current is nulled first
     - rows output_dc_i and thd_typical
   * - 34
     - A limit proportional to Ib cannot hold the tail between three times
       its settled value and the DC-stability bound at both code 0 and
       code 15, while MOQ, the offset and the feed-forward sit outside it
     - high
     - the limit now bounds the net tail, sources included, at 11 Ib; both
       ends are printed as conductances at codes 0 and 15
     - row tail_bound (taillimit at every corner) and rows
       tail_reach_code_0 and tail_reach_code_15 (tune)
   * - 35
     - A limit at the gate of the proportional sink would blind the
       filter-node watchdog, so after a VMID step into the rail-to-rail
       state the oscillator never restarts
     - high
     - the limit acts at the gate of the tail sink only, so PF and its
       watchdog copy MWF follow the rectified current at any amplitude
     - row recovery (codes 0, 4 and 15, VMID step and IRECT pull, every
       corner)
   * - 36
     - With EN low the hold would tie PF to the IREF diode and sink about
       50 nA from the supply
     - medium
     - not in this revision; there is no EN pin yet, and the power-down
       gates PF, FA and C_int to VSS when it is added
     - none yet

9 Review of revision 7 (one net tail limit, start trim, restart)
================================================================

Revision 7 put every sink and source of the loop into one summing diode
under one limit at the gate of the tail sink, set the start level of C_int
on the settled trim's law, latched the arm, and added a restart latch that
empties the release timer after a watchdog trip. The specification, the
changed plan and the changed netlists were given to one reviewer who had no
part in them and worked by reading and hand calculation, before the whole
sign-off run. Its four cases follow, with the fix and the run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The reach of the tail was counted in current. At code 15 the loss
       pair nears moderate inversion at the 7 Ib limit, so its conductance
       rises only 2.6 times while the current rises 3.7 times, 0.87 to 0.90
       of the three-times rule at every corner
     - medium
     - confirmed, 0.97 to 1.03 even at 9 Ib (tune at tt and ff_hot, both
       supplies). The tune deck sweeps a loss pair on a forced tail and the
       reach is read as a ratio of conductances; the limit went to 11 Ib
       (design failures, entry 40)
     - rows tail_reach_code_0 and tail_reach_code_15 (tune at every corner
       and both supplies) and tail_bound (taillimit, 0.57 to 0.81)
   * - R14
     - A VMID step that stops the oscillation without tripping a watchdog
       leaves C_int drifting down under the latched arm, and the regrowth
       overshoots to about 1.8 times the target
     - medium
     - confirmed at code 4 and tt, 60 us dead and a regrowth to 1.42 times
       the settled amplitude (recovery at tt, extracted core). A watchdog on
       PF at half the arm level, enabled once armed, restarts the oscillator
       through the hold (design failures, entry 41)
     - rows recovery and restart_hold (recovery at every corner, codes 0,
       4 and 15)
   * - R15
     - With the servo reset for the whole hold, a sample with a large
       output offset (+292 nA on IO_I) presents about 117 nA of rectified
       DC at the release, which arms the loop before the oscillation grows
     - medium
     - the servo reset ends when TMR passes about 0.75 V, halfway through
       the hold, so the servo nulls the offset of the output halves while
       A and B are still held (design failures, entry 42). The DC that node
       A's current adds at the release is not seen in the hold (R18)
     - locked settling rows and row start_peak_mismatch over the 30 osc
       samples at tt
   * - R16
     - The recovery deck still said that the arm clamp resets C_int, and
       the restart hold and the peak after each disturbance gate nothing
     - low
     - comment corrected; row restart_hold on the shortest restart hold
       against the power-up hold. The peak after a disturbance is not
       gated, because the rail kicks themselves set the envelope, and every
       dead oscillation now restarts through the power-up sequence, whose
       peak the start-up rows hold (at codes 8 to 15, since revision 8, the
       start boost or, where it cannot, the integral path regrows it once
       BOFF has fallen, R24 and R28)
     - row restart_hold

The fixes of R13 to R16 were given to a second reviewer who had no part in
them, again by reading and hand calculation, before the whole sign-off run.
Its three cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A start that never arms is never retried. ARM stays high, so the
       amplitude-lost watchdog is off and MC2 holds C_int on its level. At
       code 15 and ff_hot the start tail lies 0 to 30 nA under the critical
       tail, against a spread of about 40 nA (1 sigma), so a sample can stay
       dead for good
     - high
     - an arm timeout: a second timer TMR2, emptied by every hold and
       charged more slowly than TMR to a level near VDD, opens the clamp
       through MC3 in series with MC2 about four holds after the release
       (since revision 8 2.7 holds at codes 8 to 15, R21),
       without arming, so the integral path lowers the trim until the
       oscillation grows and arms. A first cut that armed the loop instead
       let the amplitude-lost watchdog restart the same dead start again and
       again, and one on TMR itself fired during the slow growth at code 15
       and ff_hot (design failures, entry 43)
     - a start level forced 21% high at tt (ML 4.6u), which stays dead
       without the timeout, settles in 125 cycles with a peak of 1.18
       (probes of the osc deck, extracted core); locked settling rows over
       the 30 osc samples, and since revision 8 the code-15 rows over the
       30 osc_hi samples (R20)
   * - R18
     - During the hold B is pinned to VMID, so the DC that node A's current
       puts on IO_I appears only at the release, and at code 15 and ss_cold
       about 120 nA of it reaches the rectifier as rectified DC and can arm
       the loop before the oscillation grows
     - medium
     - not in this revision; node A's DC current is nulled with the
       outputs (architecture, section 1.4), which removes the step
     - row start_peak_code_15 (tune at ss_cold); open item
       start_peak_code_15
   * - R19
     - signoff/pending still listed the parts that this revision builds and
       left out start_peak_code_15
     - low
     - brought up to date
     - reading; the sign-off run fails on a listed row that passes

10 Review of revision 8 (start boost at codes 8 to 15)
======================================================

Revision 8 added, at codes 8 to 15 only, a start boost that lowers the net
tail in proportion to the shortfall of the rectified current under half its
target, enabled about one hold after the release; an arm timeout 2.7 holds
after the release in place of 4.7; the amplitude-lost restart off once the
boost is enabled; and twice the rectifier bias with 0.04 BIASOK more start
level. The specification, the changed plan and the changed netlists were
given to one reviewer who had no part in them and worked by reading and
hand calculation, and its fixes to a second such reviewer, both before the
whole sign-off run. Their cases follow, with the fix and the run that
covers each; figures come from the whole sign-off run of the revision on
the extracted core unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Code 15, 30 samples at tt: four settled in 175 to 272 cycles, one
       restarted for good, one stopped ngspice
     - high
     - start boost, earlier arm timeout (design failures, entry 44)
     - code-15 sample rows (osc_hi)
   * - R21
     - The boost is capped, so a part whose start tail lies far above its
       critical tail may not grow under the boost alone and then waits for
       the arm timeout
     - medium
     - confirmed in part: such a part grows once the arm timeout opens the
       clamp, which at codes 8 to 15 now falls 2.7 holds after the release
       (MTHP weak)
     - row settling_code_15_mismatch, 25 to 116 cycles (osc_hi, 30 samples at tt,
       extracted core)
   * - R22
     - The earlier arm timeout, as first drawn, acted at every code, so at
       codes 0 to 7 it could open the clamp during a slow growth, the fault
       of design failures, entry 43
     - medium
     - MTHQ switched the strong MTHP2 in at codes 0 to 7, which kept the
       timeout about 4.7 holds after the release there until R27
     - rows start_peak_code_0 and start_peak (tune at every corner, both
       supplies), 1.000 to 1.003 at code 0 and at most 1.001 at code 4; settling and start_peak_mismatch at code 4
       (osc, 30 samples), 27 to 144
       cycles and a peak of at most 1.31
   * - R23
     - The revision had not been run at 3.6 V
     - low
     - the whole sign-off run holds the tune rows at 3.0 and 3.6 V
     - rows start_peak_code_15, tail_reach_code_15 and amplitude_code_15
       (tune at every corner, both supplies), peak 1.10
       to 1.53 (open at ff_hot, 3.6 V), reach 1.06 to 1.08, IO_I 400 to
       414 nA
   * - R24
     - At codes 8 to 15 the rectifier keeps PF above the amplitude-lost
       level with no signal, so that watchdog cannot see a dead oscillation
       there, and a restart rests on the boost
     - medium
     - confirmed by reading; the amplitude-lost restart is off there once
       BOFF falls, and a dead oscillation regrows through the boost or,
       where the boost cannot regrow it, through the integral path (R28)
     - rows recovery and restart_hold at code 15 (recovery at every
       corner), recovered at each, restart hold 1.40 to 2.08 times the
       power-up hold
   * - R25
     - With a gain of 12 the boost is capped by that floor at about 17 nA
       at code 15, while the added start level moves code 8, the lowest
       code with it, toward its critical tail
     - medium
     - boost gain raised to 36 (MBM 36u/4u)
     - osc_hi at code 8 over the 30 samples at tt, outside the rows:
       settling 20 to 128 cycles, quadrature -1.32 to +0.77 deg, THD 0.71
       to 0.90% (signoff sim at code 8, extracted core)

The start share of the fast attack (design failures, entry 45) was added
after both reviews and was not given to a reviewer.

11 Conditions of the documented figures
=======================================

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Figures stated without their bias sources (1 Gohm beside IPTAT and
       IREF) or supply ramp (10 us)
     - low
     - conditions named in the ports tables and datasheet sections 4, 8
       and 9
     - reading; a 5 ms ramp probe at ss_cold

12 Revision 9 (arm timeout at every code)
=========================================

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - Code 4, sample 15 at tt, under the arm level, waited for the
       4.7-hold timeout: 149 cycles after a ramp that VMID and bias follow
     - medium
     - 2.7-hold timeout at every code (design failures, entry 47)
     - row settling_ramp_mismatch (osc_ramp)
   * - R28
     - 1 ms ramp, codes 8 to 15, tt and ff_hot: the oscillation dies before
       the ramp ends; the boost does not regrow it, the integral path does,
       milliseconds later
     - medium
     - not fixed; ports tables, datasheet section 4
     - reading
