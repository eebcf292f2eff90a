Detector study
==============

The detector's size is the hardest trade of wurx. At a given current the peak of d2Id/dVg2 fixes W/L, so the only freedom left is the size. A larger device has less 1/f noise, and a longer one a slower channel. The study measures, for candidate sizes on the peak, the current, the rectified step, the 1 GHz ratio of the RF model and the drain noise, and picks the size with the best step over noise that fits the detector's budget. A second study then sizes the cell around that device by its step over the cell's own output noise (see Cell study).

You run both with ``make study`` at tt, on the tables of ``make tables``. ``make save-study`` copies their choice to design/wurx/detector/choice.tcl and their tables and plot into doc/. Sign-off holds the committed choice and tables equal to a fresh run.

Method
------

Each candidate is swept on its own in 5 mV steps at VDS = 0.6 V, and the peak of d2Id/dVg2 is found on the second differences of its current, refined with a parabola through the three points around the greatest one. The tables serve only to size the budget candidates, because they hold fingers of 1 um and a narrow finger carries a different current per um.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Current at the peak
     - drain current of the sweep at the peak
   * - Step at 20 mV
     - rise of the average drain current for a 20 mV carrier at 1 GHz on the peak, with the default model
   * - nqs_ratio
     - the same step with the RF model (rfmode = 1) over that with the default model
   * - Noise
     - drain noise current of the default model from .noise, integrated from 10 Hz to 20 kHz

The step is measured with 100 points a carrier period. Two copies of the device see the carrier at +20 mV and -20 mV and a third sees the bias alone, and half the sum of the first two average currents less the third's is the step. The odd orders, and with them the capacitive drain current that is about a thousand times the step, cancel sample by sample before the average is taken over ten whole periods. A single copy gave 3.1 nA for the 0.6/8 um device where (A²/4) d2Id/dVg2 gives 2.63 nA, and the pair gives 2.63 nA from 20 points a period up. The RF model's charge nodes start far from their steady state, so its copies settle for 50 periods first, and its DC current must then match the default model's within 0.1 %.

The device study takes its budget from the cell of release 0.1: the cell's 1.2 uA less a replica of half the detector's size and a load input of an eighth, which leaves 0.738 uA for the detector. A candidate fits when its current is within that budget and its nqs_ratio is 0.9 or more. Besides the six sizes of the plan, the study adds the width that puts the budget current on the peak at L of 2, 4, 6, 8 and 10 um. Lengths stop at 10 um, where the kit's model ends its valid range.

Results
-------

The table below is from ``make study`` at tt.

.. include:: detector_study_table.rst

.. image:: plots/detector_study.png

At a fixed current the step hardly depends on the size, while the noise falls with the gate area, so step over noise grows with L. The longest device of the budget, 0.54/10 um, is chosen. It gives 1.89 nA at 20 mV against 0.105 nA rms of drain noise, a ratio of 18.0.

The cell builds it as two fingers of 0.27/10 um. The two fingers carry 0.693 uA at their peak at tt.

Cell study
----------

The device's own drain noise is not what the chain sees. At vd the cell adds the noise of its load, its diode input, its replica and its feed, and in the cell of release 0.1 these took the output noise to 315 uV rms from 10 Hz to 20 kHz, so the step over the cell's noise was 5.3 where the device alone gave 18. The largest share was the flicker noise of MLD, which the 1:8 mirror multiplied by eight. The study therefore goes on to judge the cell around the chosen finger by its step at vd over its own output noise.

``make study`` runs the cell study after the device study, at tt on the schematic. Each variant starts from the cell of release 0.1 and changes the load mirror's ratio, the load's area at the same current density (a stack of two or three 10 um segments, each wider in proportion), or the replica's length and width at the detector's density. For every variant the study finds the replica's current on the bias law, netlists the cell with xschem and runs the noise bench (``bin/burlix detnoise``, see doc/wurx_detector.rst). The step at vd is the rectified current at 1 GHz times the cell's transresistance at vd. A variant fits when the cell draws at most 1.8 uA, its transistors take at most 300 um² of gate, which is the detector's share of the plan's 5,000 um² for transistors and wiring, the replica holds vd within 5 mV of vref, and ten time constants of the gate with the feed bypassed and 20 pF at rf last at most 75 us at tt. The last rule comes from the start-up timer of wurx_bias, which must hold acquisition for ten of these time constants and end within 150 us at every corner (doc/wurx_bias.rst). The time constant is the gate's capacitance over the replica's conductance, from a sweep of the replica stack 1 mV either side of its bias and an AC run of CREP, and at ff_hot it is about a fifth longer than at tt. The 1.2 uA of release 0.1 left no replica that meets it, so the cell's budget is 1.8 uA. The best step over noise among the variants that fit is chosen.

.. include:: tables/detector_cell_study.rst

The first table gives the variants, the second the feed and the coupling capacitor at rf for the chosen cell, and the third a gate bias that is sampled and held.

The load mirror is the largest lever. At 1:8 the diode input's noise current leaves the mirror eight times larger while the diode carries an eighth of the current, so its share at vd grows with the ratio. A ratio of 1:2 with a load of four times the area brings the noise from 315 to 194 uV rms, but the diode's current takes the cell to 1.38 uA. Small replicas, such as three fingers in series, bring the noise to 172 uV rms but give a gate that settles too slowly for the start-up timer (258 us for ten time constants). The replicas that fit carry the detector's own current or three quarters of it. The chosen one is two segments in series of four fingers each, which carries the detector's current with twice its gate area. The cell draws 1.726 uA, its noise falls to 160 uV rms, and the step over noise is 10.5, against 5.3 in release 0.1. Ten gate time constants take 43 us at tt.

What remains is spread over the detector's own flicker noise, the load's two segments, the replica's two and the feed. A larger detector at the same density would lower the first, but it changes the device that the device study chose and the layout that detbias signs off, so it is left to a later release.

The feed and the coupling capacitor move the noise by 10 % at most. The replica's and the feed's noise reach the gate below the pole of the feed and the coupling capacitor, so a larger capacitor helps and a longer feed hurts. The datasheet asks for at least 10 pF at rf, the least value whose noise lies within 5 % of that at 20 pF, the largest allowed. The study stops with an error if that least value ever exceeds the 10 pF of the design.

A gate bias that is sampled and held removes the replica and the feed from the noise, which would give 143 uV rms and a step over noise of 11.8. The detector's gate leaks about 60 pA at ff_hot, so the held gate droops by 3 mV/ms on 20 pF and leaves the peak by a sweep step within 2 ms. The gate would have to be sampled again every millisecond or so, and each refresh would step the baseline while the loop holds. The cell keeps the continuous feed.

The 1 GHz ratio
---------------

No candidate loses rectification at 1 GHz with the RF model. Its ratio lies between 0.99 and 1.09, and it grows with L. Note that this ratio is no clean measure of the channel's speed. The RF model adds 0.48 um to the width of a device's charge (dwq), which suits wide RF fingers but inflates the charge of these narrow ones, so the ratio of the cell's two 0.27 um fingers is 1.14 after extraction against 1.08 for one 0.54 um finger. The datasheet states the ratio beside the signed-off figures, which are simulated with the default model.
