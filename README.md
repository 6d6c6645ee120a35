# WINDS

WINDS is a Tcl library of Magic layout generators for the IHP SG13G2 process. It draws the matched structures of analog blocks from the kit's thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos): rows of gate fingers with shared source and drain contacts, common-centroid differential pairs with dummies, ratioed mirrors, guard rings of substrate or well contacts, and common-centroid arrays of cap_cmim units. Segmented rppd resistors follow, and the library is proved by building a two-stage Miller op-amp and the first integrator of a switched-capacitor delta-sigma modulator from it.

Every device size is written once, in the cell's schematic. A cell script reads W, L and the finger count of each device from the schematic by instance name and calls the generators, so the layout follows the schematic and LVS catches any drift.

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine; only a last line of SIGNOFF PASS is signed off |
| Magic | draws the layouts and writes GDS |
| KLayout, netgen | DRC and LVS, run by `signoff` |
| Python with the `klayout` and `numpy` modules | adds EXTBlock to the GDS of every built cell and measures the latch-up tie distances; the Makefile and the tests run `$PYTHON_EXE` |
| ngspice | simulation of the benches |
| xschem | schematics of the larger blocks and benches |
| tclsh 8.6, tcllib, make, git | unit tests and the build |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

The environment of some machines names another kit in `PDK`. The Makefile and `.ci/run` export `PDK=ihp-sg13g2` and stop with a message when the kit is not found under `PDK_ROOT`.

## Building and testing

On a fresh machine two commands do all the work:

```
make          # builds every layout, netlists the xschem cells and writes the bench decks
make test     # runs signoff run on every configuration, then the unit tests
```

`make` netlists every `xschem/CELL.sch` into `build/netlist/CELL.spice` and turns every bench template `xschem/bench/NAME.sch` into the plain ngspice deck `build/benches/NAME.spice` that sign-off runs, with the kit's `.spiceinit` copied beside them. xschem reads the project's own `xschem/xschemrc`, which finds xschem's device library and the kit's symbols under `$PDK_ROOT/ihp-sg13g2/libs.tech/xschem`.

`make test` runs the unit tests whatever sign-off gave, and fails when either fails. The unit tests come second because `tests/wiring_cells.test` measures the netlists that sign-off extracted. `.ci/run` installs what the project uses, runs both commands, prints the time of each stage and ends with the list of open items in `signoff/pending`.

A sign-off run ends in one verdict line. SIGNOFF PASS is the only signed-off result. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, which is the normal state while blocks are still being built.

## Using the generators

Load the package into Magic after the kit's magicrc, then call a generator with name and value pairs. Lengths are in um and must lie on the 0.005 um grid. In the example, `root` holds the folder of this repository.

```
lappend auto_path $root
package require winds
set pair [winds::layout::pair type sg13_hv_nmos w 5 l 3 fingers 4 rows 2 \
    nets {d1 OUTP d2 OUTN g1 INP g2 INN s TAIL}]
winds::layout::guardring type sg13_hv_nmos box [winds::layout::grow [dict get $pair bbox] 0.6] \
    taps [winds::layout::findall [dict get $pair terminals] VSS m1]
```

Every generator checks all its parameters before it draws. A bad value stops the build with a message that names the parameter, the value and the limit, for example `winds::layout::pair: l = 0.4 is below the minimum of 0.45 um (the kit's minimum for sg13_hv_nmos, rule Gat.a3)`. Numbers are plain decimals. Tcl would read `0x10`, `0b1`, `010` and `5e1` as numbers too, `010` as octal eight and a mistyped `5e1` as 50, so such values are refused. A parameter given twice is refused as well, because a dictionary would silently keep the last value. This holds for the names inside `nets` too.

Names are compared as SPICE compares them. ngspice reads node names without regard to case (ngspice manual, section 2.1.3, Some naming conventions), so two names that differ only in case, such as the nets `X` and `x` of a pair or the groups `a` and `A` of an array, would become one net in simulation without a message. Every generator refuses them and names both, for example `winds::layout::pair: nets X (d1) and x (d2) differ only in case; SPICE reads them as one net`. Names that are exactly equal stay legal where the design shares a net, such as the sources of a row's devices or a mirror's sources on its bulk. A net named `gnd` in any case is refused as well, because ngspice takes it for the ground node 0 and would short your net to ground. Both checks cover every net that you give: `nets`, `bulk`, `dummy`, `tapnets`, `shield`, the plate nets and the net of a guard ring. The group names of an array are checked for case only, because they name units and not nets.

Each generator returns a dictionary. Its `terminals` entry is a list of `{net layer {x1 y1 x2 y2}}`, and its `bbox` entry is the extent of what was drawn. The results of `ringed`, `ringed_mirror`, `guardring`, `caparray` and `resistor` also hold `kind` and `keep`, which tell you how close a neighbour may stand (see Placing results side by side).

Every figure that a generator or a plan (`row_plan`, `pair_plan`, `ringed_plan`, `mirror_plan`, `ringed_mirror_plan`, `guardring_plan`, `resistor_plan`, `caparray_plan`) returns is in um, as its parameters are. `tests/plan_units.test` holds one case for each plan.

### `winds::layout::row`

Draws one diffusion strip of gate fingers. Each letter of the pattern is a finger: `D` is a dummy and any other capital letter is a device. Neighbouring fingers share their source and drain contacts. Where two different devices meet, the shared contact is their common source, so a run of one device between two others must hold an even number of fingers. Dummies stand only at the two ends of the row. A dummy's source and drain take the net beside it, and its gate pad is returned as a terminal on the dummy net for you to tie to the bulk.

