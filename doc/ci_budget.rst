CI budget
=========

CI must finish within 60 minutes on a machine with two cores, and it aims at 40, so that a slower machine still passes. ``bash .ci/run`` prints the time of every step it takes, and ``make check`` prints the time of each build step and of sign-off. The first table holds those times from one run of ``bash .ci/run`` on a clean clone of the release with the start-up bench run to 400 us, held to two cores with ``taskset -c 0,1`` and an empty HOME. The whole run took 2,310 s, about 39 minutes. The fault runs, whose work had not changed, took 323 s against 236 s in the run before, so the machine ran about a third slower than then.

.. list-table::
   :header-rows: 1

   * - Step
     - What it runs
     - Time on two cores
   * - install
     - ``apt-get install`` of the build's packages, already present
     - 18 s
   * - ``make cace-install``
     - pip into a venv of /usr/bin/python3 under build/, then ``cace --version``
     - 29 s
   * - ``make datasheet``
     - CACE on both cells' operating-point testbenches at five corners
     - 53 s
   * - ``make tables``
     - 10 device tables, one ngspice process each
     - 31 s
   * - ``make study``
     - 11 detector candidates, 14 cell variants, 12 couplings and feeds, one process per core
     - 51 s
   * - ``make report``
     - the bias law and the operating point
     - 1 s
   * - ``make size``
     - the chain budget at 15 points and 40 seeds, then the bias law study, the timer and two checks of the bias cell at 15 points, one process per core
     - 188 s
   * - own tests
     - ``tclsh tests/all.tcl``, 544 tests with five planted bugs
     - 237 s
   * - sign-off DRC, LVS and extraction
     - 2 cells, extracted with wire resistance
     - 93 s
   * - sign-off specification rows
     - every bench below on the extracted cells
     - 1,368 s
   * - sign-off faults
     - 4 entries, 3 of them caught
     - 323 s
   * - sign-off in all
     - ``signoff run signoff/wurx.toml``
     - 1,692 s

The release before took 81.7 minutes (111 CPU minutes) on two cores, of which the specification rows took 1,770 s and the fault runs 2,004 s. Three changes brought it down. detbias now searches five gate biases at once, each from its own operating point with two copies of the cell, one carrier period to settle and three to average, which costs 84 s of CPU a corner against 342 s before and keeps the 5 mV step of the search. The detbias fault entry therefore re-runs five corners in 236 s of wall time, because sign-off's fault entry runs the whole row and can't choose a corner. The study and the sizing run their independent points one process per core, and the sizing's bias checks solve operating points started near the running state instead of settling transients, which took the sizing from 760 s on one core to 152 s on two.

Sign-off benches
----------------

The table gives the CPU time of one run of each sign-off bench on the extracted cells, from single runs on one core, and the runs that sign-off makes of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - One run on one core
     - Runs in CI
     - CPU in CI
   * - detbias, five biases of the short form
     - 84 s
     - 5, and 5 more in the fault entry
     - 840 s
   * - carrier
     - 17 s
     - 5
     - 84 s
   * - detnoise
     - 17 s
     - 5
     - 86 s
   * - nqs
     - 20 s
     - 1
     - 20 s
   * - imbalance, one sample with the bias cell
     - 3 s
     - 80 (40 at tt, 40 at ss_cold)
     - 240 s
   * - biascur
     - 7 s
     - 15
     - 107 s
   * - biasline
     - 26 s
     - 1
     - 26 s
   * - biasstart, a ramp to 400 us
     - 44 to 65 s
     - 15
     - 840 s
   * - biasmismatch, one sample
     - 5 s
     - 40
     - 212 s

Projection for the chain
------------------------

The chain's benches are not built yet. The table gives the runs that sign-off will make of each, as the specification and the plan set them, and the CPU time that one run may take. These costs were set when CI took 25 minutes, to keep it within 40 minutes on two cores, with 15 minutes of wall time, 1,800 CPU seconds on two cores, of which the DRC, LVS and extraction of the amplifier, canceller, comparator and top cell take about 150 s. From the run of 39 minutes above they would bring CI to about 54 minutes, within the limit but past the aim.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Cost per run to fit
     - CPU in CI
   * - pattern
     - 5 corners, 2 stretch rows at tt and the 5 runs of the detector fault entry
     - 40 s
     - 480 s
   * - powerup
     - 5 corners at 3 temperatures
     - 15 s
     - 225 s
   * - falsewake
     - 120 samples (40 each at tt, ss_cold and ff_hot)
     - 3 s
     - 360 s
   * - longcarrier
     - 2 (tt and ff_hot)
     - 45 s
     - 90 s
   * - equivalence
     - 5 corners
     - 20 s
     - 100 s
   * - detbias_top
     - 5 corners
     - 60 s
     - 300 s
   * - supply, hysteresis, noise and trnoise
     - about 35
     - 3 s
     - 105 s
   * - in all
     -
     -
     - 1,660 s

At the plan's first costs per run, 3 minutes of CPU for each pattern run, 30 s for each power-up run, 5 s for each false-wake sample and the plan's minutes for the rest, the same runs would take about 4,000 CPU seconds. With the 150 s of the new cells' DRC, LVS and extraction, that is about 2,070 s on two cores, which would have brought the run of 25 minutes to about 59 minutes and brings the run above to about 73 minutes, past the limit. Each of these benches must therefore land with a short form that meets the cost above. The plan names the means. The pattern and false-wake runs drive their ones with the rectified current that the equivalence bench proves and limit their noise to the chain's noise bandwidth, and detbias_top can search three biases around the peak that detbias found. A bench that breaks its cost is made shorter in these ways, never dropped, and this table takes its measured time when it lands.
