CI budget
=========

``.ci/run`` was timed on a clean clone of commit c67ef4a with an empty HOME and CI=true, held to two cores of this machine by ``taskset -c 0,1``. signoff takes its core count from the process affinity, so it ran two jobs at a time. The run ended in SIGNOFF OPEN, exit 0, after 2500 s (41.7 minutes), which leaves 18 minutes of the 60-minute limit. The S-curve's noise source was changed from trnoise to trrandom after this run. A second two-core run, on a clean clone of commit c79546f with trrandom, also ended in SIGNOFF OPEN with exit 0, after 2478 s (41.3 minutes). In that run the tests took 93 s, the three corner runs 901, 851 and 848 s, and the 30 samples 69 s each.

.. list-table::
   :header-rows: 1

   * - Step
     - Two cores (s)
     - Notes
   * - install
     - 3
     - pip finds numpy, scipy, gdstk, pytest and docutils present. Into a fresh virtual environment they took 29 s.
   * - make test
     - 66
     - 234 tests, of which the ngspice cases of tests/test_comparator_bench.py take most of the time
   * - build
     - 1
     - sizing, netlist and layout
   * - signoff lock, lef
     - 0
     - not applicable in a clone without ../shared/lock
   * - signoff rebuilt, lvs, pex
     - 2
     -
   * - signoff drc
     - 709
     - KLayout waits for a core behind the benches. On eight cores it takes 20 s.
   * - signoff spec
     - 2424
     - the comparator bench at three corners and over 30 samples, two at a time
   * - signoff faults
     - 5
     - the sizing test on a copy with the halved pair
   * - whole run
     - 2500
     -

The spec check is the whole of the budget. Its bench runs took these times, each on one core.

.. list-table::
   :header-rows: 1

   * - Run
     - Time (s)
     - Contents
   * - typical
     - 750
     - offset search, timing run, .noise, memory search, S-curve of 1000 decisions
   * - slow
     - 695
     - as typical
   * - fast
     - 772
     - as typical
   * - each of 30 samples
     - 85 (2538 in all)
     - offset search and timing run only

That is 79 minutes of bench time, which two cores share to 40 minutes. On all eight cores of this machine, ``make`` at commit 239c35d took 19 minutes 22 seconds of wall time, while two schematic runs of the comparator bench shared the machine.

A slower runner stretches the spec check in proportion. The S-curve length (1000 decisions) and the number of samples (30, set by the locked specification) are the figures that move it, and the S-curve is the one the project can trade, at the cost of the statistical spread of the noise figure.
