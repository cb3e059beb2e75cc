# belstack

belstack is a Tcl sizing tool for stacked thin-oxide switches on SKY130, together with the blocks that it sizes. A stack of nfet_01v8 devices, each in its own isolated p-well inside a deep n-well, holds a supply above the 1.8 V rating of one device, and a gate network, a level-shifting driver and an MCML trigger fire it from the 1.8 V core. The first block, `stack_switch`, holds 5.0 V on a 1 pF load with four devices and discharges it on command. The circuit follows the stacked-MOSFET switch of the dissertation "High frequency devices and circuit modules for biochemical microsystems" (Sections 3.2.2 and 3.4.2).

The tool reads a spec, builds device tables from the kit's models, sizes the block from equations and the tables, confirms and corrects the sizes with its own runs of the hold and fire benches at every corner, and writes its schematic netlist, its benches and the layouts of the switch core, `stack_core`, and of the whole block. The sign-off run checks both cells in DRC and LVS and judges the block's rows on the extraction of its layout. The MCML trigger, the sequencer and the hand-over views are not built yet, so the run ends open.

## Use

On a machine with the sky130A kit under `$PDK_ROOT`, ngspice, Magic, Netgen, Tcl 8.6, make and the sign-off command `signoff`:

    make          # sizes stack_switch and writes its netlist, benches and the layouts of stack_core and stack_switch under build/
    make test     # runs the tests; the last line reads "N passed, N failed"

`.ci/run` installs the Debian packages that the project uses, runs `make test`, rebuilds the device tables once with `make tables`, runs `make` and the whole sign-off, and prints the open items. It fails with the name of any tool that is missing.

## Sign-off

