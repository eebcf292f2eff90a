wurx_bias
=========

wurx_bias makes every current of the receiver from one reference, so that no ideal source remains outside the testbenches. It gives the detector its replica current and load reference on the bias law, the comparator its threshold current, the gain stages, the comparator and the canceller their bias currents, and it holds the receiver in acquisition for a fixed time from the start of the supply's rise.

The reference is a self-cascode core whose current is set by the inversion level of its own devices, not by a resistor. MS1 and MS2 share one gate (gs) and form a self-cascode of the detector's own device type and length. A weak-inversion pair (MA and MB, 32 fingers against one) makes a voltage close to n Ut ln(32) across MS1, and a PMOS mirror forces equal currents into the pair and the self-cascode. The self-cascode then runs at a fixed inversion level, and its current follows the specific current of the NMOS, as the detector's current at its d2Id/dVg2 peak does. All outputs are mirrored from the core, the sources through PMOS stacks from pg and the sinks through an NMOS diode (MND) fed from pg.

A start-up circuit keeps the core out of the zero-current state. While gs is low, a long PMOS pull-up (MSU) holds su high, and MST pulls the PMOS diode down, so that the mirrors charge gs and ga. Once gs has risen, MSD overcomes MSU, su falls and MST turns off.

The start-up timer charges a cap_cmim (CT) from a PMOS copy of the core (MPT). While CT is below the first inverter's threshold, acq is high. acq closes the feed bypass MBYP in wurx_detector, so that the detector's gate settles through its replica alone, and it tells the canceller to integrate in both directions. When the timer expires, acq falls and the receiver runs gated by data.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - supply
     - ground and substrate
   * - irep
     - output, source
     - replica current of the detector's bias law, into wurx_detector's irep
   * - iload
     - input, sink
     - load reference of the bias law, from wurx_detector's iload, which the canceller's trim adds to
   * - ith
     - input, sink
     - threshold current, drawn through the comparator's threshold resistor from vref
   * - iamp1, iamp2
     - input, sink
     - bias currents of the two gain stages
   * - icomp
     - input, sink
     - bias current of the comparator
   * - icanc
     - input, sink
     - bias current of the offset canceller
   * - acq
     - output
     - high from power-up until the start-up timer expires

Normal operation
----------------

You size the cell with ``make size`` (``bin/burlix size``), which sizes the chain first and then the bias cell, and writes design/wurx/bias/choice.tcl and build/doc/bias_size.rst. The folder design/wurx/bias/ holds the fixed sizes (sizes.tcl), the cell builder (cell.tcl), the benches (benches.tcl) and the law study and sizing (study.tcl). After a change you run ``make views`` and ``make save-views``, as for every cell.

The sizing takes five steps.

#. It finds the bias law at the five corners and at -40, 27 and 85 degC, with the replica's gm/ID at each point, so that a current error can be read in sweep steps of 5 mV.
#. It runs the law study below and takes the core of least error that fits.
#. It scales each output from the core's current at tt. The replica's scale is the one that makes the largest error in steps least, and the load follows the law's ratio of load to replica. The threshold current is centred in the budget's window of threshold over step, as described below. The other blocks get the plan's currents.
#. It chooses the stack of 10 um fingers of each mirror, the least that keeps every output within 1 % (1 sigma) by the kit's coefficients, at the input's gm/ID from the tables.
#. It sizes CT by ramping the supply at tt until the window lands within 5 % of its target, and checks the cell's own supply current at every point against the budget.

Bias law study
--------------

The detector's current at its peak falls from 0.80 uA at -40 degC to 0.65 uA at 85 degC at tt and moves by only a few percent over process, while its gate voltage moves by 133 mV. The study measures six reference cores at the fifteen points, each in a transient from a supply ramp with its start-up, and fits each one's scale to the law. A PTAT core (the same pair on rppd) rises with temperature and misses by about eleven steps. The fixed-inversion cores follow the law to about two steps, and the pair's width sets how far the pair sits in weak inversion and so how closely its voltage follows absolute temperature. The sum of the best fixed core and the PTAT core is fitted too.

A core fits when its resistor stays within the plan's 700 um² for the reference resistor, when it draws 0.3 to 0.45 uA, and when the pair's mismatch moves its voltage by at most 1.5 % (1 sigma). The sum misses on current, and the narrowest pair misses on mismatch. Cores of about 0.17 uA track the law as well as the chosen one, but they charge the self-cascode's gate so slowly that they took over 50 us to start, hence the lower bound. That is also why the bias cell has 0.6 uA in the budget, not the 0.4 uA of the first plan.

