Design review findings
======================

The plan of wurx was read once before any design work, and twelve faults remained after duplicates were merged. Each is listed here with the test or run that covers it. A finding whose test is not built yet keeps the matching row in signoff/pending, and its status says which.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The power-up bench sent the pattern from t = 0. PRBS-5 opens with five ones, so the carrier was absorbed into the baseline during acquisition, and valid_us was 500 us or more at every corner.
     - high
     - The supply ramps with no carrier, and the bits 1011 start at 200 us. A carrier present at power-up gets a run of its own, described in the datasheet.
     - The powerup row at every corner and temperature, and the carrier-at-power-up run. Comes with a later issue, and stays listed (wurx:spec:powerup, burlix:todo:bench_powerup).
   * - 2
     - The integrator's sub-nanoampere tail slews the loop capacitor at under 1 mV/us, so the walk to the baseline took 480 us at tt and over 1 ms at ss_cold. The linear time constant exceeded its own target.
     - high
     - An acquisition boost drives the loop capacitor while the chain output is far above the reference and data is low. The linear time constant is held at or below 25 us at every corner, and the walk is budgeted at ss_cold for the worst of 40 samples.
     - The chain budget (``bin/burlix size``, doc/budget.rst) holds the loop's linear time constant at 25 us or less and sized it at 20 us, and tests/budget.test checks the loop loss that it takes from each step. The boost, the walk of the worst sample and the powerup row come with the canceller, and stay listed (burlix:todo:cell_canceller, burlix:todo:bench_powerup).
   * - 3
     - With a current-source load the drain step does not depend on the bias current and grows towards weak inversion, so a detector at a quarter of its peak current gave a larger step than one at the peak.
     - high
     - The drain works into an rppd transimpedance resistor that sets the output resistance. The detbias search measures the rectified current with the drain held by a DC source. The fault biases the detector on the low-current side, where d2Id/dVg2 is a quarter of its peak.
     - wurx_detector is drawn with the transimpedance resistor. Its drain test (detector-drain in tests/detector.test) makes RT carry about 40 nA and holds the drain's rise within 3 % of RT times that current, so RT at twice or at no value fails it. The detbias bench holds the drain with a DC source and meets detector_bias at every corner on the extracted cell with wire resistance, and the fault's detbias entry is caught. Its pattern entry waits for the pattern bench and stays listed (wurx:faults:detector_bias_quarter).
   * - 4
     - The no-carrier run counted only rising edges after the valid time, so a receiver whose data rose during the ramp and stayed high scored no wakes.
     - high
     - A wake is a rising edge after the valid time, plus one if data is high at the valid time. canceller_cap_short is entered against the pattern row alone.
     - The falsewake row, a stuck-high case in the measurement tests, and the canceller_cap_short fault. Comes with a later issue, and stays listed (burlix:todo:bench_falsewake). The fault's entry comes with the canceller that it guards (burlix:todo:cell_canceller).
   * - 5
     - The CI budget counted 15 minutes of sign-off simulation, while the locked rows, stretch rows and fault re-runs need 71 to 102 minutes on two cores.
     - high
     - Stretch rows run at tt in sign-off, the power-up bench stops at 0.6 ms, and the 1 GHz comparison runs on the detector cell alone. Every bench's measured time goes into doc/ci_budget.rst.
     - doc/ci_budget.rst, which holds the measured time of every CI step built so far, and the CI time of every landing. Open while benches are still to be built.
   * - 6
     - A replica of a quarter of the detector's size left a 4 sigma imbalance of 38 to 100 nA against a VI converter that spans about 48 nA, so the loop saturated.
     - high
     - Burlix computes the 4 sigma imbalance of detector, replica and load from the kit's mismatch coefficients and refuses a sizing whose imbalance exceeds the converter's linear range.
     - The imbalance bench runs 40 fixed seeds of the kit's mismatch sections on the detector cell, and sign-off holds its sigma under 14.5 nA (detector_imbalance). imbalance-pelgrom in tests/detnoise.test compares the sigma over the 40 seeds on the schematic at tt with the sum of the kit's coefficients, within 25 %. Its run in ``tclsh tests/all.tcl detnoise`` printed 9.55 nA simulated against 10.77 nA from the coefficients, and sign-off's 40 samples on the extracted cell give the sigma in doc/tables/detector_imbalance.rst. ``bin/burlix size`` refuses a sizing whose 4 sigma trim exceeds the planned 60 nA of the VI converter, and the replica is now two segments of four fingers in series, which carry the detector's own current. The false_wake rows with 40 samples come with the top cell, and stay listed (wurx:spec:false_wake).
   * - 7
     - The kit's default MOS model is quasi-static, so a comparison of the chain at 1 GHz and at 10 MHz could not fail.
     - medium
     - The carrier bench compares rfmode=1 with rfmode=0 at 1 GHz (nqs_ratio) on the detector cell, and the detector study states the 1 GHz loss.
     - The nqs bench tries nqs_ratio at tt on the extracted cell, where the RF model does not start once wire resistance is extracted, so sign-off prints it as not measured. On the schematic it gives 1.225, equal to that of the detector device alone (tests/measure.test). The detector study (doc/detector_study.rst) measures it for every candidate. No candidate loses rectification at 1 GHz, and the study notes why the kit's RF model overstates the ratio of narrow fingers.
   * - 8
     - The curvature at the true derivative peak is far below the assumed value, the gated loop removes part of the step before data rises, and at ff_hot the step fell below a threshold that grew with temperature.
     - high
     - The sensitivity budget is computed from the tables at the true peak at every corner, with loop loss and droop and 3 dB to spare. The chain gain is 30 dB and the threshold tracks the step.
     - ``bin/burlix size`` computes the budget at every corner at -40, 27 and 85 degC from the detbias steps of the extracted cell, with the loop loss, droop and the cell's own noise, and the threshold at half the chain's step (doc/budget.rst, held equal to a fresh run). The least spare is above 3 dB. tests/budget.test and tests/size.test cover the budget and its refusals. The pattern row comes with the top cell, and stays listed (wurx:spec:pattern_errors).
   * - 9
     - A 5 MOhm gate feed needs over 6,500 um2 of rppd, which took the area to 26,000 um2 against 20,000.
     - medium
     - The gate feed is 500 kOhm, rppd is counted at 0.34 um2 a square, and Burlix prints its estimate beside the drawn area.
     - wurx_detector draws the 500 kOhm feed. The core_area row and the area estimate test come with the top cell in a later issue, and stay listed (wurx:spec:core_area, burlix:todo:cell_top).
   * - 10
     - Mirrors of gm/ID 8 or less and sub-nanoampere tails can't be sized from tables that end at L = 10 um.
     - medium
     - The tables reach L = 50 um, mirrors are sized by area for 1 % current mismatch, and the canceller tail comes from a current divider.
     - The tables reach L = 50 um, and tests/table.test checks that they span 0.13 to 50 um and hold the named lengths (table-lengths). The detector's load mirror and replica are series stacks of 10 um segments, and mirror-mismatch in tests/detnoise.test holds the load mirror's current mismatch under 1 % (1 sigma) from the kit's coefficients. ``bin/burlix size`` sizes wurx_bias's mirrors by area for 1 % (1 sigma) with the input's gm/ID from the tables, as stacks of 10 um fingers (doc/tables/bias_size.rst), tests/bias.test checks that the rule sums the kit's threshold and current-factor terms and that it refuses an output too small to meet it, and the bias_mismatch rows print the spread of the outputs over 40 samples on the extracted cell, which also holds the core's own mismatch (doc/wurx_bias.rst). The canceller's current divider comes with that cell (burlix:todo:cell_canceller).
   * - 11
     - The supply budget left out the current that sets the comparator threshold.
     - medium
     - The bias cell's budget holds the threshold current.
     - ``bin/burlix size`` counts ith in the bias cell's own supply current and refuses a sizing above the cell's budget at any corner and temperature, which is 0.6 uA since the reference core was chosen (doc/wurx_bias.rst). tests/bias.test checks that refusal with the worst point first and last. The bias_supply row prints the figure on the extracted cell. The receiver's supply_current row comes with the top cell, and stays listed (wurx:spec:supply_current).
   * - 12
     - The whole pattern at 1 GHz takes hours a corner and could not be resumed.
     - medium
     - The long form runs bit by bit and can be resumed, and stays pending until its measured cost per bit decides. Sign-off rests on the short form and the carrier bench.
     - The carrier bench meets carrier_ratio at every corner at the short-form carrier of 2 MHz. The long form comes with the pattern bench in a later issue, and stays listed (burlix:todo:pattern_long_report).