`signoff` is a tool that the project needs and does not contain. `signoff run signoff/stack_switch.toml` judges the block against the specification, whose corners and rows are locked in `signoff/stack_switch.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While rows, cells or faults are not met or not built, the run ends with SIGNOFF OPEN and lists them from `signoff/pending`, which may only drop or narrow rows of the locked list or add rows whose reason starts with 'tool:'. Rows under `belstack:` are the project's own open items.

The configuration plants six faults, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff applies each to a copy of the project and its build, runs the fault's build and needs the named check to fail where it passes without the patch. The builds run the writers alone, because `make` would size the block again with the patched tool.

| fault | patch | must fail |
|---|---|---|
| no_deep_nwell | the deep n-well left out of `stack_core` | lvs |
| no_nwell_ring | the n-well ring around the deep n-well and its n+ taps left out, the strips between the p-wells kept | lvs |
| no_body_ring | the p+ body ring of M3 left out | lvs |
| no_ring_taps | the ring drawn without its n+ diffusion and tap contacts, its metal kept | drc |
| divider_cap_stress | xct4, the turn-on capacitor of g4, drawn as 5 copies of its MIM in the schematic and the block | spec:stress_off |
| divider_cap_spread | xct4 drawn as 20 copies | spec:vds_spread |

The p-well check of `make wells` refuses the first three too. A deep n-well whose ring keeps its metal but has lost its taps passes LVS, because no device's terminal lies on the well, and only DRC's nwell.4 sees it. The two divider faults take xct4 at the least factor that misses each row in the capacitor sweep of `tests/cases/divider_cap_sweep.tsv`, where xct4 misses stress_off from 5 times its size and vds_spread from 20 times. At 20 times the load or a drain is still off its band at the end of the hold bench's re-arm window at tt, so every run there prints the rearm_us error line, which voids it in signoff, and signoff counts a voided row as no catch. divider_cap_spread therefore stands in `signoff/pending`.

## Tool

The tool is the Tcl package in `belstack/` with the entry `bin/belstack`. Each step is a subcommand and a Makefile target.

| step | command | target | writes | file |
|---|---|---|---|---|
| spec | `belstack spec SPEC [--out FOLDER]` | `make spec` | `build/spec/BLOCK.tcl`, the checked spec in SI units | `belstack/spec.tcl`, with the limits file read by `belstack/limits.tcl` |
| tables | `belstack tables SPEC [--out FOLDER]` | `make tables` | `build/gmid/DEVICE_PROCESS_TEMP.tsv` | `belstack/tables.tcl`, `belstack/table.tcl` |
| size | `belstack size SPEC [--tables FOLDER] [--out FOLDER] [--report PATH] [--runs FOLDER]` | `make size` | `build/size/BLOCK.tcl` and `build/doc/sizing_BLOCK.rst`, runs in `build/size/runs/` | `belstack/equations.tcl` (equations, with `gate.tcl`, `clamp.tcl` and `passives.tcl`), `belstack/confirm.tcl` and `belstack/corrections.tcl` (confirmation, corrections and the rows judged), `belstack/limits.tcl` (rows and budgets), `belstack/report.tcl`, `belstack/size.tcl` (settings and the sizing file) |
| netlist | `belstack netlist SIZING [--out FOLDER]` | `make netlist` | `build/netlist/BLOCK.spice`, the schematic that LVS will use | `belstack/netlist.tcl` |
| benches | `belstack benches SIZING [--out FOLDER]` | `make benches` | `build/bench/hold.sp` and `build/bench/fire.sp` | `belstack/benches.tcl` |
| layout | `belstack layout SIZING [--out FOLDER]` | `make layout` | `build/layout/stack_core.tcl`, `build/layout/stack_switch.tcl`, `build/layout/stack_core_wells.tsv`, `build/layout/stack_core_paths.tsv` and, through Magic, `build/layout/stack_core.gds` and `build/layout/stack_switch.gds` | `belstack/layout.tcl`, `belstack/block.tcl` |
| wells | `belstack wells SIZING [--layout FOLDER]` | `make wells` | nothing; fails where Magic's extraction of `stack_core.gds` gives other p-wells than the writer draws | `belstack/layout.tcl` |
| wiring | `belstack wiring SIZING CORE [--out PATH] [--against PATH]` | `make wiring`, `make update-wiring` | `build/layout/stack_core_wiring.tsv` from signoff's capacitance-only extraction in `build/extracted_c/`; `make update-wiring` writes `doc/stack_core_wiring.tsv` | `belstack/wiring.tcl` |
| study | `belstack study rc SPEC SIZING [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/rc_sweep.tsv`, runs in `build/study/` | `belstack/study.tcl` |
| study | `belstack study montecarlo SPEC SIZING [--corner NAME] [--samples N] [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/hold_montecarlo_ss_cold.tsv`, runs in `build/study/` | `belstack/study.tcl` |
| study | `belstack study fire SPEC SIZING [--tables FOLDER] [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/stress_fire_attempts.tsv`, runs in `build/study/fire/` | `belstack/study.tcl` |
| study | `belstack study extracted SPEC SIZING --core PATH [--samples N] [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/extracted_core.tsv` (core extracted with resistance) and `tests/cases/extracted_core_c.tsv` (capacitance only), runs in `build/study/extracted/` | `belstack/study.tcl` |
| study | `belstack study powerup SPEC SIZING (--core PATH \| --block PATH) [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/powerup.tsv` (core, capacitance only), `tests/cases/powerup_rc.tsv` (core with resistance) and `tests/cases/powerup_block.tsv` (whole block, capacitance only), runs in `build/study/powerup/`, `build/study/rc/powerup/` and `build/study/block/powerup/` | `belstack/study.tcl` |
| study | `belstack study crossings SPEC SIZING [--block PATH] [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/crossings.tsv` (schematic) and `tests/cases/crossings_block.tsv` (whole block, capacitance only), runs in `build/study/crossings/` and `build/study/block/crossings/` | `belstack/study.tcl` |
| study | `belstack study junctions SPEC SIZING --block PATH [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/junctions_block.tsv`, runs in `build/study/junctions/` | `belstack/study.tcl` |
| study | `belstack study caps SPEC SIZING [--out PATH] [--runs FOLDER]` | `make study` | `tests/cases/divider_cap_sweep.tsv`, runs in `build/study/caps/` | `belstack/study.tcl` |

`make update-tables` copies rebuilt tables into `data/gmid/`, and `make update-views` copies the built netlist, benches, sizing report and p-well report into `netlist/`, `bench/` and `doc/`, where they are committed. No other target depends on `make tables`, and the sign-off run holds every committed view equal to the rebuilt one.

### Sizing

`belstack size` sizes the block in this order: stack depth from the stress budget, finger width where the worst off-current per micron is least, the divider from the current budget at the hot corner with the model file's temperature coefficient, the clamps, then at each length of the tables from the shortest the width, the gate network and the balance capacitors together until the fall budget is met and the p-wells that the layout writer draws for those sizes no longer change, then Rc between its bounds, the settling resistors at eight divider segments, the supply diode and the driver taper. The width is the one that meets the fall budget with every upper gate driven at 0.8 of `vdd`, which leaves the gate network room to trade drive for a lower peak. Every worst case is taken over all corners, and the report names the corner that binds. The budgets are the specification's rows, each in its own unit and at its own corners, less the margins in `belstack/size.tcl`. The next length is tried only where Rc's bounds cross at the converged width, because a longer device costs fall time that the width must buy back with more junction and balance charge. A spec whose budgets cannot all be met, among them one whose Rc bounds cross at every length, is refused with the conflicting budgets named and the bounds at each length tried, and nothing is written. The passive devices' values and coefficients are read from the kit's combined ngspice library by `belstack/passives.tcl`.

The supply diode is the emitter-base junction of vertical pnp units (sky130_fd_pr__pnp_05v5_W3p40L3p40), emitter on `out`, base on `hv` and collector on the substrate. Enough units are placed to carry the load and `out`'s other capacitance down with a 1 us fall of `hv` at a 0.7 V drop at the typical corner, each unit's emitter current taken from its model as ngspice moves it to temperature. None of the kit's diode devices can take this place, because each carries a series resistance scaled for areas in m2, about 40 pOhm in ngspice: Magic's extraction writes it as the kit sets it, and that conductance rounds away every other conductance at `out`, which then settled near 1.12 V at tt (review-extracted-diode-rounding in tests/review.test).

The gate network (`belstack/gate.tcl`) is a turn-on MIM capacitor from each upper gate to G1 and a long-channel nfet_01v8 gate capacitor (l = 2 um) from each upper gate to its source. Charge on the gate gives each upper device's kick when G1 rises and its peak Vgs once the sources have collapsed, with the gate capacitor holding channel charge only above its threshold and the stacked device's Cgd counted. An upper device is taken to conduct through the fall at 0.35 of the way from its kick to its peak, a share fitted to the fire bench. The network is designed at the corner with the least headroom of `vdd` over the gate capacitor's threshold: every upper device gets the same drive, so that the stack collapses evenly, the top gate capacitor takes the top gate's kick 75 percent of the way to its limit and fixes the peak, and each lower gate gets the least gate capacitor that holds it to that peak. The drive is the least, in steps of 10 mV, whose predicted fall meets the budget at every corner, so that the predicted peak is the least that the fall budget allows. The fire-edge stress is a target that the sizing lowers and reports, and it never refuses a spec.

The driver's last stage charges G1 within a fifth of the fall budget, and also carries the charge that the turn-on capacitors pull off G1 while the gates fall with their sources, in its linear region at the droop budget of 0.1 V, over the predicted fall.

The equations only start the design. The clamp is then run 40 times at its binding corner (ss_cold) with the kit's mismatch, every candidate length in one deck with a fixed seed, and the longest length whose mean plus three sigma stays within the stress budget is kept. The hold and fire benches of the sizing are then run at every corner on its schematic, with the same model includes and start-up settings as the sign-off runs, and their figures are checked against the budgets at the worst corner. A missed budget is answered by a correction and another pass, at most four:

| budget missed | correction |
|---|---|
| fall | a tighter fall target for the equations, in the ratio of the budget to the simulated fall, which raises the drive and, past the largest kick, the width |
| G1 droop | a wider driver, in the ratio of the simulated droop to the budget |
| held level | lower Rc, down to its re-arm bound, then longer devices |
| leakage with TC | longer divider segments |
| stress in a re-arm | higher Rc |
| stress on a supply rise or fall | larger or smaller balance capacitors |
| spread or armed level at the armed instants | a longer re-arm time |
| discharge level | longer settling resistors |

Stress or spread in the held state has no correction. A budget that is still missed after the last pass, whose corrections pull one size both ways, or whose correction the equations refuse, is written into the report with its best figure and the budgets that conflict, and printed by `belstack size`. The report puts the predicted and simulated figures of every corner side by side and names the runs.

The same runs judge every row of the block on the hold and fire benches against its own limit at its own corners, the fall as judged with the drawn path. A row over mismatch samples (vds_spread) is judged on its nominal figure at the typical corner, and its statistic is left to the sign-off. Where a row that is not a stretch row is still missed after the last pass, `belstack size` prints the row with its last and its best figure, writes the report, writes no sizing file and exits with status 1, so that `make` stops there. A missed budget whose row is met is reported and the sizing is written, with status 0. A bench that prints its own error line, such as the hold bench's check that every inner node sits below its tap at the operating point, stops the sizing with that line, the bench, the corner and the run's folder named. The sizing file writes every number to twelve significant digits, and every drawn length, width and MIM side lies on the 5 nm grid, each capacitance that a MIM is sized for being rounded up to a whole femtofarad first.

The on state is predicted with every drain near ground and G1 at `vdd`. Each upper gate sits where the divider's current into it meets its clamp and its settling resistor, solved over the three gates together, and each device carries Rc's current and the gate currents that enter the drains above it, through its on-resistance near zero Vds. That resistance is taken from the tables' current and output conductance at their least Vds, 0.05 V, which is exact for a square-law channel and about a fifth low below threshold.

The driver is sized at every length of the tables for the G1 edge and droop, and the length whose standby current from `vdd` with the trigger low is least at its worst corner is kept, because the kit's pfet_01v8 at 0.15 um leaks about a hundred times more when hot than at 0.18 um. The sizing report lists the standby current of each length.

The re-arm time is the time until `out` is within 10 mV of its own held level and every drain within 1 percent of `hv` of its own, and the armed budget is 15 mV above the armed_level row, or 0.3 of the row's distance below `hv` where that is less, because with a row 1 percent below a supply under 5 V the fixed 10 mV re-arm band and 15 mV margin would leave no room. The re-arm time of the benches is the larger of the predicted one and 1.15 times the longest that the hold bench measured. A corner whose re-arm outlasts the bench's window counts as the whole window. The time that the datasheet and the sequencer use is that one times the largest ratio, over the corners and the temperature range, of the resistors' resistance with the model file's temperature coefficients to the resistance that ngspice simulates, since ngspice keeps the body of the high-resistance poly flat over temperature. The benches sample the armed instant at the uncorrected time.

`make study` runs the hold bench at every corner with Rc swept from a sixteenth of its re-arm bound to four times its hold bound, every other size as sized, and records held level, re-arm stress, armed level and re-arm time in `tests/cases/rc_sweep.tsv` with the least and greatest Rc that the runs show within the budgets. A row whose load or drains had not settled by the end of the bench's re-arm window reads unsettled. It also runs the hold bench at ss_cold with the kit's mismatch, seeds 1 to 40, and records the stress, spread and levels of each run with their mean, sigma and mean plus and less three sigma in `tests/cases/hold_montecarlo_ss_cold.tsv`. Last, it runs the fire bench at every corner on the sized design and on each recorded attempt at a lower fire-edge stress, each sized again by the equations with one change and the sized width and corrections kept, and records the stress, its device and term, the fall and the time above the rating in `tests/cases/stress_fire_attempts.tsv`, with each attempt's network and worst figures in its header.

`make study` then has signoff extract `stack_core` from its GDS, with resistance (`signoff extract signoff/stack_switch.toml stack_core`) and with capacitance only (`-D parasitics=c`, into `build/extracted_c/`), and runs three studies on those extractions and the schematic: the extracted-core study on both, into `tests/cases/extracted_core.tsv` and `tests/cases/extracted_core_c.tsv`, and the power-up study on both, into `tests/cases/powerup.tsv` (capacitance only) and `tests/cases/powerup_rc.tsv`. The extracted-core study runs both benches at every corner on the schematic, on the schematic periphery around the extracted core, and on that core with each p-well's capacitance to `hv` less the p-well's overlap of the deep n-well (120 aF/um2 in Magic's rules), so that the junction is counted once, by the benches' diodes. It also runs the hold bench at tt with the kit's mismatch, seeds 1 to 40, on each, and records every figure side by side in `tests/cases/extracted_core.tsv`. The power-up study ramps `hv` from 0 V in 1 us, 10 us and 1 ms with the trigger low on the extracted core at every corner and records the levels at the ramp's end and after three re-arm times, and the operating points found from the divider's taps and from a partly discharged `out` (1.1 V with the drains low), in `tests/cases/powerup.tsv`. The crossings study runs both benches on the schematic at every crossing of process, passives low or high, `vdd` at 1.62 and 1.98 V and -40 and 125 C, and records each figure, each row that a crossing misses and each run that stops, in `tests/cases/crossings.tsv`. A row of the block on a bench that no study runs (sequenced_armed_level, on the cycle bench) is named in the file's header as not judged. Last, it has signoff extract the whole block (`signoff extract signoff/stack_switch.toml stack_switch`, capacitance only) and runs the hold bench on it at every corner with the benches' p-well junction diodes and again without them, where each junction is only the extraction's linear overlap capacitor, into `tests/cases/junctions_block.tsv`. It runs the power-up study and the crossings study on the same extraction of the whole block, into `tests/cases/powerup_block.tsv` and `tests/cases/crossings_block.tsv`. Nothing else depends on these files.

The capacitor sweep (`belstack study caps`, also in `make study`) runs the hold bench on the schematic at every corner with one turn-on capacitor mis-drawn at a time, at 0.1, 0.2, 0.5, 2, 5, 10, 20, 50, 100, 200, 500 and 1000 times its size, every other size as sized. Above 1 time the capacitor is that many copies of its sized MIM in parallel, because the kit's generator draws no side above 30 um, and below 1 time it is one MIM of its side times the factor's root. The file's header names, for stress_off, vds_spread and spread_corners and each capacitor, the factors nearest 1 on either side that miss the row nominally. For vds_spread, which signoff judges as mean plus three sigma over 40 mismatch seeds at tt, it also runs those seeds at the least factor that misses it nominally and at the factor below, and gives their statistic. The divider capacitor faults take their capacitor and factor from this file (Faults below).

### Other specs

`tests/cases/table/` holds fifteen specs over `hv` from 2.5 to 8 V and loads from 0.5 to 10 pF, each with its fall, leakage and level rows scaled by `tests/cases/scaled_spec.tcl`. `tclsh tests/cases/spec_table.tcl` (part of `make study`) sizes each with `belstack size`, every corner run on the schematic, and records the outcome in `tests/cases/spec_table.tsv`. Its last run, on 8 workers, gave these outcomes:

| hv (V) | load (pF) | outcome | devices | fingers | stress_off at its worst corner (V) | sizing (s) |
|---|---|---|---|---|---|---|
| 2.5 | 0.5 | sized | 2 | 5 | 1.4596 (ss_cold) | 42 |
| 2.5 | 2 | sized | 2 | 8 | 1.417 (ss_cold) | 37 |
| 2.5 | 10 | sized | 2 | 7 | 1.4112 (ss_cold) | 33 |
| 3.3 | 0.5 | sized | 3 | 8 | 1.2749 (ss_cold) | 42 |
| 3.3 | 2 | sized | 3 | 11 | 1.2771 (ss_cold) | 31 |
| 3.3 | 10 | sized | 3 | 10 | 1.2932 (ss_cold) | 22 |
| 5.0 | 0.5 | sized | 4 | 13 | 1.4156 (ss_cold) | 42 |
| 5.0 | 2 | sized | 4 | 17 | 1.4319 (ss_cold) | 41 |
| 5.0 | 10 | sized | 4 | 15 | 1.4612 (ss_cold) | 35 |
| 6.5 | 0.5 | refused: fall and Rc bounds | | | | 60 |
| 6.5 | 2 | sized | 5 | 25 | 1.4806 (ss_cold) | 60 |
| 6.5 | 10 | sized | 5 | 19 | 1.5192 (ss_cold) | 37 |
| 8.0 | 0.5 | refused: fall and Rc bounds | | | | 60 |
| 8.0 | 2 | sized | 6 | 34 | 1.7722 (ss_hot) | 92 |
| 8.0 | 10 | sized | 6 | 24 | 1.5354 (ss_cold) | 96 |

Every sized case met every gating row on the schematic, vds_spread on its nominal figure at tt and not over mismatch, and stress_off was the row nearest its limit in each. The 8 V, 2 pF case missed the stress budget of 1.55 V (1.772 V at ss_hot) with the row of 1.8 V met by 28 mV, so it was written, and mismatch was not run on it. The two 0.5 pF cases above 5 V are refused: with five or six devices the taps recover so slowly that Rc must be at least 10 MOhm (6.5 V) or 16.8 MOhm (8 V) for the re-arm stress, while the stack's hot leakage through it allows at most 7.1 or 4.8 MOhm at l = 0.15 um, and every longer length needs more width for the fall and crosses further. Above 5.5 V the supply's pnp_05v5 units carry `hv` across their junctions beyond their rating, which nothing checks yet (belstack:size:supply_rating in `signoff/pending`).

### Benches

The hold bench starts from the operating point with the trigger low, fires for one 100 ns clock and re-arms, fires for 50 us and re-arms, lowers `hv` to zero in 1 us and raises it again in 1 us with the trigger low, and ends one re-arm time later. It prints these figures:

| figure | meaning |
|---|---|
| held_v, leakage_ua | `out` and the current from `hv` at the operating point |
| stress_v | the largest Vds, Vgs or Vgd of any stacked device while the trigger is off |
| stress_op_v, stress_rearm_v, stress_fall_v, stress_rise_v | the same, in the held state before the first fire, in the two re-arm windows, during the fall of `hv` and during its rise with the final wait |
| spread_v | the largest difference of the four Vds at the operating point, each armed instant and the end |
| spread_op_v, spread_armed_v | the same, at the operating point alone and at the armed instants and the end |
| spread_window_v | the largest spread over the whole re-arm after the long on-time, printed only |
| on_v | `out` at the end of the 50 us on-time |
| armed_v | `out` at each armed instant, the lower |
| rearm_us | time from the second release until `out` is within 10 mV of its held level and every inner drain within 1 percent of `hv` of its own |
| standby_ua | the current from `vdd` at the operating point |
| von_v, von2_v to von4_v | on-state Vgs of the upper devices at the end of the on-time, the least and each |

The re-arm window after the long on-time lasts 1.5 re-arm times. Where `out` or a drain is still off its band 20 ns before the window ends, or none of them left it after the on-time, the bench prints an error line for `rearm_us` in place of the figure and the other figures as usual. Every window that opens at a release found by `meas ... when` opens 1 ns after it, because control-mode `meas` keeps seven significant digits of time and near 100 us a found release can lie 45 ps early, on the driver's overshoot of G1.

The fire bench fires once from the held state at 1 ns and runs for the sizing's recovery time past that edge: three times the clamps' predicted time to bring each peak back under a tenth below the rating, and at least twenty fall times. Its time step is a tenth of the predicted fall. It prints these figures:

| figure | meaning |
|---|---|
| fall_ps, delay_ps | `out` from 90 to 10 percent of `hv`, and trigger 50 percent to `out` 50 percent |
| stress_v | the largest Vds of M1 to M4 and Vgs and Vgd of M2 to M4 from the trigger edge to the stop; M1's gate is driven between `vss` and `vdd` and is not counted |
| vds1_v to vds4_v, vgs2_v to vgs4_v, vgd2_v to vgd4_v | the largest of each counted term |
| over1_ns to over4_ns | the time each device spends with a counted term above the rating |
| g1_least_v | the least V(G1) while `out` falls from 90 to 10 percent of `hv`, from 1 ps after the first crossing |

A run in which a counted term is still above the rating at the stop prints an error line and no figure. Both benches add a junction from each p-well to `hv` at the area and perimeter that the layout writer draws for that p-well, written as two diodes on model cards taken from the kit's pw2dn model without its series resistance, because the combined library's value swamps a high-impedance node in ngspice. One card carries the bottom wall and the other the sidewall, with the sidewall's php, mjsw and tphp also as its pb, mj and tpb, because ngspice's diode computes the forward sidewall charge above fc times php from the bottom wall's potential and grading. With one card that charge steps at that voltage (0.2674 V at 27 C), and a drain that crosses it on nanoamperes while `hv` rests at zero stops the time step (passives-cards-sidewall and passives-cards-step in tests/passives.test, review-sidewall-stop in tests/review.test). Both start the operating point from the divider's taps (`.nodeset` on every inner drain and upper gate), because at ss_cold the solver otherwise found an operating point with G3 near 4 kV on one sizing of 18 fingers, from which the transient crawled for longer than the run limit (benches-nodeset-case in tests/benches.test). That point is a second root of the kit's res_xhigh_po, whose voltage factor turns its body into a negative resistance past about 7.65 V per um (the design review's Simulation hazards). Both benches, and the power-up study's decks, print an error line and no figure when `out`, an inner drain or a gate lies more than 1 V below `vss` or above `hv` at the operating point that the run starts from (benches-range-hold and benches-range-fire in tests/benches.test), and the power-up decks solve their first point by gmin stepping (`.option noopiter`). The check is not carried over the transient, because an excursion there is the circuit's own and the stress rows judge it: with the check over the whole run, a drain of the divider_cap_stress fault dipped to -1.10 V in the supply fall at ff_hot, and the error line voided the runs that catch that fault.

### Layout

`belstack layout` writes `stack_core` and the whole block as Magic Tcl and runs Magic on each to write its GDS. `belstack wells` (`make wells`, part of `make`) then has Magic extract the core's GDS again and fails where the p-wells differ from those that the writer draws. The transistors, the settling resistors and the MIM capacitors come from the kit's device generators inside Magic (`magic::gencell`), the supply's pnp units from the same command's fixed cell, and the tool draws the wells, rings, routing, labels and pins itself. The same sizing always gives a byte-identical Tcl file.

The four stacked devices sit one above the other, each in its own p-well, from M1 at the bottom to M4 at the top. The p-wells are the openings of an n-well that covers one deep n-well with a 1.6 um overlap inside its edge and 0.4 um outside, so the n-well forms the deep n-well's ring and the 2 um strips between the p-wells. An n+ tap ring in that n-well, tied to `hv`, is the well's only contact. Each p-well holds its stacked device and, above M1, that device's gate capacitor and clamp beside it, all inside a p+ body ring tied to the device's source. The clamp is turned a quarter so that its long channel runs up the well beside the gate capacitor, because a clamp lying flat made each upper p-well a column 4.6 um wider, which with a 20 fF load drove the sizing to lengthen the devices until its Rc bounds crossed (size-small-load in tests/size.test). Each stacked device has metal2 straps on its drain and source fingers, and a metal2 plate as wide as the device carries each drain up through the strip to the body ring and source strap of the device above. The supply's pnp units sit in a row above the deep n-well, their base wells 4.5 um from it (dnwell.3). M4's drain rises as a metal2 plate through the ring to a metal2 bus under them that joins every emitter, and a metal3 plate over the row carries `out` to its pin, and metal1 strips over the top sides of their base and collector rings carry the bases to `hv` and the collectors to the substrate ring. Beside the deep n-well, metal3 trunks carry the inner drains, the upper gates and `vss` to the settling resistors (one snake of res_xhigh_po_0p35 each, in an odd number of segments between the core's bottom and top) and to the balance capacitors, and a p+ ring tied to `vss` surrounds the whole cell.

| port | layer | place |
|---|---|---|
| hv | metal2 | top edge |
| out | metal3 | the plate over the pnp row |
| g1 to g4 | metal2 | left edge, at the height of each device |
| vss | metal2 | where the bottom plate crosses the outer p+ ring |
| d1 to d3 | metal3 | the trunks |

The discharge current runs on metal2 plates as wide as the stacked devices, from `out` (pinned on a metal3 plate over the pnp row, joined by one via2 array) down through each device's drain and source straps, up to 3 um tall with via1 on every stripe, to `vss`, pinned where the bottom plate crosses the substrate ring. `build/layout/stack_core_paths.tsv` gives each path's resistance from the drawing and the kit's values in Magic's technology file, the devices' licon and mcon cuts apart from the metal and vias drawn here, and the sizing takes the same sum for the sizes it is trying. signoff extracts `stack_core` with resistance (`parasitics = "$parasitics"`, "rc" in `[vars]`); `signoff extract -D parasitics=c` gives the capacitance-only netlist. The fall relation also counts the wiring capacitance of the stack's nodes from that capacitance-only extraction, as charge per volt of `hv` and um of stack width in `doc/stack_core_wiring.tsv`: `make wiring` measures it again on the layout of the sizing and fails when it is more than 5 percent from the committed one, which `make update-wiring` then replaces. The two are a loop (the width moves by a finger with the wiring, and the wiring by about 3 percent with the width), so the committed file is not compared byte for byte.

`stack_switch` places `stack_core` at its right, inside the block's own p+ ring on `vss`. The driver runs along the bottom ring to the left of the core, one column for each inverter: the nfet on the substrate above the ring, whose source stripes reach it on metal2 lines, the output strap on metal2 above it, and the pfet above that in one n-well with an n+ tap row on `vdd` along its top. Each output strap runs on to the next column's gate bar, and the last one to the core's g1 pin. Above the driver sit, from the left, the turn-on capacitors, the four divider segments and Rc, each resistor one snake of res_xhigh_po_0p35 in an odd number of segments. The gate lines run on metal2 from the core's pins over them. Each resistor's ends reach their lines by metal1 risers, and each turn-on capacitor's top plate reaches its line on metal4 and a metal3 riser, while its bottom plate reaches the g1 line on metal3 through its own metal4 strip. Every other metal3 keeps 1.34 um from a capacitor (capm.11). `hv` and `out` rise from the core's top edge to the block's, and run left above the core to the divider and Rc. The gates and drains that the benches probe are labelled in the top cell.

| port | layer | place |
|---|---|---|
| hv | metal2 | top edge, over the core's `hv` |
| out | metal3 | top edge, over the core's `out` |
| vss | metal2 | bottom edge, under the core's `vss` plate |
| vdd, fire | metal2 | left edge |

signoff judges `stack_switch` on its capacitance-only extraction (`parasitics = "$block_parasitics"`, "c" in `[vars]`). With resistance, its extraction holds 16775 resistors, and one fire run on it takes longer than a whole sign-off on the capacitance-only netlist, so the discharge path's resistance is judged on the core extracted with resistance in the extracted-core study (belstack:extraction:block_rc in `signoff/pending`). `-D block_parasitics=rc` gives that netlist.

The p-well of each device is its opening in the n-well, from the p+ ring's outer edge 0.4 um in from the n-well and 0.5 um of room inside the ring around the devices. `build/layout/stack_core_wells.tsv` gives the area and perimeter of each, and `belstack wells` fails if Magic's extraction of the GDS gives another area or perimeter for any body net (area within four grid squares, perimeter within two grid steps). The check runs apart from the writer so that a planted layout fault reaches signoff's DRC and LVS, and `make` runs it after every layout. Each MIM is one device of the kit's generator, which draws no side above 30 um and goes on at 30 um when asked for more, so the writer refuses a larger side. The sizing takes the same p-wells from the layout writer for the sizes it is trying, so the balance capacitors, the fall-time relation and the benches' junction diodes all use the drawn areas.

### Spec

A spec is a Tcl dict in `spec/BLOCK.spec`, with a unit on every quantity. Lines that start with `#` are comments.

| key | example | meaning |
|---|---|---|
| block | `stack_switch` | cell name |
| kit | `sky130` | process kit, installed under `$PDK_ROOT` |
| hv | `{5.0 V}` | held supply |
| load | `{1 pF}` | load capacitance |
| vdd | `{min {1.62 V} max {1.98 V}}` | core supply range |
| corners | `{tt ss_hot ...}` | corners by name, every corner of the limits file |
| limits | `signoff/stack_switch.limits.toml` | the locked specification that defines the corners |

A missing or unknown key, a wrong unit, a kit that is not installed, a corner that the limits file does not define or leaves out, and a corner whose supply lies outside the range are refused with a message that names the key, and nothing is written. A spec whose `hv` or `load` differs from the `vhv` or `cload` at which a row of its limits file is stated is refused, naming the key and the row, because the tool would otherwise size at one point while the sign-off judges at another. So is a limits file whose hold_level asks for `hv` or more, or whose armed_level lies within the hold bench's 10 mV re-arm band under `hv`, naming limits and the row. `tests/cases/scaled_spec.tcl` writes a spec and its limits file for another supply and load, with the fall, leakage and level rows scaled to them.

### Device tables

`belstack tables` sweeps nfet_01v8 and pfet_01v8 at every process and temperature of the spec's corners. Each table holds one finger of width `wf` with its own drain and source diffusions (0.29 um long, as the kit's device generator draws them), over these axes:

| axis | values |
|---|---|
| l (um) | 0.15 0.18 0.25 0.35 0.5 1 2 4 |
| wf (um) | 0.42 1 2 3 5 7 |
| vds (V) | 0.05 0.2 0.5 0.9 1.25 1.6 2 |
| vgs (V) | 0 to 2 in steps of 0.1 |

| column | unit | source |
|---|---|---|
| id_w | uA/um | drain terminal current, DC sweep |
| gm_id, gds_id | 1/V | AC at low frequency over id |
| vth | V | the model's threshold at the bias, positive for both types |
| cgg_w, cgs_w, cgd_w, cdb_w | fF/um | AC at 1e6 rad/s: dQg/dVg, -dQg/dVs, -dQg/dVd, -dQb/dVd, overlaps and junctions included |

Voltages are magnitudes with source and body at 0 V. The off-current is `id_w` at vgs = 0. The runs set gmin to 1e-21 S, because ngspice's default of 1e-12 S across each junction adds a picoampere at 1.25 V, which is more than the whole off-current of a cold device. Drain currents under 1e-17 A are within the runs' numerical noise and are written as 1e-17 A.

Every length and finger width of the grid lies within the kit's model bins, which the tool reads from the model file. The netlist writes a device of N fingers of a width that the tables hold with both `m=N` and `mult=N`, because the kit's current follows `m` and ignores `mult`, while its mismatch divides by the square root of `mult` and ignores `m`.

Inside the tool, `::belstack::table::lookup` interpolates a table at any point of its grid, in log for `id_w` and linearly for the rest, and refuses a point outside the grid with the axis named. Each ngspice run has its own folder and one thread, and as many runs go at once as there are cores (`BELSTACK_WORKERS` sets another count). A run that has not ended after 1800 s is killed and fails with its deck named (`BELSTACK_RUN_LIMIT` sets another count of seconds). This is the tool's only limit in seconds, because a stalled ngspice prints nothing that a count could follow.

## Parts not built yet

The sequencer (`rtl/sequencer.v`) is not written yet. Its inputs `arm` and `fire` are to be requests taken on a rising edge, and each must go low before it counts again, so that an input held high through an abort, a re-arm or the end of a shot starts nothing. A `fire` request before `armed` is dropped and counted. It will wait ARM_CYCLES, taken from the temperature-corrected re-arm time of the sizing report, before it raises `armed`. The Icarus case that holds both inputs high through an abort, a re-arm and the end of a shot stands on the pending list as belstack:sequencer:edge_requests.

## Tests

`make test` runs the tcltest suites in `tests/`. They check the spec reader against the cases in `tests/cases/`, table lookup on a table made from known functions and on damaged tables, the sweep and its parser on a small grid and on damaged run output, one entry of every column of the committed tables against direct ngspice runs (finite differences of DC currents for gm and gds, and the charge moved by a 10 mV ramp for each capacitance), the kit's passive values against ngspice and the resistors' temperature ratio against a hand calculation, the sizing's worst-corner picks, the limits file's units and corners, the clamp's length choice and each refusal just past and just inside its limit, the divider current and corrected re-arm time against hand calculations, the bench measurements on fixture circuits with known answers, the error line of the hold and fire benches for a node just past 1 V outside the supplies at the operating point and their figures just inside and for a later excursion, the reading of the tool's own runs and the budgets just past each limit, each correction, a spread budget tightened to 0.03 V met by longer re-arm times in a later pass (a listed miss, belstack:test:size_corrected, because the four passes end at 0.0341 V at ss_hot), the predicted fall time without the drawn path and the wiring, held level, leakage, re-arm time, on-state level and least on-state Vgs against the benches at tt and at the binding corners and the predicted `vdd` standby current at the hot corners, the predicted peak Vgs of the upper devices at tt and at the gate network's design corner and the predicted G1 droop at tt against the fire bench, the gate network's kick and peak against hand calculations and the clamp's bleed time against a transient of the clamp, the clamp Monte Carlo against a second seed and the kit's mismatch coefficient, the mismatch of one device written as one unit, as `m=4` and as `m=4 mult=4`, a stalled stand-in ngspice killed at its time-out, the Rc sweep's bounds and the attempts' worst figures, the recorded Rc sweep and ss_cold Monte Carlo read back against the sizing report and the stress_off row, the layout writer's Magic Tcl on a second run, its p-well report against Magic's extraction of its GDS and the bottom p-well against a hand calculation, the block's ports, probe labels, parts and driver fingers against the netlist, the pfet shape against the kit generator's drawing, and the block writer's refusals just inside and past the place of a gate pin, the reading of Magic's extraction on damaged input, the operating point of a recorded ss_cold block with and without the taps as its start, the recorded ff_cold deck on the second root of the kit's resistor (its top divider segment's current against the kit's body expression) and on 0 V with gmin stepping, the power-up decks' start and supplies check, the bottom-wall and sidewall junction cards against the single card and the single card's charge step against a hand calculation, one supply pnp unit's emitter current against ngspice at tt and ss_cold, the two recorded failures of R36 and R37 and their mends, the four scaled specs of `tests/cases/` against their generator, the spec of R39 sized rather than refused, the writer's vss path resistance against a hand calculation with the stripe contacts and via cuts just past their limits and the kit's values read from Magic's technology file and from damaged copies, the wiring charge of a stand-in core against a hand calculation with its file read back, damaged, and judged just inside and past 5 percent either way, the extracted-core, power-up, crossings and junction studies on stand-ins and damaged cores and blocks, the studies' rows of the cycle bench named apart and a row on an unknown bench refused, the MIM writer's refusal a grid step past the generator's largest side, and the capacitor sweep: its mis-drawn sizing (a side against a hand calculation, copies in the schematic, garbled factors), its factors nearest 1 in both orders and just past the limit, the statistic of its seeds against a hand calculation, its writer on stand-in runs with a guarded error, a stopped run and a missing run, the divider faults' capacitor and factor against the recorded sweep, rows of the limits file stated at another `hv` or `load` and levels that no switch holds at `hv`, each just past and just inside, the armed budget at 2.5, 5 and 8 V and either side of the crossing of its two margins, the rows judged on stand-in figures (just past and on each limit, the worst of two corners in either order, a missing and a garbled figure) and their best figure over the passes, a bench's own error line named with its bench, corner and run folder, the written sizing's numbers and grid, and the table of specs: its specs against their generator, its record read back and each refusal run again.

The runner reads `tests/misses.tsv`, where each line names a failing case and its row of `signoff/pending`. A listed case runs every time, and when it fails the run prints `listed miss: CASE (ROW)` and does not count it as failed. A listed case that passes fails the run with a line that names the row to drop, and so does a listed case with no test when every file is run. A missing or garbled list, or a row that `signoff/pending` does not hold, fails the run before any test. The line before the closing count gives the number of listed misses, and `tests/runner.test` runs the runner on a fixture suite in `tests/cases/runner/` for each of these cases.

## Layout of the repository

| folder | contents |
|---|---|
| belstack/, bin/ | the tool |
| spec/ | specs of the blocks |
| data/gmid/ | device tables, generated by `belstack tables` and committed |
| netlist/, bench/ | schematic netlist and benches, generated and committed |
| doc/ | sizing report, p-well report of the layout and design review table |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tcltest suites, `cases/` (the tests' own inputs and the recorded studies) and `faults/` (the planted fault patches) |
