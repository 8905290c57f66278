Capacitor DAC
=============

The dac cell is the charge-sharing bank of sar8 (thesis Article I, Sections 2.1 and 3.1, and Appendix B, Section III.B). Its capacitors float. During the track phase each one is precharged between a bus and ground, and in the hold each switched bit is put across the held nodes vp and vn, in parallel (cp) or antiparallel (cn), one bit a decision. The comparator only decides the sign of the held differential, so the bank needs no reference buffer and no capacitor is switched off during the search.

The cell is drawn by our own code (csar/layout/dac.py), and signoff passes DRC, LVS and extraction with wire resistance (parasitics = "rc") on it. Every figure below is from the extracted netlist unless it says otherwise.

Bank
----

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Charge at the end of the precharge
     - Weight (LSB)
   * - C7, C6, C5, C4
     - 8, 4, 2, 1
     - C vref
     - 64, 32, 16, 8
   * - C3
     - 1
     - C_u vref/2
     - 4
   * - C2
     - 1
     - C_u vref/4
     - 2
   * - C1
     - 1
     - C_u vref/8
     - 1
   * - C0
     - 1
     - C_u vref/8
     - never switched

C1 and C2 of the track-and-hold are 4 C7 = 32 units each, so that C_s V_fs = 2 C7 vref holds at a differential full scale of vref (thesis Article I, equation 11). C0 completes the sharing and has no cp or cn gates.

Unit capacitor
--------------

csar takes the square unit as the largest of three bounds, on a 0.05 um grid of sides (csar/sizing/capacitors.py):

- kT/C. Sampling puts 2kT/C1 on the held differential, and each precharged capacitor keeps kT C_k of charge noise, which reaches the input as kT sum(C_k)/C_s^2. Each must fit its line of the noise budget (0.12 mV and 0.1 mV) at the budget corner, slow at 398 K, with the capacitor corner of slow.
- Mismatch. A Monte Carlo of the charge-sharing search (csar/model/charge_sharing.py, 2000 draws, seed 1) draws every unit with the kit's cap_cmim mismatch of 1% um over the square root of the area, and the comparator offset at the calibrated residual (0.35 mV at 3 sigma), with the capacitance on the held nodes growing through the search. The worst DNL at the major carries must stay within 0.35 LSB at mean plus 3 sigma, the capacitors' and the offset's share of the 0.5 LSB dnl row.
- Rules. MIM.a (1.14 um) and MIM.f (1.3 um2).

.. list-table::
   :header-rows: 1

   * - Specification
     - kT/C bound
     - Mismatch bound
     - Rule bound
     - Unit
   * - sar8 (designs/sar8.toml)
     - 4.80 um, 38.8 fF at slow (precharge line; the sampling line asks 23.9 fF)
     - 2.35 um
     - 1.15 um
     - 4.80 um, kT/C binds
   * - 10 bits (tests/cases/sar10.toml)
     - 2.30 um
     - 5.40 um
     - 1.15 um
     - 5.40 um, mismatch binds

The plan expected the mismatch bound to bind at 8 bits with a 4 um unit. With the comparator calibrated, the offset no longer needs the large unit, and the precharge kT/C line of 0.1 mV, which the 4 um unit misses by 20% at 398 K (0.12 mV), sets the unit. C_u is 35.3 fF at typical, 38.8 fF at slow and 31.9 fF at fast, and C1 is 1.13 pF at typical.

Precharge and sharing
---------------------

The controller drives one phase at a time with 1 ns gaps. csar gives each phase 50 ns at 1 MS/s, 0.8 of the track phase over eight phases (sizing.json, dac.timing).

.. list-table::
   :header-rows: 1

   * - Phase
     - Controls high
     - What happens
   * - clear
     - pre, top, step0
     - every bottom plate and the bus are grounded, the tops of C7..C3 are on the bus and those of C2..C0 grounded, so the bank starts empty
   * - steps
     - pre, top, then step1, step2, step3, step4 in turn
     - the bus and the tops of C7..C3 rise to vstep1, vstep2, vstep3 and vref
   * - shares
     - pre, then share3, share2, share1 in turn
     - top falls with the bus at vref, step0 grounds the bus, and C3 shares its charge with C2, C2 with C1 and C1 with C0, tops only, while the bottoms stay grounded
   * - hold
     - none, then cp or cn of one bit a decision
     - pre falls last, and each decided bit is put across vp and vn

