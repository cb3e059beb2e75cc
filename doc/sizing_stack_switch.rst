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
     - 17 fingers of 7 um, l = 0.15 um (119 um)
     - fall budget at ss_hot, hold budget at ss_hot
   * - divider segment
     - 2.74 MOhm (res_xhigh_po, 0.35 x 371.54 um)
     - leakage budget at ff_hot with the resistors' temperature coefficient
   * - settling resistors
     - 21.92 MOhm (0.35 x 2972.12 um)
     - eight divider segments
   * - turn-on capacitors
     - 258.1, 181.1, 396.2 fF (MIM sides 11.21, 9.365, 13.925 um)
     - a drive of 1.28 V for each upper device at ss_cold, the least that meets the fall budget
   * - gate capacitors
     - 6.712, 35.08, 715.3 fF (nfet_01v8, l = 2.0 um, 1 x 0.42, 1 x 2.195, 7 x 6.395 um)
     - the top gate's kick 75 percent of the way to its limit, the others held to its peak
   * - clamps
     - l = 4 um, w = 0.42 um, 0.804 V at ss_cold
     - clamp budget
   * - balance capacitors
     - MIM sides 11.035, 6.6, 5.24 um
     - p-well junctions of xm1 to xm4 as drawn, 132.2, 193.4, 193.4, 342.9 um2
   * - charge resistor Rc
     - 5.121 MOhm (0.35 x 694.33 um), bounds 4.1 to 8.34 MOhm
     - re-arm stress below, hold budget above
   * - supply diode
     - emitter-base junctions of 3 pnp_05v5_W3p40L3p40
     - hv falling 1 us with one junction drop
   * - driver
     - 4 inverters, l = 0.25 um, into 1097 fF
     - G1 edge and droop at ss_cold, length for the least vdd standby current

Re-arm time
-----------

The re-arm time is the time from the release until out is within 0.01 V of its own held level and every drain within 1 percent of hv of its own. The equations predict 47.02 us at ss_cold, and the hold bench measured at most 43.52 us, at ss_hot. The re-arm time is the larger of the prediction and the measured time with a margin of 1.15, 50.1 us, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 59.2 us. The benches sample the armed instant at the uncorrected time.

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
     - 69 x 6.91 um
     - 93.1
     - ff_hot
   * - 0.18
     - 80 x 6.985 um
     - 0.782
     - ff_hot
   * - 0.25 (kept)
     - 123 x 6.99 um
     - 0.0176
     - ff_hot
   * - 0.35
     - 184 x 6.995 um
     - 0.0189
     - ff_hot
   * - 0.5
     - 268 x 7.0 um
     - 0.0256
     - ff_hot
   * - 1
     - 551 x 7.0 um
     - 0.0476
     - ff_hot
   * - 2
     - 1168 x 7.0 um
     - 0.104
     - ff_hot
   * - 4
     - 2407 x 7.0 um
     - 0.2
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
     - 229 ps
     - ss_hot
     - met
   * - held
     - 4.975 V
     - 4.9836 V
     - ss_hot
     - met
   * - leakage
     - 0.75 uA
     - 0.679 uA
     - ff_hot
     - met
   * - stress
     - 1.55 V
     - 1.426 V
     - ss_cold
     - met
   * - spread
     - 0.15 V
     - 0.0577 V
     - ss_cold
     - met
   * - discharge
     - 0.025 V
     - 0.00286 V
     - ss_cold
     - met
   * - droop
     - 0.1 V
     - 0.0926 V
     - ff_cold
     - met
   * - armed
     - 4.965 V
     - 4.9799 V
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
     - 175.5 / 155.5
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0019 / 0.0017
     - 0.629 / 0.626
     - 40.8 / 36
     - 2.05e-05 / 0.000287
   * - ss_hot
     - 247.5 / 229
     - 4.9824 / 4.9836
     - 0.522 / 0.523
     - 0.0015 / 0.0014
     - 0.597 / 0.596
     - 47 / 43.5
     - 0.0109 / 0.0112
   * - ss_cold
     - 179.6 / 175.2
     - 5.0000 / 4.9999
     - 0.336 / 0.336
     - 0.0034 / 0.0029
     - 0.681 / 0.677
     - 47 / 43.5
     - 1.25e-06 / 0.000241
   * - ff_hot
     - 201.4 / 170
     - 4.9889 / 4.9891
     - 0.678 / 0.679
     - 0.0014 / 0.0013
     - 0.574 / 0.571
     - 34.6 / 30.6
     - 0.0176 / 0.0182
   * - ff_cold
     - 112.9 / 100.8
     - 5.0000 / 4.9999
     - 0.462 / 0.462
     - 0.0032 / 0.0028
     - 0.65 / 0.645
     - 34.6 / 29.7
     - 4.23e-05 / 0.000331
   * - sf
     - 163.6 / 147.9
     - 4.9999 / 4.9998
     - 0.458 / 0.459
     - 0.0019 / 0.0018
     - 0.587 / 0.584
     - 40.9 / 35.8
     - 3.59e-05 / 0.000303
   * - fs
     - 188.5 / 165.6
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0018 / 0.0017
     - 0.671 / 0.668
     - 40.7 / 36.2
     - 1.74e-05 / 0.000282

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
     - 1.38
     - 1.25
     - 2.05
     - 0.00291
     - 0.0145
     - 1.2
     - 4.9991
     - 0.713
     - 0.626
     - 0.899
   * - ss_hot
     - 1.25
     - 1.25
     - 1.32
     - 1.25
     - 2.11
     - 0.0272
     - 0.0309
     - 1.2
     - 4.9799
     - 0.675
     - 0.596
     - 0.904
   * - ss_cold
     - 1.25
     - 1.31
     - 1.43
     - 1.27
     - 2.12
     - 0.00294
     - 0.0577
     - 1.21
     - 4.9977
     - 0.745
     - 0.677
     - 0.922
   * - ff_hot
     - 1.25
     - 1.25
     - 1.31
     - 1.25
     - 2.01
     - 0.0203
     - 0.0207
     - 1.22
     - 4.989
     - 0.681
     - 0.571
     - 0.885
   * - ff_cold
     - 1.25
     - 1.3
     - 1.39
     - 1.26
     - 2.03
     - 0.00283
     - 0.0072
     - 1.2
     - 4.9998
     - 0.739
     - 0.645
     - 0.892
   * - sf
     - 1.25
     - 1.27
     - 1.35
     - 1.26
     - 2.04
     - 0.00298
     - 0.00851
     - 1.2
     - 4.9991
     - 0.673
     - 0.584
     - 0.857
   * - fs
     - 1.25
     - 1.29
     - 1.41
     - 1.27
     - 2.06
     - 0.00289
     - 0.0215
     - 1.19
     - 4.9992
     - 0.752
     - 0.668
     - 0.941

