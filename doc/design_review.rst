Design review
=============

The plan of the forward-AGC stage went through two reviews before any of the stage was built, and
the changes made during the first schematic study went through a third and a fourth. The HD3
rework went through a fifth. The signed-off stage was then reviewed in a strip, and the interstage
network that came out of that went through a review of its own, as did the plan of the CM loop rework. The plan of the next release (the strip and its blocks) went through a review of its own before any of it was built. The benches built since (noise, settle, CM loop) and the larger
MCC (300/20, for phase margin) were not reviewed again. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part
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
     - The gain rows at all 30 points on the schematic in sign-off (range 25.6 to 31.0 dB);
       ``blocks/agc_stage/tests/test_sizing.py`` compares the law's maximum gain with ngspice (the law reads about
       3 dB low because of the device table, a listed miss).
   * - 2
     - The gain control works backwards: with the diode path on AGCP the gain rose with V_AGC,
       and benches placed by the pin table would measure HD3 at maximum gain.
     - high
     - The sense is defined on the steering pair (gain falls as V_AGC rises), and the gain post
       script fails a run where the higher-gain end is not the low end of V_AGC.
     - ``blocks/agc_stage/tests/test_measure_gain.py`` (a rising curve fails and names the end).
   * - 3
     - The output window is the cold ceiling against the hot floor: 27 mV of window with a fixed
       0.25 V target.
     - high
     - The steering pair left the output stack. The sizing code computes both bounds at all 30
       points with the characterised devices; it puts the target outside the window at fs,
       1.08 V, where the schematic still meets every gain row.
     - ``blocks/agc_stage/sizing.py`` and ``blocks/agc_stage/tests/test_sizing.py``; the gain and supply rows at all
       30 points.
   * - 4
     - The AGC sweep moves the steering current, about 430 mV of open-loop CM shift at sf, -20 C,
       1.08 V.
     - high
     - The CM loop holds the output common mode; its tail is set through a current mirror so that
       it keeps its range at every corner (``blocks/agc_stage/notes.rst``).
     - cm_shift rows at 30 points (worst 3.0 mV) and under mismatch (worst 0.67 mV) on the
       schematic.
   * - 5
     - No row sees an unstable or wrongly started CM loop.
     - high
     - Locked rows startup_settle and cm_loop_overshoot.
     - The settle bench in sign-off at all 30 points on the extracted netlist (start-up and CM
       step at both ends of V_AGC), and the CM loop bench's rows cm_loop_gain and
       cm_loop_phase_margin.
   * - 6
     - The sign-off run does not fit in 60 minutes on two cores.
     - high
     - Ten mismatch samples, 41 control steps, few wide units (at most 100 um each), a measured
       run-time table.
     - ``blocks/agc_stage/notes.rst`` (Run time): 9 s a point on one core, 4.5 s of it loading models.
   * - 7
     - The quarter-width load may not fail gain_range.
     - medium
     - The design is not weakened. The fault is planted and the sizing code predicts the patched
       range at all 30 points.
     - The fault ``diode_quarter_width`` in sign-off, caught by gain_range at one point (22.9 dB at
       fs, 85 C, 1.08 V); ``blocks/agc_stage/tests/test_sizing.py`` compares the predicted quarter-W range with
       ngspice at tt (the law reads low, a listed miss).
   * - 8
     - "One dummy dropped" cannot be planted through a record.
     - medium
     - The fault is a patch to the tiler.
     - The faults ``dummy_dropped_*`` in sign-off, one per primitive kind.
   * - 9
     - The direct-path noise term was half its value.
     - medium
     - Term corrected in the budget.
     - ``blocks/agc_stage/tests/test_sizing.py`` compares each term of the budget with ngspice's per-device noise,
       and the total with the noise bench at tt, 27 C, 1.2 V, within 1 dB; the budget with the
       tails', the direct path's or the sinks' drain noise doubled fails the comparison.
   * - 10
     - The output pole reaches into the 10 MHz rows.
     - medium
     - Rows measured at 10 MHz with 0.5 pF per output; the bandwidth row is a stretch row.
     - The gain bench; bandwidth 20.7 to 26.0 MHz on the schematic, recorded as unmet.

Second review
-------------