Second review
-------------

A second reading of the plan found six more cases. The table gives the finding of each and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Status
   * - 1
     - While data is high the integrator holds, and nothing sets the direction of the loop capacitor's droop. A carrier of 100 ms lets the baseline creep past the threshold, so data stays high after the carrier ends.
     - While data is high the loop capacitor bleeds towards the largest load current, faster than its worst leakage. The bleed enters the droop budget, and a long-carrier run proves the release.
     - The canceller is not built yet. The rule is part of burlix:todo:cell_canceller.
   * - 2
     - A PTAT threshold rises with temperature while the chain's step falls, so the threshold that holds at ff_hot leaves no noise margin at ss_cold.
     - The threshold current follows the chain's step, and the budget gets a lower bound of 4 sigma offset, half the hysteresis, droop and peak noise.
     - ``bin/burlix size`` sets the threshold at half the chain's step at every corner and temperature and finds the window of threshold over step in which both inequalities keep 3 dB (doc/budget.rst). It then centres wurx_bias's threshold current, which follows the reference core, in that window at every corner and temperature, through a resistor matched to the detector's transresistance (doc/wurx_bias.rst). tests/bias.test checks the centring with the narrowest window first and last. The comparator's threshold resistor and the pattern row that proves the whole come with later issues (burlix:todo:cell_comparator, wurx:spec:pattern_errors).
   * - 3
     - steps_off compared two maxima that both come from sweeping the gate, so a detector biased off its peak by its replica still read 0.
     - steps_off is taken from the gate voltage that the extracted cell's replica makes at the bias law's current, and the sweep step is fixed at 5 mV.
     - Fixed. The detbias bench measures from the replica's gate, and detector_bias_quarter_detbias fails detector_bias.
   * - 4
     - A coupling capacitor of 100 pF at rf settles through the 500 kOhm feed in 50 us, so the detector's current is still rising when the loop starts holding, and data sticks high.
     - The largest coupling capacitance at rf is stated, its settling through the feed enters the 200 us budget, and every bench that powers up uses it.
     - The power-up bench is not built yet, and the rule is part of burlix:todo:bench_powerup. The detector's benches use 10 pF, with which the drain took tens of microseconds to settle after a carrier started.
   * - 5
     - No mismatch sample receives a carrier, so a deaf sample passes the no-carrier row.
     - The 40 seeds of the no-carrier row also receive a one and a zero at 20 mV from 200 us after power-up, in a row of the project's own.
     - The no-carrier bench is not built yet, and the rule is part of burlix:todo:bench_falsewake.
   * - 6
     - A tenth-of-the-step ripple limit at the detector's output forces a short-form carrier near 40 MHz, which breaks the pattern bench's time.
     - The limit applies at the chain's output, after the chain has filtered the ripple.
     - The rule moves to the chain. At 2 MHz the ripple at vd is about four times the step (carrier bench, ripple_mv), and the rule is part of burlix:todo:bench_pattern. Without CREP the short form also lost 7 % of the step to the replica's own rectification, which CREP removes.

