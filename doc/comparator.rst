Comparator
==========

The sar8 comparator is a double-tail latch. While ``clk`` is low, the first stage precharges its outputs ``fn`` and ``fp`` to vdd and the latch nodes ``lp`` and ``ln`` are held low. When ``clk`` rises, the input pair discharges ``fn`` and ``fp`` at rates set by ``inp`` and ``inn``. The node on the side of the larger input falls first, releases its hold device, and the cross-coupled latch regenerates from the difference. ``outp`` goes high when ``inp`` is above ``inn``. ``ready`` is the OR of the two latch nodes, so it is low in reset and rises when either side has resolved.

The first stage runs from a clocked tail and needs no headroom for a stack of four devices, which matters at 1.08 V. The latch has its own pMOS tail, clocked by the inverted clock.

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
     - high evaluates, low resets
   * - inp, inn
     - input
     - differential input, common mode vdd/2 in every bench
   * - outp, outn
     - output
     - latched decision, both low in reset
   * - ready
     - output
     - OR of the latched outputs

Sizing
------

csar sizes the comparator from ``designs/sar8.toml`` and writes every size and prediction to ``build/sar8/sizing.json``. The subcircuit ``cells/comparator.spice`` is generated from that file.

- The input pair is sized for offset. The kit's mismatch model gives A_VT = 3.9 mV um for one sg13_lv nMOS, so a pair difference has sqrt(2) times that. The pair takes 45% of the variance of the 0.8 mV target, which needs 106 um2 a device. The pair is drawn as 28 fingers of 2 um by 2 um (112 um2), giving 0.52 mV.
- The rest of the offset comes from the hold devices and the latch, divided by the first-stage gain. That gain is about (gm/Id) vdd/2, so 5.4 at typical with the pair at gm/Id = 9. The hold and latch nMOS are 16 um by 0.5 um and the latch pMOS 8 um by 0.5 um, which puts csar's total at 0.78 mV at typical.
- The first-stage tail is sized to carry the pair current at gm/Id = 9. A weaker tail integrates longer and lowers the noise, but slows the decision.
- The noise prediction is sqrt(4 k T gamma / ((gm/Id) C_f vdd/2)), with gamma = 2/3 and C_f the capacitance of ``fn`` from the gm/Id tables. It is 163 uV at the slow corner.
- The reset pMOS must bring ``fn`` and ``fp`` back to within 0.1 mV of vdd in the 5 ns that the controller leaves between decisions, or the next decision remembers the last. csar takes each device as a resistor of vdd over its saturation current and widens it in 0.5 um steps until the worst corner fits, which gives 2.5 um and 4.9 ns at slow. The controller must keep clk low for at least those 5 ns.
- The latch tail is kept at 1 um. While ``fn`` and ``fp`` are still high, the hold devices fight the latch pull-up, and a smaller tail limits that current.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W (um)
     - L (um)
     - Fingers
   * - input pair
     - m1, m2
     - 56
     - 2
     - 28
   * - first-stage tail
     - mt1
     - 1.74
     - 0.5
     - 1
   * - first-stage reset
     - m3, m4 (pMOS)
     - 2.5
     - 0.13
     - 1
   * - hold
     - m9, m10
     - 16
     - 0.5
     - 4
   * - latch nMOS
     - m7, m8
     - 16
     - 0.5
     - 4
   * - latch pMOS
     - m5, m6
     - 8
     - 0.5
     - 2
   * - latch tail
     - mt2 (pMOS)
     - 1
     - 0.13
     - 1
   * - clock inverter
     - mcp, mcn
     - 2, 1
     - 0.13
     - 1
   * - latch buffers
     - mbpp, mbnp, mbpn, mbnn
     - 0.6, 0.3
     - 0.13
     - 1
   * - outputs
     - mopp, monp, mopn, monn
     - 1, 0.5
     - 0.13
     - 1
   * - ready NAND
     - mrp1, mrp2, mrn1, mrn2
     - 1
     - 0.13
     - 1