The second review read the plan and the specification and simulated nothing. When it was entered
here the stage, its benches and its pin table did not exist, so none of these cases was run on a
circuit.
Cases 2 and 5 are numbers, and we recomputed them with short scripts under ``blocks/agc_stage/studies/``. The other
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
     - ``blocks/agc_stage/measure/settle.py`` compares the three with an ``.op`` in every run of the settle bench;
       ``blocks/agc_stage/tests/test_measure_settle.py`` has a dead-start record (outputs at VDD) that must fail,
       and a copy of the deck with IREF never ramped failed on the stage.
   * - 2
     - About 21 steps over a common V_AGC sweep leave five points in the central 20 dB. With the
       plan's weak-inversion law at -20 C (24 dB range, n V_T = 29 mV) the points read 0.73 dB of
       deviation where the continuous curve has 1.30 dB, because the largest error sits at the
       band edges between points.
     - high
     - The gain bench takes steps of 10 mV or less and its post script interpolates the curve to
       both band edges before the fit. In ``blocks/agc_stage/studies/linearity_sampling.py`` 10 mV steps alone still
       read 0.85 dB, while a cubic curve through the samples reads 1.30 dB from 10 mV steps and
       1.33 dB from 30 mV steps, so the interpolation is the part that matters.
     - ``blocks/agc_stage/studies/linearity_sampling.py`` (figures above, from ``python3 blocks/agc_stage/studies/linearity_sampling.py``,
       which takes the interpolated figure from the gain post script itself). The gain post script
       ``blocks/agc_stage/measure/gain.py`` interpolates so, and its tests read 1.30 dB for this law from 10 mV
       steps (``blocks/agc_stage/tests/test_measure_gain.py``).
   * - 3
     - Only V_AGC = V(AGCP) - V(AGCN) is defined. At 1.08 V and -20 C the PMOS steering pair needs
       its conducting gate below about 0.48 V, so AGCN at VDD/2 starves the steering tail, and a
       grounded AGCN needs a negative AGCP for maximum gain at 85 C. A bench author picks a level
       that works and every row passes.
     - medium
     - The pin table states the permitted AGCP/AGCN common-mode range and the V_AGC end values.
       Every bench uses those end values, and the gain bench runs at both common-mode limits.
     - The pin table in ``blocks/agc_stage/notes.rst`` states 0.25 V +- 20 mV and the end values, which
       every bench uses. The rows gain_max_agc_cm, gain_range_agc_cm, gain_linearity_agc_cm and
       cm_shift_agc_cm run the gain bench at 0.23 and 0.27 V at all 30 points in sign-off.
   * - 4
     - The overshoot of ``cm_loop_overshoot`` has no reference. Against the final shift a
       well-damped loop that first moves tens of millivolts and settles at 2 mV reads over 1000%;
       against the 60 mV open-loop shift a loop that rings through its final value reads about 0%.
     - high
     - Overshoot is the largest excursion past the final value on the side opposite the first peak,
       divided by the first peak's deviation from the final value. The settle bench's post script
       computes it so, with a test for a ringing and a well-damped response.
     - ``blocks/agc_stage/measure/settle.py`` and ``blocks/agc_stage/tests/test_measure_settle.py`` (second-order responses of known
       damping either side of 25%, an overdamped one, a swing that returns to a small shift, and
       an ngspice RLC tank).
   * - 5
     - No run crosses the resistors against the transistors. At R_e = 360 ohm and I_q = 600 uA,
       both inside the plan's targets, the noise budget at 85 C totals 9.8 nV/rtHz. With the poly
       15% high (R_e = 414 ohm) it is 11.0 nV/rtHz, over the 10 nV/rtHz row.
     - high
     - The crossing runs include the kit's high and low resistor models at the slow and fast
       transistor corners for gain, noise and HD3, and a miss there is kept as a row.
     - ``blocks/agc_stage/studies/noise_budget.py`` (9.8 and 11.0 nV/rtHz; it gives the plan's 6.3 nV/rtHz at the
       plan's point). The crossing runs of every bench on the extracted netlist, 40 points
       (``blocks/agc_stage/notes.rst``, Crossings): noise at most 9.75 nV/rtHz (ff, resistors high,
       85 C, 1.32 V). The misses there are pending under ``crossings:``.

Third review
------------

The changes made during the first schematic study (NMOS source-follower loads, the CM loop setting
the steering tail through a current mirror, longer MQ and steering pair, the stated AGC common
mode) went to a reviewer with no part in them, with the requirements and the plan. The reviewer
rebuilt the circuit from the change note and ran it in ngspice. The CM loop through trim sources
that came out of it went to a fourth review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The CM loop oscillated at every corner: 19 to 60 dB of DC loop gain, unity gain at 7.5 to
       42 MHz, phase at unity gain -168 to -344 degrees; at tt, 27 C, 1.2 V the output common
       mode sat in a 1.09 V peak-to-peak limit cycle at 10 MHz after the supply ramp.
     - high
     - The loop now corrects the outputs through small trim sources (MTP1, MTP2) right at the
       outputs, with the steering tail fixed, a 200/20 NMOS capacitor on CMO to VSS, and the
       dominant pole at CMO (``blocks/agc_stage/notes.rst``).
     - Start-up and 10 uA CM-step transients outside sign-off at eight corner, temperature and
       supply combinations and both control ends: all settled. The settle bench now runs in
       sign-off at all 30 points.
   * - 2
     - HD3 at minimum gain read -38.1 to -39.9 dBc at every point at -20 C: x = i_sig/I_D was
       0.39, and the tails at 0.136 V of V_DS delivered 447 uA and raised the signal current.
     - high
     - Fixed by the HD3 rework (``blocks/agc_stage/notes.rst``): the loads now carry all of MQ's current,
       384 uA or more at the 30 points.
     - The hd3 bench in sign-off at all 30 points on the extracted netlist (worst -47.3 dBc;
       -46.2 dBc on the schematic).
   * - 3
     - At fs, 85 C the conducting steering device had only 26 mV of V_SD, so the other kept 1/60
       of the tail and the loads loaded each output with about 3.7 kohm: maximum gain 14.7 dB,
       linearity 1.98 dB.
     - medium
     - The four NMOS steering mirrors widened from 10 to 40 um.
     - The gain rows in sign-off at all 30 points: linearity at most 1.44 dB, maximum gain at
       least 18.6 dB.
   * - 4
     - The fault "diode-load W cut to a quarter" escapes: a source-driven NMOS in weak inversion
       has r_d near V_T/I_D whatever its width, and the quarter width kept 27.6 dB or more once
       fault 3 was fixed.
     - medium
     - The design is not weakened. On the present sizing the gain_range entry catches the fault at
       one point (22.9 dB at fs, 85 C, 1.08 V); a second entry plants the same patch against
       cm_shift and is a listed miss since the CM loop was strengthened. The library's load
       primitive must become an NMOS pair with a common drain and gate.
     - The fault entries ``diode_quarter_width`` and ``diode_quarter_width_cm_shift`` (a listed
       miss) in sign-off. The load pair is now a primitive kind (``loads``), with the ring, dummy
       and centroid faults planted on it in sign-off, and ``loads_n_4x22`` holds the stage's loads
       in its layout. The fault now cuts that record and the schematic alike.
   * - 5
     - The CM loop's DC gain at minimum gain and 1.08 V was 23.3 dB at fs, -20 C and 18.9 dB at
       fs, 85 C, below the 30 dB the plan asks for, because node A sat at 0.985 V and MQ had
       0.094 V of V_SD.
     - medium
     - The loop was rebuilt (fault 1). On the present loop the same point is still the worst.
     - The row cm_loop_gain of the CM loop bench at all 30 points: 22.3 dB at fs, 85 C, 1.08 V,
       a miss pending as ``agc_stage:spec:cm_loop_gain``.
   * - 6
     - The error amplifier's tail had 23 to 44 mV across it at ss and sf, -20 C, 1.08 V and gave
       2.1 to 3.6 uA of its 10 uA (with the reviewer's assumed sizes).
     - low
     - The error pair widened to 100/1. At sf, -20 C, 1.08 V its tail now has 0.1 V and gives
       6 uA, enough for the loop to hold the outputs within 5 mV of VOCM there.
     - An operating-point run outside sign-off at sf and ss, -20 C, 1.08 V.

The reviewer also found sound: the output headroom (M1 with at least 0.206 V of V_DS against a
V_DS,sat of at most 0.092 V at 1.08 V), the sense of V_AGC at all 30 points, the CM shift from the
DC sweep (at most 5.3 mV), noise at maximum gain (at most 8.1 nV/rtHz, before the trim sources)
and the supply current (1.05 to 1.11 mA).

Fourth review
-------------

The CM loop through trim sources went to another reviewer with no part in it, with the
requirements, the plan and both change notes. The reviewer rebuilt the circuit and ran all 30
points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - HD3 at minimum gain fails at all 30 points: -25.2 dBc at ss, -20 C, 1.08 V, -33.7 dBc at
       tt, 27 C, 1.2 V, at best -38.8 dBc. Each load gets only 185 uA at ss, -20 C, 1.08 V
       (x = 0.77), because the trim sources take 130 to 171 uA of I_q and MQ, with 0.167 V
       across it, gives 370 uA instead of 540 uA. The pair alone reads -52 dBc.
     - high
     - Not fixed. The loads need at least 3 Gm 50 mV at the worst corner, so the trim must source
       and sink (or the loop act on the steering current again, stably), the tails must be
       saturated, and MQ needs at least 0.25 V. This reworks the CM loop and the headroom again
       and needs its own review. Fixed by the HD3 rework, which went to the fifth review: the sinks
       take the excess of the steered current, so the loads get all of MQ's current, and MQ at
       L = 2 um keeps its ratio with 0.13 V across it.
     - The hd3 bench in sign-off at all 30 points on the extracted netlist (worst -47.3 dBc;
       -46.2 dBc on the schematic).
   * - 2
     - The CM loop's DC gain is below 30 dB: 8.2 dB at fs, 85 C, 1.08 V at minimum gain, 26.0 to
       27.0 dB at three other points; MEb leaves saturation and MQ is near triode.
     - high
     - MX widened to 16/1 (the reviewer measured 28.4 dB at the worst point with it). The HD3
       rework removed MX; the fifth review measured 17 to 53 dB of DC loop gain on the new loop.
     - The row cm_loop_gain at all 30 points (worst 22.3 dB at fs, 85 C, 1.08 V, minimum gain),
       pending as ``agc_stage:spec:cm_loop_gain``.
   * - 3
     - Phase margin 28.1 degrees (gain margin 5.8 dB) at ff, -20 C, 1.08 V with 1 pF per output;
       a 10 uA CM step undershoots by 45%; 0.3 pF at CMS drops it to 16 degrees.
     - medium
     - The compensation capacitor at three times its area with MX at 16/1 (the reviewer measured
       about 54 degrees).
     - Transients outside sign-off: the CM step no longer undershoots by more than 3 mV at the
       four corners run, and start-up now takes 4 to 5 us at ss, -20 C, 1.08 V. The present loop
       has its phase margin in the row cm_loop_phase_margin and its overshoot and start-up in the
       settle bench, both at all 30 points in sign-off.
   * - 4
     - The conducting steering device still has only 20 to 26 mV of V_SD at fs, 85 C, so MQ
       passes 4.8 uA into the loads at maximum gain (18.8 dB there against 20.2 to 21.4 dB
       elsewhere).
     - low
     - Not fixed; no row fails.
     - The gain rows in sign-off.

The reviewer found sound: start-up at all 30 points and both control ends (the slowest settled
1.61 us after the ramp on the loop before fault 3's fix), noise at maximum gain 6.38 to
8.32 nV/rtHz with the trim sources (they add at most 10% of the noise power), the trim sources'
range (26.8 to 171.4 uA, never at zero or out of headroom) and the supply current (1.003 to
1.069 mA, at most 1.09 mA during start-up).

Fifth review
------------

The HD3 rework (NMOS sinks at the outputs, the steering tail on its own mirror, MQ at 6400/2, the
R_L units lengthened, RZ in series with a smaller MCC) went to a reviewer with no part in it, with
the requirements, the stage notes and a change note. The reviewer ran the netlist at the 30
points with typical, high and low resistor models, with 40 fixed-seed mismatch samples at two cold
points, and measured the CM loop by Tian's method at the sink gates. There was no layout, so the
only parasitics were the junctions of the netlist and the bench loads. After the review, R_e was
lowered to about 214 ohm per side (RE units at 0.7 um), the sinks widened to 300/2 and MCC set to
220/20. The figures after those changes come from runs outside sign-off on edited copies of the
device list (not committed), and the gain and HD3 rows from ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - Noise at maximum gain with the resistor models high: 10.60 nV/rtHz at ff, 85 C, 1.32 V and
       over 10 nV/rtHz at 7 of the 30 points. With typical resistors 9.82 nV/rtHz. The sinks gave
       27% of the noise power there, the tails 26% and MP 24%.
     - high
     - R_e lowered to about 214 ohm per side, which cuts the tail, degeneration and every
       output-referred term. The overload 2 R_e I_q is still 147 mV against the 100 mV peak input,
       and HD3 improved (-46.2 against -45.3 dBc at ss, -20 C, 1.08 V). Runs afterwards read
       9.67 nV/rtHz at ff, 85 C, 1.32 V with resistors high.
     - The noise bench in sign-off at all 30 points with typical resistors (worst 9.13 nV/rtHz
       after extraction), and the crossing runs (at most 9.75 nV/rtHz with resistors high).
   * - 2
     - The sinks cannot source. At maximum gain each carries only I_MP + I_RL - I_q, 17.5 uA at sf,
       -20 C, 1.08 V with resistors high, and mismatch spreads it by about 11 uA. In 5 of 40
       samples there (4 of 40 at ss) both sinks were off and the output common mode sat 30 to
       107 mV below VOCM; one sample read 157 mV of CM shift in the gain bench.
     - medium
     - Not fixed. A larger standing sink current costs noise (fault 1), and a loop that can
       source as well needs another rework. The specification's mismatch rows run at tt, where
       the smallest sink current under mismatch was 57 uA.
     - Pending as ``review:sink_cutoff``.
   * - 3
     - CM shift 27.2 mV at fs, 85 C, 1.08 V with resistors low, and over 30 mV in 7 of 12
       mismatch samples there (worst 40.6 mV). MEb had 49 mV of V_SD at minimum gain and the loop
       gain fell to 14 dB. VOCM follows the sheet resistance, so resistors low lower the error
       amplifier's tail node.
     - medium
     - The sinks widened from 200/2 to 300/2, which lowers CMO. The same point without mismatch
       then read 19.2 mV. The mismatch case was not run again.
     - The crossing runs: CM shift 20.4 mV at fs, 85 C, 1.08 V with resistors low, met; the CM
       loop gain there is 19.1 dB, pending as ``crossings:cm_loop_gain``. The mismatch case was
       not run.
   * - 4
     - MQ leaves saturation at fs, 85 C, 1.08 V with resistors high (110 mV of V_SD against
       151 mV of V_dsat), and the loads drop from 449 to 397 uA. HD3 there is -48.1 dBc, and the
       worst point with resistors high was -43.3 dBc (fs, -20 C, 1.08 V).
     - low
     - Not fixed; no row fails. VOCM rises about 45 mV with the resistor models high, which takes
       back what the shorter RO gave.
     - The crossing runs: HD3 at most -44.0 dBc (fs, resistors high, -20 C, 1.08 V).
   * - 5
     - The AGC common mode has no tolerance. At fs, 85 C, 1.08 V the linearity reads 1.50 dB with
       the AGC pins at 0.22 V common mode and 1.94 dB at 0.20 V, because the conducting steering
       device has only 14 mV of V_SD at the control ends.
     - low
     - The pin table states 0.25 V +- 20 mV. At 0.23 V the same point reads 1.31 dB.
     - The rows gain_max_agc_cm, gain_range_agc_cm, gain_linearity_agc_cm and cm_shift_agc_cm at
       all 30 points and both ends of the range in sign-off.
   * - 6
     - Thin headroom in bias devices: MEt in triode at sf, -20 C, 1.08 V (6.6 of 9.4 uA), MST with
       123 mV against 109 mV of V_dsat in mid-sweep there, and MT1 with 127 mV against 136 mV at
       ss, 85 C, 1.08 V with resistors low.
     - low
     - Not fixed; no row fails.
     - The gain rows in sign-off at all 30 points.
   * - 7
     - The bandwidth fell to 15.9 MHz at ss, 85 C, 1.08 V (13.7 MHz with resistors high), from
       20.7 MHz, because R_L rose to 12.5 kohm.
     - low
     - Not fixed. The bandwidth row is a stretch row and was already unmet.
     - The bandwidth row in sign-off.

The reviewer found sound: every gain row at the 30 points and all three resistor corners
(maximum gain at least 15.8 dB, range at least 28.4 dB, linearity at most 1.05 dB), HD3 at most
-43.3 dBc over the three resistor corners, M1 saturated with the minimum-gain swing (at least
130 mV of V_DS against 61 mV of V_dsat), the sinks never at zero without mismatch (35 to 266 uA
per side), a phase margin of at least 48.6 degrees with 1 pF per output (43.9 degrees with
resistors high) and a gain margin of at least 10.3 dB, start-up within 2.90 us after the ramp
(4.06 us with resistors high) in 180 runs with no dead start, and at most 9.2% of overshoot after a
10 uA CM step (14.6% with resistors high). These figures are for the circuit before the changes
named above. After them, the transients outside sign-off read at most 13.9% of overshoot and
start-up within 3.06 us with typical resistors at all 30 points, and at most 18.3% and 4.35 us
with resistors high at the six points run.


Findings after layout
---------------------

The stage's layout was not reviewed. The study below was run on it with no reviewer, and its
finding is kept here with the others because it is open in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix or reason
     - Test or run that covers it
   * - 1
     - Sign-off extracts capacitance only. Magic's extraction with wire resistance (118,699
       resistors) read, at fs, 85 C, 1.08 V with the AGC pins at 0.23 V common mode, 1.543 dB of
       linearity against the 1.5 dB row (1.39 dB without resistance), 0.94 dB less maximum gain
       and 1.0 dB less range. At 0.25 V common mode it read 1.18 dB, 0.90 dB less maximum gain and
       0.97 dB less range.
     - medium
     - Not fixed. The resistance is not in sign-off, because one gain run on that netlist takes
       about an hour on one core. The loss is at the maximum-gain end. Where the resistance
       that causes it sits was not traced.
     - The gain deck with that netlist, run once outside CI (``blocks/agc_stage/notes.rst``, Layout).
       Pending as ``review:wire_resistance``.


The signed-off stage in a strip
-------------------------------

The stage as landed went to one reviewer with the requirements, the design notes and the pending
list, who worked cases on the folded extracted netlist with typical resistors and a random
mismatch draw at the crossing corners. The numbering follows the architecture's review table. Each
finding is now covered by a bench or row of our own, and what misses stands in
``signoff/pending``; the circuit was not changed, since the next issue reworks it against these
benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 11
     - An identical stage cannot be driven by this one: outputs at 0.29 to 0.38 V, inputs needing
       0.58 to 0.77 V. Two stages wired output to input at tt, 27 C, 1.2 V left the second stage's
       tail at 0.5 mV and its gain at -10.6 dB, with its output common mode still at VOCM.
     - high
     - The interstage network ``agc_couple`` (coupling capacitors and bias resistors from the next
       stage's VICM), a cell of its own with its own review (below). The pin table states the input
       common-mode range, VICM - 20 mV to VICM + 40 mV.
     - The two-stage bench's rows two_stage_gain_max, two_stage_gain_range, two_stage_tail_vds
       (at least 121.8 mV) and two_stage_ocm at the 30 points; ``blocks/agc_stage/studies/input_cm.sp`` for the
       range.
   * - 12
     - Start-up misses 5 us inside the control range: 5.94, 9.04 and 11.18 us at V_AGC of -0.05,
       -0.1 and -0.125 V at sf, -20 C, 1.08 V.
     - high
     - Not fixed here; the CM loop rework takes it up.
     - The start-up bench's rows at nine values of V_AGC: 11.19, 9.12 and 5.90 us there, pending
       as ``startup_settle_m125``, ``_m100`` and ``_m050``.
   * - 13
     - The next stage's input is about four times the 0.5 pF bench load; with it the low-AGC
       common-mode linearity read 1.605 dB at fs, 85 C, 1.08 V.
     - high
     - Every bench now loads each output with the next stage's input through the network, and
       drives the pins through one.
     - Every row in sign-off: gain_linearity_agc_cm 1.667 dB there, pending; every locked row met.
   * - 14
     - A full-range V_AGC ramp in 10 us throws the output common mode from 0.130 to 0.573 V at tt,
       27 C, 1.2 V.
     - high
     - Not fixed here. The pin table states the fastest ramp that the stage accepts, 100 us.
     - The ramp bench's row ramp_cm (381 mV at worst, pending) and ``blocks/agc_stage/studies/ramp_speed.toml``
       (27.5 mV at worst for 100 us).
   * - 15
     - The supply row holds only with an exact IREF: 1.537 mA at fs, 85 C, 1.32 V with 22 uA.
     - high
     - The pin table states IREF's band, 18 to 22 uA, and every locked row is a row of our own at
       both ends of it.
     - The ``_iref`` rows: supply_current_iref 1.537 mA there, pending; the others met.
   * - 16
     - Mismatch at the cold crossings with the resistor models high takes the CM loop out of
       control (several samples in 20 with loop gain below unity).
     - high
     - Not fixed here; the CM loop must source as well as sink, which is the next issue's rework.
     - Pending as ``review:sink_cutoff``. The specification's mismatch rows run at tt, and no
       mismatch run at the crossings was made here.

The interstage network
----------------------

The network's plan (the section Interstage network of the stage notes, before its budget was
measured) went to a reviewer with no part in it, with the requirements and the architecture's
section "In a strip". The reviewer ran the planned network, its plate estimated as 0.9 pF, between
extracted stages (stage, network, stage, network, stage) at the 30 points, both ends of V_AGC and
IREF of 18, 20 and 22 uA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - In a strip the second stage settles past 5 us at 12 of 91 cases, 6.93 us at worst (sf,
       -20 C, 1.08 V, V_AGC = 0). The first stage's output overshoots while it starts, and the
       capacitor carries that onto the second stage's input, which recovers through R_b. The
       plan's claim of about 4 us for the inputs to reach VICM is wrong: 4.8 to 8.6 us.
     - high
     - Not fixed in the network. R_b of 10 to 42 kohm and C_c of 6.7 pF moved the second stage's
       start-up there by at most 0.11 us, because the first stage's own start-up (about 4.5 us)
       sets it. The CM loop rework takes it up. The plan's claim was corrected.
     - The two-stage bench's row two_stage_settle: 5.73 us at sf, -20 C, 1.08 V, pending.
   * - 2
     - The bias resistors' noise was budgeted from an ideal source. With a stage driving the
       network, the node impedance at the next stage's pins is 2.1 to 3.2 kohm and the noise 2.15
       to 2.77 nV/rtHz, against the 1.5 nV/rtHz budget.
     - medium
     - The figure is now taken with a stage driving the network, from the resistors' own shares of
       ``.noise``, and budgeted at 3 nV/rtHz, which keeps a stage at its 9 nV/rtHz within the
       10 nV/rtHz row.
     - The row interstage_noise: 2.28 nV/rtHz at worst; ``blocks/agc_couple/tests/test_measure_interstage.py``
       against a hand calculation.
   * - 3
     - C_c is 11.3 to 17.1 pF over the points, and at sf, -20 C it changes by 14.2% for 100 mV,
       against the 12% budget taken at tt, 27 C. A linear capacitor of the same value moved HD3 at
       the next stage's input by at most 0.2 dB at 600 mV peak.
     - low
     - Not fixed; the budget stays and the miss is listed.
     - The row interstage_cap_change: 13.7% at worst, pending.
   * - 4
     - With the network as load the maximum-gain bandwidth falls to 6.3 to 11.2 MHz, so the
       maximum-gain row depends on the plate, then an estimate.
     - low
     - The layout's plate is 0.874 pF against the 0.9 pF estimate.
     - The row interstage_plate; gain_max in a strip 13.9 dB at worst.
   * - 5
     - Figures in the plan were wrong: VICM is 0.638 to 0.773 V, the load per side 2.26 to 2.39 pF
       and 48 to 67 uS, the network's cost in maximum gain 2.04 to 3.46 dB, and the gain from one
       stage's input to the next 12.9 to 16.2 dB.
     - low
     - The stage notes give the measured figures.
     - The interstage bench's ``load_pf`` and ``load_us``; the Results of the stage notes.
   * - 6
     - One stage draws 1.537 mA at fs, 85 C, 1.32 V with IREF at 22 uA.
     - medium
     - Not fixed here; it is the stage's, not the network's (finding 15 above).
     - The row supply_current_iref, pending.

The reviewer found sound: the next stage's input at VICM exactly at all 180 DC cases, the input
pair with at least 76 mV of V_DS beyond V_DS,sat, the n-well between 0.26 and 0.41 V and no
junction forward-biased in any run, the loss at 10 MHz (0.69 to 1.25 dB at maximum gain, 0.39 to
0.64 dB at minimum), the high-pass corner (178 to 355 kHz), the stage's rows with the network as
load (maximum gain at least 13.41 dB, range at least 25.95 dB, linearity at most 1.15 dB at fs,
85 C, 1.08 V), HD3 unchanged by the network (-47.6 dBc at worst), and the CM loop with the network
as load (at least 48.0 degrees of phase margin, 2.2 degrees less than with 0.5 pF). The tails had
as little as 3.8 mV of V_DS beyond V_DS,sat at ss, 85 C, 1.08 V with 18 uA, with or without the
network. The reviewer did not run mismatch, the V_AGC ramp or noise at 12 dB of reduction.


The CM loop rework
------------------

The rework's plan (the section CM loop rework of the stage notes, as first written, before its
trade table and the runs of RZ) went to a reviewer with no part in it, with the requirements and
the plan. The reviewer built a model of the plan's first candidate from its device list: two
stages in a strip, each on its own supply and IREF, the network at each input, 1.2 pF per side
after the second stage, and 0.74 pF on each output and 2.3 pF on node A for the wiring. It ran DC
sweeps of V_AGC at the five process corners at -20 and 85 C with the resistor models typical and
high at 1.08 V and typical and low at 1.32 V, the gain at 10 MHz, the loop gain by double
injection at both ends of V_AGC, start-up at V_AGC = -0.4, -0.1 and +0.3 V, 10 us ramps of V_AGC,
and 40 mismatch seeds at each of four conditions. It did not run HD3, noise, the linearity fit,
two-stage settling, the CM step or extraction. Its model read within 0.2 dB, 0.01 us and 0.001 mA
of three of the plan's figures.

The plan as reviewed gave the network's capacitor as 20/5 per side, where it is 1000/5 in 50
units, and did not give the pins' conditions, so the reviewer took an AGC common mode of 0.30 V
and V_AGC from -0.4 to +0.3 V. Its network loaded the stage far less than the real one, and lost
about 22 dB between one stage's output and the next one's pin, about what a single 20/5 unit
(0.27 pF) into the next stage's 2 pF loses by hand calculation (-18.5 dB) before the bias
resistors' share. Both were corrected in the plan. The last column named, before the build, the
row or run that would cover each finding. The rework is now built (866c9e1), and each entry ends
with what that row or run read on it after extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - In mid-range at the cold, slow-nfet points the steering tail MST runs short of V_SD, the
       steered sum dips below the fixed tail and MTC runs dry. At sf, -20 C, 1.08 V, 20 uA, the
       resistor models high and an AGC common mode of 0.35 V: MST 27.7 uA at V_AGC = 0 against
       48 uA nominal, MTC off, CMO at 0.022 V, the output CM 72.5 mV low and the gain
       non-monotonic. At 0.30 V the worst of 40 seeds left MTC 24.9 uA, at 0.32 V 7.0 uA.
     - high
     - The AGC common mode of 0.35 V and 0.32 V is outside the pin table's 0.23 to 0.27 V, which
       the plan now states. At 0.23 and 0.27 V without mismatch our gain bench read at most
       0.88 mV of CM shift at sf, -20 C, 1.08 V with the resistor models high, on the schematic
       of the first candidate with RX 37 um, RO 60 um and RZ 0.5 um. With 40 mismatch samples
       of seed 1623 there at 0.25 V (``signoff sim blocks/agc_stage/studies/crossings.toml gain --schematic
       --corner sf_rhigh --at vdd=1.08 --at temp=-20 --samples 40 --seed 1623``), the CM shift
       was at most 1.01 mV (1.40 mV at 22 uA) and the range at least 28.03 dB (27.06 dB at
       18 uA), so no sample lost the loop.
       The build sizes the fixed tail from the smallest steered sum there under mismatch (plan,
       open point 7).
     - The 40-sample runs of the gain, settle and CM loop benches at the crossing corners (the
       rework's fifth deliverable), and the ``_agc_cm`` rows at 0.23 and 0.27 V. Built: the fixed
       tail stayed at 300/0.5, and MTC1 carries at least 96 uA at the 30 points without mismatch
       (sizing report). The ``_agc_cm`` rows hold (cm_shift_agc_cm 1.8 mV at worst). In the
       40-sample runs at sf with the models high, -20 C, 1.08 V the CM shift was at most 1.15 mV
       and the loop gain at least 42.0 dB, so no sample lost the loop; MTC's own current under
       mismatch was not printed (stage notes, CM loop rework, Mismatch at the crossing corners).
   * - R2
     - VOCM and VICM are both 10 uA into a resistor, so M1's V_DS follows the sheet resistance,
       and the plan's 30 points hold no resistor corner. At fs, 85 C, 1.08 V with the resistor
       models low: 8.87 dB of maximum gain and 20.82 dB of range at 18 uA, 9.99 and 22.08 dB at
       20 uA. M1 has 0.08 to 0.115 V of V_DS at every 1.08 V point the reviewer ran. Removing the
       wiring capacitance moved maximum gain by 0.06 dB, so the loss is DC headroom.
     - high
     - Confirmed on our bench: with RX 37 um, RO 60 um and RZ 0.5 um the schematic read 24.93 dB
       of range (23.86 dB at 18 uA) and 1.81 dB of linearity at the low AGC common mode there. The
       headroom budget is redone with the resistor corners before the build (plan, open points 1
       and 6), weighing a VOCM that tracks the tail and M1's headroom.
     - The crossing runs of every bench (the rework's sixth deliverable), and the gain rows at
       the 30 points. Built: gain_range 25.8 dB and gain_range_iref 25.0 dB at fs, 85 C, 1.08 V at
       the 30 points; the crossing runs are in the stage notes (Crossings), where the models-low
       hot corner is the one that misses.
   * - R3
     - The phase margin fails at the maximum-gain end: 30.3 degrees, 7.2 dB of gain margin at
       26.6 MHz at ff, -20 C, 1.32 V, 22 uA, the resistor and capacitor models high (46.5 degrees
       with them typical), and 65.9 degrees at the minimum-gain end.
     - high
     - RZ shorter. The reviewer read 50.4 degrees with RZ at 1 um there (and 0.1 degrees at 4 um),
       and our bench read 51.2 degrees with RZ at 0.5 um at typical models (plan, open point 2).
     - The rows cm_loop_phase_margin and cm_loop_overshoot with their ``_iref`` rows, and the
       crossing runs. Built: 48.1 degrees at ff, -20 C, 1.32 V and 11.5% (13.2% at 18 uA) at
       worst, with RZ at 1.0 um and RS at 2 x 15 um per side (finding B3 below).
   * - R4
     - The supply current at 22 uA of IREF passes the limit with the resistor models low:
       1.503 mA at fs, 85 C, 1.32 V (1.495 mA at ff there, 1.474 mA with typical models).
     - medium
     - The steered current comes down by a few percent or follows the resistors, against the
       range that R2 leaves (plan, open point 5).
     - The row supply_current_iref and the crossing runs. Built: 1.489 mA at fs, 85 C, 1.32 V at
       22 uA with typical resistors.
   * - R5
     - The plan said the correction's path has no slow node. At start-up CMO slews from 0 to about
       0.5 V on the error amplifier's 10 uA tail into MCC, and the outputs sit near the supply for
       about 2 us: 3.28 us to settle within 5 mV at sf, -20 C, 1.08 V, V_AGC = -0.1 V, with the
       resistor models high (2.72 us typical). This passes the 5 us row.
     - low
     - The plan's claim was corrected. R3 is fixed with RZ, not with a larger MCC, because
       start-up time follows MCC.
     - The start-up rows over V_AGC and the crossing runs of the start-up bench. Built: 2.13 us at
       worst over the nine V_AGC values (2.42 us at 18 uA).
   * - R6
     - The error amplifier's tail MEt sits at the edge of triode at the cold points: 0.089 V of
       V_SD against 0.084 V of V_dsat at ss, -20 C, 1.08 V with the resistor models high, V_AGC =
       -0.4 V. ET is VOCM plus MEb's V_SG, and VOCM rises about 14% with those models.
     - low
     - Rechecked after the budget of R2, which moves VOCM. The loop gain there was still at
       least 48 dB.
     - The row cm_loop_gain at the 30 points and the crossing runs. Built: cm_loop_gain is at
       least 31.06 dB at the 30 points.

The reviewer also noted that MSD has only 0.026 V of V_SD at fs, 85 C, 1.08 V and V_AGC = -0.4 V
with an AGC common mode of 0.30 V, that the 10 us ramp read 11.6 to 17.5 mV at sf, -20 C,
1.08 V in its model with that common mode (our bench read 30.5 mV there at 0.25 V), and that the
resistor models' sheet resistance is set in the parameter files, not only in the rescap files.

Findings at the build
~~~~~~~~~~~~~~~~~~~~~

The built second candidate was signed off before any change (ff06e54), and three rows that it met
on the schematic missed after extraction (B1 to B3). These are our own findings, from that run and
from the runs at the worst points in the stage notes (CM loop rework, The build). No reviewer took
part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - B1
     - Every bench left the load stage's outputs open. An open stage has 19.6 dB of gain at
       10 MHz at ff, 85 C, 1.08 V, where a stage in a strip has 15.8 dB (14.5 to 17.8 dB over the
       30 points), so its Miller capacitance loaded XDUT more than any stage of a strip does: 3.13 pF at the load stage's input at ff, 85 C, 1.08 V
       on the schematic. interstage_loss_max read 1.99 dB and gain_linearity 1.601 dB (1.717 dB at
       18 uA) after extraction.
     - high
     - Every bench now lets the load stage drive a third stage through a third network, as in a
       strip. This is a lighter load than before, and the one a strip gives; the open stage is
       not a case of the strip.
     - interstage_loss_max 1.25 dB and gain_linearity 1.36 dB (1.465 dB at 18 uA) at worst.
   * - B2
     - cm_loop_gain fell from 31.23 dB on the schematic to 27.39 dB after extraction at fs,
       85 C, 1.08 V. The DC figure does not depend on wiring capacitance, and the layout's units
       are not the schematic's (MQ is 144 units of 20/1 in the layout and 30 of 96/1 in the
       schematic), which the kit's model reads in other bins. Which device moves it was not
       isolated.
     - high
     - MTC1 and MTC2 at 400/0.5, and RO at 63 um. The schematic is still split into units of up to
       100 um, so every sizing step of the build was run on the extracted netlist.
     - cm_loop_gain, 31.06 dB at worst.
   * - B3
     - With MTC at 400/0.5 and RZ at 1.5 um the phase margin missed at 7 of the 30 points, all
       cold at 1.2 and 1.32 V: 35.5 degrees at ff, -20 C, 1.32 V (5632d29). MTC's gates put about
       3 pF on CMO in front of RZ, and the sense strings with MEa's gate make a pole at CMS, and
       both sat near the 13 to 16 MHz crossing there.
     - high
     - RZ at 1.0 um and RS at 2 x 15 um per side (about 35 kohm in place of 68 kohm). A smaller
       error pair (8/1) also mended the margin but threw the ramp to 41 mV, so it was not kept.
     - cm_loop_phase_margin, 48.1 degrees at worst; ramp_cm 28.9 mV.
   * - B4
     - A 10 us ramp towards maximum gain from a settled minimum-gain state fails ramp_cm at sf,
       -20 C, 1.08 V.
     - high
     - None yet; the stage notes state no safe ramp speed.
     - ``review:ramp_settled_start`` in the pending list.

Review of the strip plan
------------------------

The plan for the next release (the plan, Next release: the strip, as first written) went with the
requirements to three reviewers with no part in it. One looked at ordinary operation, one at
limits, errors and mode changes, and one at the budgets. They worked cases with short ngspice runs
on the kit's models (a fixed-gain stage with ideal sinks, MOS capacitors alone, the resistor
corners, a behavioural loop, a distributor pair, the stage schematic in a chain of three) and with
the stage's own measured figures. The ordinary-operation review ran at tt, 27 C, 1.2 V only. The
numbering follows on from the signed-off stage in a strip, and the plan was changed as each row
says. None of these blocks is built yet, so nothing in the last column has been run but the stage's share of CI's time (finding 22). The rows stand
until the issue that builds each block runs them, and the open items stand in ``signoff/pending``
under each block's key (``attenuator:*``, ``fixed_gain:*``, ``bias:*``, ``detector:*`` and
``strip:*``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 17
     - With resistor loads alone the fixed-gain stage cannot meet its gain and its HD3 together.
       I R_L is at most about 0.35 V, which caps the gain at (gm/I_D) x 0.35 x 0.85, or 9.3 to
       10.7 dB with no degeneration, and HD3 reads -34 to -37 dBc at 300 mV out. The gain moves
       from 12 to 14.7 dB over temperature. An input common mode of 0.3 V leaves 0.13 V of V_SG
       at fs, 85 C and 0.59 V at sf, -20 C, so the pair or its tail leaves saturation at one end.
     - high
     - NMOS sinks driven by the CM loop carry about four fifths of the pair's current, so R_L can
       be larger. With ideal sinks, a 400 um pair and 130 ohm of degeneration gave 11.0 to
       12.1 dB and -43.5 to -45.3 dBc at 350 to 396 mV out. VICM is made from a replica of the
       pair and its tail, the gain row is 12 to 15 dB, and the sinks' noise must fit in the
       15 nV/rtHz row.
     - Not yet run: the fixed-gain stage's gain, hd3 and noise rows at the 30 points and at the
       crossings.
   * - 18
     - With one V_AGC on all three stages, stage 3 sits near +1 dB of gain with its loads in weak
       inversion while the loop holds about 53 mV peak at its output. HD3 there is -27 to
       -31 dBc.
     - high
     - The control is staggered. The distributor reduces stage 1 first and stage 3 last, and with
       stage 1's input at or below 40 mV stage 3 stays at maximum gain in normal operation. Each
       segment has one stage's slope, and the integrator current is limited so that no V_AGC
       ramps faster than 0.1 V/us.
     - Not yet run: the strip's hd3 row (40 mV in state 0 and 400 mV in state 3), and the
       detector's segment_order and agc_slew rows.
   * - 19
     - The loop is not first order in dB. In a behavioural loop with the detector's law a 20 dB
       step down reaches 1 dB of its final level in 4.3 to 4.8 tau (5.9 to 6.1 tau with a
       square-law detector), so tau = 6 us gives 26 to 29 us against the 20 us row. An nfet
       capacitor in inversion changes 2.6 times over V_CTRL (0.24 to 0.61 pF per 20 by 5 um
       unit), and tau with it.
     - high
     - tau is at most 4 us at the slowest point, counted with C_int at its smallest and the slope
       at its lowest. C_int is made of pfet devices with the n-well at VSS, in accumulation (about
       13% change). A compressive detector or a boosted integrator current below the set point is
       weighed in the detector's notes.
     - Not yet run: the strip's settling row and the detector's cint_ratio row.
   * - 20
     - The level plan and the noise figure leave out the couples. Three couples at about 1.25 dB
       and the one before the fixed-gain stage at 0.5 to 1.5 dB bring the worst maximum gain to
       48.3 to 50.3 dB against the 50 dB row. With the 1 kohm ladder the noise figure is 15.0 dB
       at 8.02 nV/rtHz and 16.7 dB at 10 nV/rtHz, against the 15 dB row. With 7 dB steps, 250 mV
       in state 2 puts 43 to 46 mV into stage 1.
     - medium
     - The ladder is 2 kohm differential, couple 1 is about 40 pF (0.45 dB), the state-0 loss is
       at most 0.3 dB and the fixed-gain stage's gain is 12 to 15 dB. The level plan counts every
       loss from the input pins. The bench table is 1, 10 and 40 mV in state 0, 100 mV in state 1,
       200 mV in state 2, 400 mV in state 3 and 500 mV in state 4.
     - Not yet run: the strip's gain_max, noise_figure and level_error rows, and the attenuator's
       loss_state0 row.
   * - 21
     - Bias currents of the V_ref/R kind follow the resistor corner. res_high_po spreads by 12.5
       to 13.2% (2366, 2726 and 3084 ohm), which gives 17.7 to 23.0 uA with an ideal V_ref and
       17.2 to 23.7 uA at the crossings with a MOS-only V_ref (whose own spread is about 3.4%).
       Each stage then draws about 1.6 mA and the strip about 6.35 mA.
     - medium
     - The generator has two kinds of output. The tails get an IREF trimmed by a 3-bit word in
       steps of about 4%, at the middle code at the 30 points and at a code chosen by a
       calibration operating point at the crossings. The stage's VICM and VOCM resistors get an
       untrimmed V_ref/R current through a new stage pin, which removes the cause of the misses
       of finding R2.
     - Not yet run: the bias generator's trim_step_smallest, trim_step_largest, trim_reach_down
       and trim_reach_up rows, the stage's rows at the crossings with the new pin in place, and
       the strip's supply_current row.
   * - 22
     - The stage alone already spends the CI budget. make took 2347 s on two cores for the stage,
       and merging the gain conditions saves only the model loads (under a minute). A closed-loop
       strip run is about 420 us of simulated time per point, about 18.5 minutes for three
       points, so about 70 minutes in all.
     - medium
     - The gain deck takes 21 control steps (checked once against 41 outside CI), the strip's
       transients start from a preset V_CTRL, the level table is one sequenced transient, and the
       maximum step is 2 ns outside the HD3 record. ``.ci/run`` is timed on two cores before the
       strip lands. The stage's share is cut by fewer runs per point, never by fewer points or
       rows.
     - The stage's share only: ``.ci/run`` on a clean clone of 668685a on two cores, ``make``
       1713 s against the 1800 s share of the primitives, the stage and the network, with every
       row, point, sample and fault kept (stage notes, Run time). The gain deck keeps 41 steps
       where 21 moved the linearity by a tenth of its margin, and takes 21 at the IREF ends.
       Not yet run: the other blocks' and the strip's shares.
   * - 23
     - The integrator's current limit leaves out the distributor's gain. A PMOS distributor pair
       with 0.5 V across its loads has 2.9 to 3.8 V/V at its centre (20/1 and 100/1 pairs, 20 uA
       tail, 25 kohm loads), so V_CTRL at 0.1 V/us moves V_AGC at up to 0.38 V/us. A full-range
       V_AGC ramp on the stage schematic with 2.5 pF a side moved the output common mode by
       7.8 mV in 10 us, 20.7 mV in 6 us, 44.5 mV in 4 us and 76.5 mV in 3 us, against the 30 mV
       ramp row.
     - medium
     - The current limit is C_int x 0.1 V/us divided by the largest distributor gain over the
       corners. A 20 dB step needs only 0.06 to 0.08 V of V_AGC in the middle of a window, so the
       limit costs well under 1 us.
     - Not yet run: the detector's agc_slew row. The stage's 10 us ramp is not a safe reference
       for its slew limit, because a full-range ramp in 10 us towards maximum gain from a settled
       minimum-gain state fails the stage's ramp_cm row (finding B4).
   * - 24
     - The strip's slope is neither 84 dB/V nor constant. In a chain a stage's local slope is
       under 4 dB/V below -0.35 V, 65 to 115 dB/V from -0.25 to 0 V and under 6 dB/V above
       +0.2 V, and 29.4 of 30.7 dB of range lie between -0.3 and +0.15 V. The bench table's 1 mV
       input sits at -0.205 V with 245 dB/V of strip slope, 40 mV near -0.104 V with 330 dB/V,
       and 0.42 mV at -0.244 V with 140 dB/V. With the distributor's gain S is 9 to 15 times the
       plan's figure, and a C_int sized from the plan gives tau near 0.5 us.
     - medium
     - S is taken from the derivative of the gain curves at every bench input and corner, and tau
       is at most 4 us where S is smallest. The distributor's segments are placed on each stage's
       active window with enough overlap to leave no flat step. The usable maximum gain is counted
       where the slope has fallen to half its smallest bench value.
     - Not yet run: the detector's loop study (a table of tau at the slowest and fastest points),
       and the strip's settling and level_error rows.
   * - 25
     - The pass band tilts with gain, and no row sees it. From stage 1's pins to stage 3's
       outputs on the schematic the gain is 52.1, 49.7 and 47.4 dB at 8, 10 and 12 MHz at
       V_AGC = -0.5 V, and flat within 0.01 dB at 0 and +0.5 V. With the extracted stage's
       5.85 MHz the tilt is about 7.7 dB. The plan gave the fixed-gain stage 40 MHz so that it
       adds no slope, while the stages add 5 to 8 dB.
     - low
     - The strip serves a narrowband IF at 10 MHz, as the stage's rows do. A stretch row bounds
       the tilt across 8 to 12 MHz at maximum gain, and the interstage buffer study goes into the
       strip's issue.
     - Not yet run: the strip's tilt row (a stretch row).

The reviewers also found these sound. The network in front of the fixed-gain stage has 2.11 fF/um2
at its bias against 2.68 at the stages', which costs a few tenths of a dB more loss. The detector's
null holds across the five corners at 27 C, within 0.1 dB with one replica offset. The IREF pin sits
at 0.51 to 0.56 V, inside the generator's 0.4 to 0.8 V. The AGC pins' 2.4 to 2.9 pF a stage, with
25 kohm distributor loads, makes a pole near 0.8 MHz that takes the ripple down about 25 times, and
the ripple is 0.27 to 0.4 mV peak to peak. Every input pin stays at or above 0.05 V at the largest
input, so no junction is forward biased, and an off switch never sees a positive V_GS. One 8 dB
word step settles in about 2.6 tau, and the strip's bandwidth is near the 3 MHz that the plan gives
(Next release: the strip, Strip rows).