| Parameter | Meaning | Range |
|---|---|---|
| `type` | `sg13_hv_nmos` or `sg13_hv_pmos` | |
| `w` | finger width, um | 0.30 to 50 (a contact must fit; the kit's own minimum is 0.15) |
| `l` | channel length, um | 0.45 (NMOS) or 0.40 (PMOS) to 20 |
| `pattern` | finger letters, such as `DABBAD` | up to 200 fingers |
| `nets` | per device letter, a dictionary of `d`, `g` and `s` | |
| `dummy` | net name given to the dummy gate pads | default `DUMMY` |
| `x`, `y` | lower left corner of the diffusion, um | default 0 |
| `flip` | 1 puts the gates above the diffusion | default 0 |
| `sdorder`, `gateorder` | order of the Metal2 tracks, nearest the diffusion first | default: order of appearance |
| `sdstraps` | `own`: each source and drain strap ends at the farthest track of its net; `outer`: every strap reaches the outermost track | default `own` |
| `reach` | how far the tracks run past the diffusion, um | 0 to 100 |

Gate contacts lie below the diffusion and source and drain contacts on it. Each net gets a horizontal Metal2 track, above the row for sources and drains and below it for gates. A net may be named more than once in `sdorder` or `gateorder` to get a track at each place, and the dummy net may be named in `gateorder`, in which case the dummy gates are strapped to its tracks as well.

### `winds::layout::pair`

Draws a common-centroid differential pair with dummies at both ends of every row, routed so that the two drains carry the same wiring, and so do the two gates.

Two rows are cross-coupled. The lower row repeats ABBA, and the upper row is the lower one with A and B exchanged, flipped so that the source and drain tracks of both rows meet between them. The upper row also takes its tracks in the opposite order (source, D2, D1 against source, D1, D2, and G2, G1 against G1, G2), so each drain and each gate holds one inner and one outer track, and each row ends in the drain of a different device. Metal3 columns beside the rows join the like tracks of the two rows: the source on both sides, D1 and G1 on the left, D2 and G2 on the right. A tie strip on the bulk net runs between the two rows' tracks, 0.32 um of p+ substrate tie (NMOS) or n+ well tie (PMOS) under Metal1 with its contacts, 0.19 um clear of the innermost via pads, so that every part of both rows lies within reach of a tie (see Latch-up ties). It is returned as a Metal1 terminal on the bulk net, and `ringed` ties it to the ring.

One row repeats AABBBBAA, so it ends in sources, both drains hold as many contacts, and the dummies sit on the source. A source track lies on both sides of the two drain tracks and a bulk track on both sides of the two gate tracks, so both drains and both gates have the same neighbours, and every source and drain strap reaches the outer source track.

| Parameter | Meaning | Range |
|---|---|---|
| `type`, `w`, `l` | as for a row | |
| `fingers` | fingers of each device | one row: 4 to 64, a multiple of 4; two rows: 2 to 64, even |
| `rows` | 1 or 2 | default 1 |
| `dummies` | dummy fingers at each end of a row | 1 to 4, default 1 |
| `nets` | `d1`, `d2`, `g1`, `g2`, `s`, five different nets | default `D1 D2 G1 G2 S` |
| `bulk` | net of the dummy gates and of the bulk tracks, none of the five pair nets | default `VSS` (NMOS) or `VDD` (PMOS) |
| `x`, `y` | lower left corner of the first row's diffusion | default 0 |

The dummy gate pads are returned as Metal1 terminals on the bulk net, for you to tie to the bulk. `ringed` ties them to its ring.

### `winds::layout::ringed`

Draws a pair inside its own guard ring, on the pair's bulk net, and ties the dummy gates to the ring. It takes the pair's parameters, except `x`, which it refuses, and three of its own: `left` (the outer left edge of the ring, or of the n-well around a PMOS ring), `margin` (room between the pair and the ring, 0.6 to 10 um, default 0.6) and `width` (the ring width). It returns the dictionaries of both as `pair` and `ring`. `ringed_plan` checks the same parameters and returns the plan without drawing, with `reach`, the largest distance in um from any part of the pair's diffusion to a tie. A set whose reach would pass the 20 um of rules LU.a and LU.b is refused before anything is drawn (see Latch-up ties).

### `winds::layout::mirror`

Draws a 1:N current mirror. The reference is diode-connected, its gate strapped to its drain by a Metal3 column, and both devices share one gate net and one source net. Fingers come in pairs around a drain, so every pair has a source on both ends and pairs of the two devices can stand side by side. The pairs are spread common-centroid. One row is a palindrome, and a device with an odd number of pairs takes its middle. Two rows hold equal halves of both devices, and the upper row is the lower one reversed and flipped, so that both rows' tracks meet between them and Metal3 columns join them (reference and source on the left, output and source on the right). A tie strip on the bulk net runs between the rows, as in a two-row pair. Dummies stand at both ends of every row, on the source, with their gates on the bulk.

| Parameter | Meaning | Range |
|---|---|---|
| `type`, `w`, `l` | as for a row | |
| `fingers` | fingers of the reference | 2 to 16, even; two rows take a multiple of 4 |
| `ratio` | N, so the output holds N times the reference's fingers | 1 to 8 |
| `rows` | 1 or 2 | default 1 |
| `dummies` | dummy fingers at each end of a row | 1 to 4, default 1 |
| `nets` | `ref` (drain and gate of the reference), `out` (drain of the output), `s` (sources), three different nets | default `REF OUT` and the bulk |
| `bulk` | net of the dummy gates, neither `ref` nor `out` | default `VSS` (NMOS) or `VDD` (PMOS) |
| `x`, `y` | lower left corner of the first row's diffusion | default 0 |
| `current` | output current in mA, which the source tracks carry | 0.001 to 100; default none, one source track |

One row refuses a reference and an output that would both hold an odd number of finger pairs (such as 6 fingers at 1:3), because no palindrome places them. Take a multiple of 4 fingers, or two rows.

`winds::layout::ringed_mirror` draws a mirror inside its own guard ring, like `ringed` does for a pair, and takes the same `left`, `margin` and `width`. When the sources lie on the bulk net, each source track runs out over the ring on both sides and drops a via onto it. The via sits in the middle of the ring side. For a ring width that is an odd number of 5 nm grid steps the middle lies between grid points, and both vias are moved 2.5 nm towards the inside of the ring, so that the two sides stay mirror images. `ringed_mirror_plan` returns the plan and its `reach` without drawing, as `ringed_plan` does.

#### Source current

The source tracks carry the current of both devices, and the drop along them is the mirror's own ratio error. Give `current` when a mirror carries enough for that to matter. The generator then estimates the error from the drawn Metal2 tracks and vias at the kit's typical extraction values (Metal2 88 mohm per square, 9 ohm per via1 cut). It lets the current leave the row at the worst source contact, and takes gm/Id from the square law at twice the largest K of `winds/process.tcl`, never above q/kT at -40 C. It adds Metal2 source tracks until the estimate is at most 1%. The estimate reaches 1% at a lower current than the extracted mirror does at any corner (for the probe's mirror 0.59 mA against 1.58 mA at ff_cold with one track, and 8.42 mA against 9.67 mA with four), so the tracks come out wider than the simulation needs. Each track raises the row and its ring by 0.6 um, so a large one-row mirror can pass the 20 um tie reach, and the message then names the current and the number of tracks. A current that needs more than 16 tracks is refused, and the message names the current that 16 tracks carry. Without `current` the mirror draws one source track, as before. The plan and the result hold `sources`, the number of source tracks, and `limit`, the output current in mA at which the drawn tracks reach the estimate.

The `mirror_current` bench (`benches/mirror_current.spice`) sweeps the output current of every test mirror in steps of a fraction of its design current, with the output drain held at the reference drain voltage, and prints the error along the sweep and the current at which it reaches 1%. No row reads it, and `tests/mirror_current.test` runs it at tt. The figures below are from `signoff sim signoff/primitives.toml mirror_current --corner CORNER` on the cells extracted with wire resistance.

| Mirror | Swept to, mA out | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| NM, 1:4 at the hand-sized tail M5's size | 10.05 | 0.673% at 10.05 mA, 1% not reached | 0.464%, not reached | 0.886%, not reached |
| PM, 1:2 at the hand-sized load M3's size | 2.50 | 0.214% at 2.50 mA, 1% not reached | 0.173%, not reached | 0.251%, not reached |
| M, 1:8 of the probe, four source tracks (`current 6.008`) | 23.7 | 1% at 12.0 mA | 1% at 16.7 mA | 1% at 9.67 mA |

The probe mirror drawn with one source track, without `current`, reached 1% at 1.90 mA out at tt, 2.51 mA at ss_hot and 1.58 mA at ff_cold in the same sweep in the run of this change, and read 2.03% at its 6 mA, as the probe had found. The generator's estimate for it is 0.59 mA with one track and 8.42 mA with four.

### `winds::layout::guardring`

Draws a closed ring around a box, with Metal1 over the whole ring. Around NMOS it is a ring of p+ substrate contacts. Around PMOS it is a ring of n+ well contacts, and an n-well that reaches 0.62 um beyond the ring (NW.e1) covers the ring and everything inside it. Contacts stop short of the corners, and the diffusion and Metal1 run through them.

| Parameter | Meaning | Range |
|---|---|---|
| `type` | device type inside the ring | |
| `box` | inner edge of the ring, `{x1 y1 x2 y2}` in um | at least 1 um each way |
| `width` | ring width, um | 0.32 to 5, default 0.35 |
| `net` | ring net | default `VSS` (NMOS) or `VDD` (PMOS) |
| `taps` | Metal1 rectangles inside the box to tie to the ring, such as dummy gate pads | |
| `active` | diffusion rectangles inside the box that the ring must serve, um | default the whole box |
| `ties` | tie strips inside the box, such as the strip between the rows of a pair, um | default none |

The minimum width comes from the thick-oxide marker. The marker reaches 0.27 um past every thick-oxide diffusion (TGO.a), so over a ring that stands apart from the devices it is a band of the ring width plus 0.54 um, which must be at least 0.86 um wide (TGO.f).

The ring refuses a box that would leave a part of `active` farther than 20 um from the ring or a strip in `ties` (see Latch-up ties). Without `active` the whole box counts as diffusion, so a box wider than 40 um in both directions is refused until you list what it holds. `resistor` gives `active {}`, because its box holds poly and no diffusion.

### `winds::layout::caparray`

Draws a common-centroid array of cap_cmim units for one to four groups, such as the sampling and integrating capacitors of an integrator at 1:4 or an op-amp's Miller capacitor. Every unit is a MIM with its Vmim array on a Metal5 bottom plate, and a ring of narrow dummy units surrounds the array with both plates on the shield net.

Each group fills whole columns, and the columns form a palindrome about the centre, so every group has its centroid at the centre of the array. A group with an odd number of columns takes the centre column, which is why at most one group may hold an odd number of units. The other groups are nested around it in blocks, the fewest columns first (4:4 draws as BBAAAABB). Nesting keeps each group's top-plate wiring clear of the others, at the price of less interleaving than an ABAB order would give. The rows are your choice or, by default, the count that gives the squarest array. The test cell's 1:4 draws as one row, BBABB, and the integrator's 4:16 as four rows of BBABB.

Every column stands on a Metal5 plate of its own, and every gap between two columns is the same, whether the neighbour belongs to the same group or not. A unit therefore sees the same plate wiring wherever it stands, which holds the ratio at small units, where that wiring weighs most. The plate leaves downwards through a row of Via4 1.06 um below the lowest unit (0.81 um clear of the MIMs, rule MIM.i of the kit's Magic rules) on a Metal4 riser under the dummy row, and the risers of a group meet on a Metal3 bus below the ring. In an array of two or more groups the buses start at least 8 um below the lowest TopVia2, which is the side halo of the kit's extraction. Nearer, the extraction coupled every top plate to the two nearest buses and to the longer Metal4 risers of the buses farther out, so that a group's ratio depended on where its bus lay, and units shorter than 7.78 um take the extra drop (3.32 um at the smallest unit). Each unit carries a TopMetal1 island 1.6 um inside its MIM edges with a TopVia2 at its centre, and a TopMetal2 riser over each column joins the islands of the column and runs on over the dummy row to the group's TopMetal1 bus above the ring. The islands stand clear of the bare Metal5 between the MIMs, because an island's fringe onto it is wiring between the plates of the unit. Every gap between two columns holds a grounded TopMetal1 line, 0.6 um clear of both MIMs (MIM.e), with a grounded TopMetal2 line above it between the two risers, and the two Metal5 plates stand at least 0.6 um apart (M5.f). A grounded TopMetal1 line follows every top-plate bus, and a spine over the ring's right side joins the lines. The risers of the outer groups pass the ends of an inner group's bus, and the end of each riser faces the next bus up. Grounded TopMetal1 stubs under the shield lines therefore close every bus level at its ends, and a grounded TopMetal2 strip above the line over each bus (except the last) covers the ends of that group's risers. The bottom-plate risers pass under the grounded Metal5 of the dummy row, and the bottom-plate buses lie below the ring, away from every top-plate wire. The top-plate buses are stacked with the innermost group nearest the array, so that no riser crosses another group's bus. A top plate therefore couples to another group's plates only through ground.

The dummy ring is one row of units above and one below the array, each as wide as the column it ends, one column at each side, each as tall as the row it ends, and four corners, all 1.2 um across the ring. Every active unit therefore faces a MIM edge along each of its sides. A TopMetal1 band covers the ring and joins the grounded lines, and a TopVia1 below each lower corner, 1.12 um clear of the Vmim, joins it to the ring's Metal5.

| Parameter | Meaning | Range |
|---|---|---|
| `w`, `l` | MIM unit width and length, um | 1.14 (MIM.a) to 75, with w x l at least 1.3 um2 (MIM.f); 75 um is the side of the largest square MIM (MIM.g) |
| `groups` | group names and unit counts, in order, such as `{A 1 B 4}` | 1 to 4 groups, each at least 1 unit, 256 units in all; at most one group with an odd count |
| `rows` | active rows | 1 to 16, dividing every count, with at most one group of an odd number of columns; default the squarest |
| `nets` | per group, a dictionary of `top` and `bot` | default `GROUP_TOP` and `GROUP_BOT`; every net different |
| `shield` | net of the dummies, the ring and the shield lines | default `VSS`; no plate net |
| `x`, `y` | lower left corner of the lower left dummy MIM | default 0 |

The gaps follow from the rules in `winds::layout::capgaps`. For units of 10 um they are 0.6 um between the rows of a column, 2.84 um between columns, 1.8 um beside the dummy ring and 2.26 um above the lower dummy row, where the Via4 row lies. Units narrower or shorter than 5.1 um get an island of 1.9 um, the TopVia2 with its enclosures, and the gaps grow so that the islands stay 1.64 um apart (TM1.b). Under 5.16 um of width the column pitch is held at 8.0 um, so that a grounded TopMetal2 line fits between two risers at the TopMetal2 space. Above the ring each group takes 7.28 um of bus and grounded line, and below it 2.0 um of Metal3 bus.

`caparray_plan` checks the parameters and returns the placement and the array's extent without drawing, so that you can place the array before you draw it. The extent and the column and row places (`xs`, `ys`) are in um from the lower left dummy MIM at `x` and `y`. It also returns `dummies`, the dummy units by size as `{w l count}` in um, and `share`, the active MIM area as a percentage of the extent. The generator returns as terminals the `bot` buses on Metal3, a stretch of each group's first TopMetal2 riser for its `top` net, and the grounded TopMetal1 spine for the shield, with the column `order`, the `pattern` of one row, the number of `dummies`, their `sizes` in um and the `share`. `caparray_pins ARRAY` labels each of those terminals as a port over its first 2 um from the left, or its whole width where it is narrower. `caparray_cell CELL UNITS ?EXTRA?` draws the array that `winds::netlist::capunits` read from a schematic, fails unless the schematic lists the dummies that the array draws, by count and size, and labels the ports.

### `winds::layout::resistor`

Draws an rppd resistor of equal straight segments in series, inside a ring of p+ substrate contacts. The segments stand side by side, 0.48 um apart, and Metal1 plates join their heads alternately at the top and the bottom, so that the current runs up the first segment, down the second and so on. Each head holds one row of single contacts 0.2 um from the body, as the kit's generator draws them with `bar 0`, because a contact bar would need a Metal1 enclosure that the heads do not give (CntB.h1). A plate covers both heads of its boundary and the gap between them, and reaches 0.81 um out from the contacts, to 0.22 um short of the ring (M1.e), so that it carries the current sideways with little loss.

Boundary k lies between segment k and segment k + 1. The two ends get a Metal2 pad over the whole plate of the outer head, which reaches 0.39 um past the outer segment, with as many vias as it holds in two rows (30 at a width of 5.965 um). Every tapped boundary gets a Metal2 pad 0.48 um wide over the gap, with two vias stacked across the plate. The pads are returned as terminals for you to route to, such as to a trim switch. The ring is drawn by `guardring` on the bulk net, which is also the substrate pin of every segment, 0.8 um away from the poly.

| Parameter | Meaning | Range |
|---|---|---|
| `w` | segment width, um | 0.5 (Rppd.a) to 10 |
| `l` | segment body length, um, heads not counted | 0.5 (Rppd.e) to 50 |
| `segments` | number of segments | 1 to 64 |
| `taps` | boundaries that get a terminal, such as `{8 9 11 15}` | each a whole number from 1 to `segments` - 1, none twice; default none |
| `nets` | `a` (start of segment 1), `b` (end of the last segment), `bulk` (ring and substrate), three different nets | default `A B VSS` |
| `tapnets` | one net for each tap, in the order of `taps` | default `T` and the boundary, such as `T8`; different from each other and from `nets` |
| `x`, `y` | lower left corner of the ring's outer edge | default 0 |

The dictionary holds, besides `terminals` and `bbox`, the designed values in ohm at the typical corner, wiring included:

| Key | Value |
|---|---|
| `segment` | one body and one boundary's strap, the step between neighbouring taps |
| `value` | the whole resistor from the middle of pad a to the middle of pad b: every body, every strap between them and both end pads |
| `taps` | for each tapped boundary, the resistance from end a up to the middle of its gap, where the tap leaves the chain |
| `tapwire` | for each tap, its own vias and pad, which carry no current while the tap is open, for the path of a trim switch |
| `wiring` | the parts: `head` (one head's contacts), `along` (one head's plate to the gap), `gap`, `boundary`, `half`, `end`, `tap`, and the via counts `endvias` and `tapvias` |

A body is the kit's rppd as the extracted netlist gives it, with `postsim=1`. Its value comes from `winds::layout::rppd_value`:

R = rsh l / (w + 0.012 um) + 2 (rzspec - rqrc) / w, with rsh = 260 ohm per square, rzspec = 35 ohm um and rqrc = 4.5 ohm um.

The second term is the end resistance of the heads. The kit's rppd subcircuit hands its r3_cmc model a width of w + 0.006 um, and the model adds its own width offset of 0.006 um again, so the simulated width is w + 0.012 um, not the w + 0.006 um that the subcircuit alone suggests. The difference is 0.3% at a width of 2 um. With `postsim=1` the model leaves out rqrc / w at each end, because the extracted contacts stand for it. `rppd_value w l` without the third argument gives the schematic's segment, with rzspec whole. `tests/resistor_value.test` compares both forms with one simulated segment of the kit's model at the two cells' sizes and at both limits, and in its last run found them within 0.00014%.

The wiring comes from `winds::layout::resistor_wiring`, which takes the typical resistances of the kit's Magic extraction deck (Metal1 0.110 and Metal2 0.088 ohm per square, 15 ohm a contact and 9 ohm a via) and counts the cuts as the kit's GDS output places them:

| Part | Resistance |
|---|---|
| head | 15 ohm / contacts in the row, the row w - 0.14 um long at a pitch of 0.34 um |
| along | 0.110 (w - 0.04) / (3 x 0.81), because the contacts feed the plate evenly along the head |
| gap | 0.110 x 0.52 / 0.81 |
| strap of a boundary | 2 head + 2 along + gap |
| end pad | 9 ohm / its vias + 0.088 (w + 0.37) / (12 x 0.81) + head, the pad fed at its middle |
| tap pad | 9 ohm / 2 |

At 5.965 um a strap holds 2.372 ohm and an end pad 1.240 ohm. `resistor-wiring-hand` in `tests/resistor_value.test` checks both against a hand calculation, and `resistor-sweep-wiring` in `tests/resistor_sweep.test` against the resistors of Magic's extracted netlist, which in the last run held 2.368 and 2.373 ohm for the seven untapped straps and 1.252 ohm for both end pads. If you route to an end pad at its edge instead of its middle, add up to 0.088 (w + 0.37) / (4 x 0.81) ohm, 0.17 ohm at a width of 5.965 um.

`resistor_sections PLAN VALUES` lists the sections between neighbouring ports with their designed values, and the whole of a tapped resistor, for the bench and the sweep. `resistor_pins PARAMS DRAWN` labels the ends and taps of a drawn resistor on Metal2 and its ring on Metal1, and `resistor_cell CELL SCHEMATIC` draws the chain from RA to RB of a schematic with its ports, as both resistor cells do. `winds::netlist::series` reads such a resistor from a schematic: it follows the chain of rppd instances from one net to another, checks that every segment has one size, `b=0` and one substrate net, and takes every port between two segments as a tap. It returns the generator's parameters.

### EXTBlock

Magic writes rppd without the EXTBlock layer (111/0), and the kit's DRC deck and LVS then find no resistor. After Magic has written `build/gds/CELL.gds`, the Makefile runs `tools/extblock.py` on it with `build/mag/CELL.mag`, which adds EXTBlock 0.18 um around every poly shape that holds an rppd body (Rppd.d), heads included, and closes gaps narrower than 0.31 um between the pieces (EXTB.b). A failure deletes the GDS, so that make does not take it as built.

The rppd bodies are found from the Magic cell's `ppolyres` tiles. The GDS cannot tell them apart, because Magic writes an rhigh exactly like an rppd, without the nSD that the kit's deck needs to see it. Every tile must lie on poly under pSD and salicide block in the GDS, so a Magic cell and a GDS that do not belong together are refused. A cell with an rhigh (`xpolyres`) is refused, because the step adds no nSD. An rsil gets its EXTBlock from Magic and is left as it is. A cell without rppd is left byte for byte. The step reads flat cells only and refuses a Magic cell with subcells, a GDS with more than one top cell, a GDS whose top cell has another name, and files it cannot read.

### Placing results side by side

Every result of a ring, an array or a resistor names its `kind` and the gaps that its neighbours must `keep`. The kind is `nmos_ring` for a ring of p+ substrate contacts (`ringed`, `ringed_mirror` and `guardring` around NMOS), `pmos_ring` for a ring of n+ well contacts in its n-well, `caparray` and `resistor`. `keep` is a dictionary by neighbour kind, and each entry holds two least gaps in um between the two `bbox` rectangles: side by side and one above the other. `ringed` and `ringed_mirror` give `kind`, `keep` and `bbox` both in their top dictionary and in `ring`.

| Kinds | Side by side, um | One above the other, um | Rule |
|---|---|---|---|
| `nmos_ring`, `nmos_ring` | 0.22 | 0.22 | M1.e |
| `nmos_ring`, `pmos_ring` | 0.62 | 0.62 | NW.f1 |
| `nmos_ring`, `caparray` | 0 | 0 | boxes must not overlap |
| `nmos_ring`, `resistor` | 0.22 | 0.22 | M1.e |
| `pmos_ring`, `pmos_ring` | 1.8 | 1.8 | NW.b1 |
| `pmos_ring`, `caparray` | 0 | 0 | boxes must not overlap |
| `pmos_ring`, `resistor` | 0.62 | 0.62 | NW.f1 |
| `caparray`, `caparray` | 1.32 | 1.48 | TM1.b |
| `caparray`, `resistor` | 0 | 0 | boxes must not overlap |
| `resistor`, `resistor` | 0.22 | 0.22 | M1.e |

A substrate ring's box is the outer edge of its diffusion and Metal1, which is at least 0.32 um wide, so two such rings need the 0.22 um of wide Metal1 (M1.e). A resistor's box is its substrate ring. A PMOS ring's box is its n-well, which must stay 0.62 um from a p+ tie under the thick-oxide marker (NW.f1) and 1.8 um from another n-well on a different net (NW.b1). An array holds TopMetal1 0.16 um inside its box on both sides and on its top edge, and the corner pads of its ring lie 0.16 um above its bottom edge when it has one group, so two arrays need 1.64 um of TopMetal1 space (TM1.b) less 0.32 um side by side and less 0.16 um one above the other. With more groups the pads lie 2 um farther above the bottom edge for each further group, and the array keeps 1.48 um all the same. An array has nothing below Metal3 near its box, and a ring or resistor nothing on Metal3 within 0.92 um of its box, so they may touch.

The figures come from a study cell of all 32 placements, every ordered pair of kinds side by side and one above the other, drawn by the generators of commit 6c2bd8e and judged by `signoff run --only drc` on a configuration that includes `signoff/primitives.limits.toml`. At the least gaps the kit's deck and Magic's own DRC found nothing. At 5 nm less the kit's deck failed NW.f1 on the eight placements of a PMOS ring beside or above a substrate ring or resistor, NW.b1 on both placements of two PMOS rings and TM1.b on both placements of two arrays. At 0.215 um the kit's deck passes two substrate rings, because it checks M1.e as a separation between Metal1 and its own wide part, which finds nothing between two wide lines. Magic's rules flag M1.e on all eight such placements, and the kit's deck fails Act.b on them at 0.205 um. An overlap of 5 nm between an array and a ring or resistor passes both, and so do two substrate rings that touch, whose diffusion and Metal1 then join their nets. Two arrays that touch fail TM1.b, though their Metal3 buses join as well. The placing procs refuse every placement below the table.

| Proc | Returns |
|---|---|
| `least_gap A B ?AXIS?` | the least gap in um of two results side by side (`x`, the default) or one above the other (`y`), the larger of what each keeps from the other's kind |
| `gap_check A B` | the gap in um between the boxes of two placed results, and refuses one below the least gap. Boxes that are apart both ways need either gap, and overlapping boxes are judged along the way that they lie farther apart |
| `footprint GENERATOR PARAMS` | `kind`, `keep` and `bbox` of a call of `ringed`, `ringed_mirror`, `caparray` or `resistor`, without drawing it |
| `beside A GENERATOR PARAMS SIDE ?GAP?` | PARAMS moved (`left` and `y`, or `x` and `y`) so that the call's result stands GAP um, by default the least gap, to the SIDE of A (`left`, `right`, `above` or `below`), with the bottom edges aligned beside A and the left edges above or below it. A smaller gap is refused |

Place each result with `beside` before you draw it:

```
set nmos [winds::layout::ringed type sg13_hv_nmos w 0.5 l 0.45 fingers 4]
set params [winds::layout::beside $nmos ringed {type sg13_hv_pmos w 0.5 l 0.4 fingers 4} right]
set pmos [winds::layout::ringed $params]
winds::layout::gap_check $nmos $pmos      ;# 0.620
```

A refusal names both kinds, the gap, the least gap and the rule, for example `winds::layout::beside: a pmos_ring 0.615 um right of a nmos_ring is closer than their least gap of 0.620 um (rule NW.f1)`. `beside` checks only the result that you give it, so check every other neighbour with `gap_check`, as `winds_compose_test` does for every pair of its blocks. Note that the least gap of two PMOS rings holds for wells on different nets. Wells that you join in metal may stand 0.62 um apart (NW.b), but the placing procs cannot see the join and keep 1.8 um.

The planted fault `compose_gap` (`tests/faults/compose_gap.patch`) moves P3 of `winds_compose_test` 5 nm towards N2 after the cell script has checked its gaps, and remakes only that cell. In the last run of `signoff run signoff/primitives.toml` sign-off's DRC failed it on NW.f1.

## Test cells

| Cell | Contents | Area, um2 |
|---|---|---|
| `winds_pair_test` | N1, the op-amp input pair at 60 um2 of gate per device (four 5 um by 3 um fingers, two rows), in a p+ ring; N2, a small NMOS pair (four 0.5 um by 0.45 um fingers, one row), in a p+ ring; P1, a PMOS pair (four 2.5 um by 1.3 um fingers, two rows) in its n-well with an n+ ring | 1317.6 |
| `winds_guardring_test` | one NMOS in a p+ ring and one PMOS in an n+ ring, both rings at the minimum width | 78.2 |
| `winds_limits_test` | the generators at their limits: an NMOS pair at the minimum finger width and length and the fewest fingers of one row (four); a PMOS pair at its minimum size and the fewest fingers of two rows (two), with four dummies at each end; a row with odd end runs (DAAABBBD) in a ring of the maximum width; an empty n-well ring at the smallest box; a PMOS pair at the minimum size with the most fingers in one row (64), on a bulk net of its own; a 1:6 NMOS mirror in one row (ten 3.245 um by 3.065 um reference fingers) with its sources on a ring 0.875 um wide, which is an odd number of grid steps, at a margin of 9.435 um; L7, a capacitor array of four groups (1, 2, 2 and 4 units) at the smallest unit, 1.14 um by 1.145 um; L8, an array of two rows (2 and 4 units of 4 um by 6 um); L9, an array of two units at the longest side, 75 um by 1.14 um | 35664 |
| `winds_caparray_test` | two groups of 10 um by 10 um cap_cmim units at 1:4 (one unit of A, four of B) in one row, BBABB, in a ring of sixteen narrow dummy units | 2472.3 |
| `winds_caparray_integ_test` | an integrator's capacitors, 4 units of A (0.6 pF) and 16 of B (2.4 pF) of 10 um by 10 um, in four rows of BBABB, in a ring of 22 narrow dummy units | 4652.5 |
| `winds_caparray_cc_test` | one group of eight 10 um by 10 um units, about the op-amp's Miller capacitor of 1.2 pF, in two rows, in a ring of sixteen narrow dummy units | 2082.8 |
| `winds_caparray_small_test` | three groups at 4:2:1 of small 1.89 um by 8.56 um units, as in a loop filter's capacitor bank, in one row, AABCBAA, in a ring of 20 narrow dummy units | 2506.3 |
| `winds_caparray_short_test` | two groups at 1:1 of 2.79 um by 1.315 um units, in one row, BAAB, in a ring of fourteen narrow dummy units | 1045.0 |
| `winds_caparray_least_test` | three binary-weighted groups at 1:2:4 of the smallest unit, 1.14 um by 1.145 um, in one row, CCBABCC, in a ring of 20 narrow dummy units | 2277.0 |
| `winds_mirror_test` | NM, a 1:4 NMOS mirror at the size of the hand-sized tail M5 of `docs/sizing.md` (reference four 9.5 um by 1 um fingers, two rows), in a p+ ring; PM, a 1:2 PMOS mirror at the size of the hand-sized load M3 (reference four 8.5 um by 1.2 um fingers, one row), in its n-well with an n+ ring | 1492.6 |
| `winds_resistor_test` | the bias trim resistor of the hand sizing in `docs/sizing.md`: 23 rppd segments of 2 um by 7.04 um in series, 945.49 ohm each at tt with its strap, with taps after segments 8, 9, 11 and 15, in a p+ ring | 638.0 |
| `winds_mirror_current_test` | M, the 1:8 NMOS mirror that a random probe found at 2.03% at 6 mA out: six 30.36 um by 0.485 um reference fingers in one row, one dummy at each end, its sources on a net of their own, in a p+ ring 0.69 um wide at a margin of 2.3 um, drawn with `current 6.008` and so with four source tracks | 2378.3 |
| `winds_resistor_short_test` | the short-segment set of the value probe: 12 rppd segments of 5.965 um by 0.93 um in series, 53.05 ohm each at tt with its strap, with taps after segments 1, 4, 5 and 7, in a p+ ring | 369.0 |
| `winds_compose_test` | every pair of kinds at its least gap: a row of M1, a 1:2 NMOS mirror, then N2, P3, P4, R5, R6, C7, C8, N9, R10, P11 and C12, each placed by `beside` at its least gap from the one before, and C13 1.48 um above C7. The pairs hold four 0.5 um fingers a device in one row (l 0.45 um for NMOS, 0.4 um for PMOS), the mirror two 0.5 um by 0.45 um reference fingers, each resistor one rppd segment of 0.5 um by 0.5 um and each array one unit of 1.14 um by 1.145 um | 4229.1 |
| `winds_latchup_test` | B, an NMOS pair of six 16.03 um by 6.77 um fingers a device in two rows with one dummy at each row end, in a p+ ring 1.5 um wide at a margin of 4.865 um; M, a 1:3 NMOS mirror (four 11.655 um by 6.24 um reference fingers, two rows, three dummies at each row end) with its sources on a net of their own, in a p+ ring 0.695 um wide at a margin of 6.915 um. Both sets are legal sets that a random probe drew before the tie strips, with parts of their N+ active 22.5 um and 19.6 um from a tie | 10519 |

Each cell's schematic is `cells/CELL.spice`, written apart from the generators, and its layout script `cells/CELL.tcl` reads the device sizes from it. The areas are the figures of `signoff run signoff/primitives.toml`. Ports are labelled on metal in the top cell. The pair ports are `N1_D1`, `N1_D2`, `N1_G1`, `N1_G2`, `N1_S` and likewise for the other pairs. The substrate rings are `VSS`, the PMOS rings are `VDD`, and the ring of L5 is `L5_B`. The mirror ports are `NREF`, `NOUT`, `PREF` and `POUT` in `winds_mirror_test` and `L6_REF` and `L6_OUT` in `winds_limits_test`, and these mirrors' sources lie on their rings. In `winds_mirror_current_test` they are `M_REF`, `M_OUT` and `M_S` (the sources), with the ring on `VSS`. In `winds_latchup_test` the pair ports are `B_D1` to `B_S`, the mirror ports `M_REF`, `M_OUT` and `M_S` (its sources), and both rings are `VSS`. In `winds_compose_test` the ports are named by block, such as `N2_D1` to `N2_S` for a pair, `P3_B` for the ring of a PMOS pair, `M1_REF` and `M1_OUT`, `R5_A` and `R5_B` for a resistor's ends, and `C7_A_TOP`, `C7_A_BOT` and the shield `C7_S` for an array. The substrate rings and the mirror's sources are `VSS`, and the rings are joined in Metal1 below the row. The array ports are `A_TOP`, `A_BOT`, `B_TOP`, `B_BOT` and the shield `VSS` in `winds_caparray_test`, `winds_caparray_integ_test` and `winds_caparray_short_test`, the same with `C_TOP` and `C_BOT` in `winds_caparray_small_test` and `winds_caparray_least_test`, `C_TOP`, `C_BOT` and `VSS` in `winds_caparray_cc_test`, and `L7_A_TOP` to `L9_A_BOT` with the shields `L7_S`, `L8_S` and `L9_S` in `winds_limits_test`. An array's units are named by group in the schematic (`XCA1`, `XCB1` to `XCB4`, and `XCDUM1` to `XCDUM16` for the dummies), and `winds::netlist::capunits` reads the unit size, the counts, the nets and the dummies by size from those names. The schematics of the six array cells are written by `tools/caparray_schematic.tcl` from the groups and the dummies of the array's plan, and the cell script fails when the drawn dummies differ from the schematic's. A mirror's reference and output are named in the cell script (`XNMR` and `XNMA`, for example), and `winds::netlist::mirror` checks that they share the model, w and l, and that the output holds a whole multiple of the reference's fingers, and returns the unit and the ratio.

`winds_resistor_test` is sized for the bias resistor of the hand sizing's trim, R(code) = R0 + code RLSB, which `docs/sizing.md` sets to 15.12 kohm at code 8, so RLSB = 0.9448 kohm and R0 = 8 RLSB. Every segment is one RLSB, and its length is solved from the schematic's rppd at a width of 2 um, which is chosen for matching. The strap adds 0.75 ohm (0.08%) to each segment in the layout. Its ports are Metal2 pads on the chain:

| Port | Place in the chain | Designed value from RA at tt, kohm |
|---|---|---|
| `RA` | start of segment 1 | 0 |
| `T8` | after segment 8, the end of R0 | 7.5646 |
| `T9` | after segment 9 | 8.5101 |
| `T11` | after segment 11 | 10.4010 |
| `T15` | after segment 15 | 14.1830 |
| `RB` | end of segment 23 | 21.7476 |
| `VSS` | ring and substrate pin of every segment | |

The sections between neighbouring ports hold 8, 1, 2, 4 and 8 segments, the R0 and the binary steps of 1, 2, 4 and 8 RLSB of the trim.

`winds_resistor_short_test` holds the set at which the value probe found the largest error, 6.23% before the wiring was counted. Its segment's body holds 50.68 ohm and its strap 2.37 ohm, so the wiring weighs eight times more than in `winds_resistor_test`. Its ports are `RA`, `T1`, `T4`, `T5`, `T7`, `RB` and `VSS`, at 0, 53.107, 212.266, 265.320, 371.426 and 636.745 ohm from RA.

Both cells are extracted with wire resistance (`parasitics = "rc"`), so that the bench sees the straps, vias and pads. The extracted segments then carry `postsim=1`, with which the kit's model leaves 4.5 ohm um / w of each end's resistance to the extracted contacts.

## Matched wiring

The two drains of a pair must carry the same wiring capacitance, and so must the two gates, because a fully differential loop filter needs both halves alike. The library's limit is 5% between the matched nets of a primitive, taken as |Ca - Cb| / min(Ca, Cb).

`tools/matched_wiring.tcl` reads an extracted netlist and a list of net pairs, sums every capacitor on each net (to the substrate, to the ring and to every other net, the other net of the pair included), and prints each net's figure and the imbalance. Every call of `winds::layout::pair` records its two net pairs, the build writes them to `build/matched/CELL.txt`, and `tests/wiring_cells.test` judges each pair on the netlist that `signoff run` extracted. The figures below are from that test after `signoff run signoff/primitives.toml`.

| Cell | Pair | Net figures, fF | Imbalance |
|---|---|---|---|
| `winds_pair_test` | N1_D1 / N1_D2 | 17.95 / 17.95 | 0.00% |
| | N1_G1 / N1_G2 | 22.05 / 22.05 | 0.02% |
| | N2_D1 / N2_D2 | 3.75 / 3.75 | 0.07% |
| | N2_G1 / N2_G2 | 4.15 / 4.08 | 1.69% |
| | P1_D1 / P1_D2 | 11.28 / 11.28 | 0.00% |
| | P1_G1 / P1_G2 | 10.99 / 11.00 | 0.06% |
| `winds_latchup_test` | B_D1 / B_D2 | 45.30 / 45.30 | 0.00% |
| | B_G1 / B_G2 | 102.88 / 102.88 | 0.00% |
| `winds_limits_test` | L1_D1 / L1_D2 | 3.69 / 3.69 | 0.08% |
| | L1_G1 / L1_G2 | 4.09 / 4.02 | 1.66% |
| | L2_D1 / L2_D2 | 9.74 / 9.74 | 0.01% |
| | L2_G1 / L2_G2 | 6.81 / 6.82 | 0.05% |
| | L5_D1 / L5_D2 | 47.37 / 47.41 | 0.09% |
| | L5_G1 / L5_G2 | 49.46 / 51.05 | 3.23% |

Two rows balance to within rounding, because exchanging the rows and the two devices maps the layout onto itself. One row cannot be balanced that way. Device A holds both row ends, next to the dummies, and one gate track lies nearer the devices than the other, so the gates of a row differ by a few percent. The bulk tracks around the gate tracks keep this difference below the limit, and they add wiring capacitance to the gates (N2 rises from 1.8 fF to 4.1 fF a gate). Where gate capacitance matters more than the last percent of matching, use two rows.

## Mirror ratio

The `mirror` bench (`benches/mirror.spice`) feeds each mirror of `winds_mirror_test` the current of its hand-sized device at tt in `docs/sizing.md`, 39 uA for the NMOS mirror at the tail M5 and 19.5 uA for the PMOS mirror at the load M3, and the 1:8 mirror of `winds_mirror_current_test` 751 uA, 6 mA out. A unity-gain source holds each output drain at the voltage of its reference drain. The bench prints `ratio_error_pct` once for each mirror, the magnitude of Iout / (N Iref) - 1 in percent, and sign-off judges all three against the row `mirror_ratio` (at most 1.0%). The cells are extracted with wire resistance (`parasitics = "rc"` in `signoff/primitives.toml`), because the IR drop in the sources is the systematic error that the layout adds. The figures below are from `signoff run signoff/primitives.toml` on the extracted netlists.

| Corner | NMOS 1:4 error, % | NMOS VDS, V | PMOS 1:2 error, % | PMOS VSD, V | NMOS 1:8 error, % | NMOS 1:8 VDS, V |
|---|---|---|---|---|---|---|
| tt | 0.075 | 0.746 | 0.028 | 0.847 | 0.659 | 0.823 |
| ss_hot | 0.063 | 0.727 | 0.023 | 0.812 | 0.549 | 0.849 |
| ff_cold | 0.084 | 0.732 | 0.032 | 0.837 | 0.746 | 0.778 |

On the schematic all three errors are below 1e-9 %, so the whole error comes from the extracted wiring. The row is judged without mismatch samples. `tests/mirror_bench.test` runs the same deck on the schematic with one output resized: an NMOS output 5% narrower reads 4.86% (hand 5.0%, since the drain current follows W at equal gate and drain voltages), a PMOS output 2% wider reads 1.98% (hand 2.0%), and the 1:8 output one finger short reads 2.083% (hand 1/48).

## Capacitor ratio

The `caparray` bench (`benches/caparray.spice`) instantiates every array cell. It holds each top plate at half the supply through a source that reads its current, as on an integrator's virtual ground, and drives one bottom plate of each array at a time with 1 V at 1 MHz. Each top plate's current gives its group's capacitance, and the current in the other top plate gives the coupling from the driven group. A third run drives the first group's top plate and reads the coupling between the two top plates in the other. The bench prints `ratio_error_pct` once for each array, and sign-off judges every value against the row `cap_ratio` (at most 0.5%):

| Array | `ratio_error_pct` |
|---|---|
| `winds_caparray_test` | magnitude of C(B) / (4 C(A)) - 1, in percent |
| `winds_caparray_integ_test` | magnitude of C(B) / (4 C(A)) - 1 |
| `winds_caparray_cc_test` | magnitude of C / (8 C(unit)) - 1, against one kit cap_cmim of the same size in the deck, so that all the wiring between the plates counts |
| `winds_caparray_small_test` | magnitude of C(A) / (2 C(B)) - 1, C(A) / (4 C(C)) - 1 and C(B) / (2 C(C)) - 1, three values |
| `winds_caparray_least_test` | magnitude of 2 C(A) / C(B) - 1, 4 C(A) / C(C) - 1 and 2 C(B) / C(C) - 1 |
| `winds_caparray_short_test` | magnitude of C(B) / C(A) - 1 |

For every array of two or more groups the bench also prints `NAME_coupling_pct` (`test`, `integ`, `small`, `least` and `short`), the largest coupling between two groups as a percentage of the smaller of the two: a top plate's current from the other group's bottom plate, in both directions, or from the other top plate. No row of the specification reads them. `tools/caparray_coupling.tcl` finds every such array among the cells of `signoff/primitives.toml`, reads its figure from the bench's logs of the last sign-off run at every corner and fails above 0.1%, and `tests/caparray_coupling.test` runs it after sign-off in `make test`.

The figures below are from `signoff run signoff/primitives.toml` on the extracted netlists, at commit a10d34e. The small-unit arrays are in the next section.

| Corner | Test array C(A) / C(B), fF | Ratio error, % | Integrator C(A) / C(B), fF | Ratio error, % | Coupling, % | Miller array C, fF | Error against 8 units, % |
|---|---|---|---|---|---|---|---|
| tt | 151.867 / 607.473 | 0.0009 | 607.281 / 2429.16 | 0.0013 | 0.0000 | 1214.70 | 0.157 |
| ss_hot | 166.929 / 667.721 | 0.0008 | 667.529 / 2670.15 | 0.0012 | 0.0000 | 1335.20 | 0.143 |
| ff_cold | 136.835 / 547.346 | 0.0010 | 547.155 / 2188.65 | 0.0014 | 0.0000 | 1094.45 | 0.174 |

On the schematic a unit holds 151.6 fF (1.5 fF/um2 of area and 0.04 fF/um of edge), and every error is below 1e-12 %. Extraction adds about 0.22 fF between the plates of each unit (0.88 fF on the integrator's A, 3.56 fF on its B, 1.90 fF on the Miller array at tt), mostly the fringe of the TopMetal1 islands onto the edge of the unit's Metal5 plate. It is the same for every unit, so it leaves the ratios alone and shows only in the Miller array's error. With the islands 0.52 um inside the MIM, the least inset that TM1.b allows, it was 5.03 fF on the Miller array (0.41% at tt, 0.46% at ff_cold), at 1.0 um 3.26 fF and at 1.6 um 1.99 fF (`signoff extract signoff/primitives.toml winds_caparray_cc_test`, each inset drawn in turn, when a group's columns still shared one plate). The couplings between the groups are below 1e-9% of the smaller group. Before every column had its own plate (commit 73cb453) the two top plates of a two-group array coupled by 0.008 fF, and the ratio errors were 0.0057% and 0.0071% at ff_cold.

### Small units

A loop filter's unit capacitors are often a few um across, and then the wiring between the plates weighs far more against the unit. When a group's neighbouring columns shared one Metal5 plate, the islands of that group's units saw the bare plate between them, while a column standing alone saw only its own plate's edge. In the array of 1.89 um by 8.56 um units (AABCBAA) this put 0.477 fF of wiring on each unit of A against 0.319 fF on B and C, and the ratio missed by 0.62%. The top plates of two groups of 2.79 um by 1.315 um units (BAAB) also coupled by 0.0267 fF, 0.22% of a group, where a riser's end faced the next group's bus and an outer group's riser faced an inner group's bus end. Both arrays are now test cells, with a third at the smallest unit, and the figures below are from `signoff run signoff/primitives.toml` at commit a10d34e:

| Corner | Small C(A) / C(B) / C(C), fF | Ratio error, % | Least C(A) / C(B) / C(C), fF | Ratio error, % | Short C(A) / C(B), fF | Ratio error, % |
|---|---|---|---|---|---|---|
| tt | 101.689 / 50.845 / 25.422 | 0.00002 | 2.4028 / 4.8052 / 9.6103 | 0.0094 | 12.2932 / 12.2923 | 0.0075 |
| ss_hot | 111.437 / 55.719 / 27.859 | 0.00002 | 2.5995 / 5.1985 / 10.397 | 0.0087 | 13.3986 / 13.3977 | 0.0069 |
| ff_cold | 91.961 / 45.981 / 22.990 | 0.00002 | 2.2066 / 4.4127 / 8.8253 | 0.0102 | 11.1901 / 11.1892 | 0.0082 |

The ratio error is the largest of an array's pairs. In all three the largest coupling between two groups is below 1e-8% of the smaller group, against the bound of 0.1%. Every column of the small array carries 0.319 fF of wiring between its plates. Before the bottom-plate buses were moved 8 um below the units (sign-off run at commit 883413a), the short array's groups differed by 0.0098 fF (0.080% at tt), and its bottom plates coupled into the other group's top plate by up to 0.0074 fF (0.066% at ff_cold). That coupling came to about 0.003 fF for each column of the top plate's group, whatever the unit size, so at the smallest unit it would have passed the bound.

`tests/caparray_bench.test` runs the same deck on the schematics against hand values: a unit of A drawn 1% wider reads 0.9849% (hand 0.9849%), B short of one unit 25%, the integrator's B short of one unit 6.25%, the Miller array short of one unit 12.5%, and 6.064 fF (0.5%) of wiring between its plates 0.5%. A 1 fF and a 2 fF capacitor from one group's bottom plate to the other's top plate read 1 fF and 2 fF in the cross figures, leave the ratio unchanged, and give the larger in the coupling figure in either order, and 0.5 fF between the integrator's top plates reads 0.0825% (hand 0.08245%).

### Active share

The share of the cell's bounding box that holds active MIM, before the compact layout (the generator of commit e171f69, from `caparray_plan`'s extent), with the columns of a group on one shared plate (commit 4e0eb79) and with a plate and the same gap for every column and the buses 8 um below the units (commit a10d34e):

| Array | Groups | Unit, um | e171f69: area, um2 | Share | 4e0eb79: area, um2 | Share | a10d34e: area, um2 | Share |
|---|---|---|---|---|---|---|---|---|
| `winds_caparray_test` | A 1, B 4 | 10 by 10 | 5751.1 | 8.7% | 2310.7 | 21.6% | 2472.3 | 20.2% |
| `winds_caparray_integ_test` | A 4, B 16 | 10 by 10 | 9890.7 | 20.2% | 4348.5 | 46.0% | 4652.5 | 43.0% |
| `winds_caparray_cc_test` | C 8 | 10 by 10 | 4969.2 | 16.1% | 1831.6 | 43.7% | 2082.8 | 38.4% |
| `winds_caparray_small_test` | A 4, B 2, C 1 | 1.89 by 8.56 | | | 2155.1 | 5.3% | 2506.3 | 4.5% |
| `winds_caparray_short_test` | A 2, B 2 | 2.79 by 1.315 | | | 825.0 | 1.8% | 1045.0 | 1.4% |
| `winds_caparray_least_test` | A 1, B 2, C 4 | 1.14 by 1.145 | | | | | 2277.0 | 0.40% |
| `winds_limits_test` L7 | A 1, B 2, C 2, D 4 | 1.14 by 1.145 | 4132.0 | 0.28% | 2984.0 | 0.39% | 3593.8 | 0.33% |
| `winds_limits_test` L8 | A 2, B 4, two rows | 4 by 6 | 2240.2 | 6.4% | 1051.6 | 13.7% | 1075.8 | 13.4% |
| `winds_limits_test` L9 | A 2 | 75 by 1.14 | 6363.6 | 2.7% | 1782.1 | 9.6% | 1782.1 | 9.6% |

The areas of the array cells are the `area_um2` figures of `signoff run signoff/primitives.toml` (the 4e0eb79 figures of the small and short arrays are from a sign-off run of that commit's generator with the two cells added, before the generator changed), and the shares of the first six are its goals `caparray_test_share_pct`, `caparray_integ_share_pct` (at least 30), `caparray_cc_share_pct` (at least 25), `caparray_small_share_pct`, `caparray_short_share_pct` and `caparray_least_share_pct`. The shares of L7 to L9, which share one cell with other structures, are `caparray_plan`'s, which `make layouts` prints with each array. `tests/caparray_params.test` compares the integrator's plan with a hand layout: 68.56 um by 67.86 um, 42.99%.

Equal wiring costs area at small units. A plate and a full gap for every column cost the small array 16% of its area (its share falls from 5.3% to 4.5%), because below 5.16 um of width every column pitch becomes 8.0 um where one group's columns stood 4.0 um apart. The short array also takes the 3.24 um drop of its buses, and together they cost it 27% (1.8% to 1.4%). At 10 um units the column gap grows only from 0.6 um to 2.84 um, and the integrator's array loses 3 points of share. Arrays of one group (L9) are unchanged.

Small units stay below a few percent, because each unit still needs a TopMetal1 island of 1.9 um for its TopVia2, and the bus stack above the ring is the same for any unit size. The 1.14 um rows of L9 stand 2.4 um apart for the same reason.

The planted fault `cap_spacing` in `signoff/primitives.toml` (`tests/faults/cap_spacing.patch`) draws the lowest unit of the second column 0.1 um to the left, 0.5 um from the unit beside it in the first column, below the kit's MIM space of 0.6 um, and remakes only `winds_caparray_test`. Sign-off's DRC must fail, and in the last run of `signoff run signoff/primitives.toml` it failed on MIM.b.

## Resistor value

The `resistor` bench (`benches/resistor.spice`) forces 10 uA from RA to RB of both `winds_resistor_test` and `winds_resistor_short_test`, with RB and VSS at ground and the taps open, and reads the resistance of each section between neighbouring ports and of the whole from the voltages at one operating point. At 10 uA the long resistor holds 0.22 V and the short one 6.4 mV. It prints `error_pct` once for each of the twelve values, the magnitude of the error against the designed value in percent, wiring included. Sign-off runs only a bench that a row reads, so one deck holds both cells, and the row `resistor_value` (at most 2.0%) judges all twelve, at tt only, because the kit's resistor corners move the sheet resistance on purpose.

The designed values and the lines that measure each section are written by `tclsh tools/resistor_values.tcl` from the generator's values and the sizes in the schematics, and `tests/resistor_value.test` fails when they are out of date. Run the tool after you change a schematic or the generator.

The figures below are from `signoff sim signoff/primitives.toml resistor --corner CORNER` on the netlists extracted with wire resistance.

| Corner | RA to T8 | T8 to T9 | T9 to T11 | T11 to T15 | T15 to RB | RA to RB |
|---|---|---|---|---|---|---|
| tt, kohm | 7.5646 | 0.94549 | 1.8910 | 3.7820 | 7.5646 | 21.748 |
| tt, error % | 0.00056 | 0.00046 | 0.00043 | 0.00041 | 0.00052 | 0.00051 |
| ss_hot, error % | 11.49 | 11.49 | 11.49 | 11.49 | 11.49 | 11.49 |
| ff_cold, error % | 10.25 | 10.25 | 10.25 | 10.25 | 10.25 | 10.25 |

| Corner | RA to T1 | T1 to T4 | T4 to T5 | T5 to T7 | T7 to RB | RA to RB |
|---|---|---|---|---|---|---|
| tt, ohm | 53.118 | 159.15 | 53.051 | 106.11 | 265.33 | 636.75 |
| tt, error % | 0.0207 | 0.0058 | 0.0045 | 0.0009 | 0.0027 | 0.0009 |
| ss_hot, error % | 7.56 | 7.54 | 7.55 | 7.55 | 7.55 | 7.55 |
| ff_cold, error % | 7.03 | 7.06 | 7.06 | 7.06 | 7.05 | 7.05 |

Before the wiring was counted and the end pads were filled with vias, `winds_resistor_test` read 0.242% in its end sections and the probe's short set 6.23% in the whole. At ss_hot the sheet resistance is 286 ohm per square at 125 C, and at ff_cold 234 ohm per square at -40 C. The short cell moves less for two reasons. The kit's model moves the heads' end resistance less than the sheet, so that one segment of the short set alone reads 7.9% more at ss_hot where one of the long set reads 11.6% more (`resistor-corner-body` in `tests/resistor_value.test`). The extracted wiring, 4.5% of the short segment, has the same value at every corner. Sign-off does not judge these two corners.

On the schematic every section reads the share of the straps and pads that the schematic leaves out, 0.08% in `winds_resistor_test` and 1.63 to 1.73% in `winds_resistor_short_test`, each as `tests/resistor_value.test` calculates it by hand. One segment made 5% longer reads 4.732% in the one-segment section T8 to T9 and 0.514% in the eight-segment section T15 to RB, both as calculated by hand from the 45.50 ohm that it adds.

### Resistor sweep

`tests/resistor_sweep.test` runs `tclsh tools/resistor_sweep.tcl` on the sets of `tests/cases/resistor_sweep/sets.txt`: both width limits, both length limits, and 1, 2 and 64 segments, with taps at both ends of the chain, and the probe's short set. The tool draws every set in Magic with `tools/resistor_draw.tcl`, adds EXTBlock, writes each chain's schematic, extracts with wire resistance by `signoff extract` in a run folder of its own, forces 10 uA from A to B at tt and compares every section with the generator's values. Each set is a test case and passes when every section lies within 2%. In the last run all thirteen passed:

| Set | w, um | l, um | Segments | Taps | Whole, ohm | Worst section error, % |
|---|---|---|---|---|---|---|
| `rs_narrow_short_1` | 0.5 | 0.5 | 1 | none | 410.49 | 0.016 |
| `rs_wide_short_1` | 10 | 0.5 | 1 | none | 20.707 | 0.197 |
| `rs_narrow_long_1` | 0.5 | 50 | 1 | none | 25547 | 0.0002 |
| `rs_wide_long_1` | 10 | 50 | 1 | none | 1306.2 | 0.003 |
| `rs_narrow_short_2` | 0.5 | 0.5 | 2 | 1 | 816.53 | 0.011 |
| `rs_wide_short_2` | 10 | 0.5 | 2 | 1 | 41.708 | 0.122 |
| `rs_narrow_long_2` | 0.5 | 50 | 2 | 1 | 51090 | 0.0002 |
| `rs_wide_long_2` | 10 | 50 | 2 | 1 | 2612.6 | 0.002 |
| `rs_narrow_short_64` | 0.5 | 0.5 | 64 | 1, 63 | 25991 | 0.020 |
| `rs_wide_short_64` | 10 | 0.5 | 64 | 1, 63 | 1344.1 | 0.402 |
| `rs_narrow_long_64` | 0.5 | 50 | 64 | 1, 63 | 1634780 | 0.005 |
| `rs_wide_long_64` | 10 | 50 | 64 | 1, 63 | 83614 | 0.006 |
| `rs_probe_short` | 5.965 | 0.93 | 12 | 1, 4, 5, 7 | 636.75 | 0.021 |

The largest error is that of the widest and shortest segment, whose 21.09 ohm hold 2.01 ohm of strap. Its section T1 to T63 reads 5.26 ohm below the designed 1307.66 ohm, about 0.085 ohm for each of its 62 straps, so Magic's extraction puts a little less into a 10 um strap than the generator's third of the head's length. A set that misses 2% would stay in the list as `winds:miss:resistor-sweep-NAME` with its figure.

## Guard-ring check

Every device of a matched structure must stand inside a closed guard ring of the matching kind, NMOS inside p+ substrate contacts and PMOS inside n+ well contacts. `tools/guard_ring.tcl` checks this on a flat `.mag` cell in plain tclsh. A ring counts as closed only where its tie diffusion is continuous and Metal1 covers it, so a gap bridged in Metal1 alone is open, and so is a corner where two pieces only touch. A closed ring must also hold a tie contact on each of its four sides, which are found relative to the ring's inner edge, and a ring without one fails with the sides it lacks. `docs/guard_ring.md` gives the rule with its reason, the messages and what the check leaves out.

```
make ring     # checks winds_pair_test, winds_guardring_test, winds_limits_test and winds_mirror_test
```

`tests/guard_ring_cells.test` runs the same check on the four cells in `make test`. Each cell takes under 0.6 s, the limits cell being the slowest. The planted fault `ring_cut` in `signoff/primitives.toml` opens every ring that `winds::layout::guardring` draws (`tests/faults/ring_cut.patch`), remakes the layouts, and expects `make ring` to fail with `ring open`. In the last run of `signoff run signoff/primitives.toml --only faults` it reported one open ring around each of the twelve structures of the four cells.

## Latch-up ties

Rule LU.b of the kit requires every part of N+ active outside an n-well to lie within 20 um of a p+ substrate tie, and LU.a requires the same of P+ active in an n-well and an n+ well tie. The generators place their ties so that a call either meets both rules or is refused before anything is drawn.

A ring's sides run the whole length of its box, and a two-row pair or mirror holds a tie strip between its rows that spans both rows. The distance of a point of a row to a tie is then the lesser of its distance across to the ring's left or right side and its distance up or down to the nearest of the ring's lower side, the strip and the ring's upper side. `winds::layout::tie_reach` takes the largest such distance over every row, which is exact for these ties, and `ringed`, `ringed_mirror` and `guardring` refuse a call that would pass 20 um. The refusal names the rule, the point, the distance and what to change, for example:

    winds::layout::ringed: rule LU.a: P+ active in the n-well at (87.450, 16.098) um would lie 21.363 um from the nearest n+ well tie, above the limit of 20 um; take a smaller w or margin

For rows longer than about 40 um the ring's sides are too far away to help, and the limit becomes one on the finger width and the margin. Below a row's diffusion the ring lies 1.05 um, 0.6 um for each further gate track and the margin away. Above it the ring lies 0.6 um for each source and drain track, 0.15 um and the margin away, and the strip of two rows 2.14 um away. The middle of a finger reaches half the sum of the finger width and both distances, which gives these ranges:

| Generator | One row | Two rows |
|---|---|---|
| `ringed` | w + 2 margin at most 34.6 um | w + margin at most 36.21 um |
| `ringed_mirror` | w + 2 margin at most 37.0 um | w + margin at most 36.81 um |

A shorter row is also served by the ring's sides, so `ringed` takes w = 50 um in one row of eight 1 um fingers (13.17 um). `tests/latchup_ties.test` holds each of these limits and a case 5 nm past it.

### The own measurement

`tools/latchup.py FILE.gds ...` measures both rules on the finished GDS, apart from the generators' plan. It reads Activ, pSD, NWell and Cont. N+ active is Activ without pSD, and a substrate tie is Activ with pSD outside the n-well that holds a contact. For LU.a it takes each n-well on its own, with the P+ active in it and the n+ ties in the same well whose contacts lie inside it. It then finds the point of the active farthest from every tie by branch and bound: a rectangle whose centre lies at distance d holds no point farther than d plus half its diagonal, so rectangles that cannot beat the best centre found are dropped and the rest are halved, down to 1 nm. The figure is the distance of a real point of the active, at most 1 nm short of the largest, and it passes up to 20.000 um. Distances are straight lines, which inside the rectangular wells of these cells is the distance within the well that the rule means.

For each top cell the script prints one line per rule:

    winds_pair_test LU.b distance_um = 4.695 at (13.341, 12.155) limit 20.0 ok
    winds_caparray_test LU.a none (no P+ active in an n-well)

It exits with 0 when every rule holds, 1 when a distance passes 20 um or active has no tie at all, and 2 when it cannot measure. It refuses a layer that is not in the kit's layer table, a layer that changes what is a well or an implant and is not modelled (nSD.block, PWell.block, DigiSub, nBuLay), a shape on a measured layer that is not Manhattan, and a file it cannot read. A tie counts whole once it holds one contact. How far tie active may run past its contacts is rule LU.d1, which the script does not measure.

The kit's KLayout deck checks LU.b on whole shapes. It keeps an N+ shape when any part of it touches the enlarged ties, so a large shape that lies partly farther than 20 um passes. The own script measures every part, and `make test` runs it on every built cell through `tests/latchup_cells.test`, after sign-off.

| Cell | LU.b before, um | LU.b after, um | LU.a before, um | LU.a after, um |
|---|---|---|---|---|
| `winds_pair_test` | 7.249 | 4.695 | 4.749 | 3.445 |
| `winds_mirror_test` | 10.529 | 6.645 | 6.350 | 6.350 |
| `winds_limits_test` | 12.557 | 12.557 | 3.449 | 3.449 |
| `winds_guardring_test` | 1.165 | 1.165 | 1.165 | 1.165 |
| `winds_latchup_test` | 22.545 (planned, without the strip) | 12.342 | none | none |
| `winds_caparray_test` | none | none | none | none |
| `winds_caparray_integ_test` | not built | none | not built | none |
| `winds_caparray_cc_test` | not built | none | not built | none |
| `winds_resistor_test` | none | none | none | none |

The before figures are the script's on the cells built at commit 9779aee, before the strips, and the after figures are those of `tests/latchup_cells.test` in the run of this change. `winds_latchup_test` did not exist before. Its figure without the strip is the plan's, which `tests/latchup_ties.test` holds. The largest distance in `winds_limits_test` is that of L6, a one-row mirror at a margin of 9.435 um, and in `winds_mirror_test` that of PM, a one-row mirror.

`tests/latchup_measure.test` compares the script with a hand calculation: an N+ square from (0, 0) to (4, 4) um and a tie from (10, 10) to (11, 11) um are sqrt(10^2 + 10^2) = 14.142 um apart at the square's far corner, and the script gives 14.141 um. `tests/latchup_plan.test` draws seven ringed sets in Magic and compares the planned distance with the measured one:

| Set | Hand calculation, um | Planned, um | Measured, um |
|---|---|---|---|
| pair B, two rows, w 16.03, margin 4.865 | (16.03 + 1.65 + 4.865 + 2.14) / 2 = 12.3425 | 12.343 | 12.342 |
| mirror M, two rows, w 11.655, margin 6.915 | (11.655 + 1.05 + 6.915 + 2.14) / 2 = 10.880 | 10.880 | 10.880 |
| NMOS pair, one row of 64 fingers, w 20, margin 3 | (20 + 2.85 + 2.55 + 2 x 3) / 2 = 15.700 | 15.700 | 15.700 |
| PMOS pair, two rows of 64 fingers, w 30, margin 2 | (30 + 1.65 + 2 + 2.14) / 2 = 17.895 | 17.895 | 17.895 |
| NMOS pair, one row of eight fingers, w 50 | half the inner width, 12.57 + 0.6 = 13.170 | 13.170 | 13.170 |
| NMOS mirror, one row, w 30, margin 1 | (30 + 2.05 + 2.95) / 2 = 17.500 | 17.500 | 17.500 |
| NMOS pair, two rows, w 35.61, margin 0.6 | (35.61 + 2.25 + 2.14) / 2 = 20.000 | 20.000 | 20.000 |

The figures are those of the run of this change.

## Hand sizing

`winds::sizing` (`winds/sizing.tcl`) sizes the two-stage Miller op-amp by the nine square-law steps of section III of "Design of Miller Compensated Two-Stage Operational Amplifier for Data Converter Applications" and the constant-gm bias of its section IV, with an offset step, the replica bias of the nulling device, a current table at every corner and a bias-matching step added. The bias-matching step estimates the spread of both slew edges after the trim from the gate areas and the kit's hv mismatch coefficients: the code step, the replica M9 against M7 (which moves R(M8), GBW against gm1 and the phase margin), the VT of M10, M11, M8 and M6, and M7 against M5. It sizes the replica and the length of the NMOS bias against the code step, and reports the slew margin that the currents need for the mean less 3 sigma to hold 20 V/us with 10% to spare. It runs in plain tclsh. The own design's targets and choices (Cc, lengths, margins) are in `winds/opamp_inputs.tcl`, and its process parameters in `winds/process.tcl`, which `tools/process_params.tcl` extracts from the kit's models with ngspice.

```
make process  # extracts K, VT, Cgg and lambda at the corners and lengths of the design
make sizing   # writes docs/sizing.md from the sizing
```

`docs/sizing.md` holds the steps side by side for the paper's worked example and the own design, the bias, the currents at every corner, the offset estimate and the bias matching, and then the tuned sizes of the schematic beside the hand ones, with the schematic's figures at every corner.

## The op-amp

`winds_opamp` is the two-stage Miller op-amp of the reference paper's Fig. 1 and Fig. 2 on one 3.3 V supply into 5 pF, drawn in `xschem/winds_opamp.sch` with its symbol `xschem/winds_opamp.sym`. The schematic is the one place where its sizes are written. The layout is not drawn yet, so sign-off judges every row on the schematic.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.3 V, ground and substrate |
| INP, INN | input | common mode VDD/2 in the benches, and the calibrated code depends on it, so calibrate at your circuit's common mode |
| OUT | output | drives 5 pF |
| TRIM0 to TRIM3 | input | bias trim code, TRIM0 the LSB, high is VDD |

| Part | Devices |
|---|---|
| first stage | M1, M2 NMOS input pair, M3, M4 PMOS mirror load, M5 tail |
| second stage | M6 PMOS driver, M7 NMOS sink, Cc of eight 10 um by 10 um cap_cmim units |
| nulling resistor | M8, a PMOS in triode in series with Cc, its gate set by the replica M9 to M11 at 1/12 of the second stage |
| bias | constant-gm loop of M16 and M17, (W/L)16 = 4 (W/L)17, with M12 and M13 as its PMOS mirror and M14 and M15 as cascodes |
| trim | R(code) = R0 + code RLSB of 23 rppd segments, R0 = 8 RLSB, switches MT0 to MT3 driven through inverters |
| start-up | MS1 to MS3, which force current into the loop while it is off and turn themselves off |

`docs/sizing.md` gives the sizes and the reasons for them, and `docs/trim.md` the trim, the calibration at every corner and the hand check of the bit order.

### Benches

Each bench is an xschem schematic in CACE template form in `xschem/bench/`. Its conditions are written `CACE{vdd}`, `CACE{cload}` and `CACE{tramp}`, and `tools/bench_deck.tcl` turns them into the sign-off parameters `{vdd}`, `{cload}` and `{tramp}`, drops the lines that load models and the cell, and refuses any other placeholder. Every deck runs one thread and prints its figures as `name = number`.

| Bench | What it does | Figures |
|---|---|---|
| `loop` | loop gain in unity gain through a probe `Vprobe` between OUT and INN, a gate, so the operating point stays put, trim applied | `gain_db` (at 1 Hz), `gbw_mhz`, `pm_deg`, `idd_ua`, `trim_code`, `gbw8_mhz` |
| `slew` | a 1 V step around mid-supply in unity gain, edges timed between 0.3 V below and above mid-supply, trim applied | `sr_rise_vus`, `sr_fall_vus`, `sr_vus` (the smaller) |
| `offset` | operating point in unity gain at code 8 | `vos_mv` |
| `startup` | VDD ramps from 0 in `{tramp}`, and the supply current 20 us later is compared with the operating point at full VDD. A second case releases the bias loop from zero current at full VDD and compares the supply current 20 us after the release. | `settle_error_pct` (the ramp, then the release), `release_error_pct`, `idd_op_ua`, `idd_settled_ua`, `idd_release_ua`, `idd_held_ua` |

The start-up bench reads the supply current as the bias current, because every branch mirrors the bias. A VDD ramp from 0 alone cannot show a missing start-up, because the PMOS gates start at 0 V and turn the loop on while VDD rises. The release case therefore sets the parameter `release` to 1 with `alterparam` and `reset`, so that VDD starts at its full value, and holds the loop's gates at their zero-current levels at t = 0 with initial conditions: p1 and p2 at VDD, nb at VSS. Node x of the start-up is left to the initial operating point, which puts it where MS3 pulls it, because the copy of the fault `startup_cut` has no node x. With `release` at 0 the same initial conditions are all 0 V, where the ramp puts these nodes anyway, so the operating point and the ramp case read the same figures as without them, to every printed digit. The release is integrated with Gear, because the trapezoidal rule left the supply current 0.4% to 0.6% off 20 us after the release at tt, by an amount that changed with the time step. The run stops with an error when the supply current at the release (`idd_held_ua`) exceeds 1% of the operating point, so a loop that was not held off cannot pass. Both errors are printed as `settle_error_pct`, and the `startup` row judges each of them.

The `loop` and `slew` benches include the calibration `xschem/bench/calibration.spice`. It measures GBW at code 8 and computes code = 16 (GBW(8) / 25 MHz)^(1/p) - 8, which inverts GBW ~ R^-p with the drawn ratio R(code)/R(8) = (8 + code)/16. It then rounds the code (a half step up), clamps it to 0 to 15, applies it with `alterparam` and `reset`, and stops the run with an error when the loop gain does not cross 0 dB. The power p (`cal_power`, 0.68), R0 (`cal_r0`) and the target (`cal_target`) are set only in that file, and `tools/trim_report.tcl` and the tests read them from there. Note that `meas` keeps seven digits of GBW(8), so the computed code can be off by up to about 2e-5 and a part exactly on a half step may round either way.

GBW follows R to a power well below 1, because the input pair sits in moderate inversion and the nulling zero lifts the crossing. `tests/trim_power.test` runs the loop gain of the schematic at fixed codes with the kit's models as sign-off loads them, and reports the power log(GBW(a)/GBW(b)) / log(R(b)/R(a)) of each pair of codes. In its run on the current schematic it measured:

| Corner | 0 to 4 | 4 to 8 | 8 to 12 | 12 to 15 | 1 to 8 | 0 to 15 |
|---|---|---|---|---|---|---|
| tt | 0.704 | 0.700 | 0.676 | 0.653 | 0.707 | 0.690 |
| ss_hot | 0.659 | 0.706 | 0.689 | 0.664 | 0.699 | 0.679 |
| ff_cold | 0.683 | 0.669 | 0.644 | 0.621 | 0.679 | 0.663 |

The test fails when `cal_power` lies more than 0.05 outside the powers of a corner, so the old law, a power of 1, fails at every corner. A power 0.05 off moves the landing of a correct part by up to 3.3% (0.83 MHz) beyond the rounding, over GBW(8) from 16 to 33 MHz, which holds every GBW(8) of the record. The same run compares the calibration's landing in the record with the landing that the measured power gives at the law's code, within 1%: 24.93 against 25.00 MHz at tt (code 6), 25.09 against 25.13 MHz at ss_hot (code 2) and 25.56 against 25.62 MHz at ff_cold (code 11).

### Sign-off

`signoff/opamp.toml` names the cell with `layout = ""` and its netlisted schematic, the four benches, the faults and one goal. Each binding row is judged as `ROW/schematic` at the three corners, the offset on 40 fixed-seed mismatch samples at tt, and GBW, the phase margin and the slew rate also on 40 fixed-seed mismatch samples at each corner, every sample calibrated as a part would be. The figures below are those of `signoff run signoff/opamp.toml` on the schematic of this change, kept in `docs/opamp_values.csv` by `make opamp-record`, which also rewrites `docs/sizing.md` and `docs/trim.md` from them.

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| DC gain, dB | 75.47 | 74.51 | 75.14 | at least 66 |
| GBW, MHz | 25.00 | 25.13 | 25.62 | 20 to 30 |
| Phase margin, deg | 76.7 | 80.4 | 71.5 | at least 60 |
| Slew rate, V/us | 28.70 | 39.97 | 24.82 | at least 20 |
| Supply current, uA | 353.7 | 528.5 | 290.7 | at most 600 |
| Start-up error, %, largest of the two ramps and the release | 6.8e-6 | 1.4e-4 | 8.1e-6 | at most 5 |
| GBW over mismatch, mean -/+ 3 sigma, MHz | 23.91 to 26.49 | 23.82 to 27.04 | 24.28 to 26.17 | 20 to 30 |
| Phase margin over mismatch, mean - 3 sigma, deg | 72.95 | 77.75 | 66.79 | at least 60 |
| Slew rate over mismatch, mean - 3 sigma, V/us | 24.72 | 35.46 | 21.48 | at least 20 |
| Trim code | 6 | 2 | 11 | |
| Figure of merit GBW CL / Idd, MHz pF/mA | 353 | 238 | 441 | |

Every row at the corners holds at least 10% of margin, the least being the supply current at ss_hot (11.9%). The slew rate fails 20 V/us with ss transistors and bcs resistors and capacitors at -40 C and 3.0 V, when the step lies about a 1.65 V common mode and the code is calibrated there, a crossing of the ranges that the benches do not run. The rows over mismatch hold at least 5%: GBW 9.9% at ss_hot, the phase margin 11.3% and the slew rate 7.4%, both at ff_cold. The slew rate over mismatch is the row that sets the currents, and the supply current at ss_hot bounds them, so the slew rate does not reach 10% over mismatch. The offset of 40 samples at tt gives -3.56 and 4.69 mV for the mean minus and plus 3 sigma, against plus and minus 6 mV. The worst-case figure of merit, the lowest GBW over the highest supply current, is 237 MHz pF/mA, against 347 MHz pF/mA before the rows over mismatch were held (`docs/sizing.md` gives what it cost). A goal sees only the figure of each row nearest its limit, so the configuration records `fom_floor_mhz_pf_per_ma`, 20 MHz times 5 pF over the highest supply current (189.2), the figure of merit that the GBW row guarantees. The run took 3 min 22 s with its faults on this machine's 8 cores. Note that the supply current is judged at the corners only. Over the 40 calibrated samples at ss_hot it reached 579.8 uA, 3.4% below the limit.

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| `m6_shrink` | M6 cut to 12 of its 48 fingers | `spec:phase_margin/schematic` | caught, -18.3 deg at tt |
| `trim_reversed` | TRIM0 and TRIM3, and TRIM1 and TRIM2, exchanged at the inverters | `spec:gbw/schematic` | caught at tt, 17.83 MHz |
| `startup_cut` | MS1 to MS3 deleted | `spec:startup/schematic` | caught at every corner, 100% after the release |

Without its start-up the loop still starts during both VDD ramps in simulation, because its currents grow from subthreshold conduction while VDD rises. Released from zero current at full VDD, it stays off at every corner. The figures below are those of the same run of `signoff run signoff/opamp.toml`, the full circuit from its `spec` group and the cut copy from its `faults` group. The release case prints the same figures in the runs of both ramps.

| Corner | Full circuit, ramp error, 1 us and 100 us, % | Full circuit, release error, % | Cut copy, release error, % | Cut copy, current 20 us after the release |
|---|---|---|---|---|
| tt | 6.8e-6 and 6.8e-6 | 6.8e-6 | 100 | 14 pA |
| ss_hot | 1.4e-4 and 7.1e-6 | 7.1e-6 | 99.9996 | 1.3 nA |
| ff_cold | 8.1e-6 and 8.1e-6 | 8.1e-6 | 100 | 30 pA |

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test` file and ends with `N passed, N failed`. A failing case that is kept in and listed in `signoff/pending` as `winds:miss:NAME` with its reason is reported as a miss and does not fail the run. A listed case that passes fails the run until its row is removed.

The tests that draw in Magic run their scripts through `tests/magic.tcl`, which fails when Magic or the kit's Magic startup file is missing, and the sweeps count Magic's own DRC errors with `tests/cases/drc_count.tcl`.

| File | Covers |
|---|---|
| `tests/layout_params.test` | every parameter limit of the generators, just past and just inside, and missing or garbled values |
| `tests/mirror_params.test` | the mirror's parameter limits, and the common centroid and finger counts of all 80 legal sets of fingers, ratio and rows |
| `tests/names.test` | every generator refuses two names that differ only in case, in both orders, and a net named `gnd` in any case in each kind of place, and accepts exactly equal names where the design shares a net and names just past both rules (`x1` beside `X`, `GNDA`, `agnd`, `gnd1`), and a garbled ground name and an empty dummy net |
| `tests/plan_units.test` | one case for each plan, whose figures must be in um |
| `tests/params_repeat.test` | every generator refuses a parameter given twice (in both orders of two values, and with one value twice), a net or device terminal given twice, and lengths in exponent form (`5e0`, `5e1`) |
| `tests/resistor_params.test` | every parameter limit of the resistor, just past and just inside, taps outside the boundaries and given twice, net names, missing and garbled values (text, hexadecimal, octal, exponent), a parameter given twice in both orders, and the designed values of the plan, taps stopping in the middle of their boundary |
| `tests/resistor_value.test` | the resistor formula against a hand calculation from the sheet and end resistance and against one simulated segment of the kit's model, drawn and extracted (`postsim=1`), one segment of each cell at ss_hot against tt, one strap and one end pad against a hand calculation, the cut counts at the edge of one more cut, the `resistor` bench on the schematic of both cells against the wiring's share and with a long segment in two sections against a hand calculation, a deck without the cell, and the designed values in the bench, with a stale, a missing and a garbled input and a missing schematic |
| `tests/resistor_sweep.test` | twelve resistor sets at the edges of the ranges and the probe's set, drawn, extracted with wire resistance and simulated at tt, every section within 2% of the generator's values; the probe's straps and end pads against Magic's extracted resistors; a missing and a garbled sets file, a refused set and a missing option |
| `tests/extblock.test` | the EXTBlock step on cells drawn in Magic: a resistor (enclosure and a second pass), two resistors, a ring alone and an rsil (both left byte for byte), an rhigh (refused), and missing, garbled, truncated, empty and mismatched files |
| `tests/ring_widths.test` | the ring vias of `ringed_mirror` against a hand calculation and at every ring width from 0.32 to 5 um, and `ringed` and `ringed_mirror` drawn in Magic at every ring width from 0.320 to 1.000 um in 5 nm steps, NMOS and PMOS, one and two rows (1096 cells), each clean in Magic's own DRC |
| `tests/guard_ring.test` | the guard-ring check on small hand-written cells (closed rings, a one-step gap, a Metal1 bridge, a corner touch, the wrong kind, a device outside, two rings in both orders, a ring without contacts, a missing contact on each side in both orders, corner and edge contacts, a figure-eight ring, refused files) and on a ring drawn in Magic as drawn, with a 5 nm slot and without its left contacts |
| `tests/guard_ring_cells.test` | the guard-ring check on `winds_pair_test`, `winds_guardring_test`, `winds_limits_test`, `winds_mirror_test` and `winds_latchup_test` |
| `tests/latchup_measure.test` | the latch-up measurement on small drawn cells: a hand calculation, LU.a and LU.b 5 nm inside and past 20 um, two N+ areas at unequal distances in both orders and both places, no tie, a tie without a contact, a contact that only touches the tie, a well tie in another well or with its contact outside the well, no active, two top cells, and a missing file, a text file, an unknown, an unmodelled and a non-Manhattan layer, a wrong kit and a garbled layer table, each of which must fail |
| `tests/latchup_ties.test` | the planned tie distance against hand calculations (two rectangles in both orders, strips that span a row or not, in both orders), the ring's `active` and `ties` just inside and past 20 um and garbled, the probe's sets A (refused), B and M with their distances before and after the strip, and every w and margin limit of the ringed pair and mirror with a case 5 nm past it |
| `tests/latchup_plan.test` | seven ringed sets drawn in Magic, each clean in Magic's own DRC and measured by the own script within 5 nm of its plan |
| `tests/latchup_cells.test` | the own latch-up measurement on every built cell, which must hold 20 um for LU.a and LU.b |
| `tests/mirror_bench.test` | the `mirror` bench on the schematic, with each output resized against a hand calculation, and the 1:8 output one finger short |
| `tests/mirror_current.test` | the mirror's source spread and 1% current against hand calculations, gm/Id at both branches and the largest K in both orders, `current` just inside and past its limits and garbled, 16 tracks and one past, the probe's set refused past four tracks and drawn with four, six mirrors with extra tracks drawn in Magic and clean in its DRC, the sweep's reader on truncated, garbled, unpaired and missing logs, and the `mirror_current` sweep at tt |
| `tests/place.test` | the least gap of every ordered pair of kinds against the table, `beside` and `gap_check` at each least gap and 5 nm inside it side by side and one above the other, in both orders of the two results, the placements that the kit's deck passes or that join nets (two rings touching, two substrate rings 0.215 um apart, an overlap of 5 nm, two arrays whose buses touch), boxes apart both ways, the four sides, unequal keeps in both orders, missing and garbled results, axes, sides, gaps and calls, and every generator's drawn result in Magic against its footprint |
| `tests/caparray_params.test` | the array's unit size against MIM.a, MIM.f and the largest side, its groups, rows and nets just past each limit and garbled, the common centroid and nesting of every legal pair of counts up to 16 and of some sets of three and four groups (no riser crosses another group's bus), the gaps of 10 um and of the smallest units, the integrator's extent and share against a hand layout, the Miller array's rows and the dummies by size, and the bus order in both orders of the groups |
| `tests/caparray_draw.test` | 45 arrays drawn in Magic, nine unit sizes from 1.14 um to 75 um by five group sets, each clean in Magic's own DRC, and a control of two units below the MIM space that Magic's DRC must flag |
| `tests/caparray_bench.test` | the `caparray` bench on the six array schematics against a hand calculation of the units, with a unit resized or missing in each kind of array, the three pairs of a three-group array, planted wiring, and planted couplings that pick the largest pair in either order |
| `tests/caparray_coupling.test` | `tools/caparray_coupling.tcl` on logs written here: a coupling on and just past 0.1%, the worst at the first and at the last corner, and a missing log, figure or corner, a garbled, NaN, negative or repeated figure, all of which must fail; then the logs of the last sign-off run, and the arrays that it finds in a configuration (every array of two or more groups, none, a missing schematic, no cells) |
| `tests/netlist.test` | the schematic reader that gives the layout its device sizes, and the reader of capacitor array units (sizes, plates, dummies, multipliers and models refused), and the series chain of a segmented resistor with a branch, a gap, a stray segment and unequal segments |
| `tests/layout_draw.test` | a row and ring drawn in Magic: terminals, and the devices that extraction finds |
| `tests/driver.test` | the test driver itself |
| `tests/pending_history.test` | the history of `signoff/pending` in small repositories: removed rows and wildcards that come back, narrowing, `tool:` and miss rows, garbled and doubled lines, repositories the check cannot read, spec rows and faults added after their wildcard left (which pass, with and without a `/` suffix) and those that existed at the removal (which fail, also when defined in `NAME.toml` or dropped from the file later), corners and faults named like a row, a covering and a non-covering wildcard in both orders, a limits file or configuration missing, a folder or garbled at the removal (no name, unquoted, empty, named twice, a row twice), and groups that keep the wide rule |
| `tests/matched_wiring.test` | the matched-wiring measurement: the limit, either net the larger, garbled and missing input, and two hand calculations of Metal2 coupling |
| `tests/wiring_cells.test` | every matched pair of every built cell, on the netlists that sign-off extracted |
| `tests/build.test` | the build stops with a message on a wrong kit and on a Python without KLayout |
| `tests/sizing.test` | the hand sizing: the paper's worked example, each step fed the printed inputs, the constant-gm bias against a hand calculation, bad input, a case just past each limit, the own design at every corner, the bias-matching step against a hand calculation (a missing coefficient, area or sensitivity, a garbled and a zero value, a bias length just short and just long of the one at which M7 against M5 meets the code step, the weak-inversion limits, the picks in both orders of the candidates, a list of lengths that all miss, a calibration without `cal_power`), and `docs/sizing.md` up to date |
| `tests/bias_matching.test` | the bias-matching step on the schematic at tt (areas from the netlist, gm/Id, overdrive and slope from an operating point, the sensitivity to R(M8) from two loop runs with M8 0.98 and 1.02 times as wide), within 30% of the falling edge's sigma of sign-off's 40 samples in the record, and a missing and a short record |
| `tests/replica.test` | the replica bias of the nulling device, simulated at the hand sizes at every corner: R(M8) gm6 against 1 + CL/Cc |
| `tests/process.test` | the process-parameter extraction: a wrong kit, the committed parameters against a fresh run, a hand calculation from two operating points, the fit and the file readers, and the ngspice runner, which takes a figure named `error_pct` for no error |
| `tests/bench_deck.test` | the conversion of CACE bench templates into sign-off decks (each placeholder, dropped lines, unknown and unbalanced placeholders, missing and empty input) and the xschem netlist rules on small schematics, with an empty HOME |
| `tests/calibration.test` | the trim calibration on a linear stand-in against the law worked by hand with the file's `cal_power`: the nominal code, codes just past 15 and below 0, half steps (on the step and 1e-4 either side), a reversed bit order, a loop gain that never crosses 0 dB, and a missing calibration file |
| `tests/opamp_benches.test` | the op-amp benches' own measurements on stand-ins against hand calculations: loop gain, GBW, phase margin, supply current and calibrated code of a two-pole model, both slew edges in both orders, an offset of each sign, start-up errors just inside and past 5% after both ramps and after the release, a bias that never starts and one that starts only while VDD ramps, a planted release of the PMOS gates from 0 V, the release on the schematic at tt against the operating point of a second deck, and runs that must fail (among them a bias that runs while its gates are held off and a stand-in without node nb) |
| `tests/opamp_hand.test` | the op-amp schematic against second simulations and hand calculations at every corner: the probe's loop gain against an open-loop run, GBW against gm1/Cc, both slew edges against I5/Cc and I7/(CL + Cc) and their change when CL doubles, which tells a swapped edge, and the supply current against the sum of its branches, at the codes of the record |
| `tests/opamp_trim.test` | the drawn trim chain of the op-amp at every corner: R(15) and R(0) against the segment table, RLSB against the segment formula, and the switches below half an RLSB at ss_hot and 3.0 V |
| `tests/opamp_record.test` | the record of the op-amp's sign-off figures: reading a run, a figure just inside and past 0.2%, missing and garbled input, and the committed record against the run of `make test` |
| `tests/trim_report.test` | the calibration law read from `xschem/bench/calibration.spice` (no, a garbled, a negative or a doubled `cal_power`, a garbled target, the old linear law, a missing file) and worked by hand on each side of a half step and past both clamps, the bit reversal and the reversed part by hand at tt and ss_hot, the landing band and the range of GBW(8) that catches a reversed part against scans, the 1 MHz margin outside the window on either side and in both orders, the GBW window of the limits (garbled, missing), the segments of the schematic (unequal, missing), records whose codes are not the law's or that hold a figure twice, the record's reversed part caught at one corner at least, and `docs/trim.md` up to date |
| `tests/trim_power.test` | the power of R that GBW follows, from the loop gain of the schematic at codes 0, 1, 4, 8, 12 and 15 at every corner: `cal_power` within 0.05 of the measured powers and the old law of 1 refused, the runs at codes 8, 1 and 15 against the record's GBW(8) and the reversed part's figures, the record's landing within 1% of the hand landing at the law's code, and the power, checks and file reader on hand values, edges, both orders, and garbled and missing input |
| `tests/sizing_report.test` | the sizing page's reading of the specification's limits (both bounds, a garbled limit, a nameless row, a missing file) and its margins at exactly 10%, on either side of a window and past a limit |

## Open items

`signoff/pending` lists every specification row not met yet and every cell, bench, view and fault not built yet. CI prints it at the end of each run.

A row once removed never comes back. `tools/pending_history.tcl` reads every version of the list along the first-parent history and judges the current one. A key in the current list fails when an earlier version removed it, or removed a wildcard row that covers it. Narrowing a row in one commit, such as `opamp:spec:gbw*` to `opamp:spec:gbw`, is not a return. A row that came back and was removed again in a later commit is printed and does not fail, and so is a garbled line in an old version, while a garbled line in the current list fails. Rows whose reason starts with `tool:` may come and go. A `winds:miss:NAME` row returns only as the same key, because the removed `winds:miss:*` row was the permission to list misses, not an item.

A removed wildcard covers only the specification rows and faults that existed when it was removed. For a key `NAME:spec:ITEM` the check reads the names of the `[[spec]]` tables in `signoff/NAME.limits.toml` and `signoff/NAME.toml` at the commit that removed the wildcard, and for `NAME:faults:ITEM` the names of the `[[fault]]` tables in `signoff/NAME.toml`. The part of ITEM before the first `/` is the row, so `gbw/schematic` belongs to `gbw`. The key is a return when it names one of those rows. For example, commit 53bbc8c removed `opamp:spec:gbw*` while the limits held a `gbw` row and no `gbw_mismatch` row, so you can list `opamp:spec:gbw_mismatch*` later. Other groups (such as `winds:cell:*` or `opamp:drc:*`) and keys with `*` in NAME keep the wide rule, in which a removed wildcard covers every key it matches. The old files are read only for a key that matches a removed wildcard. A missing file, a table without a name or a name that is not a quoted string fails the key with the commit, file and problem. Note that a key wider than the removed wildcard, such as `opamp:spec:*` listed after `opamp:spec:gbw*` left, is not judged against it.
