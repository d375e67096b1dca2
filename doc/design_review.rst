Design review
=============

The plan was reviewed before design, and a second set of cases was worked through later. Each
finding below is kept with its failing case, its severity, the fix and the test or run that covers
it. Runs are ``signoff run signoff/dumlaw.toml`` on the schematic (no layout is drawn yet), at the
five corners of the specification unless a row names fewer.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - Folded current smaller than the squarers' 2 MHz signal current, cutting the PMOS cascodes
       off at 400 fF.
     - high
     - Folding sources 55 uA, 25 uA folds (the planned 45 uA left 3.6 uA at ss -40 C and rang).
     - Row ``fold_current`` (linearity bench, least folded current over the last cycles at 50 to
       400 fF, at least 3 uA) at every corner.
   * - R2
     - Positive common-mode loop through the squarers can latch at power-up.
     - high
     - Integrating CMFB on the NMOS load with its own MIM-bypassed sense resistors; output
       pull-down rescue when the load is starved.
     - Row ``pm_detector_cmfb`` (det_loop, Tian injection between the sense node and the CMFB
       input, so the squarer path stays inside the loop) and ``startup_powerup`` at every corner,
       which includes starts with cm and both outputs forced to vss and to vdd.
   * - R3
     - PMOS stacks do not fit at 1.62 V and -40 C.
     - high
     - Filter first stage with folding resistors; error-amplifier degeneration 0.1 V; PMOS
       cascodes in source-tied wells with a replica gate bias.
     - Rows ``filter_input_gain`` and ``filter_input_margin`` (filter_sweep, 0.85 to 1.35 V) at
       ss -40 C and ss 85 C; rows ``squarer_headroom`` and ``cascode_gate`` (det_loop, 400 fF) at
       ss -40 C.
   * - R4
     - Mismatch budget did not close.
     - high
     - Degenerated sources and loads, wide divider units. Not yet sized for the 3 % budget.
     - Row ``mismatch`` (30 seeds): missed, listed in ``signoff/pending``. The 300-seed run
       (``make mismatch300``) has not been run.
   * - R5
     - Polarity clamp latching small inputs and winding up.
     - medium
     - Clamp on the first-stage output o1a, tripping near Vo = -8 mV through a comparator, off
       otherwise.
     - Row ``startup_carrier`` at every corner; row ``startup_carrier_seeds`` (30 seeds at tt):
       missed, listed. Recovery at 20 fF (tt) and 50 fF (ss 85 C) from the clamp is not run as its
       own case; the leakage at Vo = +20 mV is not measured.
   * - R6
     - Cc below five gate capacitances at the fast corners.
     - medium
     - Cc = 12.6 pF.
     - ``tests/test_netlist.py`` (Cc at the low cap corner against 5 Cox W L with the ff oxide);
       ``cc_cgg`` printed by det_loop at every corner.
   * - R7
     - Benches too long for the CPU budget.
     - medium
     - Start-up runs up to 250 us, 0 and 20 fF only at tt, each level from its own operating
       point.
     - CPU times recorded in the README from the whole run.
   * - R8
     - Squarer overdrive margin at ff -40 C.
     - medium
     - About 15 uA a squarer.
     - Row ``overdrive`` at every corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - Common mode latched near vdd: squarers take the whole source current, the CMFB can only
       starve the load. Seen at ss 85 C (cm = 1.43 V). A pull-up on the first-stage outputs did
       not help, because the cascode drain-to-well diodes clamp them near na.
     - high
     - Output pull-down driven by a detector of a starved load.
     - ``startup_powerup`` takes the worse of the ramps and the forced-vss and forced-vdd starts,
       and a start whose output does not settle to a positive value within 30 % of 205 mV counts
       as never settled. Met at every corner.
   * - 2
     - CMFB error not cancelling in the output, and a mismatch figure that could leave it out.
     - high
     - The detector output is read as V(outp) - V(vgsq), so the cm error is in it. The CMFB
       integrates, so its static error is its own offset and does not move with the carrier.
     - Row ``mismatch`` (det200_mv = V(outp) - V(vgsq)): missed at 5.5 %, listed.
   * - 3
     - Zero-carrier start with negative E never tested.
     - high
     - Zero-carrier starts with about +-7e-4 V2 of imbalance (0.17 uA taken from na or nb), then
       200 fF.
     - ``startup_carrier`` takes the worst of the 50 fF start and both imbalanced starts; each must
       settle to a positive output within 30 % of its expected value. Met at every corner.
