wurx_detector
=============

wurx_detector rectifies the carrier. A common-source NMOS (MDET) is biased at the peak of d2Id/dVg2, so that a carrier of peak amplitude A raises its average drain current by (A²/4) d2Id/dVg2. The drain works into an rppd transimpedance resistor (RT, about 1 MOhm) tied to vref, which sets the output resistance and turns the rectified current into a voltage step at vd. A PMOS load (MLOAD) carries the detector's DC current, so that no DC current flows in RT at balance. It mirrors its diode input (MLD) at 1:2, and both are stacks of two 10 um segments, because the load's own noise at vd was the largest part of the cell's noise (see Noise and imbalance). A cap_cmim bypass (CBYP, 2 pF) on the drain removes the carrier and puts the baseband pole near 80 kHz.

The gate bias comes from a diode-connected replica (MREP), two segments in series of four fingers of the detector's size each, so that it carries the detector's own current at the detector's gate voltage. An rppd feed (RFEED, about 500 kOhm) carries the replica's voltage to the gate, and the carrier arrives at rf through the off-chip coupling network. An NMOS switch (MBYP) bypasses the feed while acq is high, during the start-up timer of wurx_bias, so that the gate settles through the replica alone at power-up. The replica is as large as it is so that ten time constants of that settling, with 20 pF at rf, fit within the timer's window, which the extracted cells miss slightly at ff_hot (doc/wurx_bias.rst). The coupling capacitor must be 10 pF at least, because the feed's and the replica's noise reach the gate below the pole that it makes with the feed, and at most 20 pF. A second cap_cmim (CREP, 1 pF) holds the replica's node still against the carrier that comes back through the feed. Without it a 2 MHz carrier reached the replica at half its amplitude, and the replica's own rectification lowered the gate's bias so that the detector gave 7 % less than at 1 GHz.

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
   * - acq
     - input
     - high while the start-up timer runs, which closes the feed bypass

The load mirrors the current at iload twice onto the drain, so a trim current at iload moves the load by twice as much.

Sizes
-----

The detector study (doc/detector_study.rst) chose a 0.54/10 um detector, which the cell builds as two fingers of 0.27/10 um, and its cell study chose the load mirror and the replica. design/wurx/detector/choice.tcl holds those choices, and the folder design/wurx/detector/ the rest: the fixed sizes (sizes.tcl), the cell builder (cell.tcl), the benches (benches.tcl) and the studies (study.tcl). The resistor and capacitor values below follow from the kit's sheet resistance of 260 Ohm a square and its 1.5 fF/um² of cap_cmim.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Value
   * - MDET
     - 2 fingers of 0.27/10 um
     -
   * - MREP1, MREP2
     - 4 fingers of 0.27/10 um, two in series
     -
   * - MBYP
     - 0.5/0.13 um
     -
   * - MLD1, MLD2
     - 4 fingers of 1.0/10 um, two in series
     -
   * - MLOAD1, MLOAD2
     - 8 fingers of 1.0/10 um, two in series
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

You run the operating-point bench with ``bin/burlix bench wurx_detector_op CORNER``. It feeds the replica and the load input from ideal sources at the bias law of the corner, ties vref to 0.6 V, and couples rf to ground through 10 pF. ``bin/burlix report`` runs it at every corner on the schematic and writes the table below, which sign-off holds equal to a fresh run. The current from vdd is that of the load and its diode input, so the cell draws it plus the replica current, 1.726 uA at tt.

.. include:: tables/wurx_detector_op.rst

tests/detector.test compares the tt figures with the hand calculation. Its drain test raises the load input until RT carries about 40 nA and compares the drain's rise with RT from the sheet and end resistances. cace/wurx_detector.yaml runs the same testbench at every corner through CACE.

A bench refuses a netlist or bias file that is older than any file in design/wurx, and names it, so you rebuild with ``make views`` after every change of design.

Bias proof and carrier
----------------------

Sign-off runs three benches on the extracted cell at every corner, through ``bin/burlix detbias``, ``bin/burlix carrier`` and ``bin/burlix nqs``. You can run each on the schematic with ``bin/burlix detbias CORNER``, or on another netlist with ``--netlist FILE``, with or without a corner. The corner is tt when none is given.

detbias sweeps the detector's gate in steps of 5 mV with its drain held at 0.6 V and finds the peak of d2Id/dVg2. It then searches five gate biases, one step apart about that peak, for the largest rectified current of a 20 mV carrier at 1 GHz with 100 points a period. Each bias is a run of its own from the operating point at that bias, and the five runs start at once, so that a corner takes the time of one run on a machine with five cores. Two copies of the cell see the carrier at +A and -A, so that the capacitive drain current cancels sample by sample, and the current without carrier is the operating point's, because a copy without carrier would stay there. Each bias is averaged over three whole periods after one to settle, and a parabola fitted to the five points gives the top. The copies' differences are taken inside ngspice and printed with twelve digits, because at ff_hot the top is so flat that the rectified current changes by only 1 pA over the search, and a measure's seven printed digits left it in steps of 0.1 pA.

