Design review findings
======================

The sar8 architecture has had five design reviews. The first found ten faults, and each was fixed in the plan before design work began. The second added four cases that the plan still lets through, and the first comparator raised five findings of our own. The third read the plan of the calibrated comparator and found four more faults (11 to 14), which were fixed in the plan before the calibrated comparator was built. The fourth read the changes to the track-and-hold and found eleven (15 to 25), which stand open below. The fifth read the capacitor DAC and found ten (40 to 49). Every finding names the test or run that covers it. Until the part that carries it is built and that test or run passes, the finding keeps a row in signoff/pending under the key given in its last column.

First review
------------

Three reviewers worked concrete cases through the whole design, one in normal operation, one at limits and mode changes, and one against the budgets. Every fix keeps the limits of the specification as they were.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 1
     - Controller power
     - Twenty sg13g2_dfrbp_1 registers clocked at 16 MHz take 11.5 uW at typical and 13.8 uW at fast (35.8 fJ per register and cycle in the typical Liberty file). That exceeds the 10 uW power row before any analog block is counted.
     - high
     - The controller is self-timed and stepped by the comparator's ready output, with clk at 1 MHz. Each register is clocked at most twice a conversion, and the logic is allowed 2.5 pJ, which csar prints from Liberty.
     - Not built yet (logic). The power row will cover it and stands in signoff/pending under sar8:spec:power. The register clock energy is built and run. csar prints it from Liberty, and tests/test_devices.py holds sg13g2_dfrbp_1 at 35.8 fJ within 2%.
   * - 2
     - ENOB budget arithmetic
     - At -0.5 dBFS an ENOB of 7.5 leaves 2.40 mV rms beside quantisation, not 3.4 mV. The earlier allocations add up to 2.64 mV, which gives 7.44 bits, and 7.36 bits at vref = 1.08 V.
     - high
     - The budget is held at the slow corner against 2.16 mV, with a comparator attenuation (C_s + sum C_k + C_p)/C_s of at least 2.125. The new table totals 1.7 mV.
     - Built and run. csar/sizing/budget.py computes the allowances, and tests/test_budget.py holds 3.62, 2.71 and 2.40 mV at 1.2 V and 2.16 mV at 1.08 V, with cases just past each limit.
   * - 3
     - Comparator offset against DNL
     - The capacitance on VP and VN grows from 16 C_u to 34 C_u during the search, so an offset widens or narrows codes 127 and 128 by 1.125 V_os. A 3 sigma offset at 1.5 mV sigma takes 0.54 LSB on its own.
     - high
     - Offset sigma of at most 0.8 mV, derived from the dnl row. The stretch row keeps 1.5 mV as a printed figure only.
     - Comparator part built and run. The calibrated comparator replaces the 0.8 mV target by a trim search, and its rows comparator_cal_offset, comparator_cal_offset_low and comparator_cal_offset_high (at most 0.35 mV at mean plus 3 sigma over 30 samples) are unmet (Comparator work, finding G). The stretch row comparator_offset reads 0.135 mV of sigma after the search. The dnl row is not built yet and stands under sar8:spec:dnl.
   * - 4
     - Unit capacitor mismatch
     - With 2 um by 2 um units (0.5% sigma in the kit's model) and a 1.5 mV offset, the worst carry DNL is 0.70 LSB at mean plus 3 sigma, and 7.7% of samples exceed 0.5 LSB.
     - high
     - C_u is 4 um by 4 um (0.25%), chosen by the mismatch bound. With a 0.8 mV offset the Monte Carlo of the search gives 0.36 LSB.
     - Unit built and run. designs/sar8.toml fixes C_u at 4 um by 4 um, and tests/test_devices.py holds 0.25% sigma from the kit's model. The dnl bench is not built yet and stands under sar8:spec:dnl.
   * - 5
     - CI time of the dnl Monte Carlo
     - Fourteen conversions a sample, 30 samples and 3 corners of the whole extracted sar8 come to over 1000 transistor-level conversions, far beyond 60 minutes on two cores.
     - high
     - dnl runs 20 samples at typical on sar8_core with bench-driven bit patterns, within 40 s a sample. The whole sar8 runs only in the power bench, and one extracted conversion is timed before that bench is written.
     - Not built yet. The CI budget note (doc/ci_budget.rst) will record the measured time of every step. The dnl row stands under sar8:spec:dnl.
   * - 6
     - Held common-mode error floor
     - C_p on VP scales its step to V_B C1/(C1 + C_p). At V_A = 0.6 V, 20 fF of C_p on a 0.2 pF C1 gives 54 mV whatever the size of C3.
     - medium
     - csar predicts V_A C_p/(C1 + C_p) from the extracted capacitances, and the agreement row holds that prediction. C1 grows to 0.79 pF with the larger unit.
     - Built and run. csar solves the charges of the hold with every node capacitance, and the own row track_hold_cm_model holds it against the extracted track_hold bench at the worst single-ended input: 17.1 to 17.4% against 20%, met by two errors that offset (doc/track_hold.rst). The held error itself is -48 to -69 mV, far above the plan's 12 mV, and stands under csar:track_hold. The agreement row is not built (sar8:spec:agreement).
   * - 7
     - Input range against full scale
     - A full scale of +-1.2 V at a common mode of 0.8 V drives vinp to 1.4 V and forward-biases TG1. At a common mode of 0 V, vinn reaches -0.6 V.
     - medium
     - Each input stays between 0 and vdd, and full scale applies only at CM = vdd/2. The differential swing is 2 min(CM, vdd - CM), and a reduced-amplitude case runs at CM = VcmS + 0.2 V.
     - Built and run. csar/spec.py rejects a full scale outside these bounds, and tests/test_spec.py covers both sides. benches/track_hold.py keeps every input between 0 and vdd in its single-ended, differential and VcmS + 0.2 V cases (tests/test_track_hold_bench.py), and the reduced-amplitude case at VcmS + 0.2 V runs at every corner on the extracted cell.
   * - 8
     - Bootstrap P1 overstress
     - The gate of P1 sits at 0 V while its source reaches vdd plus the input, 2.4 V at full scale and 2.64 V at fast, against 1.32 V for sg13_lv.
     - high
     - P1 is an sg13_hv pMOS. The stress check holds Vgs, Vgd and Vds of each device type to its own limit, and Vgb only while the device is off.
     - Built and run. P1 is sg13_hv, and so are P2 and N2 (finding I). The stress check (csar.check.stress, tests/test_stress.py) runs over every extracted track_hold transient at three corners, where the thick-oxide devices keep 1.13 V of margin or more. The power and dnl transients are not built (csar:stress).
   * - 9
     - Bootstrap bottom plate for low inputs
     - The pMOS of I2 has a Vsg equal to the input. Below abs(Vtp) (0.45 V at ss and 125 C, 0.57 V at ss and -40 C) the plate of the boot capacitor stays near 0 V and N_b gets only vdd - vin. At ss, -40 C and vin = 0.5 V, N_b is below threshold.
     - high
     - An nMOS gated by node B drives the plate from the input.
     - Built and run. The nMOS gated by the switch gate drives the boot capacitor's plate from the input. The crossing slow_cold of ``make crossings`` (ss, 1.08 V, -40 C, doc/crossings.rst) adds a sample at vin = 0.57 V, where the held node settles to 0.0002 LSB and the switch gate stands 0.945 of vdd above its input.
   * - 10
     - Halved comparator pair against its row
     - In a double-tail first stage, halving the pair at the same current changes gm/Id and the integration capacitance only a little. Noise rises by about 8%, so comparator_noise may still pass, while the offset grows by a factor of 1.41.
     - high
     - A hand calculation decides which rows the fault fails, and each of them gets a named [[fault]]. A row that does not fail keeps the case as a listed miss, and the design is not weakened to catch it.
     - tests/faults/halved_comparator_pair.patch. See doc/comparator.rst, Planted fault.

Second review
-------------

The second review was filed as the issue "Cases from a second review of the plan". Each of its four cases holds for the plan, and none of the parts involved is built yet. The issue gives no severity. We grade every case high, because each lets a binding row or the stress check pass on a converter that fails it. The fix column gives the rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 1
     - dnl bench without the comparator offset
     - The dnl bench reads each transition from the held-node voltage, so the comparator threshold never enters it. With 2 um units and a 1.5 mV offset the bench would report 0.40 LSB where the converter has 0.70 LSB.
     - high
     - In each mismatch sample the comparator offset is measured with the same device draws, and each transition is placed where the held differential equals that offset.
     - Not built yet. Stands in signoff/pending under csar:review2_dnl_offset.
   * - 2
     - DAC settling time of the controller
     - No accuracy row uses the settling time that the controller actually allows. With 1% of the C7 step unsettled, only the 63/64 transition moves, by about 0.96 LSB, and the power bench accepts code errors of 1 LSB.
     - high
     - The switch and strobe times of the dnl and fft measurements are taken from the extracted controller at the same corner, and the behavioural loop includes the incomplete settling at each decision.
     - Not built yet. Stands in signoff/pending under csar:review2_settling.
   * - 3
     - Sampling switch stress when tracking starts
     - The held nodes are near vdd/2 (0.66 V at fast) when tracking starts. With the input at 0 or 1.32 V and the gate boosted to about 2.64 V, the sg13_lv switch sees about 1.9 V.
     - high
     - Each held node is brought to its input through a plain transmission gate before the boosted gate rises. The stress check also runs over the track_hold bench, with full-scale steps between samples.
     - Built and run. The pre-boost transmission gates bring VP and VN to the inputs while track is high and boost and cal are low, and the bench's single-ended samples alternate between 0 and vref so that every track phase starts with the held nodes at the far end, in both directions, at every corner. The stress check reads every device of the cell, the sampling switches with them. Its worst devices are the TG3 and TG4 pMOS (finding 17), and it also counts the switch's |Vgb| while the gate passes through threshold (finding 23); whether any other device of the switch exceeds its limit is not broken out. The row stress_track_hold is unmet and stands under sar8:spec:stress_track_hold, and csar:review2_switch_stress names the case.
   * - 4
     - Track-and-hold transfer measured at DC
     - The near-Nyquist enob row can be met with a transfer measured at DC. A 10% difference in a 58 ns settling time constant between mid-scale and the peaks gives about 3.5 mV rms of third harmonic, against 2.40 mV allowed.
     - high
     - The extracted track-and-hold is driven with a sine at 499/1024 fs and -0.5 dBFS, the held error is fitted against input value and slope, and the behavioural loop uses that fit.
     - Not built yet. Stands in signoff/pending under csar:review2_dynamic_th.

Review of the calibrated comparator
-----------------------------------

The plan was changed to a small input pair with an offset trim set at start-up, a cal pin, calibration switches on VP and VN, and a CI budget in core-minutes. One reviewer read the changed plan with the requirements. The four faults below are fixed in the plan, and each limit of the specification is kept as it was.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 11
     - Noise in the trim search
     - A plain binary search keeps the code below the offset and passes the noise of its closest decision into the code. With a 0.5 mV step, 300 uV of comparator noise and 115 uV of 2kT/C on the held nodes, the residual reaches 1.06 mV at mean plus 3 sigma against 0.35 mV.
     - medium
     - Step at most 0.25 mV, a search that starts half a step off so that it rounds, and the last three bits decided by the majority of 31 comparisons, with the noise source on in the bench.
     - Built and run. The cell has a half-step element (trim0) that the search holds low and the finished code sets high, and csar sizes the step to at most 0.2 mV at every corner. benches/comparator.py runs the search with one Gaussian input value per decision of the sigma that .noise gives, and the own rows comparator_cal_offset, comparator_cal_offset_low and comparator_cal_offset_high hold the result over the 30 samples. tests/test_comparator_bench.py runs the search on a stub comparator with a known offset and lands within a step. The 2kT/C share of the held nodes is not in the comparator bench, because the track_hold is not built.
   * - 12
     - First conversion after cal
     - cal falls 450 ns after a rising clk edge, so VP and VN track for 50 ns at most, and done rises on a conversion that starts 32 LSB off. A two-period cal pulse on a 6-bit trim leaves four bits untested.
     - high
     - cal is synchronised by two flops, the search runs to its end once started, and done stays low through the first conversion whose whole track phase follows the search.
     - Not built yet. The controller carries it, and the row stands in signoff/pending under csar:review3_first_conversion.
   * - 13
     - Offset calibrated at one common mode
     - A trim worth its imbalance times Id/gm leaves about 4 /V times the raw offset times the shift of the held common mode. 40 fF of comparator input moves the held common mode 29 mV, which leaves 0.87 mV at a raw offset of 7.5 mV.
     - medium
     - The comparator bench measures the calibrated offset at both ends of the single-ended range, VcmS - 0.6 k and VcmS + 0.2 k, with k = C_p/(C1 + C_p) from csar. The held common-mode error is held below 12 mV in the track_hold.
     - Comparator part built and run. The pair runs in moderate inversion (gm/Id of about 10 in csar's operating point), where Id/gm changes less with the common mode than in strong inversion, and each input carries 13.0 to 13.1 fF in reset after extraction. csar takes C_p as its largest predicted input capacitance (14.7 fF) plus 20 fF for the switches that the track_hold and dac will add, so k = 0.030 with the 1.13 pF C1 of the 4.8 um unit. The rows comparator_cal_offset_low and comparator_cal_offset_high run over the 30 samples and are unmet (finding G). The track_hold part stands under sar8:spec:track_hold* and csar:track_hold.
   * - 14
     - CI budget with the trim
     - Each comparator sample needs about 22 decisions at 0.73 s, an S-curve needs about 450 decisions, and the comparator then needs 24 core-minutes or more.
     - high
     - Every bench counts its decisions and the cost of one is measured. S-curves keep at least 450 decisions, and the trim search runs on a short bench clock.
     - Built and run. benches/comparator.py prints decisions at every run, the S-curve holds 600 decisions and the long form 1000 (make comparator-long), and doc/ci_budget.rst gives the measured cost: 9.1 core-minutes for the short form at commit c572598, with the majority of the samples' search settled by its median draw and checked against all 31 comparisons at typical by comparator_search_median.

Comparator work
---------------

These findings came from sizing the comparators with csar and simulating them, on the schematic with ``signoff sim signoff/sar8.toml comparator --schematic`` and extracted in ``make``. A to E came from the first comparator, F, G and M from the calibrated one. The figures of the calibrated comparator are those of doc/comparator.rst.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - A
     - Offset against input capacitance
     - An offset sigma of 0.8 mV without calibration needed an input pair of 112 um2 a device, with 0.76 to 0.93 pF of gate on each held node, far above the 13 fF (1.7% of C1) that a 10 mV held common-mode error allows.
     - high for the track_hold and the noise budget
     - The calibrated comparator (finding 13 and the plan) with a 3.2 um by 1 um pair.
     - Built and run. Each input carries 13.0 to 13.1 fF in reset after extraction, and the own row comparator_input_capacitance (at most 40 fF) holds it at every corner.
   * - B
     - Comparator energy
     - The first comparator drew 1.6 to 3.0 pJ a decision. The calibrated one draws 0.283 pJ at typical after extraction against 0.25 pJ, so eight decisions take 2.3 pJ against the 2.0 pJ of the plan's power budget.
     - high for the power row
     - A smaller pair and a compact layout brought it from 1.6 to 3.0 pJ down to 0.23 to 0.36 pJ. The schematic takes 0.171 pJ at typical, and the extracted wiring of the switching nets the rest.
     - The own row comparator_energy runs at typical and is unmet. It stands in signoff/pending under sar8:spec:comparator_energy with its figure.
   * - C
     - Code-dependent offset in the budget table
     - The plan listed the code-dependent offset as 0.4 mV on the basis of 1.125 V_os at 0.8 mV, which is 0.9 mV.
     - low
     - With the offset calibrated to 0.35 mV, 1.125 V_os is 0.39 mV and the plan's 0.4 mV holds.
     - Built and run. tests/test_budget.py holds 0.39375 mV from the calibrated offset of designs/sar8.toml. The calibrated offset itself is not yet met (finding G).
   * - D
     - Memory of the last decision
     - With 1 um reset pMOS and a 5 ns reset phase, the first comparator's next decision repeated the last one up to 0.15 mV at slow.
     - high for the dnl row, which would see it as a code-dependent offset
     - csar sizes the reset pMOS so that fn and fp come within 0.1 mV of vdd in 5 ns at every corner. The controller must leave the comparator at least 5 ns of reset.
     - The own row comparator_memory (at most 50 uV either way) runs at every corner on the extracted layout and reads 0 uV. tests/test_comparator_bench.py holds a stub with a known 50 uV memory and a 20 uV clocking shift to both figures. The controller's share stands under csar:logic.
   * - E
     - Decision time model
     - The first comparator's model was 5 to 8 times short. csar now counts the charge of both first-stage nodes and the common source over the tail current, then the latch nodes over the latch tail current, and is 11%, 18% and 25% short at fast, typical and slow.
     - low, because the 10 ns target is still met (8.79 ns at slow)
     - None yet for slow.
     - Stands under csar:comparator_decision_model and sar8:spec:agreement.
   * - F
     - Clocking shift of the calibrated threshold
     - A decision that follows another after the 5 ns reset has its threshold 145 to 176 uV below that of a decision from a long reset, after either decision. The trim search takes one decision a clk period, so conversions see the shift.
     - medium for the dnl and enob rows
     - The controller runs its calibration decisions on the conversion clock, or the shift is carried in the offset budget.
     - The bench prints clocking_shift_uv at every corner, and the own row comparator_cal_offset_following (at most 50 uV either way) holds the shift of a following decision against the trimmed threshold. It is unmet and stands in signoff/pending under sar8:spec:comparator_cal_offset_following.
   * - G
     - Upper trim bits decided once
     - With the plan's search, trim8 to trim4 take one comparison each. A comparison within the noise (188 uV at typical) can set a bit wrongly, and the search then ends as far from zero as that residual. Over 30 samples the calibrated offset reaches 0.379 mV at mean plus 3 sigma against 0.35 mV, with one sample at 0.40 mV.
     - medium for the dnl row
     - Majority decisions on more bits, for the review of the controller.
     - The rows comparator_cal_offset, comparator_cal_offset_low and comparator_cal_offset_high run over the 30 samples and stand unmet in signoff/pending with their figures.
   * - M
     - Decision time at one common mode
     - Measured at VcmS only. At slow, 1 mV at the single-ended held common mode takes over 10 ns.
     - medium for the search budget
     - Bench that common mode.
     - Open, csar:comparator_decision_cm.

Review of the track-and-hold changes
------------------------------------

Simulating the schematic of the track-and-hold with the stress check led to three changes: the C3 and C4 plates are joined before they are grounded and TG3 joins node B to node A only then, P2 and N2 of the bootstrap are sg13_hv, and the cell takes the controls track, boost, share and cal with the pre-boost gates on while track is high and boost and cal are low. One reviewer read the plan, the earlier review and the locked limits with these changes, for one round, and found the eleven faults below. The reviewer accepted the hold order with conditions (15 and 20), N2 as sg13_hv, P2 only with the sequencing of 18, and the controls with 16 and 19. In the table, node A and node B are those of the track-and-hold, and the bootstrap's own nodes are named with the instance (xbp.a).

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 15
     - First decision before B joins A
     - The join of B to A now follows share by a few ns inside the cell. A decision taken before it sees VP and VN at the inputs, not at VcmS (5 mV and 0 V in place of 0.6025 and 0.5975 V near code 128).
     - high
     - Bring the delayed signal out of the cell, or a held signal after it, and start the search from it. The conversion timing table gives the full order and its length at slow.
     - Not built (logic). The bench reads the held nodes 95 ns into the hold. Stands under csar:review4_hold_ready.
   * - 16
     - No calibration gating in the cell
     - With track following clk and boost low during calibration, the pre-boost gates would drive VP and VN from the inputs while the calibration gates pull them to vcm.
     - high
     - The pre-boost condition is track and not boost and not cal. boost, share and the delayed signal stay low while cal is high, and N5 stays on.
     - The pre-boost NOR takes cal (built). Holding the phases during calibration is the controller's, and a calibration case with the inputs at the rails is not in any bench. Stands under csar:review4_calibration.
   * - 17
     - Stress at node A below ground
     - At an input common mode of VcmS + 0.2 V node A holds -0.2 V for the whole hold, so the TG3 and TG4 pMOS (gates at vdd) see 1.40 V at typical and 1.52 V at fast.
     - medium
     - Drive the off level of those pMOS gates to VcmS, or narrow the input common mode to 0 to VcmS, which still covers every single-ended and full-scale case.
     - The stress check reads +0.18, +0.03 and +0.29 V at typical, slow and fast on the extracted cell (the TG4 and TG3 pMOS). Stands unmet under sar8:spec:stress_track_hold.
   * - 18
     - P2 returns boot charge
     - At the start of the boost P2's gate (xbp.b) lags its source (xbp.a), so P2 conducts into vdd until xbp.b catches up. The loss depends on the input.
     - medium
     - Turn P1 on one gate delay before I2 lifts the plate, limit the plate's slew, and check the condition in csar.
     - The bench prints the switch gate over its input late in track: 0.896 of vdd at vin = 1.2 V and 0.972 at 0 V on the extracted cell at typical, against 0.930 from csar, and 0.882 at the top at fast. P2 is sg13_hv, and the sequencing is not changed. Stands under csar:review4_boot_sequence and csar:bootstrap.
   * - 19
     - Order of boost falling and share rising
     - If share is timed from track falling and the weak thick-oxide N2 turns the switch off late at ss, -40 C, TG3 moves B while the switches still hold VP and VN at the inputs, and equation 8 is lost.
     - medium
     - Derive share from boost falling, once the switch gate is below vin + Vt at ss, -40 C, and size N1 and N2 for that fall time.
     - The bench raises share 4 ns after boost falls. At the slow_cold crossing (ss, 1.08 V, -40 C) the single-ended error of the 4 um drawing is -48.8 mV, near its -48.0 mV at slow, so the order held there, but the fall of the switch gate is not measured. Stands under csar:review4_share_order.
   * - 20
     - Race between N3, N4 and TG3
     - TG3 and N3, N4 share the delayed signal. If TG3 closes first, node A with floating plates is pulled towards B.
     - low
     - Join B to A one gate delay after the plates are grounded.
     - Not fixed. TG3's nMOS closes with N3 and N4, and only its pMOS one gate delay later. The plates stay above -0.04 V on the schematic and above -0.06 V on the extracted cell at typical and fast.
   * - 21
     - Bottom-plate sampling freezes the common mode only
     - Node B is shared and the held nodes are the top plates, so the differential is taken when the boosted switches open, with their input-dependent injection.
     - low
     - Keep the order, and model the opening of the switches in csar's distortion prediction and in a 0.49 fs transfer case.
     - The bench's transfer uses dc inputs. The dynamic transfer stands under csar:review2_dynamic_th.
   * - 22
     - Stress check coverage
     - The plan runs the stress check over the power and dnl transients only, whose inputs stay near VcmS.
     - medium
     - Run it over every track_hold case at three corners on the extracted cell, over a calibration sequence and at ss, -40 C.
     - The track_hold bench runs it over every case at typical, slow and fast on the extracted cell, and ``make crossings`` at the four crossings (+0.11 V at ss, -40 C). Calibration stands under csar:review4_calibration.
   * - 23
     - Gate-to-bulk stress while a device turns on
     - The sampling nMOS reads |Vgb| of 1.45 V while its gate passes through threshold at the start of the boost, with |Vgs| and |Vgd| near 0.25 V. The oxide then sees about |Vgs|.
     - low
     - Count a device as off only while its gate is on the off side of both source and drain.
     - The stress check keeps its definition (off below 0.3 V of |Vgs| and |Vgd|), so the case counts and is part of the unmet stress row.
   * - 24
     - No thick-oxide tables
     - csar holds sg13_lv tables only, so the gate and junction of P1, P2 and N2 on the boost node are estimates.
     - low
     - Add sg13_hv tables at each corner and use them in the boot capacitor's sizing.
     - csar takes 5 fF/um2 for a thick-oxide gate and 1 fF/um for its drain. Stands under csar:hv_tables.
   * - 25
     - Names used twice
     - Nodes A and B and C1 to C4 name different things in the bootstrap, the track-and-hold and the DAC.
     - low
     - Rename them in the plan.
     - Our netlists and documents name the bootstrap's nodes with the instance (xbp.a). The plan is not changed here.

Our own findings of the track-and-hold
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - H
     - Plates grounded while node A floats
     - The plan grounds the C3 and C4 plates and joins B to A at once. At a full-scale single-ended input the plates' common mode collapses first and the C4 plate falls to -0.32 V, and joining B to A before the plates are grounded drags A and both plates down.
     - medium for the held common mode and the stress check
     - Join the plates on share, then ground them and join B to A a few ns later.
     - Built and run: the plates stay above -0.04 V on the schematic and -0.06 V on the extracted cell. tests/test_track_hold_sizing.py holds the order of the gates.
   * - I
     - N2 and P2 over the thin-oxide limit
     - N2 of the bootstrap has its drain on the boosted node and its gate at vdd, so its drain-source voltage reaches about 1.65 V at full scale. P2 saw |Vgd| of 1.63 V at typical at the start of the boost.
     - high for the stress check
     - N2 and P2 are sg13_hv.
     - Built and run; the thick-oxide devices keep 1.13 V of margin or more on the extracted cell. P2 stays open under finding 18.

Review of the capacitor DAC
---------------------------

csar now sizes the unit capacitor from the specification, and the DAC was designed on the plan with one departure from its text: the precharge kT/C line binds the unit at 8 bits (4.8 um), where the plan expected the mismatch bound at 4 um. One reviewer read the plan, the earlier reviews, the requirements of the DAC and its sizing, netlist and timing, for one round and by hand calculation, and found the ten faults below (40 to 49). The reviewer accepted the unit and its bounds, C1 = 4 C7, C0 without select gates, the one-hot bus with gaps, the order of top, shares and pre, and the select gates' settling. Our own findings follow as J to L, from the extracted cell, and N, from a run of the extracted blocks wired together outside the project's benches. Figures are from doc/dac.rst.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 40
     - Fixed step of the held common mode with the wrong sign
     - csar predicts +5.0 to +7.3 mV for a differential input at VcmS, while the extracted track_hold holds 9.6 to 15.5 mV below VcmS at VcmS + 0.2 V. A comparator calibrated at csar's point keeps 1.0 to 1.4 mV of offset at a raw 3 sigma.
     - high
     - Model the charge that the switches, N5 and TG3 move at hold, with its sign, and state what C_p holds.
     - This is design review 34 and the track_hold repair. csar's held_parasitic_ff holds the comparator's largest input capacitance, the switch junctions and the wiring to fixed nets, and the in_core figures add the DAC's capacitance. Stands under csar:track_hold.
   * - 41
     - The DAC's capacitance on the held nodes
     - With 24 fF from the DAC the single-ended held common mode moves from -44 to -75 mV at typical. The drawn cell puts 50.8 fF on each held node.
     - medium
     - An allowance for the DAC, and C3 and C4 sized against the C_p of the whole core.
     - The row dac_held_capacitance holds the DAC to the 20 fF that the specification allows every switch on the held nodes, and it is unmet. csar's track_hold.in_core prints the held common mode with the DAC's capacitance, -93 to -132 mV single-ended with 55.8 fF predicted on each held node. Stands under sar8:spec:dac_held_capacitance and csar:track_hold.
   * - 42
     - share3 is a single nMOS that ends at vref/2
     - At ss and -40 C its gate overdrive at vref/2 is near zero. A scratch ngspice run of the nMOS with two 38.8 fF plates left 57 mV between them after 49 ns (a transmission gate 18 mV, a 4x nMOS 12.5 mV), against under 1 uV at ss and 125 C.
     - medium
     - A transmission gate, sized at its final voltage with body effect, and the dac bench at the crossings.
     - The design corners settle (dac_settling and the precharge figures of sizing.json). The crossing slow_cold runs the dac bench (doc/crossings.rst). Stands under csar:crossing_dac.
   * - 43
     - Weight defined on a fixed load
     - The charge moved onto a load equal to the held nodes is 0.670 of the capacitor's charge for C7 and 0.942 for C4..C1, so a mismatch on C7 reads 33% small.
     - medium
     - Use the charge that the capacitor brings, or correct by the load.
     - The bench prints both. The weight rows and csar's agreement use the charge moved onto the load, as the requirements name it, and the charge each bit brings is taken from two connections at different preset differentials. dnl_weights_lsb and inl_rms_mv use those charges.
   * - 44
     - Mismatch bound sized to the limit itself
     - At 10 bits the mismatch bound lands at 0.49 LSB of 0.5, so a 20-sample dnl row fails about half of its seed sets, before settling, injection and drift.
     - medium
     - A design target below the row.
     - designs/sar8.toml sets dnl_lsb = 0.35. The 8-bit unit is unchanged (kT/C binds) and the 10-bit unit grows from 3.55 to 5.40 um (tests/test_capacitors.py). The row dac_dnl holds the DAC to 0.35 LSB.
   * - 45
     - Held common mode drifts through the search
     - The connected bits bring their plate parasitics and the select gates' charge onto the held nodes, so the common mode falls about 4.4 mV from the first decision to the last at slow, 0.08 LSB at code 127 at 8 bits.
     - low at 8 bits
     - Predict the common mode at each decision and carry it into the Monte Carlo and the offset rows.
     - Needs sar8_core and the dnl bench. Stands under csar:review5_cm_drift.
   * - 46
     - kT/C bound at the largest capacitance
     - The bound is taken at slow with cap wcs (38.8 fF a unit). At ss, 125 C and cap bcs the precharge line reads 0.110 mV against 0.1 mV.
     - low
     - Take the bound at bcs, or list the crossing.
     - The plan holds the noise budget at the slow corner as the specification defines it, and the bound follows it. The crossing figure is listed under csar:review5_ktc_crossing. The noise total moves by 0.002 mV.
   * - 47
     - Injection not in proportion for C3..C1
     - The clear and ground switches put equal charge on capacitors that hold 1/2 to 1/8 of a unit's charge.
     - low
     - Model it and hold a weight row for each bit.
     - The bench prints the charge of every bit against csar. The switches alone leave C2 and C1 1.1% and 1.5% low on the schematic, and the extracted DNL from the weights is 0.044 to 0.104 LSB.
   * - 48
     - Budgets not carried forward
     - The bank's precharge takes 0.51 pJ at typical against the plan's 0.4 pJ, the capacitor area grows, the dac bench has no CI line, and the timing names no corner.
     - low
     - Restate the tables and name the corner of the timing.
     - doc/dac.rst and doc/ci_budget.rst carry the figures. sizing.json's dac.timing names the slow corner.
   * - 49
     - No interlock between select and precharge
     - pre or top rising before cp and cn fall grounds a held node through a plate, and cp and cn of one bit together short vp to vn.
     - low
     - The controller and its test keep the order.
     - A rule of the logic, under csar:logic.

Our own findings of the DAC
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 7 24 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - J
     - Plate wiring breaks the binary weights
     - In the first drawing each unit reached its capacitor's collector lines on its own riser, and the risers and collectors differed with the unit's place. C7's units carried 1.0 fF a unit to other plates and 2.9 fF to fixed nets, C1's 2.3 and 5.8 fF. The charges came out 14 to 20% over nominal, by bit, and the weights' DNL read 0.81 LSB and their INL 5.3 mV rms at typical.
     - high for the dnl row
     - Unit cells: each unit with its own one-finger switches beside it, its plates never leaving the cell, vss walls between cells and the same wiring on every unit.
     - Built and run. Three recorded drawings: the first unit cells (0.55 LSB, 3.9 mV), Metal4 risers with vss beside them and gate lines placed by cost (0.076 LSB, 0.42 mV), and top kept off the cleared tops (0.044 LSB, 0.37 mV at typical, 0.065 and 0.104 LSB at slow and fast). tests/test_layout_dac.py holds the wiring of every C7..C4 unit equal in its own frame. The row dac_dnl covers it.
   * - K
     - Plates kicked past the rails at a connection
     - When cp or cn closes, the nMOS of the gates open an inverter delay before the pMOS, and their edge and channel charge lift the floating plate pair by about 0.35 V in 100 ps. A top plate at vref then passes vdd, and the off nMOS of its precharge gate sees |Vgd| of 1.51 V at typical.
     - medium for the stress check
     - Open both halves of every gate together.
     - Open, stress_dac is unmet (+0.19, +0.07 and +0.33 V at typical, slow and fast). Attempts on the schematic: a longer bottom-plate nMOS and a wider top-plate pMOS changed nothing, the nMOS gates behind a second inverter gave +0.10 V and behind an always-on pass gate +0.08 V. At fast the top plates sit at vref = 1.32 V, so any upward kick passes the limit. Stands under sar8:spec:stress_dac.
   * - L
     - csar's wiring estimates
     - csar took 10 fF of wiring on vp and on the bus and 0.5 fF a plate, and the first drawing had 27 fF, about 100 fF and 7 to 12 fF a unit, so the held-node and energy rows missed by 58% and 29%.
     - medium for the agreement of the model
     - Take the wiring of the last drawing, as csar does for the comparator, and the open gates' junctions from the table's weakest row.
     - csar/sizing/dac.py holds the extracted wiring of the unit-cell drawing (42.8 fF on vp, 46.8 fF on the bus, 3.66 and 3.81 fF a unit on top and bottom, 0.82 fF across). Its charges come within 2.5% of the bench on every bit, the precharge energy within 0.3% and the held node within 10% at typical.
   * - N
     - Settling far from code edges
     - Bench connections end a weight apart. C7 ending near a code edge fails dac_settling at slow.
     - medium for the step delay
     - Bench that case.
     - Open, csar:dac_settling_code_edge.