Review of the chain revision
----------------------------

The plan's revision for the rest of the chain was read once more, and four findings were added. A finding whose parts are not built yet keeps its rows in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Status
   * - 13
     - At power-up the gate charges through the feed with a 15 us time constant, so the boost walks towards a moving target and a sample that balances near the start state holds data high.
     - A start-up timer in wurx_bias holds the receiver in acquisition, bypasses the feed and lets the loop integrate both ways until it expires within 150 us. The powerup bench adds a sample next to the start state.
     - The timer (acq) and the feed bypass (MBYP in wurx_detector) are built. The acquisition_window rows hold the window within 150 us and at ten gate time constants or more at every corner and temperature on the extracted cell, and the detector's cell study asks for a replica large enough for that (doc/wurx_bias.rst, doc/detector_study.rst). The canceller's two-way acquisition and the powerup bench come with later issues, and stay listed (burlix:todo:acquisition_timer, wurx:spec:powerup, wurx:spec:mc_powerup).
   * - 14
     - The detector cell's output noise is three times the detector's own, mostly the diode input's flicker noise through the 1:8 mirror, so the old sensitivity budget refused every sizing.
     - The budget's inequalities take E as the sum of offset, droop and 4.5 times the chain's noise with the loop closed, and the detector is judged by the cell's output noise and imbalance.
     - The noise bench (``bin/burlix detnoise``) and the rows detector_noise and detector_step_over_noise, the cell study that chose a 1:2 mirror of stacked segments and a replica of the detector's current as two segments of four fingers (doc/detector_study.rst), and the budget report of ``bin/burlix size`` at every corner and temperature. noise-mirror in tests/detnoise.test compares the diode input's share at vd with its own noise times the mirror ratio.
   * - 15
     - Mismatch ran only at tt, while the threshold follows the step and offsets stay fixed.
     - One mismatch bench per sample, run at tt by the locked rows and at ss_cold and ff_hot by mc_detect, mc_wake and mc_powerup.
     - The rows mc_detect, mc_wake and mc_powerup are written in signoff/wurx.toml and stay listed until the bench exists (burlix:todo:bench_mismatch_extremes).
   * - 16
     - The ripple row gated nothing, and a lower short-form carrier would be rectified by the first gain stage.
     - The row carrier_equivalence holds the chain output step of the short-form carrier within 5 % of that of its rectified current.
     - The row is written in signoff/wurx.toml and stays listed until the top cell and its bench exist (burlix:todo:bench_equivalence).

