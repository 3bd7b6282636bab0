Design review
=============

The plan of the forward-AGC stage went through two reviews before any of the stage was built, and
the changes made during the first schematic study went through a third. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A part
that is not built yet is named as such, and its case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Output resistance, not R_L, sets the range and the maximum gain. With M1 at 0.15 V V_DS
       and the direct path at L = 0.35 um the range was 15.4 dB at tt, 27 C, 1.2 V.
     - high
     - R_out enters the gain law and the sizing code. The direct path sits at the rail with
       L = 1 um, M1 is wide, and the outputs are held near 0.37 V.
     - The gain rows at all 30 points on the schematic in sign-off (range 25.1 to 32.9 dB);
       ``tests/test_sizing.py`` compares the law's maximum gain with ngspice.
   * - 2
     - The gain control works backwards: with the diode path on AGCP the gain rose with V_AGC,
       and benches placed by the pin table would measure HD3 at maximum gain.
     - high
     - The sense is defined on the steering pair (gain falls as V_AGC rises), and the gain post
       script fails a run where the higher-gain end is not the low end of V_AGC.
     - ``tests/test_measure_gain.py`` (a rising curve fails and names the end).
   * - 3
     - The output window is the cold ceiling against the hot floor: 27 mV of window with a fixed
       0.25 V target.
     - high
     - The steering pair left the output stack. The sizing code computes both bounds at all 30
       points with the characterised devices.
     - ``agc_primitives/sizing.py`` and ``tests/test_sizing.py``; the gain and supply rows at all
       30 points.
   * - 4
     - The AGC sweep moves the steering current, about 430 mV of open-loop CM shift at sf, -20 C,
       1.08 V.
     - high
     - The CM loop holds the output common mode; its tail is set through a current mirror so that
       it keeps its range at every corner (``doc/agc_stage.rst``).
     - cm_shift rows at 30 points (worst 6.9 mV) and under mismatch (worst 0.50 mV) on the
       schematic.
   * - 5
     - No row sees an unstable or wrongly started CM loop.
     - high
     - Locked rows startup_settle and cm_loop_overshoot.
     - The settle bench is not built yet; it has no issue filed yet. Pending under
       ``agc_stage:spec:startup_settle`` and ``agc_stage:spec:cm_loop_overshoot``.
   * - 6
     - The sign-off run does not fit in 60 minutes on two cores.
     - high
     - Ten mismatch samples, 41 control steps, few wide units (at most 100 um each), a measured
       run-time table.
     - ``doc/agc_stage.rst`` (Run time): 9 s a point on one core, 4.5 s of it loading models.
   * - 7
     - The quarter-width load may not fail gain_range.
     - medium
     - The design is not weakened. The fault is planted and the sizing code predicts the patched
       range at all 30 points.
     - The fault ``diode_quarter_width`` is caught in sign-off by gain_range at fs, 85 C, 1.08 V
       (23.5 dB), with 0.5 dB of margin; ``tests/test_sizing.py`` compares the predicted quarter-W
       range with ngspice at tt.
   * - 8
     - "One dummy dropped" cannot be planted through a record.
     - medium
     - The fault is a patch to the tiler.
     - The faults ``dummy_dropped_*`` in sign-off, one per primitive kind.
   * - 9
     - The direct-path noise term was half its value.
     - medium
     - Term corrected in the budget.
     - ``tests/test_sizing.py`` compares the noise at maximum gain with ngspice ``.noise``. The
       noise bench of the specification is not built yet (pending ``agc_stage:spec:noise``).
   * - 10
     - The output pole reaches into the 10 MHz rows.
     - medium
     - Rows measured at 10 MHz with 0.5 pF per output; the bandwidth row is a stretch row.
     - The gain bench; bandwidth 20.8 to 38.9 MHz on the schematic, recorded as unmet.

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
