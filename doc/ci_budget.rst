CI budget
=========

``.ci/run`` was timed on a clean clone of commit f2545b5 with an empty HOME, CI=true, a bare environment (``env -i`` with PATH and PDK_ROOT) and ``taskset -c 0,1``, so signoff, which takes its core count from the process affinity, ran two jobs at a time. The system python3 of this machine has numpy and docutils but not scipy, gdstk or pytest, and ``make test`` built ``build/venv`` from ``requirements.txt`` before it ran the suite. The run ended in SIGNOFF OPEN with exit 0 after 726 s (12.1 minutes), which leaves 48 minutes of the 60-minute limit.

.. list-table::
   :header-rows: 1

   * - Step
     - Two cores (s)
     - Notes
   * - venv and make test
     - 49
     - 389 tests in 36 to 39 s, the rest the venv from the registry (timed again on a second clean clone)
   * - build
     - 3
     - sizing, netlist and layout
   * - signoff run
     - 674
     - the rest of the 726 s; its checks overlap, as below
   * - signoff rebuilt, lvs, pex
     - 2
     -
   * - signoff drc
     - 181
     - KLayout runs beside the first benches and waits for a core
   * - signoff spec
     - 605
     - the comparator bench at three corners and over 30 samples, two at a time
   * - signoff faults
     - 63
     - the sizing tests on a copy with the halved pair, after the spec

Comparator bench
----------------

Each run of the bench counts its decisions and prints them. A decision is one transient of the extracted comparator from the reset operating point to the strobe, except in the memory searches and the S-curve, where decisions follow each other on the bench clock. The times below are the bench's own ngspice runs in the two-core run, each on one core.

.. list-table::
   :header-rows: 1

   * - Run
     - Decisions
     - Time (s)
     - Contents
   * - typical
     - 639
     - 181
     - as a sample, plus the MSB step, timing, input capacitance, memory and a 450-decision S-curve (149 s)
   * - slow
     - 639
     - 171
     - as typical, S-curve 136 s
   * - fast
     - 639
     - 201
     - as typical, S-curve 174 s
   * - each of 30 samples
     - 148
     - 19 to 22 (608 in all)
     - raw offset (9), trim search (98, of which 93 in the majority of the last three bits), calibrated offset at three common modes (21), trim reach (12), two timing runs and .noise

A decision of a sample costs 0.11 to 0.13 s (13.0 s for the 98 of the search, 4.5 s for the 33 bisection steps at the searched code), and one of the S-curve 0.30 to 0.39 s, because its noise source breaks every step of an eighth of the integration window. The short form takes 1161 s, 19.3 core-minutes: 9.2 for the three corners, of which the S-curves take 7.7, and 10.1 for the samples. That is about twice the 10 core-minutes that the plan gives the comparator, and the miss stands in signoff/pending under csar:comparator_ci_share. The samples alone take the whole share, and their count (30) and the search (31 comparisons on each of the last three bits) are fixed by the specification and the plan.

Budget
------

The plan's table, rebalanced from these measurements. Every figure is core-minutes on this machine. The steps of blocks not built keep the plan's figures until their benches are timed.

.. list-table::
   :header-rows: 1

   * - Step
     - Plan
     - Now
     - Basis
   * - install, tests, build
     - 6
     - 2
     - measured, two-core run above
   * - DRC, LVS and extraction of every cell
     - 10
     - 6
     - measured for the comparator (3 minutes of wall time, mostly waiting for a core), the other cells not built
   * - comparator, three corners and 30 samples
     - 10
     - 19.3
     - measured, over its share
   * - track_hold, three corners
     - 8
     - 8
     - not built
   * - fft, three corners
     - 15
     - 15
     - not built
   * - dnl, 20 samples
     - 15
     - 15
     - not built
   * - power, three corners
     - 30
     - 30
     - not built
   * - agreement and faults
     - 10
     - 10
     - the halved-pair sizing fault takes 1
   * - reserve
     - 16
     - 14.7
     -

The comparator's excess comes out of the reserve. The long form (``make comparator-long``, 1000-decision S-curves and four more common modes) runs outside CI.