Layout
------

The cell is drawn by ``csar/layout/comparator.py`` with our own MOS and tie generators. It is 40.17 um by 32.48 um (1305 um2). The input pair is interdigitated in four rows of two-finger units. Each second row repeats the first with m1 and m2 exchanged and turned by 180 degrees, so both devices share one centroid, and each row ends in dummy fingers. The latch and its buffers are mirrored about the centre line. A p+ ring surrounds each pair of input rows, vss rails with substrate ties run under every nMOS row, and the pMOS share one n-well with an n+ tie rail. The inputs leave on Metal3 at the bottom edge and the clock and outputs on Metal3 at the top edge. Every port is labelled on its metal.

Results
-------

Every figure below comes from ``make`` at commit 8c1b910, which ran ``signoff run signoff/sar8.toml`` on the extracted layout (Magic, capacitance only, 241 fF of wiring) and ended in SIGNOFF OPEN with only the items of signoff/pending open. DRC, LVS and extraction passed. The corners are those of the locked specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical (tt, 1.2 V, 27 C)
     - slow (ss, 1.08 V, 125 C)
     - fast (ff, 1.32 V, -40 C)
     - Limit
   * - noise, sigma of the S-curve (uV)
     - 70.8
     - 88.4
     - 60.2
     - 400 (comparator_noise)
   * - noise from .noise and the window (uV)
     - 69.1
     - 84.0
     - 55.2
     -
   * - S-curve against .noise (%)
     - 2.6
     - 5.3
     - 9.0
     - 20 (own row)
   * - decision time at 1 mV, clk to ready (ns)
     - 4.35
     - 7.32
     - 2.87
     - 10 (own row)
   * - memory of the last decision (uV)
     - 3.9
     - 11.7
     - 3.9
     - 50 either way (own row)
   * - energy per decision (pJ)
     - 2.23
     - 1.63
     - 3.01
     -
   * - integration window (ns)
     - 2.29
     - 4.04
     - 1.59
     -

Over 30 mismatch samples at typical, the offset has a sigma of 0.686 mV (the stretch row allows 1.5 mV, and the design target is 0.8 mV). The samples span -1.41 mV to +1.34 mV with a mean of -0.06 mV. The offset search resolves 4.9 uV, so the nominal offsets of 2.4 uV in the bench log are the first step of the search and not a figure of the layout.

The cell is 40.17 um by 32.48 um, 1304.7 um2.

How the bench measures
~~~~~~~~~~~~~~~~~~~~~~

