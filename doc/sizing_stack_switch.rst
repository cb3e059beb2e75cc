.. written by belstack size (belstack/size.tcl); do not edit

Sizing of stack_switch
======================

The sizes below come from the equations of the sizing step and the device tables in data/gmid, and were then run in the hold and fire benches at every corner and corrected until the budgets below held or no correction was left. Each worst case is taken over every corner of the specification, and the corner that binds is named.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - budget
     - value
   * - stress
     - 1.55 V
   * - fall
     - 250 ps
   * - held
     - 0.025 V
   * - leakage
     - 0.75 uA at ff_hot
   * - spread
     - 0.15 V
   * - discharge
     - 0.025 V
   * - armed
     - 4.965 V
   * - droop
     - 0.1 V

Sizes
-----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - set by
   * - stack depth
     - 4 devices
     - stress budget
   * - stacked devices
     - 18 fingers of 7 um, l = 0.15 um (126 um)
     - fall budget at ss_hot, hold budget at ss_hot
   * - divider segment
     - 2.74 MOhm (res_xhigh_po, 0.35 x 371.54 um)
     - leakage budget at ff_hot with the resistors' temperature coefficient
   * - settling resistors
     - 21.92 MOhm (0.35 x 2972.12 um)
     - eight divider segments
   * - turn-on capacitors
     - 268.2, 190.1, 411.3 fF (MIM sides 11.43, 9.6, 14.19 um)
     - a drive of 1.27 V for each upper device at ss_cold, the least that meets the fall budget
   * - gate capacitors
     - 6.712, 41.07, 757.3 fF (nfet_01v8, l = 2.0 um, 1 x 0.42, 1 x 2.57, 7 x 6.77 um)
     - the top gate's kick 75 percent of the way to its limit, the others held to its peak
   * - clamps
     - l = 4 um, w = 0.42 um, 0.804 V at ss_cold
     - clamp budget
   * - balance capacitors
     - MIM sides 12.14, 7.235, 5.555 um
     - p-well junctions of xm1 to xm4 as drawn, 137.4, 237.7, 237.7, 387.2 um2
   * - charge resistor Rc
     - 5.32 MOhm (0.35 x 721.24 um), bounds 4.26 to 7.88 MOhm
     - re-arm stress below, hold budget above
   * - supply diode
     - 16.0 um2
     - hv falling 1 us with one junction drop
   * - driver
     - 6 inverters, l = 0.25 um, into 1144 fF
     - G1 edge and droop at ss_cold, length for the least vdd standby current

Re-arm time
-----------

The re-arm time is the time from the release until out is within 0.01 V of its own held level and every drain within 1 percent of hv of its own. The equations predict 50.65 us at ss_cold, and the hold bench measured at most 48.96 us, at ss_cold. The re-arm time is the larger of the prediction and the measured time with a margin of 1.15, 56.5 us, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 66.77 us. The benches sample the armed instant at the uncorrected time.

Driver length
-------------

The driver's width is sized at each length of the tables for the G1 edge and droop, and the length whose standby current from vdd at its worst corner is least is kept. With the trigger low the first stage's nfet and the last stage's pfet are off, and the last stage's pfet dominates.

.. list-table:: Predicted standby current by driver length
   :header-rows: 1

   * - length (um)
     - last stage pfet
     - standby (uA)
     - at
   * - 0.15
     - 79 x 6.97 um
     - 110
     - ff_hot
   * - 0.18
     - 93 x 6.945 um
     - 0.907
     - ff_hot
   * - 0.25 (kept)
     - 142 x 6.98 um
     - 0.0203
     - ff_hot
   * - 0.35
     - 212 x 7.0 um
     - 0.0218
     - ff_hot
   * - 0.5
     - 309 x 7.0 um
     - 0.0295
     - ff_hot
   * - 1
     - 636 x 6.995 um
     - 0.0549
     - ff_hot
   * - 2
     - 1347 x 7.0 um
     - 0.12
     - ff_hot
   * - 4
     - 2776 x 7.0 um
     - 0.23
     - ff_hot

Confirmation by simulation
--------------------------

