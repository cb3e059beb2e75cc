Design review findings
======================

The plan "belstack architecture" was changed after each finding of "Design review of the architecture". Findings R1 to R14 come from its first review, R15 to R25 from its Second review, R26 to R35 from its third review, of the sized block on its schematic, R36 to R41 from its fourth review, of the laid-out core and the tool across specs, and R42 to R48 from its fifth review, of the whole block extracted; the rows below give those of R26 to R42 that this project has answered so far. The table below states each failing case and its fix in short, and names the test or run of this project that covers it. Where a bench covers a finding, the entry names the bench and the sign-off item that judges it. signoff runs the hold and fire benches at all seven corners on the block as signoff extracts it from its layout (capacitance only), and each such item is the row's name. The sizing runs the same benches at every corner before it writes anything, and its report (``doc/sizing_stack_switch.rst``, "Confirmation by simulation") gives the figures per corner that several findings ask for. Every figure in the failing cases is a probe or an estimate of "Design review of the architecture", taken from its row of the same id, and none of them describes this design. The budgets in the other columns are those of the sizing report (Budgets), and the sizes, counts and times that describe a run are settings of that run. Any other figure names the run or the section that gives it.

.. csv-table::
   :header: "id", "failing case", "fix", "covered by", "state"
   :widths: 4, 34, 32, 22, 8

   "R1", "Spread taken over the whole off window includes the re-arm, when the lower devices take the voltage first, and reaches 1.27 V at tt without mismatch.", "``spread_v`` is taken at the operating point, at each armed instant and at the end of the final wait, and the re-arm is judged by stress_off.", "hold bench, vds_spread and stress_off; spread at the operating point, at the armed instants and over the re-arm window per corner in the sizing report", "covered"
   "R2", "At ff_hot the stack leakage through Rc holds ``out`` at 4.5 to 4.7 V, so the re-arm time is undefined and a bench that waits for it never ends.", "Rows hold_level and armed_level, a 25 mV hold budget taken at the drawn finger width, and a fixed end time for every bench.", "hold bench, hold_level and armed_level, the held level per corner in the sizing report, and tests/size.test (a spec whose hold budget cannot be met and one whose Rc bounds cross are refused)", "covered"
   "R3", "With the divider returned to ``vss``, the clamp pulls G4 down in DISCHARGE and ``out`` creeps to 0.3 to 0.5 V.", "The divider and the turn-on capacitors return to G1, so every upper gate keeps a DC path above its source while the switch is on.", "hold bench 50 us on-time, discharge_level; ``out`` and each on-state Vgs per corner in the sizing report", "covered"
   "R4", "A fall of ``hv`` in 1 to 10 us with ``out`` charged puts 2.9 V across M4, and a 100 ns fall fires the stack by itself.", "A p+ to n-well supply diode from ``out`` to ``hv`` takes ``out`` down with the supply, and the hold bench ends with a 1 us fall of ``hv``.", "hold bench supply fall, stress_off; stress during the fall per corner in the sizing report", "covered"
   "R5", "No divider capacitor mis-sized in the sizing code is sure to fail the Vds rows, because Rc absorbs the change.", "Each turn-on capacitor is mis-drawn after sizing, in the netlist and block writers, at a factor taken from a recorded sweep, and a fault that no factor fails is listed as a miss.", "tests/cases/divider_cap_sweep.tsv (``belstack study caps``, in ``make study``), where xct4 misses stress_off from 5 times (2.343 V at ss_hot) and vds_spread from 20 times (mean plus 3 sigma over 40 seeds at tt 0.7145 V, and 0.1936 V at 10 times); fault divider_cap_stress (xct4 at 5 times, caught by stress_off); fault divider_cap_spread (xct4 at 20 times), a listed miss in ``signoff/pending``, because from 20 times the hold bench's rearm_us error line at tt voids every run", "open"
   "R6", "With the first capacitor relation each upper gate rides down with its source, so the fall takes 625 to 1068 ps.", "Turn-on capacitors driven from G1 kick every upper gate at the same instant.", "fire bench, fall_time; predicted against simulated fall per corner in the sizing report and tests/confirm.test", "covered"
   "R7", "During re-arm at ss_cold the clamp sets Vgs of M4 near 1.7 V with a sigma of 81 mV, so 3 sigma passes 1.8 V where no row looks.", "Clamps are sized to stay within 1.55 V at ss_cold plus 3 sigma, with a Monte Carlo of the hold bench at ss_cold outside signoff.", "the sizing's own Monte Carlo of the clamp at ss_cold (40 samples, fixed seed, the sizing report's Clamp Monte Carlo), which chooses its length, and tests/clamp.test; the hold bench at ss_cold with mismatch, seeds 1 to 40, in tests/cases/hold_montecarlo_ss_cold.tsv (``make study``), which review-r7-recorded in tests/review.test reads (mean plus 3 sigma of stress_v within stress_off and the stress budget, and the summary rows recomputed from the seeds)", "covered"
   "R8", "One AVT fitted across lengths under-predicts a 0.15 um pair by up to 1.42 times, and a fitted Abeta is noise.", "sigma(dVth) is fitted at each length, and the fit records that the kit carries no beta mismatch.", "direct Monte Carlo of a pair at L = 0.15 um against the fit", "not built yet"
   "R9", "stress_fire counted Vgs of M1, which equals ``vdd``, so the row failed at the fast corners by construction.", "The figure leaves M1's gate out, as R26 gives it.", "fire bench, stress_fire", "covered"
   "R10", "A 50 ps trigger pulse leaves 2.09 V in the off window, because the stack has not finished its collapse.", "The datasheet states a minimum trigger pulse width shown by a bench case, and the sequencer's shortest pulse is one 100 ns clock (the plan's design review, R10).", "minimum pulse width case in tests/cases", "not built yet"
   "R11", "ngspice keeps the high-resistance poly flat over temperature, so the divider current at ff_hot is under-simulated by about a quarter.", "The tool adds the temperature coefficient from the model file to the current budget and reports both figures.", "tests/passives.test (ratio against a hand calculation) and tests/size.test", "covered"
   "R12", "If the tables depended on the tool's code in the Makefile, every fault copy would rebuild them at up to 10 minutes each.", "No build target depends on ``make tables`` or ``make mismatch``, and CI rebuilds them once against the committed data.", "the Makefile (no target depends on the tables) and CI time on two cores", "covered"
   "R13", "Removing only the ring's n+ taps leaves the deep n-well floating, which may pass DRC and LVS.", "The ring's taps are the well's only connection, and the faults no_deep_nwell, no_nwell_ring and no_body_ring are planted in the layout writer, with no_ring_taps for this case. The supply's pnp units sit outside the deep n-well, their bases tied to ``hv`` by metal.", "signoff's faults check: no_deep_nwell, no_nwell_ring and no_body_ring fail lvs, and no_ring_taps fails drc (nwell.4) while lvs passes, as a drc and lvs run on its drawing showed", "covered"
   "R14", "At ss_cold the drains settle over milliseconds after a re-arm, a spread of 0.36 V that a row judged at tt alone cannot see.", "The stretch row spread_corners at every corner and a sizing budget of 0.15 V at the armed instant, met by the settling resistors of R17.", "hold bench, spread_corners", "covered"
   "R15", "At ss_cold a re-arm time that ignores the resistors' temperature coefficient leaves ``out`` at 4.938 V when ``armed`` rises, and a simulation with the same error passes.", "The re-arm time for the datasheet and ARM_CYCLES is the simulated one times the largest resistance ratio over temperature from the model file.", "tests/passives.test and tests/size.test, with ARM_CYCLES to follow with the sequencer", "covered"
   "R16", "A 1 us rise of ``hv`` with the trigger low lifts each p-well through its junction and puts 1.5 to 2.4 V across M1.", "Balance capacitors from D1 to D3 to ``vss`` in the ratio of the held levels, the settling resistors of R17, and a pw2dn diode per p-well in the tool's runs.", "hold bench final rise of ``hv``, stress_off, stress during the rise per corner in the sizing report, with each p-well's junction at the area and perimeter that the layout writer draws, which layout-magic-wells in tests/layout.test holds equal to Magic's extraction of the GDS", "covered"
   "R17", "Drains that settle only by subthreshold conduction leave a spread of 0.67 V at ss_cold and 0.29 V at tt 10 us after release.", "A settling resistor from each upper gate to its source, and a re-arm time that includes the drains.", "hold bench, vds_spread and spread_corners; spread at the armed instants per corner in the sizing report", "covered"
   "R18", "Read as levels, an ``arm`` held high through an abort recharges the load, and a ``fire`` raised during re-arm fires as soon as ``armed`` rises.", "Both inputs are requests on a rising edge and must go low before they count again.", "Icarus testbench of the sequencer, pending as belstack:sequencer:edge_requests", "not built yet"
   "R19", "The top devices take 2.0 to 2.5 V while ``out`` recharges ahead of the gates, and an Rc large enough to avoid it breaks the hold budget.", "Rc is bounded from below by the re-arm stress and from above by the hold budget, and a spec whose bounds cross is refused.", "hold bench, stress_off and hold_level, tests/size.test, and the Rc sweep across both bounds at every corner in tests/cases/rc_sweep.tsv (``make study``), which review-r19-recorded in tests/review.test reads (the sized Rc inside the swept bounds and those of the equations, and the sweep's Rc, bounds and budgets those of the sizing report)", "covered"
   "R20", "The settling resistors bypass M1, so at ff_hot the upper devices' leakage reaches the divider and M1's length no longer limits the held current.", "The top device's length, or every device's, sets the hold budget, predicted with the settling resistors in the netlist.", "hold bench at ff_hot, leakage and hold_level; predicted against simulated leakage in the sizing report and tests/confirm.test", "covered"
   "R21", "The balance capacitors add 0.7 to 2.4 pC that all leaves through M1, and the fall at ss_hot reaches 544 ps.", "The fall-time relation counts the balance and junction charge, the p-well area is bounded, and M1 may be wider than the upper devices.", "fire bench at ss_hot, fall_time", "covered"
   "R22", "Extraction carries the p-well junction as a linear 0.12 fF/um2 overlap, so a missing balance capacitor can pass stress_off.", "The benches add the kit's pw2dn diode per p-well at the layout's area and perimeter, on the drains that the block labels in its top cell.", "hold and fire benches, stress_off and vds_spread on the extracted block; the junction study on that block (tests/cases/junctions_block.tsv, ``make study``), the hold bench at every corner with the diodes and without them: with them the stress of the supply rise is 1.255 to 1.351 V and of the supply fall 1.322 to 1.448 V, without them 1.252 to 1.274 V and 1.252 to 1.309 V; the extracted-core study runs the core with the junction counted twice and once", "covered"
   "R23", "G3 carries no clamp current in the on state, so 5 MOhm settling resistors leave ``out`` at 0.11 to 0.18 V.", "Settling resistors of eight divider segments (the sizing report, Sizes), checked against the on-state bias of G3.", "hold bench 50 us on-time, discharge_level; Vgs of G3 at the end of the on-time per corner in the sizing report", "covered"
   "R24", "The balance capacitors hold the drains up during a 1 us fall of ``hv`` and raise that stress to 1.73 V at ss_cold.", "The balance capacitors are sized against both supply edges.", "the sizing's runs check the stress of each supply edge at every corner and scale the balance capacitors down for the fall or up for the rise, reporting a conflict when both are missed; hold bench supply fall, stress_off", "covered"
   "R25", "A longer top device leaks less than the others at ff_hot and takes more of the held voltage, a held spread of 0.16 V.", "Every device is lengthened alike, or the held spread at ff_hot is counted in the choice of lengths.", "hold bench at ff_hot, spread_corners", "covered"
   "R26", "stress_fire counted Vgd of M1, which is the core supply once the stack has collapsed, so the row could not pass at the fast corners.", "The fire bench's ``stress_v`` counts Vds of M1 to M4 and Vgs and Vgd of M2 to M4, as the locked row now words it.", "fire bench, stress_fire; tests/benches.test (an M1 Vgd above every other term is not counted, its Vds is)", "covered"
   "R27", "Each turn-on capacitor keeps its tap's charge on the gate when the sources collapse, so the upper Vgs peaks near three times the kick and stays above 1.8 V for tens of nanoseconds.", "A long-channel nfet_01v8 gate capacitor from each upper gate to its source, and turn-on capacitors sized with it by charge on the gate (the relation of R33); the fire bench runs until every gate is back under the rating and prints each device's terms and time above it.", "the sizing's fire runs at every corner, the predicted against simulated peak Vgs and the stress of each device in the sizing report, tests/gate.test and tests/confirm.test; stress_fire stays pending with its best figure", "open"
   "R28", "Under a gate drive referenced to ground the kick pumps the inner drains, so the Vds peaks of the collapse stay near 1.8 V even with an ideal drive.", "The Vds of every device during the collapse is recorded per corner, and core changes are tried only as recorded attempts; the floating gate level shifter of step 7 in the plan's build order is the way to the rating.", "the sizing report's stress of each device, and the attempts in tests/cases/stress_fire_attempts.tsv (``make study``)", "open"
   "R29", "A window opened at a release found by ``meas ... when`` can start up to 45 ps early, because control-mode ``meas`` keeps seven significant digits of time, and read the driver's on-state overshoot of G1 as off-state stress.", "Every window of the hold bench that opens at a found event opens a fixed 1 ns after it; the fire bench opens its stress window at the trigger's own edge.", "tests/benches.test, benches-stress-overshoot: an overshoot of G1 to 1.86 V 73 ps before a release near 100 us, which the bench before this fix counted and now does not", "covered"
   "R30", "After a release at ff_cold the inner drains swing below ground, which forward-biases the drain junction of M1.", "The least inner-node voltage after each release is to be reported and held above -0.3 V (the plan's design review, R30), or the injected charge shown harmless.", "not measured by the hold bench yet", "not built yet"
   "R31", "The kit's mismatch divides by the root of ``mult`` and ignores ``m``, so a device written with ``m`` alone carries one unit's mismatch in every Monte Carlo.", "Every transistor of the netlist is written with ``mult`` equal to ``m``.", "tests/mult.test (mult-mismatch: 200 instances each at tt, seed 1, of one unit, ``m=4`` and ``m=4 mult=4``, whose current's sigma over mean was 0.084, 0.095 and 0.041 in its run, against 1/sqrt(4) for ``mult``); the hold Monte Carlo at ss_cold, seeds 1 to 40, on the sizing of commit 1a63ae6 with this netlist writer and with a copy writing ``m`` alone gave a mean plus 3 sigma of spread_v of 0.0754 V and 0.0751 V and of stress_v of 1.3695 V and 1.3693 V; the spread barely moved, which suggests that the single-unit clamps and gate capacitors, which ``mult`` leaves alone, set it, though no run has separated them", "covered"
   "R32", "The re-arm time ran until ``out`` came within 1 percent of ``hv``, which is the armed_level row itself, so ``armed_v`` had no margin by construction.", "The re-arm time runs until ``out`` is within 10 mV of its own held level and every drain within 1 percent of ``hv`` of its own, and the armed budget is 15 mV above the row; a load or drain still off its band at the end of the bench's window gives an error line, not a figure.", "tests/benches.test (benches-rearm-band, benches-rearm-drain, benches-rearm-unmoved), tests/budgets.test (budgets-armed, budgets-refusals-armed, budgets-equations-armed), the armed level per corner in the sizing report; the hold bench on the extracted block is not built yet", "open"
   "R33", "A fire-edge budget of 1.8 V would refuse the proof spec, and the peak relation left out the gate capacitor's threshold and Cgd.", "The peak Vgs relation carries the gate capacitor's threshold and Cgd, and the fire-edge stress is a target that the sizing lowers within the fall budget and never refuses on.", "tests/gate.test (kick and peak against hand calculations), tests/confirm.test (predicted against simulated peak Vgs at tt and at the corner that binds it), the sizing report", "covered"
   "R34", "The turn-on capacitors pull charge off G1 while the gates fall with their sources, and a driver sized for the edge alone lets G1 sag while all of D1's charge leaves through M1.", "The driver's last stage is sized for that charge too, the fire bench prints the least V(G1) while ``out`` falls from 90 to 10 percent, and the sizing corrects the driver until G1 stays within 0.1 V of ``vdd`` at every corner.", "fire bench ``g1_least_v``, the sizing's droop budget at every corner and its correction (tests/confirm.test), predicted against simulated droop in the sizing report", "covered"
   "R36", "The hold bench stops with a time step too small about 0.2 us after ``hv`` has fallen to 0 V, which stopped the sizing of four random specs.", "ngspice's diode takes the forward sidewall charge above fc times php from the bottom wall's potential and grading, so the charge of one pw2dn card steps there (0.2674 V at 27 C) and a drain that crosses it on nanoamperes holds the step. The benches write each p-well junction as a bottom-wall card and a sidewall card, and the supply diode is no kit diode (R37).", "review-sidewall-stop in tests/review.test on the recorded deck of the 5.35 V spec (d1 held at 0.2674 V, the split deck runs to its end); passives-cards-sidewall and passives-cards-step in tests/passives.test (the step against a hand calculation); the four specs sized and judged on their schematics in tests/cases/random_specs.tsv; the hold and fire benches at 40 crossings in tests/cases/crossings.tsv", "covered"
   "R37", "The extracted core takes the kit's series resistance for the supply diode and settles with ``out`` near 1.12 V at tt, the fire bench finds no 90 percent crossing and hold runs crawl.", "The diode's series conductance of 16 um2 over 600e-12 ohm sits on ``out``'s row and rounds away its other conductances, so the state is the solver's, not the circuit's. The supply diode is the emitter-base junction of kit pnp units, whose model carries finite resistances, so the block solves as signoff extracts it.", "review-extracted-diode-rounding and review-supply-diode-now in tests/review.test; signoff's lvs on stack_core with the pnp units; both benches on the extracted core at every corner in tests/cases/extracted_core.tsv, and ramps of ``hv`` from 0 V in 1 us, 10 us and 1 ms and operating points from either side in tests/cases/powerup.tsv (``make study``)", "covered"
   "R38", "The discharge current left M1's source through one via1, 34 um of 0.5 um metal2 and single cuts to the outer ring, about 36 Ohm by a hand sum; the deep n-well had one via1 and the body rings' exits one cut each.", "The stack's source, drains and ``out`` are joined by metal2 plates as wide as the devices, on straps of up to 3 um with via1 on every stripe; ``vss`` is pinned on the bottom plate where it crosses the substrate ring, ``out`` on a metal3 plate over the pnp row joined by one via2 array; the ring of the deep n-well has a row of via1 and each body exit 1.2 um of cuts. ``stack_core`` is extracted with resistance (``parasitics = \"rc\"``), and ``build/layout/stack_core_paths.tsv`` gives each path's resistance from the drawing and the kit's values. A DC probe of the extraction with resistance at 9fc65a3 (the stack's channels shorted) gave 9.26 Ohm from ``out`` to ``vss``, 0.30 Ohm of it beyond the resistors at the devices' terminals; the same probe at 0f90f64 gave 52 Ohm, 36.4 Ohm of it on ``vss``.", "paths-vss-hand in tests/paths.test (the writer's vss path against a hand calculation); signoff's drc, lvs and pex on stack_core with resistance; the fire bench on that extraction at every corner in tests/cases/extracted_core.tsv (``make study``)", "covered"
   "R39", "The width loop sized the stack for the fall at the largest kick and judged the fall of the drawn network, so a spec of 2.88 V at 4.47 pF was refused at 1125 ps against 1118 ps.", "The loop grows the width until the larger of the two falls meets the target.", "size-r39-judged-fall in tests/size.test on tests/cases/size_r39_2v88_4p47.spec", "covered"
   "R40", "With the main ring's n+ taps removed, DRC passed on the supply diode's own unwired n+ ring.", "The supply diode is now the pnp units of R37, outside the deep n-well, whose base ring is wired to ``hv`` by mcon, metal1 and via1.", "fault no_ring_taps (the ring without its n+ diffusion and contacts, its metal kept), caught by drc through Magic's nwell.4 on stack_core and stack_switch", "covered"
   "R41", "An extraction with resistance counts the devices' own contacts, about 1.1 Ohm a terminal at 17 fingers of 7 um, and the peak current is about 45 mA at ff_cold.", "The fall relation counts the writer's path resistance with the devices' licon and mcon cuts, and the wiring capacitance that the capacitance-only extraction gives per um of stack width (``doc/stack_core_wiring.tsv``, written by ``belstack wiring``; ``make wiring`` fails when the layout's wiring is more than 5 percent from it), and the width grows to meet the fall budget with them: 23 fingers. The writer gives 6.63 Ohm of contacts and 1.01 Ohm of metal; Magic's extraction gives 8.96 Ohm at the devices' terminals, since it also counts the diffusion and local interconnect there.", "confirm-predicted-fall_ps in tests/confirm.test against the schematic fall without them; the fire bench on the extraction with resistance at every corner in tests/cases/extracted_core.tsv (``make study``), all within the 250 ps budget", "covered"
   "R42", "The power-up study's ramps of ``hv`` from 0 V at ff_cold ended with ``out`` at 5.80 V, the drains near 5.84 V and the gates at 1.3, 2.9 and 4.8 kV on the 23-finger core, and the release from the low state did not end in 1800 s.", "The state is a second root of the kit's res_xhigh_po, whose body turns into a negative resistance past about 7.65 V per um, and ngspice's Newton iteration from every node at 0 V finds it (the Simulation hazards below). The power-up decks solve their first point by gmin stepping, and the hold, fire and power-up decks print an error line instead of their figures when a probed node lies more than 1 V below ``vss`` or above ``hv`` at the operating point that the run starts from. The kit's root stands in ``signoff/pending`` as belstack:kit:res_xhigh_po_root.", "study-powerup-root in tests/study.test on the recorded deck ``tests/cases/powerup_ff_cold_op.sp``; benches-range-hold and benches-range-fire in tests/benches.test (a stand-in node just past and just inside each limit); the power-up study on the whole block extracted with capacitance only at every corner in tests/cases/powerup_block.tsv (``make study``), where every ramp, operating point and release ends on the held state, and on the core in tests/cases/powerup.tsv and tests/cases/powerup_rc.tsv", "covered"

