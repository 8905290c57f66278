Track-and-hold
==============

The track-and-hold samples vinp and vinn on C1 and C2 through two bootstrapped nMOS switches and moves the held common mode to VcmS by equation 8 of thesis Article II, Section 3.3. While track is high, the switches connect the top plates of C1 and C2 (VP and VN) to the inputs and N5 holds their shared bottom plate, node B, at ground. C3 and C4 charge from node A, held at vcm by TG4, to the inputs through TG1 and TG2. In the hold, the C3 and C4 plates are joined and then grounded, and node B joins node A, so both held nodes move by V_A = VcmS - vinp/2 - vinn/2.

Both cells are drawn by our own code (csar/layout/bootstrap.py and csar/layout/track_hold.py, from the cap_cmim and thick-oxide generators of csar/layout/cmim.py and hvmos.py), and signoff passes DRC, LVS and extraction on them. track_hold is extracted with wire resistance (parasitics = "rc"). Every figure below is from the extracted netlist unless it says otherwise.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - vinp, vinn
     - input
     - analog inputs, each from 0 to vdd
   * - vcm
     - input
     - VcmS, vdd/2
   * - vp, vn
     - output
     - held nodes, the comparator inputs
   * - track
     - input
     - high while tracking; its fall opens N5 and samples the common mode on node B
   * - boost
     - input
     - rises 100 ns after track and turns the bootstrapped switches on; its fall, after track, samples the differential
   * - share
     - input
     - high for the hold; joins the C3 and C4 plates at once, and grounds them and joins node B to node A a few ns later
   * - cal
     - input
     - high during calibration; ties VP and VN to vcm and keeps the pre-boost gates off

While track is high and boost and cal are low, two transmission gates bring VP and VN to their inputs, so that the boosted gate never rises far above a held node that is still at VcmS from the last search.

Bootstrapped switch
-------------------

The switch (cell bootstrap, ports vdd vss g vin vout) follows thesis Article II, Fig. 9. While g is low, N1 and N2 hold the switch gate (xbp.b) at ground and P2 charges the boot capacitor to vdd. When g rises, P1 connects the top plate (xbp.a) to the switch gate, and the bottom plate (xbp.c) is lifted to vin by the pMOS of I2 and by an nMOS gated by the switch gate, which keeps the plate at vin for inputs below |Vtp|. P1, P2 and N2 are sg13_hv, because each sees more than 1.32 V (design review, finding I).

Sizes
-----

csar sizes the switch for settling and for its own distortion, and the boot capacitor for 0.9 vdd of overdrive at every corner (build/sar8/sizing.json of commit a346149). The boot capacitor's load includes 11.5 fF of wiring on the boost nodes xbp.a and xbp.b, a figure that csar/sizing/track_hold.py keeps from the extraction of the earlier 4 um drawing. In the extraction of the shipped bootstrap (the sign-off run of Results), the switch gate (b) carries 9.5 fF and the top plate (a) 5.4 fF to nets other than the bottom plate.

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - W (um)
     - L (um)
   * - sampling switch
     - xbp.xmnb, xbn.xmnb
     - 1.5
     - 0.13
   * - P1, N2 (sg13_hv)
     - xmp1, xmn2
     - 0.5
     - 0.45
   * - P2 (sg13_hv)
     - xmp2
     - 0.5
     - 0.45
   * - pre-boost gates
     - xmgpn, xmgpp, xmgnn, xmgnp
     - 0.5 n, 1 p
     - 0.13
   * - TG1 to TG4 and the plate gate
     - xm1n to xm4p, xmeqn, xmeqp
     - 1 n, 2 p
     - 0.13
   * - N3, N4, N5
     - xmn3, xmn4, xmn5
     - 1, 1, 2
     - 0.13
   * - calibration gates
     - xmkpn to xmknp
     - 0.3 n, 0.6 p
     - 0.13
   * - delay of the join
     - xmdn, xmdp, xmdc
     - 0.15, 0.3, 2
     - 2

