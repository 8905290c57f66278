Crossings
=========

The specification closes each row at typical, slow and fast. The ranges that those corners stand for also allow four crossings, and each built block's shortest bench runs once at each of them before its corners count as closed. ``make crossings`` runs them with ``signoff sim signoff/crossings.toml comparator track_hold dac`` on the extracted netlists, outside CI. signoff/crossings.toml includes signoff/sar8.toml and adds the four corners. The bootstrap is measured inside the track_hold bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - fast_cap_wcs
     - ff
     - 1.32
     - -40
     - wcs
   * - slow_cap_bcs
     - ss
     - 1.08
     - 125
     - bcs

A crossing is no corner of designs/sar8.toml, so the benches take csar's figures and device tables from the design corner of the same process (slow for ss, fast for ff) and say so on their error output. Those figures do not follow the crossing's supply, temperature or capacitor corner, except the sampled noise, whose 2kT/C the track_hold bench scales to the crossing's temperature. The comparator's integration window takes the threshold of the hold nMOS from the same table, so its predicted noise is that of the design corner too. The model rows below are therefore a comparison with another corner and say little. The comparator's search by the median draw runs in every crossing, and the full majority only at typical, so comparator_search_median reads nothing here.

Every figure is from ``make crossings`` on the work tree of the commit that adds this page (build/signoff/crossings), one run at each crossing without mismatch samples.

Comparator
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_cap_wcs
     - slow_cap_bcs
     - Limit
   * - noise, sigma of the S-curve (uV)
     - 174.0
     - 239.5
     - 162.6
     - 239.4
     - 400
   * - S-curve against .noise (%)
     - 16.4
     - 3.1
     - 5.9
     - 0.6
     - 20 (own row)
   * - decision time at 1 mV (ns)
     - 6.74
     - 6.45
     - 3.28
     - 8.79
     - 10 (own row)
   * - energy a decision (pJ)
     - 0.214
     - 0.268
     - 0.355
     - 0.230
     - 0.25 at typical only
   * - trim step at the MSB transition (mV)
     - 0.113
     - 0.191
     - 0.168
     - 0.184
     - 0.25 (own row)
   * - trim reach over 4.5 predicted sigmas (mV)
     - -7.06
     - 4.01
     - 4.01
     - -0.97
     - 0 (own row, unmet at slow too)
   * - calibrated offset (mV)
     - 0.006
     - 0.006
     - 0.006
     - -0.053
     -
   * - threshold of a following decision against the trimmed one (uV)
     - -246
     - -59
     - -145
     - -176
     - 50 either way (own row, unmet at every corner)
   * - input capacitance in reset (fF)
     - 12.98
     - 12.97
     - 12.97
     - 13.05
     - 40 (own row)

The comparator has no MIM capacitor or resistor, so fast_cap_wcs repeats fast and slow_cap_bcs repeats slow. At slow_cold the trim step shrinks to 0.113 mV and the code's reach with it, so the trim reaches 7.06 mV short of 4.5 predicted sigmas, where slow falls 0.97 mV short, and the following decision moves furthest. Both rows stand unmet in signoff/pending at the design corners, and csar:crossing_comparator holds the crossing figures.

