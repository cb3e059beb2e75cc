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
     - 15 fingers of 7 um, l = 0.15 um (105 um)
     - fall budget at ss_hot, hold budget at ss_hot
   * - divider segment
     - 2.74 MOhm (res_xhigh_po, 0.35 x 371.54 um)
     - leakage budget at ff_hot with the resistors' temperature coefficient
   * - settling resistors
     - 21.92 MOhm (0.35 x 2972.12 um)
     - eight divider segments
   * - turn-on capacitors
     - 224.1, 159.1, 343.2 fF (MIM sides 10.435, 8.77, 12.95 um)
     - a drive of 1.27 V for each upper device at ss_cold, the least that meets the fall budget
   * - gate capacitors
     - 6.712, 34.28, 631.4 fF (nfet_01v8, l = 2.0 um, 1 x 0.42, 1 x 2.145, 6 x 6.585 um)
     - the top gate's kick 75 percent of the way to its limit, the others held to its peak
   * - clamps
     - l = 4 um, w = 0.42 um, 0.804 V at ss_cold
     - clamp budget
   * - balance capacitors
     - MIM sides 8.685, 5.19, 3.095 um
     - p-well junctions (estimated 112.9 um2 each)
   * - charge resistor Rc
     - 4.5 MOhm (0.35 x 610.12 um), bounds 3.6 to 9.46 MOhm
     - re-arm stress below, hold budget above
   * - supply diode
     - 16.0 um2
     - hv falling 1 us with one junction drop
   * - driver
     - 4 inverters, l = 0.25 um, into 955.6 fF
     - G1 edge and droop at ss_cold, length for the least vdd standby current

Re-arm time
-----------

The re-arm time is the time from the release until out is within 0.01 V of its own held level and every drain within 1 percent of hv of its own. The equations predict 40.3 us at ss_cold, and the hold bench measured at most 35.51 us, at ss_hot. The re-arm time is the larger of the prediction and the measured time with a margin of 1.15, 40.9 us, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 48.33 us. The benches sample the armed instant at the uncorrected time.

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
     - 66 x 6.925 um
     - 89.3
     - ff_hot
   * - 0.18
     - 77 x 6.96 um
     - 0.752
     - ff_hot
   * - 0.25 (kept)
     - 117 x 6.99 um
     - 0.0167
     - ff_hot
   * - 0.35
     - 175 x 7.0 um
     - 0.018
     - ff_hot
   * - 0.5
     - 255 x 7.0 um
     - 0.0244
     - ff_hot
   * - 1
     - 525 x 6.99 um
     - 0.0453
     - ff_hot
   * - 2
     - 1112 x 6.995 um
     - 0.0991
     - ff_hot
   * - 4
     - 2291 x 7.0 um
     - 0.19
     - ff_hot

Confirmation by simulation
--------------------------