C1 and C2 are 32 units of the 4.8 um by 4.8 um cap_cmim each (1.13 pF at typical), C3 and C4 16 units (565 fF), and the boot capacitor 9 units (318 fF). Each capacitor is repeated unit instances in the netlist and in the layout.

Layout
------

track_hold is 83.39 um by 101.06 um (8427.4 um2) and bootstrap 23.44 um by 16.80 um (393.8 um2), the figures track_hold.area_um2 and bootstrap.area_um2 of the sign-off run of Results. A Metal3 bundle at the left edge carries the inputs, supplies and controls. The pre-boost and calibration gates sit in a strip on the centre line, with xbp above it and xbn mirrored below, C1 and C2 next to the centre line with their Metal5 plates joined on node B, and C3 and C4 outside them. The controls enter on Metal3 at the top edge, vinp, vinn and vcm on Metal2 at the left edge, and vp and vn leave on TopMetal1 at the right edge. The capacitors of that run's extracted netlists sum to 537.8 fF of wiring on track_hold, its two bootstraps included, and 53.8 fF on bootstrap. VP and VN each carry 21.0 fF, of which 9.7 fF is to node B, in parallel with C1, and 3.2 fF to vss. The C3 and C4 plates are not mirror images (23.5 and 34.1 fF of wiring), because the gate that joins them sits in the top band.

Settling needs a time constant of 64 ns in the 400 ns left after the pre-boost phase at slow. The switch is wider than that asks, because its resistance changes by 33% over the input range at slow (714 to 948 ohm at 1.5 um), and at a 0.49 fs full-scale tone the tracking error of that change must stay within half of the 1.0 mV switch budget (0.49 mV at slow).

Results
-------

