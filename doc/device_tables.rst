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
     - one finger of 1 um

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

Note that the tables describe fingers 1 um wide. A finger of another width carries a different current per um (a single 2 um finger of 1 um length carries 7 % more than two 1 um fingers), so you size in fingers of 1 um, or refine a narrow device on a direct sweep.

Accuracy
--------

tests/table.test compares the tables with second simulations. The figures below are from its run in ``make check``.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Table
     - Simulation
   * - NMOS at tt sized for gm/ID = 12 and about 2 uA at L = 0.8 um and VDS = 0.4 V, one finger: ID, gm, gds, fT
     - 3.914 uA, 46.97 uS, 1.853 uS, 1.218 GHz
     - 3.946 uA, 47.25 uS, 1.863 uS, 1.227 GHz
   * - PMOS at tt sized the same way, two fingers: ID, gm, gds, fT
     - 2.331 uA, 27.97 uS, 0.305 uS, 346 MHz
     - 2.340 uA, 28.05 uS, 0.306 uS, 353 MHz
   * - gm/ID of a 1/10 um NMOS at VGS = 0.02 V against 1/(n Ut), with n = 1 + gmb/gm + CT = 1.205
     - 31.77 1/V
     - 32.08 1/V
   * - fT of a 1/1 um NMOS at VGS = 0.7 V against the AC unity current-gain frequency, corrected for cdg/cgg = 0.395
     - 2.639 GHz
     - 2.639 GHz
   * - d2Id/dVg2 of a 1/10 um NMOS at VGS = 0.49 V against three operating points 10 mV apart
     - 35.4 uA/V²
     - 35.3 uA/V²

With only the three drain voltages 0.2, 0.6 and 1.0 V, the PMOS lookup of gds at VDS = 0.4 V was 18 % high, because gds falls steeply through the knee of saturation. The tables therefore hold twelve drain voltages.

Plots
-----

``make plots`` draws the tt plots of both devices at VDS = 0.6 V into doc/plots with gnuplot: gm/ID against ID/W, gm/gds and fT against gm/ID, and d2Id/dVg2 at W/L = 1 against VGS, each for L of 0.13, 0.5, 2, 10 and 50 um. The committed set was drawn from the tables of the same revision.

.. image:: plots/sg13_lv_nmos_tt_gmid_idw.png
.. image:: plots/sg13_lv_nmos_tt_d2id_vgs.png