- The offset is found by a 13-step binary search over plus and minus 20 mV, with one decision per step and a 20 ns clock.
- The decision time is taken at the offset plus 1 mV, from clk to ready at vdd/2. Energy is the supply charge over one 20 ns cycle times vdd, plus the energy drawn from the clock source.
- The input-referred density is the median of ``.noise`` from 30 MHz to 300 MHz, with inductors holding ``fn`` and ``fp`` at 0.7 vdd. The window that white noise sees is (integral of i)^2 over (integral of i^2), with i the fall rate of the first-stage common mode, from its peak until it falls to the threshold of the hold nMOS (0.23 V to 0.25 V from the kit's tables). The prediction is the density over the square root of twice that window.
- The S-curve applies a ramp of plus and minus three predicted sigmas about the offset, with Gaussian noise of the measured density held for an eighth of the window at a time, and fits a Gaussian to 1000 decisions. The fit carries about 5% of statistical spread. In a window with sharp edges the held noise gives about 2% less sigma than white noise, so the S-curve reads a little low. The noise is a trrandom source, which repeats under the fixed seed of the header. A trnoise source does not, and two runs of the same bench and layout with it (commits 239c35d and c67ef4a) gave 82.9 uV and 96.8 uV at slow.
- The memory is the threshold of a decision that follows one at -5 mV, after the 5 ns reset, less the offset. It is searched in 9 steps over plus and minus 2 mV (7.8 uV resolution), so 3.9 uV means below resolution. A positive figure favours repeating the last decision.

As a hand check of the density at typical, the pair alone gives sqrt(2 x 4kT x (2/3) / gm) = 3.46 nV/rtHz with gm = 1.85 mS a device (205 uA at gm/Id = 9 from the kit's tables), against 4.68 nV/rtHz from ``.noise``. The remaining share was not broken down.

The end of the window was chosen on the double-tail's operation, where the latch starts once the hold nMOS release it. Two earlier ends, at vdd/2 and at the rise of ready, were run while the reset pMOS were still 1 um wide. Those S-curves carried memory of the last decision, which narrows them, so their figures are not used.

On the schematic (``signoff sim signoff/sar8.toml comparator --schematic`` at commit 8c1b910), the S-curve gives 88.1, 120.1 and 65.6 uV at typical, slow and fast, and the offset sigma is 0.83 mV over the same 30 samples. The schematic misses the own noise-check row at slow (22.4%), and that miss stands in signoff/pending under csar:noise_window_schematic. The extracted wiring adds capacitance to ``fn`` and ``fp``, which lowers the noise.

Predictions of csar
~~~~~~~~~~~~~~~~~~~

csar's figures in build/sar8/sizing.json, against the extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - csar, typical / slow / fast
     - extracted, typical / slow / fast
   * - offset sigma (mV)
     - 0.78 at typical
     - 0.69 at typical
   * - noise (uV)
     - 131 / 163 / 108
     - 71 / 88 / 60
   * - decision time (ns)
     - 0.54 / 0.99 / 0.35
     - 4.35 / 7.32 / 2.87
   * - energy per decision (pJ)
     - 1.62 / 1.23 / 2.13
     - 2.23 / 1.63 / 3.01

The noise model in csar reads about 1.8 times high. Its integration ends at vdd/2, while the bench's window runs on to the hold threshold. The decision time model is 5 to 8 times short. It starts the latch at vdd/2 on ``fn`` and ``fp``, where the hold nMOS are still on, which is the likeliest cause but was not simulated on its own. That miss stands in signoff/pending under csar:comparator_decision_model. Energy is 30% to 40% above csar's figure, and the difference was not broken down.

Planted fault
~~~~~~~~~~~~~

tests/faults/halved_comparator_pair.patch halves the input pair after csar has sized it for offset (14 fingers, 28 um by 2 um). The tail is sized from the pair current, so the pair keeps gm/Id = 9 and the first-stage gain stays 5.4.

- Offset. The pair's share grows by the square root of 2, from 0.52 mV to 0.74 mV. The latch share, 0.59 mV at the input, is unchanged. The total goes from 0.78 mV to 0.94 mV at typical.
- Noise. The first-stage node loses half of the pair's drain capacitance, from 114 fF to 87 fF at slow, and the noise grows as one over the square root of it, from 163 uV to 186 uV.
- Decision time grows, because the pair carries half the current into a node that loses only a quarter of its capacitance. On the schematic it went from 5.57 ns to 6.95 ns at slow, still inside 10 ns.
- Memory can only fall with the lighter node, and the noise check measures the bench rather than the design.

No binding row moves past its limit. The noise stays far below 400 uV, and the offset row is a stretch row at 1.5 mV. The dnl row will see the larger offset once it is built. The fault is caught by the sizing test (``test_offset_prediction_meets_target_at_typical``, the [[fault]] halved_pair_sizing), and the miss stands in signoff/pending under csar:fault_halved_pair_rows.

A patched copy of commit 8c1b910 was run on the schematic with ``signoff sim signoff/sar8.toml comparator --schematic``. The offset sigma went from 0.83 mV to 1.02 mV over the 30 samples (20% calculated, 23% simulated), and the slow S-curve from 120.1 uV to 134.8 uV (14% calculated, 12% simulated).