Repairs after the detector release
----------------------------------

A trial of the detector release with bad input and independent decks found faults in Burlix itself. Those that touch the findings above are listed here with the test that now covers them.

.. list-table::
   :header-rows: 1
   :widths: 34 34 32

   * - Failing case
     - Fix
     - Covered by
   * - The drain test allowed 1 mV where RT's share of the drain was 0.5 mV, so it passed with RT doubled or removed (finding 3).
     - The test drives about 40 nA through RT and holds the drain's rise within 3 % of the hand figure.
     - detector-drain in tests/detector.test.
   * - The detector fault moved the bias through a switch in the product (bias_point), which the product carried only for the fault (finding 3).
     - The product knows only the peak. The fault's patch adds the step to a quarter of the peak to the bias law of a copy.
     - The fault detector_bias_quarter_detbias, which sign-off catches on detector_bias.
   * - Sign-off extracted the cells without wire resistance, while the specification asks for R and C extraction.
     - wurx_detector is extracted with parasitics = "rc", and detbias and carrier run on that netlist.
     - The detector_bias and carrier_ratio rows of sign-off.
   * - Fault entries for canceller_cap_short and guard_ring_removed stood in sign-off without the parts that they guard (finding 4).
     - The entries are removed until the canceller and the guard-ring check exist.
     - burlix:todo:cell_canceller and burlix:todo:guard_ring_check.
   * - A bench ran on a netlist older than the design that it was built from, and printed figures of the old design.
     - Every bench refuses a netlist or bias file older than any design file, and names it.
     - The stale tests in tests/command.test.