Stepping the bus through vref/4, vref/2 and 3 vref/4 draws C vref^2 (N + 1)/(2N) from the pins for N = 4 steps, 5/8 of a one-step charge (thesis Article I, equations 4 and 5). Every capacitor ends a conversion across vp and vn with the small residue of the search on it, so the clear phase wastes next to nothing.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - vref, vstep1, vstep2, vstep3
     - supply
     - the reference and the precharge steps at vref/4, vref/2 and 3 vref/4
   * - vp, vn
     - inout
     - the held nodes
   * - pre
     - input
     - grounds every bottom plate
   * - top
     - input
     - joins the tops of C7..C3 to the bus and grounds those of C2..C0
   * - step0 .. step4
     - input
     - one-hot, the bus to vss, vstep1, vstep2, vstep3 or vref
   * - share3, share2, share1
     - input
     - join the tops of C3 and C2, C2 and C1, C1 and C0
   * - cp7 .. cp1, cn7 .. cn1
     - input
     - cp puts the top on vp and the bottom on vn, cn the reverse

Switches
--------

Every capacitor unit has its own plate switches of one finger each, so that their junctions and channel charge follow the weights: a transmission gate to the bus (C7..C3) or an nMOS to vss (C2..C0) on the top plate, an nMOS to vss on the bottom plate, and four transmission gates for cp and cn (C7..C1). csar sizes them at the slow corner (csar/sizing/dac.py):

- the cp and cn gates so that every bit leaves at most 0.25 LSB, input-referred, when the step delay ends. The step delay is what a decision leaves of 0.6 of the hold phase over the eight decisions, after the 10 ns decision and the 5 ns reset of the comparator, 22.5 ns at 1 MS/s and 3.75 ns at 2 MS/s. The bit starts up to twice its weight away from the held differential, and the two gates in its path charge it in series with the held nodes.
- the plate switches within half of each precharge phase's time constant, and each bus switch within the rest, for 0.25 LSB of the MSB's charge at the end of the phase. The channel conductances come from csar's switch table at the voltage where each switch ends.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W (um)
     - L (um)
   * - select_n, select_p
     - cp and cn gates, one pair a unit
     - 0.15, 0.30
     - 0.13
   * - charge_n, charge_p
     - top of C7..C3 to the bus, one a unit
     - 0.15, 0.30
     - 0.13
   * - ground, clear
     - bottom to vss, top of C2..C0 to vss
     - 0.15
     - 0.13
   * - share
     - t3-t2, t2-t1, t1-t0
     - 0.15
     - 0.13
   * - bus_vss, bus_step1
     - bus to vss and vstep1 (nMOS)
     - 0.15, 0.15
     - 0.13
   * - bus_step2_n, bus_step2_p
     - bus to vstep2
     - 0.65, 1.30
     - 0.13
   * - bus_step3, bus_vref
     - bus to vstep3 and vref (pMOS)
     - 0.45, 0.25
     - 0.13

At 2 MS/s (tests/cases/sar8_2msps.toml) the step delay falls to 3.75 ns, and csar widens the cp and cn unit to 0.85 um and the sampling switch of the track-and-hold from 1.5 to 3.0 um.

Layout
------

The units sit in two rows of cells, each cell one 4.8 um MIM with its own switches below it, the second row turned through 180 degrees so that both rows share the gate lines between them. The capacitors are placed in common centroid, each in pairs of units through the centre of the array, with a ring of dummy units on vss around it:

.. code-block:: text

   C7 C7 C6 C3 C2 C1 C0 C5 C6 C7 C7
   C7 C7 C6 C5 -- -- C4 -- C6 C7 C7

