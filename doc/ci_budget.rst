CI budget
=========

CI must finish within 60 minutes on a machine with two cores. The table gives the measured time of each step that exists so far. The whole run and the sign-off steps are from ``.ci/run`` on a clean clone held to two cores with ``taskset -c 2,3``, while another two-core build ran on two other cores of the same machine. Single commands were timed on one core.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Runs
     - Time
     - Target of the plan
   * - install
     - ``apt-get install tcl make patch rsync gnuplot-nox python3-venv python3-tk``
     -
     - 5 s
     - 2 min with CACE
   * - CACE install
     - ``make cace-install``
     - pip into a venv of /usr/bin/python3 under build/, then ``cace --version``
     - 25 to 39 s
     - in the 2 min above
   * - datasheets
     - ``make datasheet``
     - CACE on both cells' operating-point testbenches at five corners, 65 ngspice runs
     - 58 s on eight cores (4.6 CPU minutes)
     - 3 min of CPU for 6 cells
   * - schematics, netlists, bias law and the operating point at tt
     - ``make``
     - 2 views, 2 netlists, the layout, 11 ngspice runs
     - 4 s on two cores
     - 2 min with the layouts
   * - layouts
     - ``make layouts``
     - 1 cell (Magic and the EXTBlock step)
     - 2 s
     -
   * - device tables
     - ``make tables``
     - 10 tables, one ngspice process each
     - 50 s on one core, 28 s on two
     - 1 min of CPU
   * - detector study and cell study
     - ``make study``
     - 11 candidates, 14 cell variants and 12 couplings and feeds, about 150 ngspice runs
     - 102 s on one core
     -
   * - chain and bias sizing
     - ``make size``
     - 15 corners and temperatures, 40 mismatch seeds, 60 grid points of the budget, then the bias law study (6 cores at 15 points), 2 or 3 timer ramps and two checks of the cell at 15 points
     - 560 s on one core, of which the bias cell takes about 6 minutes
     -
   * - document tables
     - ``make report``
     - 5 operating points
     - 1 s
     -
   * - own tests
     - ``tclsh tests/all.tcl``
     - 515 tests, more than 200 ngspice runs, three CACE runs, about 50 runs of bin/burlix and five planted bugs, most of them in copies of the tree
     - 3 min 43 s on one core
     - 3 min of CPU
   * - sign-off DRC, LVS and extraction
     - ``signoff run signoff/wurx.toml``
     - 1 cell, extracted with wire resistance
     - 18 s
     - 4 min of CPU for 6 cells
   * - detbias
     - ``bin/burlix detbias CORNER`` on the extracted cell
     - 5 corners, 3 ngspice runs each
     - 189 to 210 s a corner
     - 6 min of CPU with carrier
   * - carrier
     - ``bin/burlix carrier CORNER`` on the extracted cell
     - 5 corners, 3 ngspice runs each
     - 8 to 17 s a corner
     - in the 6 min above
   * - detnoise
     - ``bin/burlix detnoise CORNER`` on the extracted cell
     - 5 corners, 2 ngspice runs each
     - 9 to 14 s a corner
     - 3 min of CPU with supply and hysteresis
   * - imbalance
     - ``bin/burlix imbalance`` on the extracted cell
     - 40 mismatch samples at tt, one ngspice run each
     - 1 s a sample, 41 s in all
     - in the 3 min above
   * - nqs
     - ``bin/burlix nqs`` on the extracted cell at tt
     - 3 ngspice runs, the last of which does not start
     - 27 s
     - in the 6 min above
   * - biasstart
     - ``bin/burlix biasstart CORNER`` on the extracted bias cell
     - 5 corners at 3 temperatures, one transient of 180 us each
     - about 30 s a point
     - not planned
   * - biascur
     - ``bin/burlix biascur CORNER`` on the extracted bias cell
     - 5 corners at 3 temperatures, one operating point and the bias law each
     - about 12 s a point
     - not planned
   * - biasline
     - ``bin/burlix biasline`` on the extracted bias cell at tt
     - 3 transients of 200 us
     - about 2 min
     - not planned
   * - biasmismatch
     - ``bin/burlix biasmismatch`` on the extracted bias cell
     - 40 mismatch samples at tt, one operating point each
     - 10 s a sample, about 7 min in all
     - not planned
   * - faults
     - sign-off's fault runs
     - 4 entries, 3 caught (bias_net_open, cut_spacing, detector_bias_quarter_detbias, which reruns detbias at all five corners)
     - 948 s on two cores, 1,616 s on six with the search of nine biases
     - 12 min of CPU

``.ci/run`` took 1,815 s in all on a clean clone held to two cores before the bias cell came, of which the specification rows took 578 s and the fault runs 948 s. The bias cell adds about 6 minutes of sizing and about 17 minutes of CPU in its sign-off benches, which the one-core times above come from (a sign-off run on six cores and single runs on one), so the whole run is expected near 55 minutes on two cores. The bias benches first read their currents from settling transients at every point, which would have taken most of an hour of CPU, so the currents and mismatch benches now solve operating points, and only the start-up and supply benches simulate in time.

detbias is the dearest bench. It simulates three copies of the extracted cell for 70 ns at 10 ps (seven biases of ten periods), and since release 0.2 the load's stacks run at their bias current, because with the load's input tied off the nets inside the stacks float and the operating point of the extracted cell failed. With the load running, the KLU solver cut the time step below 1 ps at ss_cold and fs and a corner took hours, so the search uses ngspice's own sparse solver. With nine biases of twelve periods it took five to six minutes a corner, and the fault entry detector_bias_quarter_detbias reruns all five corners one after another, which would have left too little of the 60 minutes. The search was therefore cut to seven biases averaged over eight periods, about three minutes a corner. The carrier and noise benches keep KLU. Each ngspice run sets num_threads to 1, because ngspice otherwise loads OSDI devices on two threads. The times above are from one sign-off run on six cores, with the five benches of a kind in parallel, and the detbias time from the shortened search on the extracted netlist, five corners in parallel.

The plan's budget for the pattern, power-up and no-carrier runs is still unspent, because those benches are not built yet.
