Chain budget
============

The chain budget decides whether wurx can tell a one from a zero at 20 mV of carrier before the gain chain, the offset canceller and the comparator are drawn. The detector's step at vd, amplified by the chain, must cross a threshold Vth below the baseline, and while no carrier is present neither noise nor offset may reach the comparator's release point. With H the hysteresis, S the chain's output step at 20 mV less what the offset loop removes before data rises, and E the sum of 4 sigma of residual offset at the comparator, the droop over a run of five ones and 4.5 times the chain's output noise with the loop closed, two inequalities must hold at every corner and temperature:

* Vth - H/2 >= k E, so that data stays low without carrier and falls after every one (k1), and
* S >= Vth + H/2 + k E, so that every one trips the comparator (k2).

The spare is the largest k for which both hold, printed in dB. A sizing with k under 1 anywhere fails the specification in principle and is refused. The target is 3 dB (k = 1.41), and a point short of it is named as a risk for the benches to settle.

Running the sizing
------------------

You run the sizing with ``make size``, which calls ``bin/burlix size``. It reads the specification's corners, the device tables of ``make tables``, and the detector's figures on the extracted cell in design/wurx/detector/measured.tcl, and it measures the detector cell on the schematic at every corner at -40, 27 and 85 degC. It then searches the chain's knobs for the best worst-case spare and writes design/wurx/chain_size.tcl and the table build/doc/budget.rst, which sign-off holds equal to doc/tables/budget.rst. The sizing runs its independent points one process per core, and the whole of ``make size``, with the bias cell, took 2 minutes 53 seconds on eight cores (12.7 minutes of CPU).

design/wurx/detector/measured.tcl is written by ``bin/burlix report-signoff`` from the detbias logs of a sign-off run, and ``make save-docs`` copies it in. It carries the digest that the sign-off benches printed, which covers the cell's schematic netlist, its bias law, its layout scripts and the bench settings. The sizing reads the file as data and refuses it once that digest has changed, so after a change of the detector you run sign-off and ``make save-docs`` again.

The sizing stops with a message that names the cause, and writes nothing into design/, when a table is missing, when a corner has no detbias step or the figures belong to another cell, when the limits file does not read, when no chain in the search brings the step across the threshold within half the time to the sample, or when either inequality fails with k = 1 at any point. In the last case every failing point is named with its corner, its temperature and the inequality.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - Step at vd
     - the detbias step of the extracted cell at each corner (its search top, drain held), times the cell's transresistance at vd. At the other temperatures of a corner it is scaled by the rectified current at 1 GHz on the schematic, with the bias law found at that temperature
   * - Noise at vd
     - the noise bench's output density of the cell from 1 Hz to 1 MHz at each corner and temperature, with 10 pF at rf, with ideal bias currents, without wurx_bias's own noise
   * - Imbalance
     - 40 seeds of the kit's mismatch sections on the schematic at tt
   * - First stage's noise
     - 0.25 uA in an input device at gm/ID = 20, which the tables must reach at L = 2 um, with its load as noisy again
   * - Residual offset
     - the canceller's input pair (20 um² of sg13_lv_nmos) and the comparator's (20 um² of sg13_lv_pmos), from the kit's mismatch coefficients
   * - Droop
     - (leakage + bleed) times 500 us over the integrator's Gm times the loop's time constant, with 2 pA of leakage, 4 pA of bleed and 50 nS planned for the canceller
   * - Hysteresis
     - 10 mV at 27 degC, in proportion to absolute temperature
   * - Threshold
     - half the chain's step at each point, because the threshold follows the step
   * - Block currents
     - the detector cell's from its bias law, and the plan's 0.6, 0.5, 0.15 and 0.25 uA for bias, amplifier, canceller and comparator

The gain chain, the canceller and the comparator are not built yet, so their figures are planned values that those cells must meet. The bias cell is sized after the budget, from its results (doc/wurx_bias.rst). The noise with the loop closed is estimated, until the canceller exists, as the cell's density through a first-order high-pass at the loop's corner 1/(2 pi tau) and through the chain's two equal poles.

The loop removes part of the step before data rises. The sizing integrates the chain's two poles and the loop's integrator in time, with the integrator running until the chain's output reaches the threshold and holding after it, and takes S as the full step less what the loop removed by then.

Results
-------

The search covers a gain of 34, 37 and 40 dB, a chain pole of 5 to 20 kHz and a loop time constant of 10 to 25 us, and keeps only chains whose step crosses the threshold within 35 us, half the time to the sample. It chose a gain of 40 dB, two poles at 7 kHz and a loop time constant of 20 us. The table below is from ``make size``.

.. include:: tables/budget.rst

Both inequalities hold at every corner and temperature with a spare of 4.6 dB or more, so no point is a risk. The bias cell's noise is not counted, and with it the noise at vd exceeds the detector_noise limits at every corner. The spare is least at 85 degC, where the detector's step is smallest, and the noise term is most of E everywhere. The window of threshold over step in which both inequalities keep 3 dB is what the bias cell's threshold current must follow over process and temperature, and the bias sizing centres it there.

The canceller must trim 4 sigma of the detector cell's imbalance and of the chain's own offset referred to a current at vd, plus the imbalance's mean, whatever its sign. The sizing draws 40 seeds of the detector cell with ideal sources at tt and at ss_cold, where the spread is largest: a mean of -1.1 nA and 9.6 nA sigma at tt, and -1.5 nA and 12.2 nA at ss_cold on the schematic, so the trim is 50.8 nA at ss_cold against the 60 nA planned for the VI converter. The planned range and the larger mean give a limit of 14.5 nA sigma, which the detector_imbalance row holds. That row feeds the detector from wurx_bias, whose own ratio error is not in the budget's figure, and it is not met yet (doc/wurx_detector.rst). The limits of the detector_noise rows (10 Hz to 20 kHz at vd) come from scaling the cell's density at each point until the spare falls to 3 dB. A corner's limit is its noise at its own temperature times the least of its three scales. The sizing gives 218.1 uV at tt, 210.9 uV at sf, 225.0 uV at fs, 248.7 uV at ss_cold and 189.9 uV at ff_hot, against 160, 159, 161, 181 and 141 uV measured, and the rows hold 210 uV at tt, sf and fs, 248 uV at ss_cold and 189 uV at ff_hot. The area estimate from the sizes and the plan's items is 15,600 um² against the 20,000 um² limit.