The search first ran as a staircase of seven biases in one transient, each averaged over eight periods after two to settle, with a third copy without carrier to take out the coupling of each bias step into the drain through the extracted resistors' slow nodes. That took 3 to 5 minutes a corner on the extracted cell. On the extracted cell at tt and ff_hot the short form puts the top within 0.03 and 0.12 of a step of the staircase's (0.46748 against 0.46734 V, and 0.40320 against 0.40378 V), and gives the same step within 0.02 %, in 84 s of CPU a corner against 342 s. steps_off is the distance, in steps, from the gate voltage that the cell's own replica makes at the bias law's current to that top. In every bench with the drain held, the load's input runs into a resistor to ground that sets about its bias current, because with the input tied off the nets inside the load's stacks float and the extracted cell's operating point needed every convergence aid of ngspice. The load's current is then read from the supply and the resistor, and added back to the drain source's current.

carrier measures the rectified current of the cell at its own bias, through the 10 pF coupling capacitor, at the short-form carrier of 2 MHz with 20 points a period and at 1 GHz, both with the default model and with the drain held. With the real load it reads the carrier ripple at vd. nqs compares the RF model with the default one at 1 GHz, with the gate driven at the replica's voltage.

Sign-off extracts the cell with wire resistance (parasitics = "rc"). ``bin/burlix report-signoff`` writes the table below from the bench logs of a whole ``signoff run signoff/wurx.toml`` of the committed cell, with the short-form detbias search.

.. include:: tables/detector_signoff.rst

detector_bias (at most one step) and carrier_ratio (0.95 to 1.05) hold at every corner. nqs_ratio is printed at tt only, and on the netlist with wire resistance the RF model does not start (ngspice stops at the first time point with "Timestep too small"), so sign-off prints it as not measured. On the schematic ``bin/burlix nqs tt`` gives 1.225, and tests/measure.test finds the same ratio for the detector device alone. The detector study explains why the kit's RF model overstates this ratio for narrow fingers.

tests/measure.test holds each figure against a second calculation at tt on the schematic. The ripple lies within 10 % of 2 gm A / (2 pi f C) with CBYP's capacitance, the steps at both carriers within 5 % of (A²/4) d2Id/dVg2 at the cell's bias, and steps_off with the replica at 0.8 times its current within half a step of the distance that a sweep of the replica's diode gives.

The short-form carrier of 2 MHz is the lowest at which carrier_ratio holds with margin once CREP is in place (0.99 on the schematic at tt, against 0.95 at 1 MHz). Its ripple at vd is about four times the step there, so the rule that the ripple stay under a tenth of the step is applied at the chain's output, after the chain has filtered it. Note that the drain's DC level takes tens of microseconds to settle after the carrier starts, as the carrier moves the gate through the coupling capacitor and the feed.

The planted fault detector_bias_quarter (tests/faults/detector_bias_quarter.patch) adds a step to the bias law that moves the bias down to where d2Id/dVg2 is a quarter of its peak. Sign-off applies it to a copy, rebuilds the views and reruns detbias, which must fail detector_bias.

Noise and imbalance
-------------------

The chain sees the cell's own output noise and offset, not the detector's. Two benches measure them, and sign-off runs both on the extracted cell.

``bin/burlix detnoise CORNER`` runs .noise at vd with the cell's real load, ideal sources at irep and iload and 10 pF from rf to ground, the least coupling capacitor that the datasheet allows. It integrates the output noise from 10 Hz to 20 kHz and lists each device's share on the schematic (an extracted netlist numbers its devices, so its shares are not listed). The step at vd is the rectified current at 1 GHz with the drain held, times the cell's transresistance at vd from a transfer-function analysis. It prints both and their ratio, and it writes the density from 1 Hz to 1 MHz, which the chain sizing reads (doc/budget.rst).

The ideal sources leave out wurx_bias's own output noise, which reaches vd through the replica and twice over through the load mirror. With irep and iload from wurx_bias, the noise at vd exceeds the detector_noise limits at every corner, so these limits do not yet give the receiver its 3 dB of spare.

``bin/burlix imbalance CORNER`` holds vd at vref and reads the current that the load gives beyond the detector, which RT would otherwise turn into an offset at vd. The cell takes irep, iload and acq from the schematic of wurx_bias in the same deck, so that both cells draw their mismatch in the same sample, and the bias cell's other outputs are held at typical node voltages. On the plain path it draws the kit's mismatch sections with the seeds 1 to 40 and prints the mean, the sigma and the sample farthest from zero. Under sign-off each sample is a run of its own, at tt and at ss_cold, and sign-off takes the sigma.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - detector_noise
     - detnoise.noise_uv at tt, sf and fs
     - at most 210 uV rms
   * - detector_noise_ss_cold
     - detnoise.noise_uv at ss_cold
     - at most 248 uV rms
   * - detector_noise_ff_hot
     - detnoise.noise_uv at ff_hot
     - at most 189 uV rms
   * - detector_step_over_noise
     - detnoise.step_over_noise at every corner
     - printed
   * - detector_imbalance
     - sigma of imbalance.imbalance_na over 40 samples at tt and at ss_cold, fed from wurx_bias
     - at most 14.5 nA

