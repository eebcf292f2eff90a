Device tables
=============

Burlix sizes every device from tables of its small-signal quantities against gate voltage. ``make tables`` sweeps sg13_lv_nmos and sg13_lv_pmos at each of the five corners of signoff/wurx.limits.toml, at the corner's temperature and with its resistor and capacitor sections, and writes one table per device and corner to build/tables. The tables are rebuilt from the kit whenever Burlix changes, and they are never committed.

Sweep
-----

Each table holds the quantities below for every combination of these points. Source and bulk sit at the rail (ground for the NMOS, 1.2 V for the PMOS), and the PMOS voltages are given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.13, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30 and 50 um
   * - VDS
     - 0.1 to 1.2 V in steps of 0.1 V
   * - VGS
     - 0 to 1.2 V in steps of 5 mV
   * - W
     - one finger (ng = 1) 1 um wide

Every length is its own instance in one deck, so one nested DC sweep covers a whole table. The deck runs with reltol = 1e-6, abstol = 1e-13 and vntol = 1e-9. A tighter abstol of 1e-15 stopped the PMOS sweep at L = 10 um and above, where the large gate area leaks more than that.

.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
     - Unit
   * - id, id_w
     - drain current per um of width
     - A/um
   * - gm, gds
     - transconductance and output conductance per um
     - S/um
   * - cgg, cgs, cgd
     - gate capacitances per um, with the overlap capacitances
     - F/um
   * - vth
     - threshold voltage reported by the model
     - V
   * - gm_id
     - gm/ID
     - 1/V
   * - gm_gds
     - intrinsic gain gm/gds
     -
   * - ft
     - gm/(2 pi cgg)
     - Hz
   * - d2id
     - d2Id/dVg2 per um, the central difference of the model's gm
     - A/V² per um

The model reports cgg, cgs and cgd without the overlap capacitances, which it gives apart as cgsol and cgdol. The table adds them, because an AC run sees them. Without them fT came out 16 % above the unity current-gain frequency of an AC run at L = 1 um.

Lookup
------

``bin/burlix lookup DEVICE CORNER QUANTITY L VDS VGS`` interpolates a table, and ``bin/burlix lookup-gmid DEVICE CORNER QUANTITY L VDS GMID`` looks a quantity up at a gm/ID, which is how a gm/ID design reads them. For example, ``bin/burlix lookup-gmid sg13_lv_nmos tt id_w 0.8 0.4 12`` gives the current density of a 0.8 um NMOS at gm/ID = 12 and VDS = 0.4 V.

The lookup interpolates along VGS between neighbouring points, through the three nearest drain voltages with a parabola, and along log L between neighbouring lengths. Currents, conductances, capacitances and fT are interpolated on a log scale. gm/ID, gm/gds and fT are formed from the interpolated gm, ID, gds and cgg. A point outside the table, even just past one of its ends, is refused with an error. So is a table file that is missing, cut short, out of order or garbled.

The search by gm/ID runs down from strong inversion and takes the first gate voltage at which gm/ID reaches the value. At the lowest gate voltages junction leakage makes gm/ID fall again, and that second crossing is never taken.

Note that the tables describe fingers 1 um wide, and that the current per um depends on the finger width. tests/fingers.test, which runs in ``make check``, sweeps single sg13_lv_nmos fingers of 0.15, 0.3, 1 and 5 um at tt and VDS = 0.6 V. It compares the current per um of each with that of the 5 um finger at gm/ID = 20 and 8, both at the same gm/ID and at the gate voltage that the 1 um table gives for that gm/ID. Its run gave the ratios below, the first at gm/ID = 20 and the second at gm/ID = 8.

.. list-table::
   :header-rows: 1

   * - L
     - 0.3 um finger, same gm/ID
     - 1 um finger, same gm/ID
     - 1 um finger, same VGS
   * - 0.13 um
     - 0.815, 0.877
     - 0.848, 0.888
     - 0.592, 0.750
   * - 0.5 um
     - 0.949, 0.932
     - 0.942, 0.954
     - 0.680, 0.830
   * - 2 um
     - 0.966, 0.953
     - 0.964, 0.972
     - 0.709, 0.854
   * - 10 um
     - 0.962, 0.953
     - 0.970, 0.976
     - 0.719, 0.862

At the same gm/ID, which is how you size, a 1 um finger comes within 6 % of a 5 um finger from L = 0.5 um up. At L = 0.13 um the 0.3 and 1 um fingers fall 11 to 19 % short, and the minimum finger of 0.15 um carries 2.063 and 1.473 times the current per um of the 5 um finger. The gate voltage moves with the width, so at the same VGS a 1 um finger carries 14 to 32 % less than a 5 um finger from L = 0.5 um up and 25 to 41 % less at L = 0.13 um. You therefore size in fingers of 1 um and take VGS from the tables only for such fingers. A device with other fingers, and any device at L = 0.13 um, is refined on a direct sweep.

Accuracy
--------

tests/table.test compares the tables with second simulations. The figures below are the ones it prints in its run (``tclsh tests/all.tcl table``, which ``make check`` also runs). A sized device takes the number of 1 um fingers whose current comes nearest 2 uA, and at least one.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Table
     - Simulation
   * - NMOS at tt at gm/ID = 12, L = 0.8 um and VDS = 0.4 V, one finger, which already carries 3.9 uA: ID, gm, gds, fT
     - 3.914 uA, 46.97 uS, 1.853 uS, 1.218 GHz
     - 3.946 uA, 47.25 uS, 1.863 uS, 1.227 GHz
   * - PMOS at tt at the same point, two fingers: ID, gm, gds, fT
     - 2.331 uA, 27.97 uS, 0.305 uS, 345.9 MHz
     - 2.34 uA, 28.05 uS, 0.306 uS, 352.8 MHz
   * - NMOS at ff_hot at the same point, one finger: ID, gm, gds, fT
     - 2.599 uA, 31.19 uS, 1.288 uS, 849.7 MHz
     - 2.617 uA, 31.35 uS, 1.294 uS, 854.9 MHz
   * - gm/ID of a 1/10 um NMOS at VGS = 0.02 V and VDS = 0.6 V against 1/(n Ut), with n = 1 + gmb/gm + CT = 1.205 from its operating point
     - 31.77 1/V
     - 32.08 1/V
   * - fT of a 1/1 um NMOS at VGS = 0.7 V and VDS = 0.6 V against the AC unity current-gain frequency. The corrected figure is the table's fT divided by sqrt(1 - (cdg/cgg)²), with cdg/cgg = 0.395 from the operating point.
     - 2.424 GHz, corrected 2.639 GHz
     - 2.639 GHz
   * - d2Id/dVg2 of a 1/10 um NMOS at VGS = 0.49 V and VDS = 0.6 V against three operating points 10 mV apart
     - 35.4 uA/V²
     - 35.3 uA/V²

With only the three drain voltages 0.2, 0.6 and 1.0 V, the PMOS lookup of gds at VDS = 0.4 V was 18 % high, because gds falls steeply through the knee of saturation. The tables therefore hold twelve drain voltages.

Plots
-----

``make plots`` draws the tt plots of both devices at VDS = 0.6 V into doc/plots with gnuplot: gm/ID against ID/W, gm/gds and fT against gm/ID, and d2Id/dVg2 at W/L = 1 against VGS, each for L of 0.13, 0.5, 2, 10 and 50 um. The committed set was drawn from the tables of the same revision.

.. image:: plots/sg13_lv_nmos_tt_gmid_idw.png
.. image:: plots/sg13_lv_nmos_tt_d2id_vgs.png
