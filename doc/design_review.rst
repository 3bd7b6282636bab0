Design review
=============

The plan of the forward-AGC stage was reviewed twice before any of the stage was built. The first
review's findings and the runs that cover them are entered here together with the stage schematic,
which is where they are first tested. Until then they stand in ``signoff/pending`` under
``review:*``.

Second review
-------------

The second review read the plan and the specification and simulated nothing. When it was entered
here the stage, its benches and its pin table did not exist, so none of these cases was run on a
circuit.
Cases 2 and 5 are numbers, and we recomputed them with short scripts under ``studies/``. The other
three are rules for benches and pins that are not built yet. Each rule is written below, and each
case stands in ``signoff/pending`` until the part that carries it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Rule for the part, or fix
     - Test or run that covers it
   * - 1
     - A stage that never starts (VICM reference stuck at zero current, pair off, outputs at VDD)
       passes the settle bench, because its output common mode is constant at once and the
       10 uA step gives a plain RC response. The other benches start from an operating point
       where ngspice finds the working state.
     - high
     - The settle bench compares the settled output common mode, VICM and supply current with the
       working operating point at each end of the control range, and fails the run when one
       differs by more than 10 mV or 10%.
     - Not built yet. Pending as ``review:dead_start``.
   * - 2
     - About 21 steps over a common V_AGC sweep leave five points in the central 20 dB. With the
       plan's weak-inversion law at -20 C (24 dB range, n V_T = 29 mV) the points read 0.73 dB of
       deviation where the continuous curve has 1.30 dB, because the largest error sits at the
       band edges between points.
     - high
     - The gain bench takes steps of 10 mV or less and its post script interpolates the curve to
       both band edges before the fit. In ``studies/linearity_sampling.py`` 10 mV steps alone still
       read 0.85 dB, while a cubic curve through the samples reads 1.30 dB from 10 mV steps and
       1.29 dB from 30 mV steps, so the interpolation is the part that matters.
     - ``studies/linearity_sampling.py`` (figures above, from running it). The gain post script
       ``measure/gain.py`` interpolates so, and its tests read 1.30 dB for this law from 10 mV
       steps (``tests/test_measure_gain.py``).
   * - 3
     - Only V_AGC = V(AGCP) - V(AGCN) is defined. At 1.08 V and -20 C the PMOS steering pair needs
       its conducting gate below about 0.48 V, so AGCN at VDD/2 starves the steering tail, and a
       grounded AGCN needs a negative AGCP for maximum gain at 85 C. A bench author picks a level
       that works and every row passes.
     - medium
     - The pin table states the permitted AGCP/AGCN common-mode range and the V_AGC end values.
       Every bench uses those end values, and the gain bench runs at both common-mode limits.
     - The pin table in ``doc/agc_stage.rst`` states the range, and the gain bench uses the end
       values. A run at both common-mode limits is not built yet. Pending as
       ``review:agc_common_mode``.
   * - 4
     - The overshoot of ``cm_loop_overshoot`` has no reference. Against the final shift a
       well-damped loop that first moves tens of millivolts and settles at 2 mV reads over 1000%;
       against the 60 mV open-loop shift a loop that rings through its final value reads about 0%.
     - high
     - Overshoot is the largest excursion past the final value on the side opposite the first peak,
       divided by the first peak's deviation from the final value. The settle bench's post script
       computes it so, with a test for a ringing and a well-damped response.
     - Not built yet. Pending as ``review:overshoot_reference``.
   * - 5
     - No run crosses the resistors against the transistors. At R_e = 360 ohm and I_q = 600 uA,
       both inside the plan's targets, the noise budget at 85 C totals 9.8 nV/rtHz. With the poly
       15% high (R_e = 414 ohm) it is 11.0 nV/rtHz, over the 10 nV/rtHz row.
     - high
     - The crossing runs include the kit's high and low resistor models at the slow and fast
       transistor corners for gain, noise and HD3, and a miss there is kept as a row.
     - ``studies/noise_budget.py`` (9.8 and 11.0 nV/rtHz; it gives the plan's 6.3 nV/rtHz at the
       plan's point). The crossing runs are not built yet. Pending under ``crossings:*``.
