.. written by belstack size (belstack/report.tcl); do not edit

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
     - 23 fingers of 7 um, l = 0.15 um (161 um)
     - fall budget at ss_hot, hold budget at ss_hot
   * - divider segment
     - 2.74 MOhm (res_xhigh_po, 0.35 x 371.54 um)
     - leakage budget at ff_hot with the resistors' temperature coefficient
   * - settling resistors
     - 21.92 MOhm (0.35 x 2972.12 um)
     - eight divider segments
   * - turn-on capacitors
     - 334.1, 241.1, 515.2 fF (MIM sides 12.775, 10.83, 15.9 um)
     - a drive of 1.26 V for each upper device at ss_cold, the least that meets the fall budget
   * - gate capacitors
     - 6.712, 57.69, 967.9 fF (nfet_01v8, l = 2.0 um, 1 x 0.42, 1 x 3.61, 9 x 6.73 um)
     - the top gate's kick 75 percent of the way to its limit, the others held to its peak
   * - clamps
     - l = 4 um, w = 0.42 um, 0.804 V at ss_cold
     - clamp budget
   * - balance capacitors
     - MIM sides 11.83, 7.065, 5.81 um
     - p-well junctions of xm1 to xm4 as drawn, 163.5, 224.8, 224.8, 424.1 um2
   * - charge resistor Rc
     - 5.301 MOhm (0.35 x 718.65 um), bounds 5.24 to 5.36 MOhm
     - re-arm stress below, hold budget above
   * - supply diode
     - emitter-base junctions of 3 pnp_05v5_W3p40L3p40
     - hv falling 1 us with one junction drop
   * - driver
     - 6 inverters, l = 0.25 um, into 1439 fF
     - G1 edge and droop at ss_cold, length for the least vdd standby current

Re-arm time
-----------

The re-arm time is the time from the release until out is within 0.01 V of its own held level and every drain within 1 percent of hv of its own. The equations predict 52.99 us at ss_cold, and the hold bench measured at most 50.94 us, at ss_cold. The re-arm time is the larger of the prediction and the measured time with a margin of 1.15, 58.6 us, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 69.25 us. The benches sample the armed instant at the uncorrected time.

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
     - 109 x 6.96 um
     - 150
     - ff_hot
   * - 0.18
     - 131 x 7.0 um
     - 1.29
     - ff_hot
   * - 0.25 (kept)
     - 202 x 7.0 um
     - 0.029
     - ff_hot
   * - 0.35
     - 303 x 6.985 um
     - 0.0311
     - ff_hot
   * - 0.5
     - 441 x 6.995 um
     - 0.0421
     - ff_hot
   * - 1
     - 906 x 7.0 um
     - 0.0782
     - ff_hot
   * - 2
     - 1921 x 7.0 um
     - 0.171
     - ff_hot
   * - 4
     - 3958 x 7.0 um
     - 0.328
     - ff_hot

Confirmation by simulation
--------------------------

