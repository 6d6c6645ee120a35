# Guard-ring continuity check

`tools/guard_ring.tcl` reads a flat Magic layout (`.mag`) of the IHP SG13G2 kit and checks that every transistor gate sits inside a closed guard ring of the matching tie kind, and that the ring holds a tie contact on each of its four sides. NMOS gates (`nmos`, `hvnmos`, `hvnmosesd`) need a p+ ring and PMOS gates (`pmos`, `hvpmos`, `hvpmosesd`) need an n+ ring. The check runs in plain tclsh and needs neither Magic nor the kit at run time.

## The rule

A ring is continuous only where its tie diffusion is continuous and Metal1 runs over it. The ring collects minority carriers and holds the substrate or well at its potential only where the diffusion itself is tied, so a Metal1 bridge over a gap in the diffusion still leaves a gap that carriers can cross. A stretch of diffusion without Metal1 is tied only through its own high sheet resistance, so Metal1 is required too.

Ring material of one kind is therefore made of:

- its tie contacts, which are diffusion and Metal1 at once in Magic
- its tie diffusion wherever Metal1 covers it

| Kind | Tie diffusion | Tie contacts |
|---|---|---|
| p+ | `psubdiff`, `ptapdiff`, `hvpsubdiff`, `hvptapdiff` | `psubdiffcont`, `ptapdiffcont`, `hvpsubdiffcont`, `hvptapdiffcont` |
| n+ | `nsubdiff`, `ntapdiff`, `hvnsubdiff`, `hvntapdiff` | `nsubdiffcont`, `ntapdiffcont`, `hvnsubdiffcont`, `hvntapdiffcont` |

Metal1 coverage is `metal1`, `rmetal1` and every contact that the tech file's `contact` section puts on Metal1: `via1`, `polycont`, the diffusion contacts (`ndiffc`, `pdiffc`, `hvndiffc`, `hvpdiffc`), the eight tie contacts above, and `ndiodecont`, `pdiodecont`, `schottkycont`, `nemitterc`, `hvnemitterc` and `varcontact`. Obstruction, fill, probe and seal-ring types on the Metal1 plane do not count, because they carry no current.

A gate is enclosed when no path leads from outside the cell to the gate without crossing ring material of its kind. The path may pass diagonally between two ring pieces that touch only at a corner, and a corner touch therefore leaves the ring open. A gap of one grid step (5 nm at `magscale 1 2`) is found, because the check works on the exact coordinates of the file and rounds none of them.

## Tie contacts on every side

A closed ring must also hold at least one tie contact of its kind on each of its four sides. Tie diffusion under Metal1 without a contact is not connected to the Metal1, so a ring without contacts ties nothing, and a side without one is tied only through the diffusion of the sides next to it.

The sides are found relative to the ring's inner edge, which is taken as the bounding box of the enclosed region that holds the gate. A tie contact is on the left side when it lies wholly left of the inner edge (its right edge at or left of the inner edge's left edge) and overlaps the inner edge's y range. The right, bottom and top sides are found in the same way. A contact in a corner of the ring overlaps neither range and counts for no side. A contact flush with the inner edge counts, and one that reaches a single grid step past it counts for no side.

The contact must also face the enclosed region across ring material alone. From the contact's inner edge towards the region, the first cell that is not ring material must belong to that region. A contact of another ring therefore does not count, and neither does a contact on the far side of a second region of the same ring. For example, the bar between two regions of a figure-eight ring needs contacts of its own.

Every enclosed region is checked once, however many gates it holds.

## Running it

You give the check one or more cells:

    tclsh tools/guard_ring.tcl build/mag/winds_pair_test.mag build/mag/winds_mirror_test.mag

The exit status is 0 when every cell passes, 1 when any cell fails or cannot be read, and 2 for a call without cells. Run `make` first if `build/mag` is missing.

You can also source the script and call its procedures from namespace `winds::ring`:

