CI budget
=========

CI must finish within 60 minutes on a machine with two cores. The table gives the measured wall time of each step that exists so far, on a two-core machine of the kind CI runs on, from a clean clone with an empty HOME. Each figure is from one run of the step's own command, and the whole of ``.ci/run`` took 27 s in the same place.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Runs
     - Wall time
     - Target of the plan
   * - install
     - ``apt-get install tcl make patch rsync``
     -
     - 5 s
     - 4 min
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
   * - device tables
     - ``make tables``
     - 10 tables, one ngspice process each
     - 28 s on two cores
     - 3 min of CPU
   * - own tests
     - ``tclsh tests/all.tcl``
     - 78 tests, 20 ngspice runs
     - 14 s
     - 8 min
   * - sign-off
     - ``signoff run signoff/wurx.toml``
     - drc, lvs and pex of 1 cell
     - 17 s (32 s of CPU)
     - 6 min for 6 cells

The ten tables took 50 s on one core (61 s of CPU) and 21 s with one job for each of eight cores. Most of a table's 5 s goes into reading the sweep and writing the table in Tcl, and 1.5 s into ngspice. The own tests spend most of their time loading tables of 10 MB each.

KLayout's DRC deck takes 14 s of the sign-off step. Its time grows with the drawn area, so it is measured again as each cell is added. No simulation bench runs in sign-off yet, and the plan's budget for the pattern, power-up, no-carrier and fault runs is still unspent.
