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
     - model not built yet, row model_f0 open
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
     - row loop_cint (agc) at every corner; the run with k three sigma low is
       not built yet and stands in the open items
   * - 2
     - Model f0 checked at code 4 only, wrong at the other codes
     - not built yet: the model must take Rx, gains and delays at codes 0, 4
       and 15 and be compared with the tune bench at codes 0 and 15
     - open items