Review of the budget and the bias cell
--------------------------------------

A review of the budget release and the first bias cell probed the new commands as a new user would and planted bugs in a copy. Findings 25 and 26 of that review concern Burlix itself and are covered here. The review's findings on the chain budget's loop, the bias cell and the power-up timeline (17 to 24 and 27 to 38) come with the issues that rebuild those parts, and their rows stay in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 25
     - ``bin/burlix report-signoff`` stamped the digest of whatever schematic netlist was current onto the figures of an older sign-off run, so after a change of finger width the sizing accepted detbias steps of the old cell. It also wrote its tables from 3 of 40 imbalance samples and 2 of the 15 bias points.
     - Every cell bench prints the digest of its cell (the schematic netlists that it reads, the bias law, the layout scripts and the bench settings) in its own log. The report takes the digest from the logs, refuses logs of one bench that give two digests or a digest other than the cell's files give now, and requires every corner of the detector benches, every corner and temperature of the bias benches and samples 1 to 40 of the imbalance, naming the missing ones. The measured file carries the digest of the logs, and the sizing compares it with the cell's.
     - tests/report.test: report-complete, report-partial-* (a detbias corner, 3 of 40 and 39 of 40 imbalance samples, 2 of 15 and 14 of 15 bias points), report-mixed and report-mixed-bias (corners that disagree), report-stale and report-changed-cell (logs older than the netlist, the latter a finger width changed in a copy after the run), report-digest-covers-layout and -settings, and the logs without or with two digest lines.
   * - 26
     - Five bugs planted in a copy (the least spare taken as the greatest, the noise limit's scale taken as the largest, a pair's offset without its square root of two, the noise bench's step halved, the bias cell's supply without the threshold current) left 140 of 140 tests passing, because no test called the functions that held them.
     - Hand-figure tests for each figure that the sizing and the benches pick or compute, with unequal values in both orders where a worst, least or greatest is picked. Each bug is kept as a patch in tests/faults, and a test applies it to a copy and runs the tests named for it.
     - size-worst-*, size-search-*, size-noise-limits-*, size-own-noise-*, size-pair-sigma-*, size-stage-noise and size-cell-points in tests/size.test, detnoise-step in tests/detnoise.test, bias-own-supply-* and bias-supply-second in tests/bias.test, and planted-* in tests/planted.test, which fails if a bug leaves its tests passing.