The figures below are from the runs of ``belstack size`` in pass 2, the last (hold and fire benches of this sizing on its schematic, with the kit's pw2dn junction diode on each p-well at the estimated area; run folders build/size/runs/pass2/hold_CORNER and fire_CORNER). Each is given as predicted by the equations, then simulated. The leakage with TC is the simulated current with the divider's share scaled to the model file's temperature coefficient, and the re-arm time is the one measured after the 50 us on-time.

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - worst simulated
     - corner
     - state
   * - fall
     - 250 ps
     - 236.5 ps
     - ss_hot
     - met
   * - held
     - 4.975 V
     - 4.9878 V
     - ss_hot
     - met
   * - leakage
     - 0.75 uA
     - 0.678 uA
     - ff_hot
     - met
   * - stress
     - 1.55 V
     - 1.357 V
     - ss_cold
     - met
   * - spread
     - 0.15 V
     - 0.0443 V
     - ss_cold
     - met
   * - discharge
     - 0.025 V
     - 0.00344 V
     - ff_cold
     - met
   * - droop
     - 0.1 V
     - 0.0774 V
     - ff_cold
     - met
   * - armed
     - 4.965 V
     - 4.9842 V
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
     - 176 / 164.8
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0023 / 0.0021
     - 0.629 / 0.626
     - 35 / 30.6
     - 1.94e-05 / 0.000273
   * - ss_hot
     - 246.5 / 236.5
     - 4.9863 / 4.9878
     - 0.521 / 0.522
     - 0.0018 / 0.0017
     - 0.597 / 0.596
     - 40.3 / 35.5
     - 0.0103 / 0.0107
   * - ss_cold
     - 179 / 181.7
     - 5.0000 / 4.9999
     - 0.336 / 0.336
     - 0.0041 / 0.0034
     - 0.681 / 0.678
     - 40.3 / 35
     - 1.19e-06 / 0.00023
   * - ff_hot
     - 203.1 / 181
     - 4.9914 / 4.9918
     - 0.677 / 0.678
     - 0.0016 / 0.0016
     - 0.574 / 0.571
     - 29.7 / 25.4
     - 0.0167 / 0.0173
   * - ff_cold
     - 114 / 109.2
     - 5.0000 / 4.9999
     - 0.462 / 0.462
     - 0.0039 / 0.0034
     - 0.65 / 0.645
     - 29.7 / 25.4
     - 3.99e-05 / 0.000315
   * - sf
     - 163.9 / 155.9
     - 4.9999 / 4.9998
     - 0.458 / 0.459
     - 0.0023 / 0.0021
     - 0.587 / 0.584
     - 35.1 / 30.4
     - 3.4e-05 / 0.000288
   * - fs
     - 189.3 / 173.9
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0022 / 0.002
     - 0.671 / 0.668
     - 35 / 30.7
     - 1.65e-05 / 0.000269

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
     - 1.33
     - 1.25
     - 2.17
     - 0.00275
     - 0.0109
     - 1.19
     - 4.9987
     - 0.713
     - 0.626
     - 0.899
   * - ss_hot
     - 1.25
     - 1.26
     - 1.27
     - 1.26
     - 2.12
     - 0.019
     - 0.0239
     - 1.19
     - 4.9842
     - 0.675
     - 0.596
     - 0.904
   * - ss_cold
     - 1.25
     - 1.3
     - 1.36
     - 1.27
     - 2.11
     - 0.00276
     - 0.0443
     - 1.22
     - 4.9966
     - 0.745
     - 0.678
     - 0.922
   * - ff_hot
     - 1.25
     - 1.26
     - 1.27
     - 1.25
     - 2.14
     - 0.0142
     - 0.016
     - 1.22
     - 4.9916
     - 0.681
     - 0.571
     - 0.885
   * - ff_cold
     - 1.25
     - 1.3
     - 1.35
     - 1.25
     - 2.13
     - 0.0027
     - 0.00448
     - 1.2
     - 4.9997
     - 0.739
     - 0.645
     - 0.892
   * - sf
     - 1.25
     - 1.27
     - 1.31
     - 1.26
     - 2.2
     - 0.0028
     - 0.00608
     - 1.19
     - 4.9988
     - 0.674
     - 0.584
     - 0.857
   * - fs
     - 1.25
     - 1.29
     - 1.34
     - 1.27
     - 2.21
     - 0.00274
     - 0.0158
     - 1.19
     - 4.9987
     - 0.752
     - 0.668
     - 0.941

The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire, in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge (|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first. The armed column is the lower load voltage of the two armed instants.

Discharge edge
--------------

The fire bench runs 160 ns past the trigger edge, long enough for the clamps to bring every gate back under the 1.8 V rating. Its stress counts |Vds| of every stacked device and |Vgs| and |Vgd| of the upper ones, M1's gate being driven between vss and vdd. The peak Vgs is predicted by charge on each upper gate, and G1's droop by the charge that the turn-on capacitors pull off it through the last driver stage.

.. list-table:: Predicted and simulated discharge edge
   :header-rows: 1

   * - corner
     - fall (ps)
     - peak upper Vgs (V)
     - stress (V)
     - set by
     - G1 droop (V)
   * - tt
     - 176 / 164.8
     - 2.05 / 2.04
     - 2.17
     - vds of M4
     - 0.059 / 0.058
   * - ss_hot
     - 246.5 / 236.5
     - 2.12 / 2.09
     - 2.12
     - vds of M4
     - 0.058 / 0.042
   * - ss_cold
     - 179 / 181.7
     - 2.14 / 2.11
     - 2.11
     - vds of M4
     - 0.083 / 0.068
   * - ff_hot
     - 203.1 / 181
     - 1.96 / 1.95
     - 2.14
     - vds of M4
     - 0.041 / 0.049
   * - ff_cold
     - 114 / 109.2
     - 1.97 / 1.96
     - 2.13
     - vds of M4
     - 0.066 / 0.077
   * - sf
     - 163.9 / 155.9
     - 2.04 / 2.03
     - 2.2
     - vds of M4
     - 0.069 / 0.062
   * - fs
     - 189.3 / 173.9
     - 2.06 / 2.05
     - 2.21
     - vds of M4
     - 0.051 / 0.05

.. list-table:: Simulated stress of each device over the discharge edge, the term that sets it, and its time above the rating
   :header-rows: 1

   * - corner
     - M1
     - M2
     - M3
     - M4
   * - tt
     - 1.33 V (vds), 0 ns
     - 1.69 V (vgs), 0 ns
     - 2.04 V (vgs), 6.32 ns
     - 2.17 V (vds), 13.9 ns
   * - ss_hot
     - 1.36 V (vds), 0 ns
     - 1.68 V (vgs), 0 ns
     - 2.09 V (vgs), 12.6 ns
     - 2.12 V (vds), 32.3 ns
   * - ss_cold
     - 1.32 V (vds), 0 ns
     - 1.69 V (vgs), 0 ns
     - 2.11 V (vgs), 7.57 ns
     - 2.11 V (vds), 20.3 ns
   * - ff_hot
     - 1.37 V (vds), 0 ns
     - 1.68 V (vgs), 0 ns
     - 1.95 V (vgs), 4.59 ns
     - 2.14 V (vds), 3.18 ns
   * - ff_cold
     - 1.32 V (vds), 0 ns
     - 1.69 V (vgs), 0 ns
     - 1.96 V (vgs), 2.82 ns
     - 2.13 V (vds), 4.04 ns
   * - sf
     - 1.37 V (vds), 0 ns
     - 1.68 V (vgs), 0 ns
     - 2.03 V (vgs), 5.77 ns
     - 2.2 V (vds), 12.1 ns
   * - fs
     - 1.37 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 2.05 V (vgs), 6.99 ns
     - 2.21 V (vds), 16 ns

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

