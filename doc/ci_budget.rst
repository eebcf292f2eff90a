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
     - ``apt-get install tcl make patch rsync gnuplot-nox``
     -
     - 5 s
     - 2 min with CACE
   * - CACE install
     - ``make cace-install``
     - pip into build/venv
     - 34 to 39 s
     - in the 2 min above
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
   * - detector study
     - ``make study``
     - 11 candidates, 33 ngspice runs
     - 32 s
     -
   * - document tables
     - ``make report``
     - 5 operating points
     - 1 s
     -
   * - own tests
     - ``tclsh tests/all.tcl``
     - 291 tests, more than 50 ngspice runs, three CACE runs and 43 runs of bin/burlix, most of them in copies of the tree
     - 46 s
     - 3 min of CPU
   * - sign-off DRC, LVS and extraction
     - ``signoff run signoff/wurx.toml``
     - 1 cell, extracted with wire resistance
     - 18 s
     - 4 min of CPU for 6 cells
   * - detbias
     - ``bin/burlix detbias CORNER`` on the extracted cell
     - 5 corners, 3 ngspice runs each
     - 38 to 47 s a corner
     - 6 min of CPU with carrier
   * - carrier
     - ``bin/burlix carrier CORNER`` on the extracted cell
     - 5 corners, 3 ngspice runs each
     - 6 to 7 s a corner
     - in the 6 min above
   * - nqs
     - ``bin/burlix nqs`` on the extracted cell at tt
     - 3 ngspice runs, the last of which does not start
     - 27 s
     - in the 6 min above
   * - faults
     - sign-off's fault runs
     - 4 entries, 3 caught (bias_net_open, cut_spacing, detector_bias_quarter_detbias)
     - 212 s
     - 12 min of CPU

``.ci/run`` took 497 s in all on two cores, of which the specification rows took 148 s and the fault runs 212 s.

detbias is the dearest bench. It simulates three copies of the extracted cell, whose 77 rppd segments and 463 wire resistors make the matrix large, for 108 ns at 10 ps. Wire resistance made it about 1.5 times slower than the extraction with capacitance alone, which took 19 to 29 s a corner in a sign-off run held to three cores. Two measures keep it near half a minute: each ngspice run sets num_threads to 1, because ngspice otherwise loads OSDI devices on two threads, and the cell benches use the KLU solver, which factors this matrix sixteen times faster than the default one. KLayout's DRC deck takes most of the DRC, LVS and extraction step, and grows with the drawn area.

The plan's budget for the pattern, power-up and no-carrier runs is still unspent, because those benches are not built yet.