The figures below are from the runs of ``belstack size`` in pass 2, the last (hold and fire benches of this sizing on its schematic, with the kit's pw2dn junction diode on each p-well at its drawn area; run folders build/size/runs/pass2/hold_CORNER and fire_CORNER). Each is given as predicted by the equations, then simulated. The leakage with TC is the simulated current with the divider's share scaled to the model file's temperature coefficient, and the re-arm time is the one measured after the 50 us on-time.

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - worst simulated
     - corner
     - state
   * - fall
     - 250 ps
     - 217.6 ps
     - ss_hot
     - met
   * - held
     - 4.975 V
     - 4.9838 V
     - ss_hot
     - met
   * - leakage
     - 0.75 uA
     - 0.679 uA
     - ff_hot
     - met
   * - stress
     - 1.55 V
     - 1.457 V
     - ss_cold
     - met
   * - spread
     - 0.15 V
     - 0.0579 V
     - ss_cold
     - met
   * - discharge
     - 0.025 V
     - 0.00269 V
     - ss_cold
     - met
   * - droop
     - 0.1 V
     - 0.098 V
     - ff_cold
     - met
   * - armed
     - 4.965 V
     - 4.9819 V
     - ss_hot
     - met

.. list-table:: Predicted and simulated figures
   :header-rows: 1

   * - corner
     - fall (ps)
     - held (V)
     - leakage with TC (uA)
     - on (V)
     - least on-state Vgs (V)
     - re-arm (us)
     - vdd standby (uA)
   * - tt
     - 175.9 / 148.5
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0018 / 0.0015
     - 0.629 / 0.626
     - 42 / 37.2
     - 2.37e-05 / 0.000335
   * - ss_hot
     - 247.9 / 217.6
     - 4.9806 / 4.9838
     - 0.522 / 0.522
     - 0.0014 / 0.0014
     - 0.597 / 0.597
     - 48.3 / 44.6
     - 0.0126 / 0.013
   * - ss_cold
     - 180.1 / 167.3
     - 5.0000 / 4.9999
     - 0.336 / 0.336
     - 0.0032 / 0.0027
     - 0.681 / 0.678
     - 50.6 / 49
     - 1.45e-06 / 0.000282
   * - ff_hot
     - 201.7 / 161.1
     - 4.9878 / 4.9890
     - 0.678 / 0.679
     - 0.0013 / 0.0012
     - 0.574 / 0.571
     - 35.6 / 31.3
     - 0.0203 / 0.0211
   * - ff_cold
     - 113.2 / 98.4
     - 5.0000 / 4.9999
     - 0.462 / 0.462
     - 0.003 / 0.0026
     - 0.65 / 0.645
     - 35.6 / 30.7
     - 4.88e-05 / 0.000386
   * - sf
     - 163.8 / 139.7
     - 4.9999 / 4.9998
     - 0.458 / 0.459
     - 0.0018 / 0.0016
     - 0.587 / 0.584
     - 42 / 37
     - 4.27e-05 / 0.000355
   * - fs
     - 189.2 / 158.6
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0017 / 0.0016
     - 0.671 / 0.668
     - 41.9 / 37.5
     - 2e-05 / 0.000329

.. list-table:: Simulated stress, spread and on-state bias (V)
   :header-rows: 1

   * - corner
     - stress op
     - stress rearm
     - stress fall
     - stress rise
     - stress fire
     - spread op
     - spread armed
     - spread window
     - armed
     - von2
     - von3
     - von4
   * - tt
     - 1.25
     - 1.28
     - 1.4
     - 1.25
     - 2.08
     - 0.0028
     - 0.0146
     - 1.2
     - 4.9996
     - 0.712
     - 0.626
     - 0.899
   * - ss_hot
     - 1.25
     - 1.25
     - 1.3
     - 1.25
     - 2.08
     - 0.0281
     - 0.0293
     - 1.2
     - 4.9819
     - 0.675
     - 0.597
     - 0.903
   * - ss_cold
     - 1.25
     - 1.31
     - 1.46
     - 1.28
     - 2.1
     - 0.0028
     - 0.0579
     - 1.21
     - 4.999
     - 0.745
     - 0.678
     - 0.922
   * - ff_hot
     - 1.25
     - 1.25
     - 1.3
     - 1.25
     - 2.02
     - 0.0213
     - 0.0217
     - 1.22
     - 4.9887
     - 0.681
     - 0.571
     - 0.885
   * - ff_cold
     - 1.25
     - 1.3
     - 1.43
     - 1.26
     - 2.04
     - 0.00273
     - 0.0069
     - 1.2
     - 4.9998
     - 0.739
     - 0.645
     - 0.892
   * - sf
     - 1.25
     - 1.27
     - 1.37
     - 1.26
     - 2.09
     - 0.00287
     - 0.00867
     - 1.2
     - 4.9995
     - 0.674
     - 0.584
     - 0.857
   * - fs
     - 1.25
     - 1.29
     - 1.43
     - 1.29
     - 2.06
     - 0.00278
     - 0.0221
     - 1.2
     - 4.9997
     - 0.752
     - 0.668
     - 0.941

The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire, in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge (|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first. The armed column is the lower load voltage of the two armed instants.

Discharge edge
--------------

The fire bench runs 190 ns past the trigger edge, long enough for the clamps to bring every gate back under the 1.8 V rating. Its stress counts |Vds| of every stacked device and |Vgs| and |Vgd| of the upper ones, M1's gate being driven between vss and vdd. The peak Vgs is predicted by charge on each upper gate, and G1's droop by the charge that the turn-on capacitors pull off it through the last driver stage.

.. list-table:: Predicted and simulated discharge edge
   :header-rows: 1

   * - corner
     - fall (ps)
     - peak upper Vgs (V)
     - stress (V)
     - set by
     - G1 droop (V)
   * - tt
     - 175.9 / 148.5
     - 2.05 / 2.03
     - 2.08
     - vds of M4
     - 0.059 / 0.049
   * - ss_hot
     - 247.9 / 217.6
     - 2.12 / 2.08
     - 2.08
     - vgs of M3
     - 0.057 / 0.065
   * - ss_cold
     - 180.1 / 167.3
     - 2.13 / 2.1
     - 2.1
     - vgs of M3
     - 0.081 / 0.058
   * - ff_hot
     - 201.7 / 161.1
     - 1.96 / 1.94
     - 2.02
     - vds of M4
     - 0.041 / 0.064
   * - ff_cold
     - 113.2 / 98.4
     - 1.97 / 1.96
     - 2.04
     - vds of M4
     - 0.066 / 0.098
   * - sf
     - 163.8 / 139.7
     - 2.04 / 2.02
     - 2.09
     - vds of M4
     - 0.068 / 0.054
   * - fs
     - 189.2 / 158.6
     - 2.06 / 2.04
     - 2.06
     - vds of M4
     - 0.051 / 0.055

.. list-table:: Simulated stress of each device over the discharge edge, the term that sets it, and its time above the rating
   :header-rows: 1

   * - corner
     - M1
     - M2
     - M3
     - M4
   * - tt
     - 1.32 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2.03 V (vgs), 7.17 ns
     - 2.08 V (vds), 15.4 ns
   * - ss_hot
     - 1.34 V (vds), 0 ns
     - 1.69 V (vgs), 0 ns
     - 2.08 V (vgs), 14.2 ns
     - 2.03 V (vgs), 36 ns
   * - ss_cold
     - 1.32 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 2.1 V (vgs), 8.6 ns
     - 2.06 V (vgs), 23 ns
   * - ff_hot
     - 1.28 V (vds), 0 ns
     - 1.69 V (vgs), 0 ns
     - 1.94 V (vgs), 5.1 ns
     - 2.02 V (vds), 2.32 ns
   * - ff_cold
     - 1.26 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 1.96 V (vgs), 3.15 ns
     - 2.04 V (vds), 4.17 ns
   * - sf
     - 1.33 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 2.02 V (vgs), 6.49 ns
     - 2.09 V (vds), 13.2 ns
   * - fs
     - 1.28 V (vds), 0 ns
     - 1.72 V (vgs), 0 ns
     - 2.04 V (vgs), 7.92 ns
     - 2.06 V (vds), 17.8 ns

Clamp Monte Carlo
-----------------

The clamp was run 40 times at ss_cold with the kit's mismatch (one deck, seed 1, each device drawing its own), carrying 0.456 uA. The longest length whose mean plus three sigma holds the stress budget is taken.

.. list-table::
   :header-rows: 1

   * - size
     - nominal (V)
     - mean (V)
     - sigma (mV)
     - mean plus 3 sigma (V)
   * - 0.42 / 4 um
     - 0.803
     - 0.8025
     - 4.03
     - 0.8146