The figures below are from the runs of ``belstack size`` in pass 3, the last (hold and fire benches of this sizing on its schematic, with the kit's pw2dn junction diode on each p-well at its drawn area; run folders build/size/runs/pass3/hold_CORNER and fire_CORNER). Each is given as predicted by the equations, then simulated. The leakage with TC is the simulated current with the divider's share scaled to the model file's temperature coefficient, and the re-arm time is the one measured after the 50 us on-time. The schematic carries neither the drawn discharge path nor its wiring, so the fall is judged as the simulated fall times the predicted fall with the path's 7.64 ohm and the wiring over the predicted fall without them; the tables give the predicted fall, then that judged fall and, in brackets, the fall simulated on the schematic. The fire bench on stack_core extracted with resistance is run by ``make study`` (tests/cases/extracted_core.tsv).

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - worst simulated
     - corner
     - state
   * - fall
     - 250 ps
     - 225.6 ps
     - ss_hot
     - met
   * - held
     - 4.975 V
     - 4.9772 V
     - ss_hot
     - met
   * - leakage
     - 0.75 uA
     - 0.68 uA
     - ff_hot
     - met
   * - stress
     - 1.55 V
     - 1.42 V
     - ss_cold
     - met
   * - spread
     - 0.15 V
     - 0.0581 V
     - ss_cold
     - met
   * - discharge
     - 0.025 V
     - 0.00207 V
     - ss_cold
     - met
   * - droop
     - 0.1 V
     - 0.0998 V
     - ff_hot
     - met
   * - armed
     - 4.965 V
     - 4.9754 V
     - ss_hot
     - met

The rows of the specification on the hold and fire benches are judged on the same runs, the fall as above. A row over mismatch samples is judged here on its nominal figure at the typical corner, and its statistic is left to the sign-off.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst simulated
     - corner
     - state
     - best over the passes
   * - stress_off
     - hold.stress_v
     - max 1.8 V
     - 1.42 V
     - ss_cold
     - met
     - 1.42 at ss_cold in pass 2
   * - vds_spread
     - hold.spread_v
     - max 0.25 V
     - 0.014386 V
     - tt
     - met (nominal)
     - 0.014385 at tt in pass 2
   * - fall_time
     - fire.fall_ps
     - max 500 ps
     - 225.59 ps
     - ss_hot
     - met
     - 225.59 at ss_hot in pass 3
   * - leakage
     - hold.leakage_ua
     - max 1.0 uA
     - 0.54162 uA
     - ff_hot
     - met
     - 0.54162 at ff_hot in pass 1
   * - stress_fire
     - fire.stress_v
     - max 1.8 V
     - 2.0756 V
     - ss_cold
     - missed (stretch)
     - 2.0753 at ss_cold in pass 1
   * - hold_level
     - hold.held_v
     - min 4.95 V
     - 4.9772 V
     - ss_hot
     - met
     - 4.9772 at ss_hot in pass 1
   * - discharge_level
     - hold.on_v
     - max 0.05 V
     - 0.0020706 V
     - ss_cold
     - met
     - 0.0020706 at ss_cold in pass 1
   * - armed_level
     - hold.armed_v
     - min 4.95 V
     - 4.9754 V
     - ss_hot
     - met
     - 4.9754 at ss_hot in pass 2
   * - spread_corners
     - hold.spread_v
     - max 0.25 V
     - 0.058142 V
     - ss_cold
     - met (stretch)
     - 0.058141 at ss_cold in pass 2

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
     - 183.7 / 161.2 (124.8)
     - 5.0000 / 4.9998
     - 0.458 / 0.459
     - 0.0014 / 0.0013
     - 0.629 / 0.626
     - 43.4 / 38.7
     - 3.39e-05 / 0.000475
   * - ss_hot
     - 247.5 / 225.6 (182.5)
     - 4.9753 / 4.9772
     - 0.523 / 0.524
     - 0.0011 / 0.001
     - 0.597 / 0.596
     - 50.6 / 47.1
     - 0.018 / 0.0185
   * - ss_cold
     - 187.7 / 179.4 (139.3)
     - 5.0000 / 4.9998
     - 0.336 / 0.336
     - 0.0025 / 0.0021
     - 0.681 / 0.677
     - 53 / 50.9
     - 2.07e-06 / 0.0004
   * - ff_hot
     - 206.6 / 169.5 (134)
     - 4.9844 / 4.9849
     - 0.678 / 0.68
     - 0.00099 / 0.00095
     - 0.574 / 0.571
     - 36.8 / 33
     - 0.029 / 0.03
   * - ff_cold
     - 127.7 / 111.4 (79.98)
     - 5.0000 / 4.9999
     - 0.462 / 0.462
     - 0.0023 / 0.0021
     - 0.65 / 0.645
     - 36.8 / 31.7
     - 7.03e-05 / 0.000547
   * - sf
     - 172.3 / 153.3 (117.5)
     - 4.9999 / 4.9997
     - 0.458 / 0.459
     - 0.0014 / 0.0013
     - 0.587 / 0.584
     - 43.5 / 38.5
     - 5.98e-05 / 0.000501
   * - fs
     - 196.2 / 169.3 (132.6)
     - 5.0000 / 4.9998
     - 0.458 / 0.459
     - 0.0013 / 0.0012
     - 0.671 / 0.668
     - 43.6 / 38.9
     - 2.87e-05 / 0.000467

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
     - 1.26
     - 2.01
     - 0.00297
     - 0.0144
     - 1.19
     - 4.9996
     - 0.713
     - 0.626
     - 0.899
   * - ss_hot
     - 1.25
     - 1.26
     - 1.31
     - 1.26
     - 2.06
     - 0.0338
     - 0.0365
     - 1.2
     - 4.9754
     - 0.675
     - 0.596
     - 0.904
   * - ss_cold
     - 1.25
     - 1.3
     - 1.42
     - 1.29
     - 2.08
     - 0.00299
     - 0.0581
     - 1.22
     - 4.9992
     - 0.745
     - 0.677
     - 0.922
   * - ff_hot
     - 1.25
     - 1.26
     - 1.3
     - 1.26
     - 1.97
     - 0.0249
     - 0.0253
     - 1.22
     - 4.9848
     - 0.681
     - 0.571
     - 0.885
   * - ff_cold
     - 1.25
     - 1.3
     - 1.39
     - 1.27
     - 1.99
     - 0.00287
     - 0.00923
     - 1.2
     - 4.9999
     - 0.739
     - 0.645
     - 0.892
   * - sf
     - 1.25
     - 1.27
     - 1.34
     - 1.26
     - 2
     - 0.00305
     - 0.00889
     - 1.2
     - 4.9995
     - 0.673
     - 0.584
     - 0.857
   * - fs
     - 1.25
     - 1.28
     - 1.4
     - 1.29
     - 2.02
     - 0.00294
     - 0.0217
     - 1.19
     - 4.9997
     - 0.752
     - 0.668
     - 0.941

The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire, in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge (|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first. The armed column is the lower load voltage of the two armed instants.

Discharge edge
--------------

The fire bench runs 240 ns past the trigger edge, long enough for the clamps to bring every gate back under the 1.8 V rating. Its stress counts |Vds| of every stacked device and |Vgs| and |Vgd| of the upper ones, M1's gate being driven between vss and vdd. The peak Vgs is predicted by charge on each upper gate, and G1's droop by the charge that the turn-on capacitors pull off it through the last driver stage.

.. list-table:: Predicted and simulated discharge edge
   :header-rows: 1

   * - corner
     - fall (ps)
     - peak upper Vgs (V)
     - stress (V)
     - set by
     - G1 droop (V)
   * - tt
     - 183.7 / 161.2 (124.8)
     - 2.02 / 2.01
     - 2.01
     - vgs of M3
     - 0.05 / 0.079
   * - ss_hot
     - 247.5 / 225.6 (182.5)
     - 2.1 / 2.06
     - 2.06
     - vgs of M3
     - 0.05 / 0.067
   * - ss_cold
     - 187.7 / 179.4 (139.3)
     - 2.11 / 2.08
     - 2.08
     - vgs of M3
     - 0.069 / 0.056
   * - ff_hot
     - 206.6 / 169.5 (134)
     - 1.93 / 1.92
     - 1.97
     - vds of M4
     - 0.036 / 0.1
   * - ff_cold
     - 127.7 / 111.4 (79.98)
     - 1.94 / 1.93
     - 1.99
     - vds of M4
     - 0.052 / 0.099
   * - sf
     - 172.3 / 153.3 (117.5)
     - 2.01 / 2
     - 2
     - vgs of M3
     - 0.058 / 0.093
   * - fs
     - 196.2 / 169.3 (132.6)
     - 2.03 / 2.02
     - 2.02
     - vgs of M3
     - 0.043 / 0.063

.. list-table:: Simulated stress of each device over the discharge edge, the term that sets it, and its time above the rating
   :header-rows: 1

   * - corner
     - M1
     - M2
     - M3
     - M4
   * - tt
     - 1.36 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2.01 V (vgs), 8.06 ns
     - 2.01 V (vds), 15.3 ns
   * - ss_hot
     - 1.32 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 2.06 V (vgs), 16.2 ns
     - 1.99 V (vgs), 38.6 ns
   * - ss_cold
     - 1.31 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2.08 V (vgs), 9.87 ns
     - 2.03 V (vgs), 25.5 ns
   * - ff_hot
     - 1.36 V (vds), 0 ns
     - 1.7 V (vgs), 0 ns
     - 1.96 V (vds), 5.36 ns
     - 1.97 V (vds), 0.0305 ns
   * - ff_cold
     - 1.35 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 1.93 V (vgs), 3.42 ns
     - 1.99 V (vds), 2.67 ns
   * - sf
     - 1.37 V (vds), 0 ns
     - 1.71 V (vgs), 0 ns
     - 2 V (vgs), 7.25 ns
     - 1.99 V (vds), 12.7 ns
   * - fs
     - 1.35 V (vds), 0 ns
     - 1.72 V (vgs), 0 ns
     - 2.02 V (vgs), 8.98 ns
     - 2 V (vds), 18.2 ns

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

