Design review findings
======================

The sar8 architecture has had two design reviews. The first found ten faults, and each was fixed in the plan before design work began. The second added four cases that the plan still lets through, and the comparator work raised five findings of our own. Every finding names the test or run that covers it. Until the part that carries it is built and that test or run passes, the finding keeps a row in signoff/pending under the key given in its last column.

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
     - Comparator part built and run. csar sizes the pair for a sigma of at most 0.8 mV by Pelgrom, with the kit's A_VT of 3.9 mV um for sg13_lv nMOS (tests/test_sizing.py). The comparator bench prints offset_mv, and signoff takes its sigma over 30 mismatch samples in the stretch row comparator_offset. The dnl row is not built yet and stands under sar8:spec:dnl.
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
     - Not built yet. The track_hold bench and the agreement row will cover it, and they stand under sar8:track_hold and sar8:spec:agreement.
   * - 7
     - Input range against full scale
     - A full scale of +-1.2 V at a common mode of 0.8 V drives vinp to 1.4 V and forward-biases TG1. At a common mode of 0 V, vinn reaches -0.6 V.
     - medium
     - Each input stays between 0 and vdd, and full scale applies only at CM = vdd/2. The differential swing is 2 min(CM, vdd - CM), and a reduced-amplitude case runs at CM = VcmS + 0.2 V.
     - Range built and run. csar/spec.py rejects a full scale outside these bounds, and tests/test_spec.py covers both sides. The track_hold cases are not built yet and stand under sar8:track_hold.
   * - 8
     - Bootstrap P1 overstress
     - The gate of P1 sits at 0 V while its source reaches vdd plus the input, 2.4 V at full scale and 2.64 V at fast, against 1.32 V for sg13_lv.
     - high
     - P1 is an sg13_hv pMOS. The stress check holds Vgs, Vgd and Vds of each device type to its own limit, and Vgb only while the device is off.
     - Not built yet. The bootstrap and the stress check stand under sar8:bootstrap and csar:stress.
   * - 9
     - Bootstrap bottom plate for low inputs
     - The pMOS of I2 has a Vsg equal to the input. Below abs(Vtp) (0.45 V at ss and 125 C, 0.57 V at ss and -40 C) the plate of the boot capacitor stays near 0 V and N_b gets only vdd - vin. At ss, -40 C and vin = 0.5 V, N_b is below threshold.
     - high
     - An nMOS gated by node B drives the plate from the input.
     - Not built yet. The track_hold case at vin = abs(Vtp) at ss, 1.08 V and -40 C will cover it, and the bootstrap stands under sar8:bootstrap.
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
     - Not built yet. Stands in signoff/pending under csar:review2_switch_stress.
   * - 4
     - Track-and-hold transfer measured at DC
     - The near-Nyquist enob row can be met with a transfer measured at DC. A 10% difference in a 58 ns settling time constant between mid-scale and the peaks gives about 3.5 mV rms of third harmonic, against 2.40 mV allowed.
     - high
     - The extracted track-and-hold is driven with a sine at 499/1024 fs and -0.5 dBFS, the held error is fitted against input value and slope, and the behavioural loop uses that fit.
     - Not built yet. Stands in signoff/pending under csar:review2_dynamic_th.

Comparator work
---------------

These findings came from sizing the comparator with csar and simulating its schematic at typical, slow and fast, with 30 mismatch samples at typical (``signoff sim signoff/sar8.toml comparator --schematic``), and from the extracted comparator in ``make``.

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
     - An offset sigma of 0.8 mV without calibration needs an input pair of 112 um2 a device (56 um by 2 um). The kit's A_VT gives 0.52 mV from the pair, and the latch adds about 0.59 mV referred through a first-stage gain near 5. The schematic gave 0.78 mV over 30 samples. csar predicts a gate capacitance of 0.76 to 0.93 pF a side over the corners, far above the 13 fF (1.7% of C1) that a 10 mV held common-mode error allows. With C_p taken as half the gate capacitance, the attenuation (C_s + sum C_k + C_p)/C_s rises from 2.125 to about 3.2.
     - high for the track_hold and the noise budget
     - None in the comparator. The track_hold must either isolate the comparator input (for example with a preamplifier, or a sampling switch between the held nodes and the gates) or carry the larger C_p in the budget.
     - csar writes input_capacitance_ff for each corner to sizing.json. The track_hold bench and the budget with the larger C_p are not built yet and stand under csar:comparator_input_capacitance.
   * - B
     - Comparator energy
     - The extracted comparator takes 1.6 to 3.0 pJ a decision from slow to fast, against the 0.125 pJ that the plan allows (1.0 pJ for eight decisions). csar predicts 1.2 to 2.1 pJ. In csar's model about half of it recharges the common source of the input pair, about 1.4 pF swinging by some 0.4 V each cycle. Eight decisions then take 13 to 24 pJ a conversion, against a total budget of 5 pJ and the 10 uW power row.
     - high for the power row
     - None yet, because the power row that decides it is not built. The measured figure must replace the 1.0 pJ in the power budget, and a smaller pair (against finding A) is the main lever.
     - The comparator bench prints energy_pj at every corner, and csar writes energy_per_decision_pj to sizing.json. The power row is not built yet, and the finding stands under csar:comparator_energy.
   * - C
     - Code-dependent offset in the budget table
     - The plan lists the code-dependent offset as 0.4 mV on the basis of 1.125 V_os at 0.8 mV, which is 0.9 mV.
     - low
     - The table takes the 0.9 mV that csar computes. The noise budget then totals 1.89 mV, still within 2.16 mV.
     - tests/test_budget.py holds the computed 0.9 mV (built and run). The noise budget in designs/sar8.toml still carries 0.4 mV and a total of 1.70 mV, so the finding stands under csar:budget_code_offset.
   * - D
     - Memory of the last decision
     - With 1 um reset pMOS and a 5 ns reset phase, fn and fp were still 1.6 mV apart at the next clock edge at slow. A search like the memory search now in benches/comparator.py, run on the schematic at slow, found that the next decision repeated the last one up to 0.15 mV, and on the extracted layout the transient S-curve at slow never crossed over 600 decisions spanning 0.65 mV.
     - high for the dnl row, which would see it as a code-dependent offset
     - csar sizes the reset pMOS so that fn and fp come within 0.1 mV of vdd in 5 ns at every corner, which gives 2.5 um. The controller must leave the comparator at least 5 ns of reset.
     - The own row comparator_memory (at most 50 uV either way) runs at every corner on the extracted layout, and tests/test_comparator_bench.py holds a narrow reset to a memory above 50 uV. The controller's share stands under csar:logic.
   * - E
     - Decision time model
     - csar predicts 0.35 to 0.99 ns at 1 mV from fast to slow, and the extracted comparator takes 2.9 to 7.3 ns. The model counts the first stage down to vdd/2 and then the latch, but the latch only starts once the hold nMOS release it near their threshold.
     - low, because the 10 ns target is still met
     - None yet. The agreement row will compare each prediction with the extracted figure.
     - Stands under csar:comparator_decision_model and sar8:spec:agreement.