| Procedure | Returns |
|---|---|
| `read PATH` | the cell name, the length of one file unit in um and the rectangles of each layer, or an error |
| `check LAYOUT` | the gate count of each kind and a list of failures, each with its kind, gate type and place and its problem (`open`, `none` or `contacts`). An open ring adds the place of the gap. A ring without contacts adds the sides that lack them (`sides`), its inner edge in um (`inner`) and the number of its enclosed region (`hole`), which is shared by every gate in that region. |
| `describe RESULT` | the failure lines of one cell, at most five and then a count of the rest |
| `run PATH` | 1 when the cell passes, after printing its report |

## Messages

Every line begins with `guard ring:`. For each cell the check prints a `reading` line, then either one pass line or the failure lines and a closing FAIL line. A pass line gives the gates checked of each kind and the time taken:

    guard ring: reading build/mag/winds_pair_test.mag
    guard ring: winds_pair_test: pass, 22 NMOS gates in p+ rings and 12 PMOS gates in n+ rings, 0.07 s

| Message | Meaning |
|---|---|
| `CELL: ring open at (X, Y) um, around the TYPE gate at (X, Y) um` | A ring of the gate's kind surrounds the gate but has a gap. The first point lies in the gap, or at the corner where two pieces only touch. Gates that leave through the same gap are counted on one line (`and N more gates`). |
| `CELL: no p+ ring encloses the TYPE gate at (X, Y) um` (or n+) | No piece of ring material of the gate's kind surrounds the gate, for example a gate drawn outside its ring or an NMOS gate inside an n+ ring. Further gates of the same type are counted on the same line. |
| `CELL: the p+ ring around the TYPE gate at (X, Y) um has no tie contact on its left side` (or n+, and for example `on its left and top sides`) | The ring is closed, but the sides named hold no tie contact of its kind. The sides are listed in the order left, right, bottom, top, so a ring without any contact names all four. Further gates in the same ring are counted after the first gate (`and N more gates`). |
| `CELL: FAIL, N of M gates not enclosed by a closed ring with tie contacts on every side, T s` | The cell fails. |
| `FAIL PATH line N: ...` | The file was refused, and the text says why. |

Places are in um. The check follows the shortest way in from outside to the gate and gives the place where that way first enters the bounding box of the ring pieces around the gate. For the rectangular rings of `winds::layout::guardring` this place is inside the gap.

A refused file is a failure, never a pass. The check refuses:

- a missing or unreadable file, or a first line other than `magic`
- a tech other than `ihp-sg13g2`, or a garbled `magscale` or `timestamp` line
- a `rect` line that is not four integers or that is empty or inverted, and a non-Manhattan `tri` tile
- a section whose name is not a type of the kit, and any other line it does not know
- a `use` line, because the check reads flat cells only
- a file without `<< end >>`
- a cell without a transistor gate, because nothing to check must never pass

A file without a `magscale` line is read at Magic's default of one unit a lambda (0.01 um). Magic writes such files itself when every coordinate of a cell lies on the 10 nm grid.

## Limits

The check reads flat `.mag` files only. You must flatten a cell with subcells (`flatten` in Magic) before you check it. It reads the canonical type names that Magic writes (the first name of each entry in the tech file's `types` section) and refuses aliases.

It does not check:

- the number or spacing of contacts along a side, as long as one contact stands on it and Metal1 covers the diffusion between them
- the sides of a ring that is not a plain rectangle. In a ring with a notch or a step, a contact in the notch can lie inside the inner edge's bounding box, or beside it but not facing the enclosed region, and then counts for no side.
- the width of the ring, its distance from the devices or any other DRC rule of the kit
- that the ring is connected to a supply, or to the right one
- that the n+ ring of a PMOS device lies in the well of that device
- varactors, bipolar devices and resistors, which have no gate of the six types

## Tests

`tests/guard_ring.test` checks small cells in `tests/cases/guard_ring/`, written directly in the `.mag` text format and each named for what it shows. Every ring there holds a tie contact on each side unless the case is about missing contacts. It also checks a row drawn by `winds::layout::row` inside `winds::layout::guardring` in Magic, as drawn, with a 5 nm slot erased across its ring, and with the contacts of its left side replaced by diffusion under Metal1. `tests/guard_ring_cells.test` checks the built cells `winds_pair_test`, `winds_guardring_test`, `winds_limits_test` and `winds_mirror_test`. It fails when a layout is missing or older than its cell script, and when a check takes 10 s or more.
