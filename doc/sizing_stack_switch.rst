.. written by belstack size (belstack/size.tcl); do not edit

Sizing of stack_switch
======================

The sizes below come from the equations of the sizing step and the device tables in data/gmid. They are a first pass and have not yet been corrected by the tool's own simulation. Each worst case is taken over every corner of the specification, and the corner that binds is named.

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

The predicted re-arm time is 48.7 us at ss_hot, with the resistors as ngspice simulates them. The high-resistance poly body has no temperature coefficient in the kit's ngspice models, so the time that the datasheet and the sequencer use is multiplied by the largest ratio of the model file's resistance to the simulated one over the temperature range, 1.182, giving 57.55 us. The benches sample the armed instant at the uncorrected time.

Predicted figures
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - fall (ps)
     - held (V)
     - leakage (uA)
     - leakage with TC (uA)
     - on (V)
     - on-state Vgs (V)
     - re-arm (us)
   * - tt
     - 148.9
     - 5
     - 0.456
     - 0.458
     - 0.00121
     - 0.689
     - 38
   * - ss_hot
     - 244.4
     - 4.98
     - 0.399
     - 0.521
     - 0.000757
     - 0.691
     - 48.6
   * - ss_cold
     - 190.3
     - 5
     - 0.397
     - 0.336
     - 0.00185
     - 0.748
     - 43.8
   * - ff_hot
     - 148
     - 4.9874
     - 0.539
     - 0.677
     - 0.00104
     - 0.619
     - 34.3
   * - ff_cold
     - 82.09
     - 5
     - 0.537
     - 0.462
     - 0.00268
     - 0.683
     - 32.3
   * - sf
     - 138.5
     - 4.9999
     - 0.456
     - 0.458
     - 0.00133
     - 0.647
     - 38.1
   * - fs
     - 160.8
     - 5
     - 0.456
     - 0.458
     - 0.00123
     - 0.73
     - 38

