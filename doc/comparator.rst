Comparator
==========

The sar8 comparator is a double-tail latch with a capacitive offset trim on its first stage. While ``clk`` is low, the first stage precharges its outputs ``fn`` and ``fp`` to vdd and the latch nodes ``lp`` and ``ln`` are held low. When ``clk`` rises, the input pair discharges ``fn`` and ``fp`` at rates set by ``inp`` and ``inn``. The node on the side of the larger input falls first, releases its hold device, and the cross-coupled latch regenerates from the difference. ``outp`` goes high when ``inp`` is above ``inn``, and ``ready``, the OR of the two latch nodes, rises when either side has resolved.

The input pair is small, so its raw offset is a few millivolts. Nine trim elements on ``fn`` and ``fp`` move the threshold in steps of about 0.17 mV over 17 to 22 mV each way, and the controller sets their code once after power-up with both inputs at VcmS (thesis Article I, Section 3.3). The CM-adjusting track-and-hold keeps the held common mode near VcmS in a differential conversion. In a single-ended one it falls below VcmS, by 93 to 132 mV at the bottom of the input range in csar's prediction for the assembled core (build/sar8/sizing.json, track_hold.in_core, and csar:track_hold in signoff/pending).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V and ground. vss is the only net that taps the substrate.
   * - clk
     - input
     - high evaluates, low resets. The reset pMOS are sized for 5 ns of low phase.
   * - inp, inn
     - input
     - differential input at the held common mode, near VcmS in a differential conversion and up to 132 mV below it in a single-ended one
   * - outp, outn
     - output
     - latched decision, both low in reset
   * - ready
     - output
     - OR of the latched outputs
   * - trim1 to trim8
     - input
     - trim code, trim8 the most significant bit. A high bit raises the threshold. The middle code is trim8 high and the rest low.
   * - trim0
     - input
     - half-step element. The search holds it low and the finished code sets it high, so that the search rounds to the nearest code.

The trim pins are static logic levels from the controller's registers. They draw no current once set.

Trim array
----------

Element k of the array is a pair of nMOS capacitors, a wider A_k and a narrower B, with gate on ``fn`` or ``fp`` and drain and source tied together. A high bit puts the plates of A_k on ``fn`` and of B on ``fp`` at ground, so their channels form and load those nodes, while the other two capacitors sit with their plates at vdd and keep only their overlap and depletion share. A low bit swaps the two. ``fn`` then falls more slowly than ``fp``, by the charge of (A_k - B) over the node capacitance, and the threshold rises by that share times Id/gm of the pair.