The limits come from the chain budget (doc/budget.rst). Each corner may have the noise that keeps 3 dB of spare at -40, 27 and 85 degC with its own step, so ss_cold, where the step is largest, and ff_hot, where it is smallest, have rows of their own. Four times the imbalance limit fits the 60 nA trim range planned for the canceller, beside the chain's own offset and the detector's own mean, which ``bin/burlix size`` measures at tt and ss_cold with ideal sources (doc/budget.rst).

Sign-off's 40 samples of the imbalance on the extracted cell, fed from wurx_bias, give the figures below at tt and ss_cold, which ``bin/burlix report-signoff`` writes, and the table of the previous section gives the noise and the step at vd at every corner.

.. include:: tables/detector_imbalance.rst

On the schematic at tt (``bin/burlix detnoise tt``) the cell gives 160 uV rms from 10 Hz to 20 kHz against a step of 1.68 mV, a ratio of 10.5. The detector's own flicker noise is the largest share (91 uV), followed by the diode input's two segments (61 and 64 uV), the feed (51 uV), the load's two segments (43 and 45 uV), the replica's two (41 and 30 uV) and RT (17 uV). MBYP, open, adds nothing. The detector's own imbalance over 40 seeds on the schematic, with ideal sources, is 9.6 nA sigma at tt and 12.2 nA at ss_cold (``bin/burlix size``). Fed from the schematic of wurx_bias it is 16.6 nA sigma with a mean of 0.6 nA at tt, and 20.2 nA with a mean of -17.8 nA at ss_cold (``bin/burlix imbalance tt`` and ``bin/burlix imbalance ss_cold``), so the bias cell's own ratio error is the larger part, and the detector_imbalance row is not met (signoff/pending).

tests/detnoise.test holds each figure against a second calculation. The devices' shares add up in power to the run's total within 0.5 %, and the written density integrates to ngspice's own total within 2 %. The diode input's share at vd equals its own short-circuit noise current, from a .noise of the diode stack alone, times the mirror ratio and the transresistance within 10 % (88.3 against 89.2 uV). The detector's own imbalance sigma equals the sum in power of each device's terms from the kit's coefficients (delvto of 3.9 mV·um for sg13_lv_nmos and 2.2 mV·um for sg13_lv_pmos, factuo and the width's spread) within 25 % (9.55 against 10.77 nA in ``tclsh tests/all.tcl detnoise``), and the load mirror's own current mismatch from those coefficients is 0.19 % (1 sigma). Without mismatch, the imbalance fed from wurx_bias equals that of ideal sources at the currents the bias cell delivers within 0.2 nA (0.55 nA at tt, imbalance-fed).

Layout
------

layout/wurx_detector.tcl draws the cell in Magic with the kit's device generators, from the same sizes, and layout/extblock.py adds the EXTBlock layer that Magic leaves out of its GDS. ``make layouts`` writes build/layout/wurx_detector.gds, which is never committed.

The cell measures 76.5 x 57.0 um, 4,361 um2 in sign-off. Its floorplan is as follows.

* Both resistors share one rppd array of 77 straight segments in one guard ring, joined in series by metal1. The first 25 segments form RFEED and the next 50 form RT, and a dummy at each end is tied to vss.
* The two units of CBYP sit in a row over the array and CREP above them, over the channel and the transistors. Their bottom plates on Metal5 are joined and tied to vss, and shield the resistors from the top plates. The top plates' via stacks and the bottom plates' tie sit in a free column on the right.
* MDET and MREP are two rows of five fingers inside one p+ ring. Each row holds one finger of MDET and two fingers of each replica segment, with the diffusions in the order vss, mrep_1, irep, mrep_1, vss and vd, and one vertical wire per column joins the rows. A fifth track joins the mrep_1 diffusions.
* MBYP sits in a small ring of its own right of the detector rows, strapped to the detector's ring, with its drain and source on the rf and irep tracks and its gate on the acq pin.
* MLD and MLOAD are one PMOS block of four rows of six fingers in one n-well. Every row holds the diffusions iload, mld_1, vdd, mload_1, vd, mload_1 and vdd, so that each column carries one net and one riser joins it. The n-well reaches over the load's tracks to the top of the cell, because a strip of bare substrate there made a vss path of about 518 kOhm in the extraction with wire resistance, and the huge parallel resistors that it left after reduction stalled the transient solver.
* Five metal1 tracks (vref, irep, rf, vd and mrep_1) run between the array and the transistors. The ports vss, rf, vref and irep are on the left edge, and vdd, iload, vd and acq on the right.

Sign-off passes DRC, LVS and extraction on the cell. Its extraction with wire resistance holds 734 wire resistors and 546.6 fF of wiring. The planted faults bias_net_open (the replica's gates left off the irep track) and cut_spacing (a Via1 cut 0.1 um from another) fail LVS and DRC.