.. include:: tables/bias_size.rst

The first table is the study, the second the chosen cell's currents on the schematic at every corner and temperature, and the third the mirrors' stacks. The error that remains is mostly process at 27 degC, because the PMOS that feeds the self-cascode has little headroom below gs.

Threshold
---------

The comparator's threshold is ith through a resistor matched to the detector's transresistance. The chain budget (doc/budget.rst) gives, at every corner and temperature, the window of threshold over step in which both of its inequalities keep 3 dB of spare. The sizing gives each point the threshold that the core delivers there, through the transresistance of that point, and chooses the current at tt that keeps the least log margin to either edge of the window greatest. The threshold therefore follows the core's law, which follows the detector's step far better than a PTAT current would.

Start-up and acquisition
------------------------

irep, the reference, stays above half its final current from 10 to 37 us after the ramp begins (the biasstart logs of the sign-off run). The outputs that the NMOS mirror serves take far longer, because the mirror's stacks are 50 um long, as the 1 % rule asks at the diode's low current density, so their gates hold about 10 pF, and the 69 nA feed from pg charges them slowly. The outputs are within 1 % of their final values when acq falls. The timer then pulls every output down by more than 1 % as CT nears the supply, so the outputs settle only after the window. The bias_startup row is therefore not met: on the extracted cell every output stays within 1 % of its final current only 178 to 255 us after the ramp begins, against 30 us, and the window ends 74 to 117 us after it (the table below). A larger feed would cost supply current beyond the cell's 0.6 uA, so the fix needs a start-up path that also charges gn or a shorter NMOS stack at a higher feed current, and the timer's latch and dump of the plan, which keep MPT in saturation after the window. The row stays listed in signoff/pending with these figures.

The window is measured on a 10 us supply ramp. The timer counts from the start of the ramp, so on a slow ramp (1 ms) acq falls before the supply is up and the receiver gets no acquisition. This lasts until the planned power-on reset is built.

The timer's window must cover ten time constants of the detector's gate with the feed bypassed and 20 pF at rf, and end within 150 us. The bench's time constant is the gate's settling time constant: the time that the gate's error against its final value takes to fall from 20 mV to 2 mV, over ln 10. It follows the reference as it settles, so it is longer than 20 pF over the conductance at rf, 4.90 us against 4.38 us on the schematic at tt (test bias-gate-tau-second). The sizing aims the window at the geometric mean of 150 us and the longest ten of the smaller time constants, those of the detector cell study, which asks for ten within 75 us at tt and so needs a replica of the detector's own current (see doc/detector_study.rst). At ff_hot the window is short and the settling slow, and it covers only 9.7 to 9.8 settling time constants, so the acquisition_window_taus row stays listed in signoff/pending until the timer is sized again.

Benches
-------

Sign-off runs four benches on the extracted cell, and you can run each on the schematic with ``bin/burlix biascur CORNER``, ``bin/burlix biasstart CORNER``, ``bin/burlix biasline CORNER`` and ``bin/burlix biasmismatch CORNER``, or on another netlist with ``--netlist FILE``. Each loads irep, iload and acq with the detector cell's schematic and 20 pF at rf, and holds the other outputs at typical node voltages through zero-volt sources that read their currents.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - biascur
     - an operating point started near the running state
     - each output current and its error against the law or the plan, the replica's error in steps, the cell's own supply current
   * - biasline
     - operating points started near the running state at 1.0, 1.2 and 1.3 V
     - the largest change of an output at 1.0 and at 1.3 V from its value at 1.2 V
   * - biasstart
     - a 10 us supply ramp from the zero-current state to 400 us, with no capacitance added to any node
     - time until every output stays within 1 % of its mean over the last 20 us, the end of the window, the gate's settling time constant and the window in those time constants, the gate's error at the window's end
   * - biasmismatch
     - one mismatch sample, as an operating point started near the running state
     - each output current, the replica's error in steps