Two more findings of that review, on the imbalance and on CI's time, are covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - Failing case
     - Fix
     - Covered by, and status
   * - 24
     - The trim budget counted 4 sigma of the detector's imbalance alone, fed from ideal sources at tt. Fed from wurx_bias, the bias cell's ratio error and the mean add to it, and the spread is larger at ss_cold.
     - The imbalance bench takes irep, iload and acq from the schematic of wurx_bias in the same deck, so that both cells draw their mismatch in one sample, and the detector_imbalance row runs it at tt and ss_cold on the extracted detector. ``bin/burlix size`` measures the detector's own imbalance at tt and ss_cold and sizes the trim as 4 sigma of it and the chain's offset, plus the mean, at the corner that needs most.
     - imbalance-fed in tests/detnoise.test (without mismatch the fed imbalance equals that of ideal sources at the bias cell's currents), budget-trim-* in tests/budget.test (the mean in both signs), and the detector_imbalance row. Fed from wurx_bias on the schematic, the imbalance is 16.6 nA sigma with a mean of 0.6 nA at tt and 20.2 nA with a mean of -17.8 nA at ss_cold (``bin/burlix imbalance``), and sign-off gives 18.0 and 22.4 nA on the extracted cell (doc/tables/detector_imbalance.rst), against the row's 14.5 nA, so the row stays listed in signoff/pending until the bias cell's mirrors are sized for it.
   * - 33
     - A clean ``.ci/run`` held to two cores took 81.7 minutes, 2,004 s of it in the fault runs, because the detbias fault entry reran detbias at all five corners one after another, and the sizing took 12 minutes on one core.
     - detbias searches five biases, each a run of its own from its operating point with two copies, one period to settle and three to average, all five at once, which takes 84 s of CPU a corner against 342 s. ``make study`` and ``make size`` run their independent points one process per core, and the bias cell's operating points go straight to gmin stepping. .ci/run times every step, and doc/ci_budget.rst records them with a projection for the chain's benches.
     - doc/ci_budget.rst and the CI time of every landing. ``bash .ci/run`` on a clean clone held to two cores now takes 1,486 s, with 765 s of specification rows and 236 s of fault runs. Sign-off's fault entry can't choose its corners, so the detbias fault entry still runs all five, at once, and the pattern entry that could replace it waits for the pattern bench.

Repairs after the review of the budget release
----------------------------------------------

The same review found these faults in Burlix, each with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 34 34 32

   * - Failing case
     - Fix
     - Covered by
   * - The detector's measured file (now design/wurx/detector/measured.tcl) was run as Tcl, so it accepted a step of -3 or 0, kept the last of two entries for one corner, and ran a ``puts`` written into it.
     - The sizing reads the file line by line as data. It requires a positive step and a steps_off of zero or more, and refuses a second entry for a corner, a corner that the limits do not name and any other line.
     - size-measured-* in tests/size.test, among them size-measured-runs-nothing, which writes a command that would delete a file and checks that the file is still there.
   * - On a clean clone whose PATH gave /usr/bin/python3 (3.13, without tkinter), ``make cace-install`` succeeded and every CACE run then died on ``import tkinter``.
     - CACE's venv is made from /usr/bin/python3, which the Makefile names, .ci/run installs Debian's python3-venv and python3-tk for it, and the install runs ``cace --version``, which imports the Tk backend, and fails when that fails.
     - ``make cace-install`` in every run of .ci/run, before the datasheets.
   * - The bias cell's CACE datasheet failed at sf, because its settling transient collapsed at node ga with 1 fF on every node. CI had run only the detector's datasheet, so the failure did not show.
     - The datasheet's testbench solves the operating point near the running state, as the currents bench does, and .ci/run runs ``make datasheet``, which runs both datasheets.
     - ``make datasheet`` in .ci/run.
   * - An error from a bench log did not name the log. ``--netlist`` given a folder gave a Tcl error, and a missing netlist given by the user was said to be rebuilt by ``make views``.
     - The log reader names the log in every refusal. A folder or a missing file given to ``--netlist`` is refused by name.
     - report-garbled and report-missing-figure in tests/report.test, command-folder-netlist and command-missing-netlist in tests/command.test.
   * - design/wurx/chain_size.tcl was written by ``make size`` but never compared with a fresh sizing.
     - Sign-off holds it equal to the file of a fresh ``make size`` (a rebuilt entry).
     - The rebuilt check of sign-off.
   * - noise-transresistance in tests/detnoise.test said that the transresistance matched RT within 3 % and checked 10 %. The detector's and the load's output resistance lie in parallel with RT, so the transresistance is about 7 % below it.
     - The test says what it checks: below RT, and within 10 % of it.
     - noise-transresistance, and detnoise-step, which takes the resistance at vd from an injected current.

Repairs to the bias cell's start-up bench
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 34 32

   * - Failing case
     - Fix
     - Covered by
   * - biasstart added 10 fF per node and stopped at the window, so windows read up to 52 % long and the dip near 200 us went unseen.
     - It adds none and runs to 400 us.
     - bias-startup-dip-* and bias-gate-tau-second.

Corrections to the documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 34 32

   * - Failing case
     - Fix
     - Covered by
   * - The documents counted the detector's noise without wurx_bias's, and said that the window covered a slow supply ramp and the outputs' settling.
     - They now say that neither holds.
     - doc/wurx_detector.rst, doc/budget.rst and doc/wurx_bias.rst.
