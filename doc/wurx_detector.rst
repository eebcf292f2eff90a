wurx_detector
=============

wurx_detector rectifies the carrier. A common-source NMOS (MDET) is biased at the peak of d2Id/dVg2, so that a carrier of peak amplitude A raises its average drain current by (A²/4) d2Id/dVg2. The drain works into an rppd transimpedance resistor (RT, about 1 MOhm) tied to vref, which sets the output resistance and turns the rectified current into a voltage step at vd. A PMOS load (MLOAD) carries the detector's DC current, so that no DC current flows in RT at balance. A cap_cmim bypass (CBYP, 2 pF) on the drain removes the carrier and puts the baseband pole near 80 kHz.

The gate bias comes from a diode-connected replica (MREP), one finger of the same size as the detector's two. An rppd feed (RFEED, about 500 kOhm) carries the replica's voltage to the gate, and the carrier arrives at rf through the off-chip coupling network. A second cap_cmim (CREP, 1 pF) holds the replica's node still against the carrier that comes back through the feed. Without it a 2 MHz carrier reached the replica at half its amplitude, and the replica's own rectification lowered the gate's bias so that the detector gave 7 % less than at 1 GHz.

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
   * - rf
     - input
     - detector gate, fed by the carrier through the coupling network
   * - vref
     - input
     - reference voltage of the transimpedance resistor, 0.6 V
   * - irep
     - input
     - replica current, sourced into the cell (the replica's gate and drain)
   * - iload
     - input
     - load reference, sunk from the cell's PMOS diode, which takes the bias share and the canceller's trim current
   * - vd
     - output
     - detector drain, where the rectified step appears

The load mirrors the current at iload eight times onto the drain, so a trim current at iload moves the load by eight times as much.

Sizes
-----

The detector study (doc/detector_study.rst) chose a 0.54/10 um detector, which the cell builds as two fingers of 0.27/10 um. design/wurx/detector_size.tcl holds that choice and design/wurx/detector.tcl the rest. The resistor and capacitor values below follow from the kit's sheet resistance of 260 Ohm a square and its 1.5 fF/um² of cap_cmim.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Value
   * - MDET
     - 2 fingers of 0.27/10 um
     -
   * - MREP
     - 1 finger of 0.27/10 um
     -
   * - MLD
     - 1 finger of 0.5/10 um
     -
   * - MLOAD
     - 8 fingers of 0.5/10 um
     -
   * - RFEED
     - rppd, 0.5 um wide, 25 segments of 38.92 um
     - 500 kOhm
   * - RT
     - rppd, 0.5 um wide, 50 segments of 38.92 um
     - 1.0 MOhm
   * - CBYP
     - two cap_cmim units of 26 x 26 um
     - 2.04 pF
   * - CREP
     - one cap_cmim unit of 26 x 26 um
     - 1.02 pF

Bias law
--------

The replica takes the current of its own diode at the detector's peak gate voltage, so that the gate sits on the peak. ``make views`` finds that current at every corner from a sweep of the cell's detector fingers and writes it to build/design/detector_bias.tcl. The bias cell must deliver it.

.. include:: tables/detector_bias_law.rst

Note that the current at the peak hardly moves with process and temperature, by -5 % to +9 % about tt, while its gate voltage moves by 133 mV. A PTAT bias would miss the peak by several sweep steps at the hot and cold corners, because one step of 5 mV is only 3.5 % of current at gm/ID near 7.

Operating point
---------------

You run the operating-point bench with ``bin/burlix bench wurx_detector_op CORNER``. It feeds the replica and the load input from ideal sources at the bias law of the corner, ties vref to 0.6 V, and couples rf to ground through 10 pF. ``bin/burlix report`` runs it at every corner on the schematic and writes the table below, which sign-off holds equal to a fresh run. The current from vdd is that of the load and its diode input, so the cell draws it plus the replica current, 1.12 uA at tt.

.. include:: tables/wurx_detector_op.rst

tests/detector.test compares the tt figures with the hand calculation. Its drain test raises the load input until RT carries about 40 nA and compares the drain's rise with RT from the sheet and end resistances. cace/wurx_detector.yaml runs the same testbench at every corner through CACE.

A bench refuses a netlist or bias file that is older than any file in design/wurx, and names it, so you rebuild with ``make views`` after every change of design.

Bias proof and carrier
----------------------

Sign-off runs three benches on the extracted cell at every corner, through ``bin/burlix detbias``, ``bin/burlix carrier`` and ``bin/burlix nqs``. You can run each on the schematic with ``bin/burlix detbias CORNER``, or on another netlist with ``--netlist FILE``, with or without a corner. The corner is tt when none is given.

detbias sweeps the detector's gate in steps of 5 mV with its drain held at 0.6 V and finds the peak of d2Id/dVg2. It then searches nine gate biases, one step apart about that peak, for the largest rectified current of a 20 mV carrier at 1 GHz with 100 points a period. Two copies of the cell see the carrier at +A and -A and a third sees the bias alone, so that the capacitive drain current cancels, and so does the coupling of each bias step into the drain through the extracted resistors' slow nodes. Each bias is averaged over ten whole periods after two to settle, and a parabola fitted to the seven points about the greatest gives the top. steps_off is the distance, in steps, from the gate voltage that the cell's own replica makes at the bias law's current to that top.

carrier measures the rectified current of the cell at its own bias, through the 10 pF coupling capacitor, at the short-form carrier of 2 MHz with 20 points a period and at 1 GHz, both with the default model and with the drain held. With the real load it reads the carrier ripple at vd. nqs compares the RF model with the default one at 1 GHz, with the gate driven at the replica's voltage.

Sign-off extracts the cell with wire resistance (parasitics = "rc"). ``bin/burlix report-signoff`` writes the table below from the bench logs of the sign-off run.

.. include:: tables/detector_signoff.rst

detector_bias (at most one step) and carrier_ratio (0.95 to 1.05) hold at every corner. nqs_ratio is printed at tt only, and on the netlist with wire resistance the RF model does not start (ngspice stops at the first time point with "Timestep too small"), so sign-off prints it as not measured. On the schematic ``bin/burlix nqs tt`` gives 1.225, and tests/measure.test finds the same ratio for the detector device alone. The detector study explains why the kit's RF model overstates this ratio for narrow fingers.

tests/measure.test holds each figure against a second calculation at tt on the schematic. The ripple lies within 10 % of 2 gm A / (2 pi f C) with CBYP's capacitance, the steps at both carriers within 5 % of (A²/4) d2Id/dVg2 at the cell's bias, and steps_off with the replica at 0.8 times its current within half a step of the distance that a sweep of the replica's diode gives.

The short-form carrier of 2 MHz is the lowest at which carrier_ratio holds with margin once CREP is in place (0.99 on the schematic at tt, against 0.95 at 1 MHz). Its ripple at vd is about four times the step there, so the rule that the ripple stay under a tenth of the step is applied at the chain's output, after the chain has filtered it. Note that the drain's DC level takes tens of microseconds to settle after the carrier starts, as the carrier moves the gate through the coupling capacitor and the feed.

The planted fault detector_bias_quarter (tests/faults/detector_bias_quarter.patch) adds a step to the bias law that moves the bias down to where d2Id/dVg2 is a quarter of its peak. Sign-off applies it to a copy, rebuilds the views and reruns detbias, which must fail detector_bias.

Layout
------

layout/wurx_detector.tcl draws the cell in Magic with the kit's device generators, from the same sizes, and layout/extblock.py adds the EXTBlock layer that Magic leaves out of its GDS. ``make layouts`` writes build/layout/wurx_detector.gds, which is never committed.

The cell measures 82.8 x 49.0 um, 4,059 um2 in sign-off. Its floorplan is as follows.

* Both resistors share one rppd array of 77 straight segments in one guard ring, joined in series by metal1. The first 25 segments form RFEED and the next 50 form RT, and a dummy at each end is tied to vss.
* CREP and the two units of CBYP sit in one row over the array. Their bottom plates on Metal5 are joined and tied to vss, and shield the resistors from the top plates.
* MDET and MREP are three fingers of one row with shared sources, in the same orientation inside one p+ ring.
* MLOAD and MLD are nine PMOS fingers in three rows of one n-well. The last finger of the top row is MLD.
* Four metal1 tracks (vref, irep, rf and vd) run between the array and the transistors. The ports vss, rf, vref and irep are on the left edge, and vdd, iload and vd on the right.

Sign-off passes DRC, LVS and extraction on the cell. Its extraction with wire resistance holds 463 wire resistors and 458.6 fF of wiring. The planted faults bias_net_open (the replica's gate left off the irep track) and cut_spacing (a Via1 cut 0.1 um from another) fail LVS and DRC.
