CI budget
=========

CI must finish within 60 minutes on a machine with two cores. The table gives the measured time of each step that exists so far, from the commands in the second column on a machine of the kind CI runs on. Single runs were timed on one core, and sign-off's own times are those it printed with eight cores free.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Runs
     - Time
     - Target of the plan
   * - install
     - ``apt-get install tcl make patch rsync gnuplot-nox``
     -
     - 5 s
     - 4 min
   * - CACE install
     - ``make cace-install``
     - pip into build/venv
     - 34 to 39 s
     - in the 4 min above
   * - schematics and netlists
     - ``make netlists``
     - 2 views, 2 netlists
     - 0.3 s
     - 4 min with the layouts
   * - layouts
     - ``make layouts``
     - 1 cell (Magic and the EXTBlock step)
     - 2 s
     -
   * - bias law
     - ``bin/burlix bias``
     - 10 ngspice runs
     - 2 s
     -
   * - device tables
     - ``make tables``
     - 10 tables, one ngspice process each
     - 50 s on one core, 28 s on two
     - 3 min of CPU
   * - detector study
     - ``make study``
     - 11 candidates, 33 ngspice runs
     - 32 s
     -
   * - CACE datasheet
     - ``bin/burlix datasheet cace/wurx_detector.yaml``
     - 20 ngspice runs
     - 9 s
     - 5 min with the short benches
   * - own tests
     - ``tclsh tests/all.tcl``
     - 167 tests, about 60 ngspice runs and three CACE runs
     - 31 s
     - 8 min
   * - sign-off DRC, LVS and extraction
     - ``signoff run signoff/wurx.toml``
     - 1 cell
     - 29 s
     - 6 min for 6 cells
   * - detbias
     - ``bin/burlix detbias CORNER`` on the extracted cell
     - 5 corners, 3 ngspice runs each
     - 50 s a corner, 4.2 min in all
     - 6 min with supply, hysteresis, carrier and noise
   * - carrier
     - ``bin/burlix carrier CORNER`` on the extracted cell
     - 5 corners, 4 to 7 ngspice runs each
     - 79 s at tt with the RF model, 8 s at the others
     - in the 6 min above
   * - faults
     - sign-off's fault runs
     - 3 caught (bias_net_open, cut_spacing, detector_bias_quarter_detbias)
     - 313 s
     - 10 min

The whole sign-off run took 7.0 min with eight cores (15 min of CPU). On two cores its simulations take about 8 min. The ten tables took 21 s with one job for each of eight cores. Most of a table's 5 s goes into reading the sweep and writing the table in Tcl, and 1.5 s into ngspice.

detbias is the dearest bench. It simulates three copies of the extracted cell, whose 77 rppd segments make the matrix large, for 108 ns at 10 ps. Two measures keep it near a minute: each ngspice run sets num_threads to 1, because ngspice otherwise loads OSDI devices on two threads, and the cell benches use the KLU solver, which factors this matrix sixteen times faster than the default one. KLayout's DRC deck takes most of the DRC, LVS and extraction step, and grows with the drawn area.

The plan's budget for the pattern, power-up and no-carrier runs is still unspent, because those benches are not built yet.