The plates never leave their cell. vss walls on every metal stand between cells, each plate rises on its own Metal4 strip with vss beside the top-plate riser, and the gate lines are placed so that pre, top and the shares stay off the plates and cp and cn couple alike to the top and the bottom. vp runs along the top edge of the channel and vn along its bottom edge. The bus runs in the middle of the channel and over C2..C0 on Metal5, clear of the cleared tops, because its fall from vref at the end of the steps would kick them. C0 carries a small top-plate ballast so that C1 halves its charge into it. The inverters and bus switches sit at the left edge. The controls and vref, vstep1..3 enter on Metal2 at the left edge, and vp and vn leave on Metal2 at the right edge.

Each C7..C4 unit sees the same wiring within 0.02 fF in the extraction: 0.82 fF between its plates, 3.66 fF from the top and 3.81 fF from the bottom to fixed nets, and under 0.02 fF to other plates. The shared units carry up to 0.6 fF more on the top, from the share links. That sameness is what keeps the charges binary. Every plate moves from its precharge voltage to the held common mode when its bit is connected, and its parasitics then add (C_top (V_top - vcm) + C_bottom vcm)/2 of charge, a fixed fraction of each weight only where every unit carries the same wiring on top and bottom. The first drawing, with the units joined by risers and collectors of different lengths, had 0.81 LSB of DNL from the weights alone (Our own findings, J).

How the bench measures
----------------------

benches/dac.py runs once for each corner and mismatch sample on the extracted cell. An ideal capacitor equal to csar's load_ff (C1 and the comparator's and track-and-hold's capacitance on a held node) sits on vp and on vn, and ideal switches preset both to vdd/2, or to vdd/2 plus and minus 0.1 V, and open before each connection. The controls follow csar's timing with 100 ps edges. One transient holds two rounds of a full precharge from an empty bank followed by one connection of each bit, cp7 down to cp1, each read when the step delay ends and again two step delays later, from the two presets in turn. After the transient, single-frequency .ac runs at 10 MHz give the capacitance of vp and of vn with every switch open.