A finding is covered when its fix is built and a test or sign-off item checks it. It is open when the fix is built and its test or run is not, and not built yet when the part that carries the fix does not exist.

Second review cases
-------------------

The Second review of "Design review of the architecture" gave four cases, filed there as R15 to R18.

.. csv-table::
   :header: "case", "finding", "answer"
   :widths: 6, 8, 86

   "1", "R15", "``belstack size`` takes the re-arm time as the larger of its prediction and 1.15 times the longest that its hold runs measured (the sizing report, Re-arm time), multiplies it by the largest resistance ratio over temperature from the model file for the datasheet and the sequencer, and the hold bench samples ``armed_v`` at the uncorrected time."
   "2", "R16", "The sizing places balance capacitors against the p-well junctions, and the hold bench ends with a 1 us rise of ``hv`` to 5.0 V with the trigger low and a pw2dn diode on each p-well."
   "3", "R17", "The sizing places a settling resistor from each upper gate to its source, and the hold bench takes ``spread_v`` at each armed instant and at the end of the final wait."
   "4", "R18", "Edge requests belong to the sequencer, which is not built yet, and stand on the pending list as belstack:sequencer:edge_requests."

Simulation hazards
------------------

In the kit's combined ngspice library the body of the high-resistance poly resistor (res_xhigh_po) is a behavioural resistor, so ngspice applies no temperature coefficient to it and only the two heads follow temperature. In the ngspice runs of tests/passives.test a resistor of 0.35 by 100 um measures 737.4 kOhm at -40 and 27 C and 737.3 kOhm at 125 C. passives-simulated holds the values at -40 and 125 C within 0.02 percent of the model file's body at its 27 C value plus the heads at their temperature, and passives-resistor-tt holds the value at 27 C within 0.5 percent. The res_high_po type does follow temperature. The tool takes the temperature dependence from the coefficients in the model file instead (R11 and R15).