From the two-core clean-clone run of ``.ci/run`` at commit a346149, whose ``signoff run signoff/sar8.toml`` ran the track_hold bench on the extracted netlists (build/signoff/sar8), with the comparator's generated schematic (cells/comparator.spice, in reset at its middle trim code) on VP and VN. Each run takes 13 samples: five single-ended (vinn at ground), five differential at VcmS and three at VcmS + 0.2 V with 90% of the amplitude that keeps both inputs in range there.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Limit
   * - held common-mode error, single-ended (mV, worst at vinp = 0)
     - -45.4
     - -37.8
     - -54.7
     - 10 (stretch), 12 (plan)
   * - csar's figure for it (mV)
     - -44.2
     - -36.9
     - -53.4
     - within 20% (own row): 2.6, 2.3, 2.5%
   * - held common-mode error, differential (mV)
     - -10.1
     - -8.0
     - -12.5
     - 10 (stretch)
   * - held common-mode error at VcmS + 0.2 V (mV)
     - 10.3
     - 12.3
     - 10.2
     -
   * - held node against its input at the end of track (LSB)
     - 0.0003
     - 0.0002
     - 0.0004
     - 0.25 (own row)
   * - held differential gain
     - 0.9976
     - 0.9978
     - 0.9974
     -
   * - largest residual of the held transfer (LSB)
     - 0.006
     - 0.003
     - 0.004
     -
   * - switch gate over its input at the top and bottom of the range (of vdd)
     - 0.892, 0.969
     - 0.902, 0.973
     - 0.878, 0.965
     - 0.9 (csar's sizing, unmet at the top at typical and fast)
   * - csar's figure for it
     - 0.933
     - 0.939
     - 0.926
     -
   * - sampled noise of the held differential (uV)
     - 86.4
     - 95.6
     - 79.7
     -
   * - csar's 2kT/(C1 + C_p) (uV)
     - 84.8
     - 93.2
     - 78.6
     - within 10% (own row): 1.9, 2.5, 1.4%
   * - seeded noise source against the integral (%)
     - 5.2
     - 5.2
     - 5.2
     - 10 (own row)
   * - device stress, worst excess (V)
     - +0.19
     - +0.06
     - +0.31
     - 0 (own row, unmet)

.. image:: track_hold_single.svg

.. image:: track_hold_differential.svg

The plots are of the typical extracted run above, drawn by benches/plot_held_nodes.py from its transient.

The single-ended error is largest at vinp = 0, where V_A is 0.6 V. The capacitance on VP and VN to ground (the comparator inputs, the switch junctions and their wiring) takes part of V_A, and so does the charge that node A shares with that capacitance through C1 and C2 when C3 and C4 are only half of C1. The plan's floor is V_A C_p/(C1 + C_p). csar solves the charges of the hold with every node capacitance, with the wiring to fixed nets that the extraction of this drawing gives (5.0 fF on VP, 7.3 fF on node A and 16.9 fF on node B), and comes within 2.6% of the extracted cell in the single-ended case. It leaves out the couplings between VP, node A and node B and the fixed step of the charge that the switches move at the hold, so for the differential case it predicts +5.0 to +7.3 mV where the cell holds 8.0 to 12.5 mV below VcmS (design review, finding 40). The error stays far above the 12 mV target of the plan at every corner, and the stretch rows print it. The differential case misses its stretch row at typical and fast.

The differential held gain is 0.997 to 0.998, not C1/(C1 + C_p): the parasitics move both held nodes alike in the hold, and they attenuate the differential only when the DAC shares its charge during the search.

How the bench measures
~~~~~~~~~~~~~~~~~~~~~~

benches/track_hold.py runs one transient of 13 us with a sample every 1 us. track rises 5 ns into a period and falls at 500 ns, boost rises 100 ns after track and falls at 501 ns, and share is high from 505 to 990 ns. The control edges take 200 ps. The held nodes are read 95 ns into the hold, and each held node against its input 1 ns before track falls. The single-ended samples alternate between the ends of the range, so that each track phase after one starts with the held nodes far from the input, in both directions.

The sampled noise is a .noise run of the held differential while tracking, with the inputs at VcmS and the switch gates held at their boosted level by ideal sources, integrated from 1 Hz to 100 GHz, far above the sampling pole, where the density has fallen to half its power near 130, 210 and 300 MHz at slow, typical and fast. Above that the extracted density stays at a floor of 37 to 49 pV/rtHz up to 1 THz, from the resistance of the wire pieces between the capacitor units over their few fF, which would keep growing with the band. csar.model.sampled_noise.integrate_below refuses a band whose top has not fallen to 3% of the low-frequency density, and the bench prints the share of the top decade (3.1 to 3.7%). A noise source of Gaussian values joined by straight lines, sized from the integral and seeded, is then run through one pole of the switch's time constant for 1500 time constants. ngspice's trnoise makes the same kind of waveform but does not repeat between runs on this machine, so the bench uses the seeded source of the comparator's S-curve.

The stress check (csar.check.stress) reads the whole transient and holds |Vgs|, |Vgd| and |Vds| of every device of the cell, and |Vgb| while |Vgs| and |Vgd| are both below 0.3 V (sg13_lv) or 0.5 V (sg13_hv), to 1.32 V for sg13_lv and 3.63 V for sg13_hv. The worst excess is the TG3 pMOS at typical and fast and the TG4 pMOS at slow, at the VcmS + 0.2 V samples, where node A holds -0.2 V with their gates at vdd (design review, finding 17). The sampling nMOS's |Vgb| while its gate passes through threshold at the start of the boost also counts (finding 23).

Not measured
~~~~~~~~~~~~

- The case at vin = |Vtp| at ss, 1.08 V and -40 C (design review, finding 9) on the shipped cell. The crossing study, outside CI, ran it on the 4 um drawing of commit a7a8863 (Crossings, Track-and-hold) and has not run since.
- A calibration sequence, the dynamic transfer at 0.49 fs, and the order of boost and share at ss, -40 C (findings 16, 19 and 21).