The currents, supply and mismatch benches start their operating points near the running state and go straight to gmin stepping, because from rest gmin and source stepping failed at ss_cold, and the start-up bench proves that the cell leaves rest. The supply bench first settled the cell for 200 us from a ramp, which read the outputs inside the timer's dip after the window and cost 213 s of CPU on the extracted cell at tt against 26 s. On the extracted cell at tt its operating points give a change of 12.1 % at 1.0 V, against 11.9 % from the transient. The sizing trims and checks the outputs at the same operating points. It first read them from a supply ramp settled for 200 us, inside the timer's dip, which made every output width about 1 % wider than the steady state asks, and its 30 checks took 210 s of the sizing's 418 s on two cores. Under sign-off the mismatch bench runs one sample a run, and on the plain path it draws the seeds 1 to 40 and prints the mean and sigma of each figure.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - bias_startup
     - biasstart.startup_us at every corner and at -40, 27 and 85 degC
     - at most 30 us
   * - acquisition_window
     - biasstart.window_us at every corner and temperature
     - at most 150 us
   * - acquisition_window_taus
     - biasstart.gate_taus, the window from the reference's start in the gate's settling time constants, at every corner and temperature
     - at least 10
   * - replica_steps
     - biascur.replica_steps at every corner and temperature
     - printed, -1 to 1 as the goal
   * - bias_supply
     - biascur.supply_ua at every corner and temperature
     - printed, at most the budget's 0.6 uA
   * - bias_line_1v0
     - biasline.line_1v0_pct at tt
     - printed, at most 5 %
   * - bias_mismatch_replica, bias_mismatch_load
     - sigma of biasmismatch.replica_steps, and sigma over mean of biasmismatch.iload_na, over 40 samples at tt
     - printed, at most one step and 2 % of the mean
   * - bias_area
     - wurx_bias.area_um2, the drawn area
     - at most the cell's 3,500 um² share

Results
-------

``bin/burlix report-signoff`` writes the tables below from the bench logs of the last sign-off run.

.. include:: tables/bias_signoff.rst

The table is from the sign-off run of ``bash .ci/run`` on the committed sizes, at every corner and temperature. Sign-off's extraction names the nodes of the wire networks differently from one run to the next and joins some device terminals to other points of them, so three sign-off runs of the same files gave start-up and window times up to 0.2 us apart and gate errors at the window's end up to 17 uV apart, with every other figure of the table equal. The report refuses a run that lacks a point or whose logs give another digest of the cell than its files give now (README.md), so the table always comes from one whole run of the cell as it stands.

tests/bias.test holds the start-up figures against ramps of known settling, window and gate time constant, with cases just past each limit, the latest output first and last, a dip after the window just past and just within 1 %, an output whose value at the window's end is not its final one, an output still moving at the end of the run, too few points at the end, a kick of irep past half its final current before the core starts, irep below half when the window ends, the gate's crossings interpolated between points, an open window, a window that never opened, an output that never started, a garbled or short record and a missing file. On the schematic at tt each fallback of the ramp's integration gives the first attempt's start-up and window within 2 % (bias-ramp-attempts), and the gate's settling time constant lies between 1 and 1.5 times the time constant of the impedance at rf with acq held high (bias-gate-tau-second). It checks the law fit with the worst point first and last, the mirrors' mismatch as the sum of the kit's threshold and current-factor terms, the threshold's centring with the narrowest window first and last, the supply check with the worst point first and last, and the line change. The replica's error in steps, read from its gate voltage, agrees at tt with the same error found from its current and the law's gm/ID within a tenth of a step.

Datasheet
---------

cace/wurx_bias.yaml is the cell's CACE datasheet, and ``make datasheet`` runs it with the detector's at every corner (cace/README.md). Its testbench, bench/wurx_bias_op.sch with bench/wurx_bias_op.ctl, holds each output at a typical node voltage and reads each current, the cell's own supply current and acq at the operating point, started near the running state as in the currents bench. A settling transient of 200 us first stood in its place, which collapsed its time step at ga at sf with 1 fF on every node, and with 10 fF made ``make datasheet`` take 473 s on two cores, most of it in the 45 runs that CACE makes, one for each parameter at each corner. tests/datasheet.test checks that the datasheet runs the testbench at every corner, and .ci/run runs the datasheet itself.

Layout
------

layout/wurx_bias.tcl draws the cell in Magic with the kit's device generators, and reads every device, size and net from the cell builder, so that it follows a new sizing without edits. It shares layout/magic.tcl, the drawing helpers, with the detector's script. The cell measures 8,729 um² in sign-off with the committed sizes, against its 3,500 um² share, so the bias_area row fails and stays listed in signoff/pending. Most of the area is the NMOS mirror's stacks of five 10 um segments, which the 1 % rule asks for at the diode's low current density. With the detector's 4,361 um² that leaves less than 6,910 um² of the 20,000 um² limit for the gain chain, the canceller, the comparator and the top cell's wiring, so a denser NMOS mirror comes with the start-up fix. The inner nets pg, gs, ga, x, gn, su and tc carry labels, because the start-up bench sets the zero-current state on them in the extracted netlist.