The same body carries a voltage factor, 1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2) with bp2 negative, that falls through zero when the body holds about 7.65 V per um of its length (2843 V across one 371.54 um segment of the divider at ff_cold, from the model file's values). Past that the body is a negative resistance, so every circuit with it has a second operating point with nodes kilovolts from the supplies. On the core of 23 fingers at ff_cold with ``hv`` at 0 V, ngspice's Newton iteration from every node at 0 V lands there: G2, G3 and G4 sit at 1.33, 2.93 and 4.77 kV, the drains near 0.84 V, and the top segment of the divider has 4767 V across its body and carries 2.85 mA against that voltage, which is the kit's expression to the digit (study-powerup-root in tests/study.test, on the recorded deck ``tests/cases/powerup_ff_cold_op.sp``). Gmin stepping from the start (``.option noopiter``) finds the 0 V state on the same deck. On the whole block as extracted, the power-up ramp of 10 us at ff_cold without gmin stepping ended on the held state in a probe outside the tests, so whether Newton's iteration finds the root depends on the netlist as well as the corner. The power-up decks solve their first point that way, the benches start from the divider's taps, and every deck that starts from an operating point prints an error line instead of its figures when a probed node lies more than 1 V below ``vss`` or above ``hv`` at that operating point (benches-range-hold and benches-range-fire in tests/benches.test, and study-powerup-root, where the check names G2, G3 and G4). The check is not carried over the transient, whose excursions are the circuit's own and are judged by the stress rows; over the whole run it voided the divider_cap_stress fault's hold runs at ff_hot, where a drain dips to -1.10 V in the supply fall. The G3 near 4 kV at ss_cold of benches-nodeset-case (tests/cases/op_ss_cold.sp) is the same root: in a probe of that deck outside the tests, xrd2's body held 4001 V and carried 2.80 mA against it.

For areas given in um2, the diode models of the same library give the series resistance as 600e-12 ohm (``rs_int`` of sky130_fd_pr__diode_pd2nw_05v5) or 900e-12 ohm (``rs`` of the pw2dn model), and ngspice divides it by the area. At a high-impedance node the series conductance then rounds away every other conductance. In review-supply-diode (tests/review.test) a 4 um2 p+ to n-well diode from ``out`` to ``hv`` in the block as sized at commit c9e3b2c (tests/cases/stack_switch_c9e3b2c.spice) at tt leaves ``out`` at 2.94 V in the operating point with the kit's series resistance, and within a millivolt of 5.0 V with ``rs_int=0``. On the block as now sized, ngspice finds no operating point at all with the kit's series resistance (review-supply-diode-now). Magic's extraction writes a diode with the kit's own ``rs_int``, so on the core extracted at a3a471b ``out`` sat near 1.12 V at tt, and the same deck with that resistance raised a billion times, still under a milliohm, holds ``out`` within a millivolt of 5.0 V (review-extracted-diode-rounding, tests/cases/op_tt_extracted_a3a471b.sp). The supply diode of the block is therefore the emitter-base junction of pnp units, and the p-well junctions in the benches use model cards copied from the kit's pw2dn model without ``rs`` (passives-card in tests/passives.test).

In ngspice's diode the charge of the sidewall above fc times php is taken from the bottom wall's F1, that is from pb and mj rather than php and mjsw, so a card that carries both walls steps its charge at that voltage. For the pw2dn card the step is 8.14e-16 C for 55.4 um of sidewall at 27 C, which passives-cards-step holds against a hand calculation within a percent. A node driven by a few nanoamperes stops at the step: a 100 fF node on such a junction under 5 nA stays at 0.2674 V at 27 C (passives-cards-sidewall), and the hold bench of the 5.35 V spec stopped with d1 at that voltage 0.19 us after ``hv`` reached zero (review-sidewall-stop). The benches therefore write each junction as two cards, the sidewall card carrying php, mjsw and tphp also as its pb, mj and tpb. Away from the step the two cards carry the single card's charge within a part in a thousand. The bench's half microsecond at zero supply is a choice of the bench, and hold runs of this design with 5 and 20 us at zero ran to their ends at every corner in a probe outside the tests.

ngspice places the time point of a source's breakpoint slightly before it, so a measurement window that starts exactly on a supply edge misses the edge's first point. The hold bench starts the windows of the supply fall and rise one nanosecond early. A ``meas ... max`` over a window that holds no time point gives zero rather than an error. Every window of the hold bench spans a microsecond or more, and benches-stress-windows in tests/benches.test reads back a lift placed in each of its stress windows. The fire bench limits its time step to a tenth of the longest predicted fall.

The benches run with ngspice's default gmin, as the sign-off runs do, while the device tables were swept with gmin at 1e-21 S (the header of each table in data/gmid). The default conductance across each junction of the top device adds to the current through Rc, which accounts for the hold bench holding ``out`` a fraction of a millivolt below the prediction at tt (5.0000 V predicted, 4.9999 V simulated in the sizing report). No run of the project compares the two gmin settings, and confirm-predicted-held-tt in tests/confirm.test holds the two levels within a millivolt. At ss_hot, which binds the hold budget, ``out`` sits 16.2 mV below ``hv`` in the same report (4.9838 V simulated against 4.9806 V predicted), and confirm-predicted-held-binding keeps that distance within 0.7 to 1.4 times the prediction.
