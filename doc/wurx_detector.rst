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

The detector study (doc/detector_study.rst) chose a 0.54/10 um detector, which the cell builds as two fingers of 0.27/10 um. design/detector.tcl holds that choice and design/wurx.tcl the rest.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - MDET
     - 2 fingers of 0.27/10 um
     - 0.693 uA
   * - MREP
     - 1 finger of 0.27/10 um
     - 0.342 uA
   * - MLD
     - 1 finger of 0.5/10 um
     - 0.087 uA
   * - MLOAD
     - 8 fingers of 0.5/10 um
     - 0.694 uA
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

The cell draws 1.12 uA at tt with its replica and load input, within the detector budget of 1.2 uA.

Bias law
--------

The replica takes the current of its own diode at the detector's peak gate voltage, so that the gate sits on the peak. ``make views`` finds that current at every corner from a sweep of the cell's detector fingers and writes it to build/design/detector_bias.tcl. The bias cell must deliver it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak gate voltage
     - Detector current
     - Replica current
   * - tt
     - 0.467 V
     - 0.693 uA
     - 0.342 uA
   * - ss_cold
     - 0.536 V
     - 0.758 uA
     - 0.377 uA
   * - ff_hot
     - 0.403 V
     - 0.659 uA
     - 0.323 uA
   * - sf
     - 0.494 V
     - 0.681 uA
     - 0.337 uA
   * - fs
     - 0.440 V
     - 0.701 uA
     - 0.345 uA

Note that the current at the peak hardly moves with process and temperature, by -5 % to +9 % about tt, while its gate voltage moves by 133 mV. A PTAT bias would miss the peak by several sweep steps at the hot and cold corners, because one step of 5 mV is only 3.5 % of current at gm/ID near 7.

Operating point
---------------

You run the operating-point bench with ``bin/burlix bench wurx_detector_op CORNER``. It feeds the replica and the load input from ideal sources at the bias law of the corner, ties vref to 0.6 V, and couples rf to ground through 10 pF. The figures below are from that bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector current
     - Load current
     - Gate
     - Drain
   * - tt
     - 0.693 uA
     - 0.694 uA
     - 0.467 V
     - 0.600 V
   * - ss_cold
     - 0.758 uA
     - 0.758 uA
     - 0.536 V
     - 0.600 V
   * - ff_hot
     - 0.659 uA
     - 0.660 uA
     - 0.403 V
     - 0.601 V
   * - sf
     - 0.681 uA
     - 0.682 uA
     - 0.494 V
     - 0.601 V
   * - fs
     - 0.701 uA
     - 0.702 uA
     - 0.440 V
     - 0.600 V

tests/detector.test compares the tt figures with the hand calculation, and cace/wurx_detector.yaml runs the same testbench at every corner through CACE.

Bias proof and carrier
----------------------

Sign-off runs two benches on the extracted cell at every corner through ``bin/burlix detbias`` and ``bin/burlix carrier``. You can run either on the schematic with ``bin/burlix detbias CORNER``, or on another netlist with ``--netlist FILE``.

detbias sweeps the detector's gate in steps of 5 mV with its drain held at 0.6 V and finds the peak of d2Id/dVg2. It then searches nine gate biases, one step apart about that peak, for the largest rectified current of a 20 mV carrier at 1 GHz with 100 points a period. Two copies of the cell see the carrier at +A and -A and a third sees the bias alone, so that the capacitive drain current cancels, and so does the coupling of each bias step into the drain through the extracted resistors' slow nodes. Each bias is averaged over ten whole periods after two to settle, and a parabola fitted to the seven points about the greatest gives the top. steps_off is the distance, in steps, from the gate voltage that the cell's own replica makes at the bias law's current to that top.

carrier measures the rectified current of the cell at its own bias, through the 10 pF coupling capacitor, at the short-form carrier of 2 MHz with 20 points a period and at 1 GHz, both with the default model and with the drain held. At tt it also compares the RF model with the default one at 1 GHz, with the gate driven at the replica's voltage. With the real load it reads the carrier ripple at vd.

.. list-table::
   :header-rows: 1

   * - Corner
     - steps_off
     - Step at the top
     - carrier_ratio
     - nqs_ratio
     - Ripple at vd
   * - tt
     - 0.28
     - 1.85 nA
     - 0.984
     - 1.14
     - 7.0 mV
   * - ss_cold
     - 0.21
     - 2.65 nA
     - 0.987
     -
     - 8.0 mV
   * - ff_hot
     - 0.38
     - 1.37 nA
     - 0.980
     -
     - 6.5 mV
   * - sf
     - 0.24
     - 1.81 nA
     - 0.984
     -
     - 6.9 mV
   * - fs
     - 0.21
     - 1.89 nA
     - 0.984
     -
     - 7.1 mV

The figures are from ``signoff run signoff/wurx.toml`` on the extracted cell. detector_bias (at most one step) and carrier_ratio (0.95 to 1.05) hold at every corner.

The short-form carrier of 2 MHz is the lowest at which carrier_ratio holds with margin once CREP is in place (0.99 on the schematic at tt, against 0.95 at 1 MHz). Its ripple at vd is about four times the step there, so the rule that the ripple stay under a tenth of the step is applied at the chain's output, after the chain has filtered it. Note that the drain's DC level takes tens of microseconds to settle after the carrier starts, as the carrier moves the gate through the coupling capacitor and the feed.

The planted fault detector_bias_quarter moves bias_point in design/wurx.tcl from 1 to 0.25, which biases the detector where d2Id/dVg2 is a quarter of its peak on the low-current side. detbias then reads 64 steps at tt on the schematic.

Layout
------

layout/wurx_detector.tcl draws the cell in Magic with the kit's device generators, from the same sizes, and layout/extblock.py adds the EXTBlock layer that Magic leaves out of its GDS. ``make layouts`` writes build/layout/wurx_detector.gds, which is never committed.

The cell measures 82.8 x 49.0 um, 4,059 um2 in sign-off. Its floorplan is as follows.

* Both resistors share one rppd array of 77 straight segments in one guard ring, joined in series by metal1. The first 25 segments form RFEED and the next 50 form RT, and a dummy at each end is tied to vss.
* CREP and the two units of CBYP sit in one row over the array. Their bottom plates on Metal5 are joined and tied to vss, and shield the resistors from the top plates.
* MDET and MREP are three fingers of one row with shared sources, in the same orientation inside one p+ ring.
* MLOAD and MLD are nine PMOS fingers in three rows of one n-well. The last finger of the top row is MLD.
* Four metal1 tracks (vref, irep, rf and vd) run between the array and the transistors. The ports vss, rf, vref and irep are on the left edge, and vdd, iload and vd on the right.

Sign-off passes DRC, LVS and extraction on the cell. The planted faults bias_net_open (the replica's gate left off the irep track) and cut_spacing (a Via1 cut 0.1 um from another) fail LVS and DRC.
