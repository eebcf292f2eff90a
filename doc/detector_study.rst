Detector study
==============

The detector's size is the hardest trade of wurx. At a given current the peak of d2Id/dVg2 fixes W/L, so the only freedom left is the size. A larger device has less 1/f noise, and a longer one a slower channel. The study measures, for candidate sizes on the peak, the current, the rectified step, the 1 GHz ratio of the RF model and the drain noise, and picks the size with the best step over noise that fits the detector's budget.

You run it with ``make study`` at tt, on the tables of ``make tables``. ``make save-study`` copies its choice to design/wurx/detector_size.tcl and its table and plot into doc/. Sign-off holds the committed choice and table equal to a fresh run.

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

The detector's budget is the cell's 1.2 uA less its replica of half the detector's size and the load's diode input of an eighth, which leaves 0.738 uA for the detector. A candidate fits when its current is within that budget and its nqs_ratio is 0.9 or more. Besides the six sizes of the plan, the study adds the width that puts the budget current on the peak at L of 2, 4, 6, 8 and 10 um. Lengths stop at 10 um, where the kit's model ends its valid range.

Results
-------

The table below is from ``make study`` at tt.

.. include:: detector_study_table.rst

.. image:: plots/detector_study.png

At a fixed current the step hardly depends on the size, while the noise falls with the gate area, so step over noise grows with L. The longest device of the budget, 0.54/10 um, is chosen. It gives 1.89 nA at 20 mV against 0.105 nA rms of drain noise, a ratio of 18.0.

The cell builds it as two fingers of 0.27/10 um, and the replica as one more finger of the same size. The two fingers carry 0.693 uA at their peak at tt. With the replica's 0.342 uA and the load input's 0.087 uA the cell draws 1.12 uA.

The 1 GHz ratio
---------------

No candidate loses rectification at 1 GHz with the RF model. Its ratio lies between 0.99 and 1.09, and it grows with L. Note that this ratio is no clean measure of the channel's speed. The RF model adds 0.48 um to the width of a device's charge (dwq), which suits wide RF fingers but inflates the charge of these narrow ones, so the ratio of the cell's two 0.27 um fingers is 1.14 after extraction against 1.08 for one 0.54 um finger. The datasheet states the ratio beside the signed-off figures, which are simulated with the default model.