- All capacitors are 0.25 um long, so their threshold (0.30 to 0.31 V in the kit's tables) lies below that of the 0.13 um hold nMOS (0.39 to 0.42 V). Each capacitor stays inverted over the whole fall of its gate until the latch is released, and its weight does not follow the turn-off of the channel.
- A and B have the same length and differ only in width, 0.01 um for the half step and twice as much for each bit above it. The weights are width differences, so the narrow-width loss of the edges cancels within each element.
- The top element is two copies of the capacitors of the one below it. A single 2.9 um capacitor against the sum of the narrow ones gave a step of 0.36 mV at the MSB transition at typical, above the 0.25 mV limit, in a schematic run of the bench on an earlier size set that was not kept.
- Each element has two inverters of its own, one driving the plates of one polarity each, at least 1 um nMOS and 2 um pMOS. The channel charge of the capacitors flows into these plates as ``fn`` falls. In early schematic trials of the array (scratch decks, not kept) with 0.3 um drivers the plates bounced, the elements lost weight unevenly, and the MSB transition went back by 0.9 mV at typical and 1.4 mV at fast.

The pair runs at gm/Id of about 10 while it integrates (csar's operating point), in moderate inversion. There Id/gm, and with it the worth of a trim step, changes less with the common mode than in strong inversion, so a code found at VcmS moves only a little at a shifted held common mode. The pair's own offset is a threshold mismatch and does not follow Id/gm.

Sizing
------

csar sizes the comparator from ``designs/sar8.toml`` and writes every size and prediction, with its corner, to ``build/sar8/sizing.json``. The subcircuit ``cells/comparator.spice`` is generated from that file by ``csar netlist``. The steps repeat until no size moves, because the tail, the pair and the reset depend on the trim through the first-stage node and the trim on them.

- The first-stage operating point is solved from the tail in triode (its gate at vdd, current from the kit's triode table) against the pair with its common source as a back bias (the body-effect table). The tail is the narrowest, on a 0.05 um step, whose predicted decision time at slow stays within 0.7 of the 10 ns target.
- The input pair is chosen on a 0.4 um grid for the least energy at typical, with the trim array sized for each candidate, among the pairs that meet the 300 uV noise target at slow, keep each input within 40 fF and keep the raw offset within 1.5 times its 2.5 mV target. A narrower pair saves drain and common-source charge but needs a longer trim array on ``fn`` and ``fp``.
- The reset pMOS are the narrowest, on a 0.5 um step, that bring ``fn`` and ``fp`` within 0.1 mV of vdd in 5 ns at every corner.
- The trim array has the fewest elements, then the largest width unit on the 5 nm grid, for which the predicted step stays within 0.8 of 0.25 mV at every corner and the reach covers 4.5 predicted raw sigmas at every corner.
- The wiring of each switching net is taken from the extraction of the drawn cell (``csar.layout.parasitics``), because the layout follows the sizes only a little.

The raw offset target of 2.5 mV is missed. csar predicts 3.7 mV at typical, and a pair that meets the target draws more energy, which is already over its limit. The trim covers the larger offset.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W (um)
     - L (um)
     - Fingers
   * - input pair
     - m1, m2
     - 3.2
     - 1
     - 2
   * - first-stage tail
     - mt1
     - 0.3
     - 0.5
     - 1
   * - first-stage reset
     - m3, m4 (pMOS)
     - 1
     - 0.13
     - 1
   * - hold
     - m9, m10
     - 2
     - 0.13
     - 1
   * - latch nMOS
     - m7, m8
     - 1
     - 0.25
     - 1
   * - latch pMOS
     - m5, m6
     - 1
     - 0.25
     - 1
   * - latch tail
     - mt2 (pMOS)
     - 0.3
     - 1
     - 1
   * - clock inverter
     - mcp, mcn
     - 0.5, 0.3
     - 0.13
     - 1
   * - latch buffers
     - mbpp, mbnp, mbpn, mbnn
     - 0.3, 0.15
     - 0.13
     - 1
   * - outputs
     - mopp, monp, mopn, monn
     - 0.5, 0.3
     - 0.13
     - 1
   * - ready NAND
     - mrp1, mrp2, mrn1, mrn2
     - 0.5
     - 0.13
     - 1
   * - trim B
     - mcbn*, mcbp*
     - 0.2
     - 0.25
     - 1
   * - trim A, trim0 to trim7
     - mcan0 to mcan7, mcap0 to mcap7
     - 0.21, 0.22, 0.24, 0.28, 0.36, 0.52, 0.84, 1.48
     - 0.25
     - 1
   * - trim A, trim8
     - mcan8a, mcan8b, mcap8a, mcap8b
     - 1.48 each
     - 0.25
     - 1
   * - trim drivers
     - mti*, mtn*, mui*, mun*
     - 1 nMOS, 2 pMOS (trim8 1.68 and 3.36)
     - 0.13
     - 1

Layout
------

The cell is drawn by ``csar/layout/comparator.py`` and ``csar/layout/trim.py`` with our own MOS and tie generators. It is 22.24 um by 50.93 um (1132.6 um2, the figure comparator.area_um2 of the same run). The trim block sits directly below the input pair, one row an element, with the A capacitor of each side in the inner column and B in the outer one. All ``fn`` gates of a column share one poly stripe, so ``fn`` and ``fp`` carry no metal inside the block apart from one contact, and the plate wires cross the stripes at right angles. The input pair is interdigitated with dummies and a p+ guard ring, as before. The ready gate, the tail switches and the clock inverter sit on the centre line of the logic rows, with the hold and reset devices as the innermost mirror pairs. The trim pins leave on Metal2 at the left edge, the inputs at the bottom edge and the clock and outputs at the top edge.

In the extraction of the same run, ``build/venv/bin/python -m csar.layout.parasitics`` sums 10.4 fF of wiring on ``fn`` and 10.0 fF on ``fp``, 12.3 fF on ``clk``, 10.3 fF on ``lp`` and 10.0 fF on ``ln``, 5.7 fF on ``lpb`` and 6.5 fF on ``lnb``, 6.5 fF on ``clkb``, 3.1 fF on ``ready`` and 6.7 fF on ``inp``. The switching nets among them add about 0.11 pJ a decision to the 0.171 pJ of the schematic at typical (``signoff sim signoff/sar8.toml comparator --schematic --samples 0`` on the work tree of commit f2545b5). Without that wiring the nodes are lighter and the trim steps larger: the schematic's MSB step is 0.26, 0.30 and 0.25 mV at typical, slow and fast, while the extracted cell, which the row judges, has 0.17 to 0.18 mV.

Results
-------

Every figure below comes from the two-core clean-clone run of ``.ci/run`` at commit a346149, which ran ``signoff run signoff/sar8.toml`` on the extracted layout (Magic, capacitance only, 301.5 fF of wiring) and ended in SIGNOFF OPEN with the open rows below listed in signoff/pending. DRC, LVS and extraction passed. The cell and its bench are those of the clean-clone run at commit c572598 (doc/ci_budget.rst), and every figure repeats that run except the calibrated offsets at the two shifted held common modes. Since the unit capacitor grew to 4.8 um, C1 is 1.13 pF and k = C_p/(C1 + C_p) is 0.030 in place of 0.042, so the bench shifts the held common mode by -17.9 mV and +6.0 mV in place of -25.3 mV and +8.4 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical (tt, 1.2 V, 27 C)
     - slow (ss, 1.08 V, 125 C)
     - fast (ff, 1.32 V, -40 C)
     - Limit
   * - noise, sigma of the S-curve (uV)
     - 199.9
     - 239.4
     - 162.6
     - 400 (comparator_noise)
   * - noise from .noise and the window (uV)
     - 188.1
     - 240.8
     - 153.5
     -
   * - S-curve against .noise (%)
     - 6.3
     - 0.6
     - 5.9
     - 20 (own row)
   * - decision time at 1 mV at VcmS, clk to ready (ns)
     - 5.14
     - 8.79
     - 3.28
     - 10 (own row)
   * - energy a decision (pJ)
     - 0.283
     - 0.230
     - 0.355
     - 0.25 at typical (own row, unmet)
   * - input capacitance in reset (fF)
     - 13.0
     - 13.1
     - 13.0
     - 40 (own row)
   * - trim step at the MSB transition (mV)
     - 0.168
     - 0.184
     - 0.168
     - 0.25 (own row)
   * - threshold at the lowest and highest code (mV)
     - -18.75, 17.25
     - -18.75, 17.25
     - -21.75, 20.25
     -
   * - trim reach over 4.5 predicted sigmas (mV)
     - 0.35
     - -0.97
     - 4.01
     - 0 (own row, unmet at slow)
   * - memory of the last decision (uV)
     - 0.0
     - 0.0
     - 0.0
     - 50 either way (own row)
   * - clocking shift (uV)
     - -168
     - -176
     - -145
     -
   * - threshold of a following decision against the trimmed one (uV)
     - -168
     - -176
     - -145
     - 50 either way (own row, unmet)
   * - raw offset at the middle code (mV)
     - -0.61
     - -0.70
     - -0.52
     -
   * - calibrated offset at VcmS, VcmS - 0.6 k, VcmS + 0.2 k (mV)
     - -0.029, -0.018, -0.041
     - -0.053, -0.041, -0.064
     - 0.006, 0.018, -0.006
     -
   * - trim bits in which the search by the median draw differs from the full majority
     - 0
     - not run
     - not run
     - 0 at typical (own row)
   * - integration window (ns)
     - 2.54
     - 4.14
     - 1.68
     -

The decision time is measured with the inputs centred on VcmS. At slow, at the held common mode of a single-ended conversion, a 1 mV decision takes longer than 10 ns, so comparator_decision fails there. That case was run on the extracted cell outside the project's benches, and every decision in it ended right, so a controller that waits for ``ready`` still converts, while a search that allows 10 ns a decision at slow loses those decisions. csar:comparator_decision_cm in signoff/pending names the case until a bench of the project measures it.

Over the 30 mismatch samples at typical:

- The raw offset has a sigma of 4.45 mV and a mean of -1.13 mV, from -12.4 mV to +7.5 mV.
- The offset after the search has a sigma of 0.135 mV (the stretch row allows 1.5 mV), from -0.21 mV to +0.40 mV.
- The magnitude of the calibrated offset reaches 0.379 mV at mean plus 3 sigma at VcmS, 0.463 mV at VcmS - 0.6 k (-17.9 mV) and 0.395 mV at VcmS + 0.2 k (+6.0 mV), against 0.35 mV. These three rows are open in signoff/pending.
- The trim moves every sample's threshold past zero on both sides, by 4.5 mV at least (the sample with -12.4 mV).

How the bench measures
~~~~~~~~~~~~~~~~~~~~~~

The bench (``benches/comparator.py``) runs on the extracted netlist at each corner and in each mismatch sample. Every decision of a search starts from the reset operating point, as one a clock period does in the converter, and its outputs are read at the strobe, 0.9 of the high phase, with the high phase 1.5 times the decision time at 1 mV plus 2 ns.

- The raw offset is a 9-step bisection over plus and minus 24 mV at the middle code, with a 16 ns high phase (94 uV resolution). The decision time at 1 mV past it follows in the same deck.
- The trim search sets trim8 down to trim1 in turn, with trim0 low. A bit stays set when ``outp`` wins at zero input. trim8 to trim4 take one decision each, and trim3 to trim1 the majority of 31. Each decision sees one Gaussian input value of the sigma that .noise and the integration window give. Decisions still open at the strobe count against the bit, and more than 2% of them fail the run.
- Every decision of the search starts from the same operating point, so the answer of the simulated comparator rises with its input, and more than half of 31 draws win exactly when the median draw wins. In the samples and at slow and fast, the bench runs the one decision at the median of the 31 draws of each majority bit. At typical it runs all 31 as well, and the own row comparator_search_median holds the two codes equal. The long form runs both at every corner and in every sample.
- With trim0 set, the calibrated offset is a 7-step bisection over plus and minus 0.75 mV (12 uV) at VcmS and at the two held common modes. k comes from csar as C_p/(C1 + C_p), with C_p the predicted input capacitance plus 20 fF for the switches of the track_hold and dac.
- The thresholds at the lowest and highest codes are 6-step bisections over plus and minus 48 mV (1.5 mV). The margins subtract half that resolution.
- On a corner run, the MSB step is the threshold at code 128 less the one at code 127, both with trim0 high (8 uV). No other transition of the code is measured in the short form, so the step row covers the MSB transition only. The decision time is taken at the calibrated offset plus 1 mV with the inputs centred on VcmS, from ``clk`` to ``ready`` at vdd/2. The energy is the supply charge over a 30 ns high phase and a 5 ns reset times vdd, plus vdd times the charge that the clock source puts on ``clk``, which a clock driver would draw from vdd.
- The memory runs two decisions on the 5 ns reset, the first at -5 mV or +5 mV, and searches the threshold of the second. The part of the shift that changes sign with the first decision is the memory, and the common part is the clocking shift. The larger of the two shifts against the trimmed threshold is printed as well.
- The S-curve applies a ramp of plus and minus 2.5 predicted sigmas over 600 decisions on the bench clock and fits a Gaussian to the decisions. The ramp is centred on the calibrated offset plus the clocking shift, where decisions that follow each other have their threshold. The noise is a B-source through Gaussian values an eighth of the integration window apart, joined by straight lines, with the .noise density at low frequencies; a boxcar window sees 3% less sigma from it than from white noise. A B-source sets no breakpoints. The plan names ngspice's trnoise, which makes the same kind of waveform but breaks the time at every value, as trrandom, which the bench used before, does: on a 50-cycle S-curve deck at typical, trnoise took 11792 time points and the B-source 3505, as many as the deck without noise (scratch runs on the extracted cell of commit 495c41c, not kept).
- For an ideal comparator, the fitted sigma of 600 decisions over 2.5 sigmas spreads by 6.8% (``python -m csar.model.scurve 600 2.5``, 400 trials), against 8.5% for the 450 decisions over 3 sigmas that the bench took before.
- The input capacitance is the imaginary part of the input current at 1 MHz with ``clk`` low, driven alone and together with the other input, the larger of the two.

Each run prints the decisions it took: 51 in a sample, 699 at slow and fast and 797 at typical, where the full search adds 98.

Calibration
~~~~~~~~~~~

The search misses its row for two reasons.

- trim8 to trim4 are decided by one comparison each. When the residual at one of these bits lies within the noise (188 uV at typical), the decision can go the wrong way, and the binary search then ends at the edge of the wrong half, as far from zero as that residual. The sample that ended at +0.40 mV has code 152, with trim4 set and trim3 to trim1 cleared, which is how the search ends when an upper bit was set against a residual within the noise. Majority decisions on the upper bits as well would remove this, at 30 more comparisons a bit, but the plan fixes the majority to the last three bits, so the change waits for a review of the controller.
- Between VcmS and the low common-mode end the calibrated offset moves by -2.7 to +1.2 /V times the raw offset (the 16 samples with more than 3 mV of raw offset), so a sample with 5 mV of raw offset can move by 0.24 mV there. A smaller raw offset or a held common mode nearer VcmS reduces it.

The trim reach falls short of 4.5 predicted sigmas at slow by 0.97 mV. The step at the MSB transition is 0.17 to 0.18 mV, but the steps shrink towards the ends of the code, where the imbalance of the two nodes reaches about a fifth of their capacitance, so the reach on the weaker side is 0.73 to 0.80 of 128 MSB steps.

The clocking shift means that the threshold in a conversion, where decisions follow each other after 5 ns of reset, lies 145 to 176 uV below the one that the search trims from a long reset. The two tail nodes float in reset. In the memory deck at typical, the common source of the pair stands at 0.62 V after a long reset (the operating point) and at 0.44 V at the clock edge that follows a 5 ns reset, and the latch tail at 0.10 V and 0.39 V. We take that as the cause, but the share of each node was not separated. The controller must run its calibration decisions on the conversion clock, or the shift must be carried in the offset budget. The own row comparator_cal_offset_following holds the shift of a following decision against the trimmed threshold to 50 uV, the limit that the memory row applied before the two parts were split, and stands unmet in signoff/pending.

Predictions of csar
~~~~~~~~~~~~~~~~~~~

csar's figures in build/sar8/sizing.json against the extracted cell, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - csar, typical / slow / fast
     - extracted, typical / slow / fast
     - worst error
   * - noise (uV)
     - 189.2 / 246.7 / 151.8
     - 199.9 / 239.4 / 162.6
     - 7% at fast
   * - decision time (ns)
     - 4.24 / 6.58 / 2.92
     - 5.14 / 8.79 / 3.28
     - 25% at slow
   * - energy a decision (pJ)
     - 0.253 / 0.200 / 0.314
     - 0.283 / 0.230 / 0.355
     - 13% at slow
   * - input capacitance (fF)
     - 14.5 / 14.7 / 14.4
     - 13.0 / 13.1 / 13.0
     - 13%
   * - trim step (mV)
     - 0.178 / 0.174 / 0.190
     - 0.168 / 0.184 / 0.168
     - 13% at fast
   * - raw offset sigma at typical (mV)
     - 3.72
     - 4.45 over 30 samples
     - 16%

The noise prediction is sqrt(4 k T gamma / ((gm/Id) C_f (vdd - V_th,hold))), with gm/Id of the pair from the first-stage operating point, C_f the node capacitance with the trim array and the extracted wiring, and the swing down to the threshold of the hold nMOS. The decision time is the charge of both first-stage nodes and the common source over the tail current, then the latch nodes charged by the latch tail, then the buffer and the ready gate. The energy is split by csar into the first stage (0.080 pJ at typical), the trim array (0.061 pJ), the latch with its buffers (0.071 pJ) and the clock (0.042 pJ). The bench measures the total only.

The decision model misses at slow by 25%, against the own limit of 20%, and stands in signoff/pending under csar:comparator_decision_model. Its regeneration term takes the latch tail current at vdd, while at slow the latch regenerates from a small imbalance through weak devices.

As a hand check of the noise at typical, the pair gives gm = 10.2 x 16.7 uA = 0.17 mS a device, and with C_f = 38.7 fF and a swing of 0.78 V the formula gives 189 uV, against 188 uV from .noise and 200 uV from the S-curve.

Planted fault
~~~~~~~~~~~~~

tests/faults/halved_comparator_pair.patch halves the input pair after csar has sized it and its trim array (1.6 um in place of 3.2 um). By hand, the pair's Pelgrom share grows by the square root of 2, from 3.1 to 4.4 mV at slow, and with the latch share unchanged csar's raw sigma at slow goes from 4.04 to 5.34 mV. The trim was sized for the full pair, so its reach has to cover 24.0 mV in place of 18.2 mV. The first-stage node loses about 1.5 fF of pair drain, which raises the noise and the trim step by a few percent. The input capacitance and the energy fall.

A patched copy of the work tree of commit f2545b5 was run with ``signoff sim signoff/sar8.toml comparator --corner typical,slow,fast --samples 0`` on its extracted layout. The trim reach over 4.5 sigmas went from -0.97 to -2.33 mV at slow, the noise at slow from 256 to 308 uV, the decision time at slow from 8.79 to 9.38 ns and the trim step to 0.23 to 0.24 mV. The energy at typical fell from 0.283 to 0.260 pJ and the input capacitance from 13.0 to 9.4 fF.

The only row that the fault fails, comparator_trim_range_sigma, fails without it too, so signoff refuses a [[fault]] on it. The [[fault]] halved_pair_sizing catches it with the sizing test ``test_pair_is_the_least_energy_choice``, and the miss stands in signoff/pending under csar:fault_halved_pair_rows.

Long form
~~~~~~~~~

``make comparator-long`` runs the same bench on the extracted cell with 1000-decision S-curves, the calibrated offset at four more held common modes (-0.45, -0.3, -0.15 and +0.1 of k) and the trim search with all 31 comparisons as well as by the median draw, at every corner and over the 30 samples, into build/signoff/comparator-long. CI does not run it. It was run on commit c572598, where k was 0.042, in 3.9 minutes on six cores, 21.9 core-minutes (1225 decisions at a corner, 177 in a sample). The search by the median draw gave the code of the full majority in all 33 runs, and every other figure repeated the short form.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - noise, sigma of a 1000-decision S-curve (uV)
     - 177.7
     - 222.4
     - 149.5
   * - S-curve against .noise (%)
     - 5.6
     - 7.6
     - 2.6

The two S-curve lengths differ by 12.5%, 7.6% and 8.8% of the long figure at typical, slow and fast. Their fits spread by 6.8% and 5.0% for an ideal comparator, 8.4% together, so the differences lie within one and a half of that. Both lie within 8% of the .noise figure, so we quote the noise row from the short form and take the long form as the better estimate.

Over the 30 samples, the magnitude of the calibrated offset at mean plus 3 sigma (population sigma) along the held common mode was:

.. list-table::
   :header-rows: 1

   * - Held common mode against VcmS (mV)
     - -25.3
     - -19.0
     - -12.6
     - -6.3
     - 0
     - +4.2
     - +8.4
   * - mean plus 3 sigma of the magnitude (mV)
     - 0.524
     - 0.464
     - 0.417
     - 0.385
     - 0.375
     - 0.383
     - 0.405

The offset grows on either side of VcmS, faster towards the low end, where the held common mode of a single-ended input near code 128 lies.
