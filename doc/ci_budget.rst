CI budget
=========

``.ci/run`` was timed on a clean clone of commit 480fc02 with an empty HOME, CI=true, a bare environment (``env -i`` with PATH and PDK_ROOT) and ``taskset -c 0,1``, so signoff, which takes its core count from the process affinity, ran two jobs at a time. The system python3 of this machine has numpy and docutils but not scipy, gdstk or pytest, and ``make test`` built ``build/venv`` from ``requirements.txt`` before it ran the suite. The run ended in SIGNOFF OPEN with exit 0 after 697 s (11.6 minutes), which leaves 48 minutes of the 60-minute limit. The same run at commit c572598, before the track-and-hold, took 483 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Two cores (s)
     - Notes
   * - venv
     - 17
     - from the registry, pinned in requirements.txt
   * - make test
     - 84
     - 600 tests in 79.7 s
   * - build
     - 4
     - sizing, three netlists and three layouts
   * - signoff run
     - 592
     - the rest of the 697 s; its checks overlap, as below
   * - signoff rebuilt, lock, lvs, drc
     - 22
     -
   * - signoff pex
     - 150
     - the rc extraction of track_hold, with 634 resistors
   * - signoff spec
     - 513
     - the comparator bench at three corners and over 30 samples and the track_hold bench at three corners, two at a time
   * - signoff faults
     - 81
     - the sizing tests on a copy with the halved pair, after the spec

Comparator bench
----------------

Each run of the bench counts its decisions and prints them. A decision is one transient of the extracted comparator from the reset operating point to the strobe, except in the memory searches and the S-curve, where decisions follow each other on the bench clock.

The times below come from ``signoff sim signoff/sar8.toml comparator -j 2`` on a clean clone of commit c572598, whose comparator bench differs from that of commit 480fc02 only in the module that holds its noise waveform, run on two cores of their own (``taskset -c 2,3``) with nothing else running, so that no run waited for a core. Its processes took 541.5 s of user and 7.1 s of system time, 9.1 core-minutes, and the 33 bench runs 546.6 s between them, each on one core. In the CI run of commit c572598 the same runs took 681 s end to end, because the DRC shared the two cores with the first of them; that is waiting, not work.

.. list-table::
   :header-rows: 1

   * - Run
     - Decisions
     - Time (s)
     - Contents
   * - typical
     - 797
     - 107
     - raw offset and its timing (10), the trim search with every comparison (98) and by the median draw (8), calibration with the MSB step (48), timing (1), input capacitance, memory (32) and a 600-decision S-curve (76 s)
   * - slow
     - 699
     - 95
     - as typical without the full search, S-curve 76 s
   * - fast
     - 699
     - 97
     - as slow, S-curve 82 s
   * - each of 30 samples
     - 51
     - 7.7 to 9.4 (247 in all)
     - raw offset and its timing (10), the trim search by the median draw (8), calibrated offset at three common modes (21), trim reach (12) and .noise

A decision costs 0.13 to 0.14 s in the S-curves and 0.16 s on average in a sample, where five ngspice runs of 0.3 s each for the model libraries and the netlist, and the .noise run, are shared by 51 decisions. The short form takes 9.1 core-minutes: 5.0 for the corners, of which the S-curves take 3.9, and 4.1 for the samples. That is within the 10 core-minutes that the plan gives the comparator.

The short form of commit f2545b5 took 19.3 core-minutes. Three changes brought it down, each checked against the figures of the run before it:

- In the samples, the majority of 31 comparisons on each of the last three bits is settled by the one comparison at the median draw (doc/comparator.rst, How the bench measures). That took 90 of the 141 decisions that each sample counted before. All 30 samples printed the same figures as in the CI run of commit 495c41c, which ran every comparison.
- The S-curve noise is a B-source in place of trrandom, whose breakpoints tripled the time points; an S-curve decision fell from 0.30 to 0.39 s to 0.13 s.
- The raw offset and its timing share one deck, and the search and the calibration another, and the bench imports scipy only where it fits an S-curve. That saved 0.3 s for each ngspice run and 0.4 s for each sample.

With the time that the B-source freed, the S-curve went from 450 to 600 decisions: at 450, the fitted sigma spreads by 8.5% for an ideal comparator, and the first run with the new noise read 20.46% at fast against the 20% of comparator_noise_check.

Track-and-hold bench
--------------------

``signoff sim signoff/sar8.toml track_hold -j 2`` on the clean clone of commit 480fc02, on two cores of their own, took 241.4 s of user and 9.0 s of system time, 4.2 core-minutes, which include its own rc extraction of the cell. Its three runs took 80.9 to 84.4 s each. A run is one transient of 13 samples (13 us) on the extracted cell with the comparator's schematic as load, a .noise run, a noise transient of 1500 time constants and the stress check over the transient. In the CI run they took 70 to 88 s each, beside the comparator's runs.

Layout checks
-------------

The LU.b and wide-line spacing checks take about a second a cell (0.25 s for LU.b on each cell, measured by the check's own tests), and signoff runs them at each of the three corners although no corner bears on them. They are counted with DRC, LVS and extraction below.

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
     - measured for the comparator, bootstrap and track_hold (3 minutes of wall time on two cores, most of it the rc extraction), the dac and the whole converter not built
   * - comparator, three corners and 30 samples
     - 10
     - 9.1
     - measured, above
   * - track_hold, three corners
     - 8
     - 4.2
     - measured, above, with the cell's extraction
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
     - 28.7
     -

The long form (``make comparator-long``, 1000-decision S-curves, four more common modes and the full majority everywhere) runs outside CI.