Track-and-hold
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_cap_wcs
     - slow_cap_bcs
     - Limit
   * - held common-mode error, single-ended (mV)
     - -48.8
     - -59.5
     - -58.2
     - -57.2
     - 10 (stretch)
   * - held common-mode error, differential (mV)
     - -10.1
     - -10.6
     - -12.9
     - -11.4
     - 10 (stretch)
   * - held common-mode error at VcmS + 0.2 V (mV)
     - 10.6
     - 63.1
     - 10.3
     - 18.4
     -
   * - csar's model against the bench (%)
     - 18.4
     - 3.7
     - 1.7
     - 30.3
     - 20 (own row)
   * - held node against its input at the end of track (LSB)
     - 0.0003
     - 0.0009
     - 0.0005
     - 0.0001
     - 0.25 (own row)
   * - switch gate over its input at the top of the range (of vdd)
     - 0.909
     - 0.880
     - 0.902
     - 0.887
     - 0.9 (csar's sizing)
   * - sampled noise (uV)
     - 86.3
     - 124.4
     - 86.1
     - 124.3
     -
   * - against 2kT/C at the crossing's temperature (%)
     - 1.2
     - 1.4
     - 9.0
     - 10.4
     - 10 (own row)
   * - device stress, worst excess (V)
     - +0.11
     - +0.02
     - +0.30
     - +0.03
     - 0 (own row, unmet at every corner)

These figures are of the track-and-hold drawn with 4 um units, at commit a7a8863. The shipped cell, with 4.8 um units and a 1.5 um switch (Track-and-hold, Sizes), has not run at the crossings. The stretch rows take the magnitudes of the held common-mode errors, and the table gives their signs. The slow_cold run adds a single-ended sample at vinp = |Vtp| (0.57 V at ss and -40 C), where the pMOS of the boot capacitor's plate driver alone would stop driving (design review, finding 9). There the held node settles to 0.0002 LSB and the switch gate stands 0.945 of vdd above its input, so the nMOS that drives the plate from the input does its work.

At fast_hot_low the VcmS + 0.2 V case holds its common mode 63 mV off, against 10 to 18 mV elsewhere. Fast devices at a low supply and high temperature leak most, and node A holds -0.2 V in that case, where N5 and the TG4 nMOS, with their gates at 0 V, conduct slightly (design review, finding 17). The model and sampled-noise rows miss at slow_cap_bcs because csar's figures there are those of slow, whose capacitors are the wcs ones. csar:crossing_track_hold holds these figures.

DAC
---

These figures are from ``make crossings`` on the work tree of commit 469561e (build/signoff/crossings), whose dac bench read each connection ten step delays after it closed, where the committed bench reads it after two. The charges and capacitances agree within 0.1% between the two at typical. csar's figures at each crossing are those of the design corner of the same process, so the model rows compare with another supply, temperature or capacitor corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - fast_cap_wcs
     - slow_cap_bcs
     - Limit
   * - DNL from the weights at the carries (LSB)
     - 0.298
     - 3.12
     - 0.077
     - 0.086
     - 0.35 (own row, over samples)
   * - INL from the weights, rms (mV)
     - 2.12
     - 14.7
     - 0.65
     - 0.45
     - 1.0 (own row, over samples)
   * - settling at the step delay (LSB)
     - 0.963
     - 0.296
     - 0.0009
     - 0.030
     - 0.25 (own row)
   * - precharge energy (pJ)
     - 0.582
     - 0.484
     - 0.835
     - 0.481
     -
   * - vp with every switch open (fF)
     - 51.1
     - 50.7
     - 50.3
     - 51.4
     - 20 (own row, unmet at every corner)
   * - device stress, worst excess (V)
     - +0.05
     - +0.03
     - +0.34
     - +0.07
     - 0 (own row, unmet at every corner)

At slow_cold the cp and cn gates leave 0.29 to 0.96 LSB on C6..C1 when the step delay ends. Both devices of a gate are near threshold at mid-rail at ss, 1.08 V and -40 C, and the unsettled bits spoil the weights' DNL (design review, finding 42). At slow (ss, 1.08 V, 125 C) the dac bench leaves 0.064 LSB (Capacitor DAC, Results), and its connections end with the held nodes a weight apart, where one device of each gate is strongly on. A connection of C7 that ends near a code edge, with both held nodes near the held common mode, fails dac_settling at the 22.5 ns step delay at slow as well (csar:dac_settling_code_edge). At fast_hot_low the plates leak while they wait for their connection: the bench connects the bits one after another, 250 ns apart, and C1, which waits 1.5 us, loses 34% of its charge, C2 19% and C7 3.4%. A conversion connects C1 within about 0.4 us of the end of the precharge, so the bench overstates the loss there, but the leak is real at this crossing. The energy figures follow the crossing's supply, so the model row compares 1.08 V with the 1.32 V of fast there. csar:crossing_dac holds these figures.
