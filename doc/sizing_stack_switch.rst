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
     - 0.75 uA
   * - spread
     - 0.15 V
   * - discharge
     - 0.025 V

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
     - 552.1 fF (MIM 16.465 um square)
     - kick at ff_cold
   * - clamps
     - l = 4 um, w = 0.42 um, 0.804 V at ss_cold
     - clamp budget
   * - balance capacitors
     - MIM sides 8.685, 5.19, 3.095 um
     - p-well junctions (estimated 112.9 um2 each)
   * - charge resistor Rc
     - 6.592 MOhm (0.35 x 893.745 um), bounds 5.27 to 9.46 MOhm
     - re-arm stress below, hold budget above
   * - supply diode
     - 16.0 um2
     - hv falling 1 us with one junction drop
   * - driver
     - 4 inverters into 1794 fF
     - G1 edge at ss_cold

Re-arm time
-----------

The equations predict a re-arm time of 48.62 us at ss_hot, and the hold bench measured at most 42.17 us, at ss_hot. The re-arm time is the larger of the prediction and the measured time with a margin of 1.15, 48.7 us, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 57.55 us. The benches sample the armed instant at the uncorrected time.

Confirmation by simulation
--------------------------

The figures below are from the runs of ``belstack size`` in its first pass, which needed no correction (hold and fire benches of this sizing on its schematic, with the kit's pw2dn junction diode on each p-well at the estimated area; run folders build/size/runs/pass1/hold_CORNER and fire_CORNER). Each is given as predicted by the equations, then simulated. The leakage with TC is the simulated current with the divider's share scaled to the model file's temperature coefficient, and the re-arm time is the one measured after the 50 us on-time.

.. list-table::
   :header-rows: 1

   * - budget
     - limit
     - worst simulated
     - corner
     - state
   * - fall
     - 250 ps
     - 210.7 ps
     - ss_hot
     - met
   * - held
     - 4.975 V
     - 4.9826 V
     - ss_hot
     - met
   * - leakage
     - 0.75 uA
     - 0.678 uA
     - ff_hot
     - met
   * - stress
     - 1.55 V
     - 1.397 V
     - ss_cold
     - met
   * - spread
     - 0.15 V
     - 0.0397 V
     - ss_cold
     - met
   * - discharge
     - 0.025 V
     - 0.00293 V
     - ss_cold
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
   * - tt
     - 148.9 / 141.4
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0012 / 0.0018
     - 0.689 / 0.626
     - 38 / 33.2
   * - ss_hot
     - 244.4 / 210.7
     - 4.9800 / 4.9826
     - 0.521 / 0.522
     - 0.00076 / 0.0015
     - 0.691 / 0.597
     - 48.6 / 42.2
   * - ss_cold
     - 190.3 / 168.1
     - 5.0000 / 4.9999
     - 0.336 / 0.336
     - 0.0018 / 0.0029
     - 0.748 / 0.677
     - 43.8 / 40
   * - ff_hot
     - 148 / 143.9
     - 4.9874 / 4.9882
     - 0.677 / 0.678
     - 0.001 / 0.0013
     - 0.619 / 0.571
     - 34.3 / 29
   * - ff_cold
     - 82.09 / 96.79
     - 5.0000 / 4.9999
     - 0.462 / 0.462
     - 0.0027 / 0.0029
     - 0.683 / 0.645
     - 32.3 / 27.6
   * - sf
     - 138.5 / 134.1
     - 4.9999 / 4.9998
     - 0.458 / 0.459
     - 0.0013 / 0.0018
     - 0.647 / 0.584
     - 38.1 / 32.9
   * - fs
     - 160.8 / 149.7
     - 5.0000 / 4.9999
     - 0.458 / 0.459
     - 0.0012 / 0.0017
     - 0.73 / 0.668
     - 38 / 33.4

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
     - von2
     - von3
     - von4
   * - tt
     - 1.25
     - 1.34
     - 1.35
     - 1.35
     - 4.22
     - 0.0028
     - 0.015
     - 1.3
     - 0.713
     - 0.626
     - 0.899
   * - ss_hot
     - 1.25
     - 1.27
     - 1.28
     - 1.27
     - 4.2
     - 0.0241
     - 0.0387
     - 1.23
     - 0.675
     - 0.597
     - 0.904
   * - ss_cold
     - 1.25
     - 1.4
     - 1.38
     - 1.36
     - 4.2
     - 0.00281
     - 0.0397
     - 1.42
     - 0.745
     - 0.677
     - 0.922
   * - ff_hot
     - 1.25
     - 1.27
     - 1.28
     - 1.27
     - 4.21
     - 0.0179
     - 0.0192
     - 1.19
     - 0.681
     - 0.571
     - 0.885
   * - ff_cold
     - 1.25
     - 1.38
     - 1.36
     - 1.36
     - 4.2
     - 0.00273
     - 0.00528
     - 1.37
     - 0.739
     - 0.645
     - 0.892
   * - sf
     - 1.25
     - 1.32
     - 1.32
     - 1.32
     - 4.21
     - 0.00287
     - 0.0117
     - 1.29
     - 0.673
     - 0.584
     - 0.857
   * - fs
     - 1.25
     - 1.36
     - 1.37
     - 1.37
     - 4.22
     - 0.00278
     - 0.0191
     - 1.32
     - 0.752
     - 0.668
     - 0.941

The stress columns are the largest of every |Vds|, |Vgs| and |Vgd| in the held state before the first fire, in the two re-arm windows, during the 1 us fall of hv and during its 1 us rise with the final wait, and over the discharge edge (|Vgs| of M1 left out, a stretch row). The spread is taken at the operating point, at the armed instants and the end, and over the whole re-arm window after the long on-time, where the upper devices conduct and the lower ones take the voltage first.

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