The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire, in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge (|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first. The armed column is the lower load voltage of the two armed instants.

Discharge edge
--------------

The fire bench runs 200 ns past the trigger edge, long enough for the clamps to bring every gate back under the 1.8 V rating. Its stress counts |Vds| of every stacked device and |Vgs| and |Vgd| of the upper ones, M1's gate being driven between vss and vdd. The peak Vgs is predicted by charge on each upper gate, and G1's droop by the charge that the turn-on capacitors pull off it through the last driver stage.

.. list-table:: Predicted and simulated discharge edge
   :header-rows: 1

   * - corner
     - fall (ps)
     - peak upper Vgs (V)
     - stress (V)
     - set by
     - G1 droop (V)
   * - tt
     - 175.5 / 155.5
     - 2.07 / 2.05
     - 2.05
     - vgs of M3
     - 0.065 / 0.055
   * - ss_hot
     - 247.5 / 229
     - 2.15 / 2.11
     - 2.11
     - vgs of M3
     - 0.062 / 0.057
   * - ss_cold
     - 179.6 / 175.2
     - 2.15 / 2.12
     - 2.12
     - vgs of M3
     - 0.09 / 0.051
   * - ff_hot
     - 201.4 / 170
     - 1.98 / 1.96
     - 2.01
     - vds of M4
     - 0.045 / 0.071
   * - ff_cold
     - 112.9 / 100.8
     - 1.99 / 1.98
     - 2.03
     - vds of M4
     - 0.073 / 0.093
   * - sf
     - 163.6 / 147.9
     - 2.06 / 2.04
     - 2.04
     - vgs of M3
     - 0.075 / 0.088
   * - fs
     - 188.5 / 165.6
     - 2.08 / 2.06
     - 2.06
     - vgs of M3
     - 0.056 / 0.049

.. list-table:: Simulated stress of each device over the discharge edge, the term that sets it, and its time above the rating
   :header-rows: 1

   * - corner
     - M1
     - M2
     - M3
     - M4
   * - tt
     - 1.32 V (vds), 0 ns
     - 1.72 V (vgs), 0 ns
     - 2.05 V (vgs), 7.34 ns
     - 2.05 V (vds), 16.6 ns
   * - ss_hot
     - 1.34 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 2.11 V (vgs), 14.3 ns
     - 2.05 V (vgs), 37.5 ns
   * - ss_cold
     - 1.31 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2.12 V (vgs), 8.6 ns
     - 2.09 V (vgs), 23.6 ns
   * - ff_hot
     - 1.31 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 1.96 V (vgs), 5.53 ns
     - 2.01 V (vds), 5.01 ns
   * - ff_cold
     - 1.3 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 1.98 V (vgs), 3.37 ns
     - 2.03 V (vds), 5.33 ns
   * - sf
     - 1.3 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2.04 V (vgs), 6.65 ns
     - 2.04 V (vds), 14.5 ns
   * - fs
     - 1.35 V (vds), 0 ns
     - 1.72 V (vgs), 0 ns
     - 2.06 V (vgs), 8.1 ns
     - 2.05 V (vds), 19.1 ns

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

