wurx_detector
=============

wurx_detector rectifies the carrier. A common-source NMOS (MDET) is biased at the peak of d2Id/dVg2, so that a carrier of peak amplitude A raises its average drain current by (A²/4) d2Id/dVg2. The drain works into an rppd transimpedance resistor (RT, about 1 MOhm) tied to vref, which sets the output resistance and turns the rectified current into a voltage step at vd. A PMOS load (MLOAD) carries the detector's DC current, so that no DC current flows in RT at balance. A cap_cmim bypass (CBYP, 2 pF) on the drain removes the carrier and puts the baseband pole near 80 kHz.

The gate bias comes from a diode-connected replica (MREP) built from the same finger as the detector and fed at the same current density. An rppd feed (RFEED, about 500 kOhm) carries the replica's voltage to the gate, and the carrier arrives at rf through the off-chip coupling network. The bias therefore tracks process and temperature.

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
     - load reference, sunk from the cell's PMOS diode; the bias share and the canceller's trim current both flow here
   * - vd
     - output
     - detector drain, the rectified step appears here

The load mirrors the current at iload eight times onto the drain, so a trim current at iload moves the load by eight times as much.

Sizes
-----

The sizes are provisional. They come from a DC sweep at tt of one 0.25/10 um finger with VDS = 0.6 V, which put the d2Id/dVg2 peak at VGS = 0.462 V and 0.312 uA. The detector study replaces them, and design/wurx.tcl holds them.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - MDET
     - 2 fingers of 0.25/10 um
     - 0.63 uA
   * - MREP
     - 1 finger of 0.25/10 um
     - 0.31 uA
   * - MLD
     - 1 finger of 0.5/10 um
     - 0.078 uA
   * - MLOAD
     - 8 fingers of 0.5/10 um
     - 0.62 uA
   * - RFEED
     - rppd, 0.5 um wide, 25 segments of 38.92 um
     - 500 kOhm
   * - RT
     - rppd, 0.5 um wide, 50 segments of 38.92 um
     - 1.0 MOhm
   * - CBYP
     - two cap_cmim units of 26 x 26 um
     - 2.04 pF

The cell draws about 1.0 uA with its replica and load diode, below the detector budget of 1.2 uA.

Operating point
---------------

You run the operating-point bench with ``bin/burlix bench wurx_detector_op CORNER``. It feeds the replica with 0.312 uA and the load input with 0.078 uA from ideal sources, ties vref to 0.6 V, and couples rf to ground through 10 pF. The figures below are from that bench on the schematic at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector current
     - Load current
     - Gate
     - Drain
   * - tt
     - 0.632 uA
     - 0.625 uA
     - 0.464 V
     - 0.593 V
   * - ss_cold
     - 0.629 uA
     - 0.624 uA
     - 0.524 V
     - 0.595 V
   * - ff_hot
     - 0.635 uA
     - 0.625 uA
     - 0.406 V
     - 0.591 V
   * - sf
     - 0.630 uA
     - 0.625 uA
     - 0.493 V
     - 0.595 V
   * - fs
     - 0.634 uA
     - 0.624 uA
     - 0.434 V
     - 0.591 V

The detector runs 1 to 2 % above twice the replica current, because its drain sits about 0.13 V above the replica's. The difference flows in RT and leaves the drain a few millivolts below vref, which the canceller trims away in the full receiver. tests/detector.test compares the tt figures with the hand calculation.

Layout
------

layout/wurx_detector.tcl draws the cell in Magic with the kit's device generators, from the same sizes, and layout/extblock.py adds the EXTBlock layer that Magic leaves out of its GDS. ``make layouts`` writes build/layout/wurx_detector.gds, which is never committed.

The cell measures 76.9 x 49.0 um, 3,770 um2 in the sign-off run of ``make check``. Its floorplan is as follows.

* Both resistors share one rppd array of 77 straight segments in one guard ring, joined in series by metal1. The first 25 segments form RFEED and the next 50 form RT, and a dummy at each end is tied to vss.
* The two cap_cmim units of CBYP sit over the array. Their bottom plate on Metal5 is tied to vss and shields the resistors from the top plate on vd.
* MDET and MREP are three fingers of one row with shared sources, in the same orientation inside one p+ ring.
* MLOAD and MLD are nine PMOS fingers in three rows of one n-well. The last finger of the top row is MLD.
* Four metal1 tracks (vref, irep, rf and vd) run between the array and the transistors. The ports vss, rf, vref and irep are on the left edge, and vdd, iload and vd on the right.

Sign-off passes DRC, LVS and extraction on the cell. Note that the extracted netlist leaves each resistor's body as a node of its own, joined to vss only through capacitance.
