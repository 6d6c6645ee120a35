# Review table

The design review of the plan found twelve faults (DR1 to DR12), and every finding needs a test or a run that would fail if the fault came back. This table names that test or run for each finding. Where the part that will hold it is not built yet, the table names that part, and its row stays in `signoff/pending`.

## Findings of the first review

| DR | Finding | Test or run | State |
|---|---|---|---|
| DR1 | The trim sense contradicted the calibration law. | The `trim` bench at tt, with R(code) against a hand calculation of the segment table. | not built yet (`winds:bench:trim`) |
| DR2 | The `trim_reversed` fault could pass the GBW row. | `[[fault]] trim_reversed` in `signoff/opamp.toml`, and the hand calculation in `docs/trim.md`. | not built yet (`winds:fault:trim_reversed`) |
| DR3 | The corner spread of R Cc was understated. | The calibration table at the three corners and at the crossings. | not built yet (`winds:trim:calibration`, `winds:study:crossings`) |
| DR4 | PDK names another kit on this machine. | The Makefile and `.ci/run` export `PDK=ihp-sg13g2`. `tests/build.test` runs the build with `PDK=nokit` and with an empty `PDK_ROOT` and expects the message (cases `build-nokit`, `build-noroot`). The same test of the parameter-extraction script comes with the hand sizing. | layout build covered; ngspice scripts not built yet (`winds:sizing:own_design`) |
| DR5 | The nulling resistor M8 did not track M6. | Phase margin at all three corners after extraction, and `[[fault]] m6_shrink`. | not built yet (`opamp:spec:phase_margin*`, `winds:fault:m6_shrink`) |
| DR6 | Supply current and the speed rows pulled against each other across corners. | The current table of `docs/sizing.md` against the simulated branch currents, and the supply-current row at ss_hot. | not built yet (`winds:sizing:own_design`, `opamp:spec:supply_current*`) |
| DR7 | Nothing held the bias start-up. | `spec:startup` at three corners, and `[[fault]] startup_cut`. | not built yet (`opamp:spec:startup*`, `winds:fault:startup_cut`) |
| DR8 | A listed miss would have turned CI red. | `tests/driver.test`: an unlisted failure, a listed failure, a stale listed row, a garbled row (no reason, and a wildcard), a row naming no case, a missing list, a file that dies and a skipped case. `make test` runs sign-off whatever the unit tests gave. | covered |
| DR9 | A met row could be listed again. | `tests/pending_history.test`: a re-added row, a dropped row, a row back only in the working tree, a `tool:` row, a garbled line, a missing file, a shallow clone, and the project's own history, which gates CI. | covered |
| DR10 | CI could not end within 60 minutes on two cores. | `.ci/run` prints the time of every stage, and `make test` the time of the unit tests and of each sign-off configuration. Full characterisation stays out of CI. | covered for the primitives; the op-amp and integrator budgets come with those blocks |
| DR11 | The nine steps give too little gate area for the offset row. | `winds_pair_test` holds the input pair at 60 um2 of gate per device (N1) through DRC, LVS and extraction. The offset row with 40 samples and the sizing's estimate come with the op-amp. | layout covered; offset row not built yet (`opamp:spec:offset*`) |
| DR12 | The worked example cannot be reached from the paper's Table I. | The worked-example unit test of the hand sizing. | not built yet (`winds:sizing:worked_example`) |

## Cases of the second review

Three cases were raised by reading the plan. None of the blocks they concern is built yet, so none could be simulated. Each holds for the plan as written, and its rule is stated here so that the block is built to it. The pending rows of those blocks (`winds:cell:winds_integrator`, `winds:bench:integ` and `winds:trim:calibration`) carry the rule in their reasons until the block and its test exist.

**Integrator feedback input.** The first integrator of a delta-sigma modulator must subtract the quantiser's reference charge in every period, and the plan gives it no port, switch or capacitor for that. Its summing node is internal, so the user cannot add the path outside, and with a constant input 0.2 V above mid-supply the output would ramp to a rail whatever the quantiser decides. The rows that exist (coefficient and settling) use only the input path, so they would not see it. The integrator must have a feedback reference input (a port for each reference level, or one reference and a polarity input from the quantiser) switched onto the sampling capacitor, or onto a capacitor of its own, in the integrating phase. The `integ` bench must measure the gain of both the input and the feedback path.

**Early clock phases for bottom-plate sampling.** Bottom-plate sampling works only when the switch on the common-mode side of the sampling capacitor opens before the input switch. With two phases and their complements alone, both switches open on the same edge, and the input switch's charge, which depends on the signal, enters the capacitor as distortion that the loop does not suppress. The integrator must take early-falling versions of both phases, with their complements, as ports (or make them in an internal delay circuit), drive the common-mode-side and summing-node switches from them, and the cell's description must state the edge order.

**Clamping the trim code.** Refusing to clamp the computed code fails parts that code 15 (or 0) would bring into the 20 to 30 MHz window, such as a part at ff_cold with 6% of bias mismatch, which computes code 16 and stays at about 33 MHz at code 8 while code 15 would give about 25.6 MHz. That weakens the design to catch a fault. A clamp does not hide a reversed trim either, because at tt a reversed part computes code 18, is clamped to 15 and lands at about 19.4 MHz. The calibration must clamp the computed code to 0 to 15, measure again, and fail the part only when GBW is then outside 20 to 30 MHz. The bit order is checked by the sixteen-code `trim` sweep, and `[[fault]] trim_reversed` must still fail `spec:gbw`, which `docs/trim.md` will show by hand calculation with the clamp in place.