- The two final values of a bit give the charge q_k that it brings and the capacitance C_k' that it adds across the held nodes, because each connection ends at Vd = (C_d Vd0 + q_k)/(C_d + C_k'). Taking C_k' from a differential .ac instead moved C7' by 1.7% and the weights' DNL from 0.045 to 0.20 LSB at typical, because the gates' turn-on charge depends on the starting differential, so the bench keeps the two connections.
- weight{k}_units is the charge moved onto the load from Vd = 0, (C_L/2) Vd, in units of C_u vref, and csar's moved_units is the same quantity.
- dnl_weights_lsb and inl_rms_mv come from the transitions of a search with the measured q_k and C_k' and no comparator offset (csar/model/charge_sharing.py), the INL against the end-point line and in mV at the corner's vref.
- settling_lsb is the difference between the read at the step delay and the final read, times (C_d + C_k')/C_s, in LSB at the corner.
- energy_pj integrates each of vstep1, vstep2, vstep3 and vref times its own current over the first precharge.
- c7_measured_ff is C_7' less a quarter of C7's plate capacitance to ground, which a .ac with cp7 closed gives, and c7_hand_ff is 8 units of the kit's cap_cmim coefficients at typical, 1.5 fF/um2 times w l plus 0.04 fF/um times 2 (w + l).
- The stress check reads the whole transient.

The energy function was compared with hand figures: charging an ideal 1 pF capacitor to 1.2 V through sg13_lv switches draws 1.454 pJ in one step and 0.917 pJ in four, against 1.44 and 0.90 pJ (tests/test_dac_bench.py).

Results
-------

Every figure in this section is from ``signoff sim signoff/sar8.toml dac --samples 10`` on the work tree of the commit that adds this page (build/signoff/dac_samples), at the three corners and over 10 mismatch samples at typical. The cell is 7285 um2, and the own checks give LU.b 2.96 um and a wide-line spacing margin of 0 (no wide line faces another shape).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Row
   * - charge of C7, C_u vref (csar)
     - 8.682 (8.719)
     - 8.614 (8.658)
     - 8.768 (8.793)
     -
   * - charge of C1, C_u vref (csar)
     - 0.1340 (0.1373)
     - 0.1330 (0.1363)
     - 0.1349 (0.1385)
     -
   * - weight on the load, worst bit against csar
     - 1.98%
     - 2.07%
     - 2.17%
     - dac_weight_model, 20%
   * - DNL from the weights at the carries
     - 0.043 LSB
     - 0.047 LSB
     - 0.101 LSB
     -
   * - INL from the weights, rms
     - 0.377 mV
     - 0.333 mV
     - 0.683 mV
     -
   * - settling at the step delay, worst bit, from the bench's presets (csar)
     - 0.0001 LSB (0.0003)
     - 0.064 LSB (0.186)
     - 0.0001 LSB
     - dac_settling, 0.25 LSB
   * - precharge energy from vstep1..3 and vref (csar)
     - 0.641 pJ (0.639)
     - 0.563 pJ (0.559)
     - 0.714 pJ (0.712)
     - dac_energy_model, 20% at typical
   * - vp, vn with every switch open (csar)
     - 50.8, 48.9 fF (55.8)
     - 51.4, 49.5 fF (56.3)
     - 50.3, 48.4 fF (55.4)
     - dac_capacitance_model, 20%; dac_held_capacitance, 20 fF, unmet
   * - C7 against 8 units by hand (282.6 fF)
     - 296.4 fF, 4.9%
     - 323.9 fF, 14.6%
     - 270.9 fF, 4.1%
     - dac_c7_hand, 10% at typical
   * - stress excess
     - +0.187 V
     - +0.071 V
     - +0.328 V
     - stress_dac, 0 V, unmet

Over the 10 samples the DNL from the weights is 0.090 LSB on average with a sigma of 0.037 LSB, 0.206 LSB at mean plus 3 sigma against the 0.35 LSB of dac_dnl. The INL is 0.656 mV on average with a sigma of 0.227 mV, 1.375 mV at mean plus 3 sigma against the 1.0 mV of dac_weight_error, which stays open. csar's Monte Carlo of the unit's mismatch alone gives 1.01 mV at mean plus 3 sigma at vref = 1.2 V, so the unit meets this line of the noise budget only at the budget corner (0.91 mV at 1.08 V). The error of C7 spreads by 0.038 LSB sigma over the samples.

csar's charges are the capacitors' own plus what the extracted wiring brings, and they are 0.3 to 2.7% above the measured ones, most for C1 and C2, whose switches leave them 1.1 and 1.5% low on the schematic. The hand figure for C7 is its MIM units alone. The extracted C7 carries 0.82 fF a unit across its plates and the switch junctions, about 5% at typical, and at slow the capacitor corner wcs adds 9.8%, so dac_c7_hand holds at typical, where the coefficients apply.

The settling row holds for the bench's connections only. Each bit is connected from a held differential of 0 or 0.2 V on an ideal load, so C7..C5 end with the held nodes a weight apart, where one device of each cp and cn gate is strongly on. In a conversion, the connection that decides a carry ends with both held nodes near the held common mode, where both devices of the 0.15 um and 0.30 um gates are near threshold at ss and 1.08 V. At slow, a connection of C7 that ends near a code edge fails dac_settling at the 22.5 ns step delay. The controller's step delay and the dnl bench must therefore not rest on the settling figure above. That case, the extracted track_hold, dac and comparator wired together, was run outside the project's benches, and csar:dac_settling_code_edge in signoff/pending names it until a bench of the project measures it.

The precharge draws 0.641 pJ at typical, against 0.509 pJ for the 16 units alone and 0.4 pJ in the plan's power table. The rest is the bus wiring (46.8 fF) and the plates' parasitics. The precharge settles within each 50 ns phase at every corner, and the four pins deliver 10, 20, 30 and 40% of the energy, as four equal steps should.

The held nodes carry about 51 fF each, 2.5 times the allowance. 11.3 fF are the open gates' junctions and the rest is the wiring of vp and vn past every unit cell, which the matched plates need. csar's held common mode of the whole core with that load is -93 to -132 mV at the worst single-ended input (sizing.json, track_hold.in_core), so C3 and C4 must be sized against the core's capacitance in the track-and-hold repair.

When a bit is connected, its floating plates are kicked by the gates' edges for about 100 ps, a top plate at vref passes vdd and the off nMOS of its precharge gate sees more than 1.32 V (design review, finding K). stress_dac stays open.
