# Layout primitives

The ladder's cells are built from five Magic primitives for SKY130: an interdigitated current mirror, a common-centroid pair, a MiM capacitor array, a MOS pseudo-resistor and a tap guard ring. Each one is a Tcl proc in the `ladder` namespace that paints flat into the current Magic edit cell and returns a dict that tells your cell script where to connect. The MOS devices are `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt`, and the capacitor unit is `sky130_fd_pr__cap_mim_m3_1`. Every shape is painted directly with Magic layer types, so no kit generator or kit cell is used.

## Using the library

Start Magic with the kit's startup file, load or create your cell and source the library once:

```tcl
source layout/primitives/primitives.tcl
load mi_ota
set tail [ladder::mirror -type nfet -w 2 -l 1 -devices {ref 2 tail 12} -origin {0 0}]
set ring [ladder::guard_ring -type ptap -box [dict get $tail bbox]]
```

Parameters are given as `-name value` pairs. Lengths are in um and must lie on the 0.005 um grid. An unknown name, a missing required parameter, a parameter given twice or a bad value raises a Tcl error with a one-line message that names the parameter. Each proc also checks that Magic has the sky130A technology loaded.

The MOS primitives contain no taps. You must enclose them with `ladder::guard_ring`, which also draws the n-well for PMOS, so every n-well is tied only through its own ring.

## Results

Every proc returns a dict with these keys.

| Key | Contents |
| --- | --- |
| `bbox` | `{x1 y1 x2 y2}` in um, the extent of the shapes as Magic writes them to GDS. It includes the implants that Magic adds 0.125 um beyond diffusion and tap, and for an n-tap ring and a pseudo-resistor the n-well. Its lower-left corner is `-origin`. |
| `terminals` | A dict from terminal name to a list of rectangles `{layer x1 y1 x2 y2}`, where layer is `met1`, `met2` or `met4`. |
| `devices` | A list of dicts with `name`, `type` (the extracted model name), `w`, `l`, `fingers` and `centres` (the `{x y}` centre of every finger or unit). Dummies are listed under the name `dummy`. |

`guard_ring` also returns `inner`, the clear area inside the ring. `cap_array` also returns `pitch` (`{px py}` in um) and `grid` (the name of every unit, one list per row from the bottom, with `dummy` for pads). `pseudo_res` also returns `rows`.

`mirror`, `cc_pair` and `cap_array` also return `offsets`, a dict from device name to `{dx dy}`, the offset in um of that device's centroid from the array centre. The array centre is the middle of all reported centres, dummies included, and dummies have no entry.

## Current mirror

`ladder::mirror` draws all devices on one diffusion row with a shared gate and a shared source. Fingers come in pairs that share a drain, so both row ends are sources and every end dummy has its gate and both diffusions on `source`. The pairs are laid out as a palindrome with at most one device in the centre, so each device's finger centroid falls on the row centre when no more than one device has an odd number of pairs. For `{ref 2 tail 12}` the row is `tt tt tt rr tt tt tt`. Further devices with an odd number of pairs are placed next to the centre in reflected pairs of different names, which moves their centroids off centre. For `{ref 2 tail 6}` the row is `tt tt rr tt`, with ref one finger pitch right of the row centre and tail a third of a pitch left, so the two centroids are 4/3 pitch apart (1.05 um at L = 0.5 um, where the pitch is 0.79 um). For `{a 2 b 6 c 10}` the row is `cc bb cc bb cc aa cc bb cc`, with c on the centre, a two pitches right (1.58 um at L = 0.5 um) and b two thirds of a pitch left (0.53 um). The `offsets` key gives these numbers for every call. The diode connection is left to your cell script.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-type` | required | `nfet` or `pfet` (the LVT devices) |
| `-w` | required | Finger width, at least 0.42 um |
| `-l` | required | Gate length, at least 0.35 um. For `pfet` this is the kit's minimum for pfet_01v8_lvt. For `nfet` it is the specification's floor, because the kit's nfet_01v8_lvt goes down to 0.15 um. |
| `-devices` | required | Ordered name/finger-count pairs, for example `{ref 2 tail 12}`. Every count must be even. |
| `-dummies` | 1 | Dummy gates at each end |
| `-origin` | `{0 0}` | Lower-left corner of the bbox |

| Terminal | Layer | Where |
| --- | --- | --- |
| `gate` | met2 | Track below the row, across its full width |
| `source` | met2 | Lowest track above the row |
| `drain.NAME` | met2 | One track per device above `source`, in `-devices` order |

Dummy gates are tied to `source` through li at the row ends. A mirror of one device is a plain transistor with dummies. The finger pitch is L + 0.29 um, the row is (fingers + 2 × dummies) × (L + 0.29) + 0.54 um wide, implants included, and it is W + 1.52 um + 0.46 um per device high.

## Common-centroid pair

`ladder::cc_pair` draws devices `a` and `b` with separate gates and drains and a shared source. The `abba` pattern is one row (`a` fingers split over both ends, `b` in the middle). The `quad` pattern is two rows 0.3 um apart, `a b` below and `b a` above, and the tracks of the two rows are joined by met1 straps to the right of the rows.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-type`, `-w`, `-l` | required | As for the mirror |
| `-fingers` | required | Fingers per device, a multiple of 4, so that each device's runs in a row are even and both row ends are sources |
| `-pattern` | `abba` | `abba` or `quad` |
| `-dummies` | 1 | Dummy gates at each end of each row |
| `-origin` | `{0 0}` | Lower-left corner of the bbox |

| Terminal | Layer | Where |
| --- | --- | --- |
| `gate.a`, `gate.b` | met2 | Tracks below the row (`gate.b` lowest) |
| `source`, `drain.a`, `drain.b` | met2 | Tracks above the row, in that order upwards |

For `quad`, each terminal lists the tracks of both rows and the met1 strap that joins them. An `abba` row is W + 2.90 um high.

## Guard ring

`ladder::guard_ring` draws a tap ring of diffusion, contacts, li and met1 around a box. An `ntap` ring also covers the ring and everything inside it with n-well, which extends 0.18 um beyond the ring and bounds its bbox. The bbox of a `ptap` ring is bounded by the psdm implant, 0.125 um beyond the ring.

The ring refuses to draw around devices of the other type. It looks at the paint of the edit cell inside the ring and raises an error for any n-type device inside an `ntap` ring, and for any p-type device outside an n-well inside a `ptap` ring. A `ptap` ring may therefore enclose a pseudo-resistor or a PMOS block in its own n-tap ring. Paint inside subcells is not looked at.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-type` | required | `ptap` (around NMOS) or `ntap` (around PMOS) |
| `-box` | required | `{x1 y1 x2 y2}` in um, the area that the ring encloses, usually a primitive's `bbox` |
| `-width` | 0.34 | Width of every ring layer, at least 0.29 um |
| `-clearance` | 0.4 | Gap between the box and the ring's inner edge, at least 0.3 um |

The only terminal is `ring`, the four met1 sides. Because the ring is on met1 alone, you can cross it on met2 to reach the tracks inside.

## Pseudo-resistor

`ladder::pseudo_res` draws a series stack of `-pairs` back-to-back pairs of `pfet_01v8_lvt`. The two devices of a pair share their middle diffusion, and both gates are tied to it through a poly bar and li. The stack sits in its own n-well inside an n-tap ring drawn with `ladder::guard_ring`, and the ring is strapped to the electrical middle node of the stack (after N of the 2N devices). With `-rows` the stack is folded into a serpentine of equal rows.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-pairs` | required | Number of back-to-back pairs N, at least 1 |
| `-w` | 0.42 | Device width, at least 0.42 um |
| `-l` | 20 | Device length, at least 0.35 um (the kit's minimum for pfet_01v8_lvt) |
| `-rows` | 1 | Rows of the folded stack, must divide `-pairs` |
| `-ring_width` | 0.34 | Ring width, at least 0.29 um |
| `-clearance` | 0.4 | Gap between the stack and the ring, at least 0.3 um |
| `-origin` | `{0 0}` | Lower-left corner of the bbox, n-well included |

| Terminal | Layer | Where |
| --- | --- | --- |
| `a` | met2 | 0.6 um pad below the left end of the first row |
| `b` | met2 | 0.6 um pad above the last end of the last row |
| `mid` | met1 | The ring sides and the strap from the middle node |

Inside the ring, met1 is used only at the row ends and by the strap from the middle node, and met2 only by the `a` and `b` pads. A wire on met2 can therefore cross a stack anywhere away from the pads.

Note that the n-well of a pseudo-resistor is on its middle node, not on VDD, so it must never merge with another n-well.

## MiM capacitor array

`ladder::cap_array` draws square units in a grid of rows and columns. By default the row count is the largest divisor of the unit count that does not exceed its square root, so a prime count gives a single row. With `-rows` you set the row count instead. The column count is then the unit count divided by the rows, rounded up, and the units that this leaves over are filled with pads, which are dummy units.

Names are placed in pairs reflected through the array centre, so the centroid of a name with an even count is on the centre. Of the names with an odd count, one takes the centre unit and the others are taken in pairs of two names. In a grid of three or more rows with a centre unit, such a pair is placed as a triangle of three units around the centre and the reflected triangle, which keeps both centroids on the centre. Otherwise the two names are placed on the reflected units nearest the centre, and both centroids move off it by that unit's distance from the centre divided by the name's count. For `{a 3 b 5 c 5}` at w = 4 um the default grid is one row 73.1 um long, with a on the centre and b and c 1.1 um (px / 5) either side of it. With `-rows 3` the same units form a 3 × 5 grid 29.6 um wide with two pads, and all three centroids are on the centre. The `offsets` key gives these numbers for every call.

Pads are placed in reflected pairs from the corners, at the left end of the bottom row and the right end of the top row. An odd pad count is handled like an odd name, so in a grid with a centre unit one pad takes the centre.

A row count is refused when its grid would hold a row of pads only. Such a row needs at least as many pads as columns, but the pad count alone does not decide it, because the odd names are placed before the pads and can take units of the bottom and top rows. For `{a 2 b 3}`, `-rows 4` gives a 4 × 2 grid with three pads in three different rows and is accepted, and `-rows 5` gives one column without pads. `{a 2 b 4} -rows 5` would fill the bottom and top rows with pads and is refused. The error gives the pad and column counts, and the `grid` key of an accepted call shows where the pads went.

Each unit has its own met3 bottom plate with a tab that reaches down over met2 tracks, one track per name, in the channel below its row. A via2 joins the tab to the track of its own name, and all tabs are drawn alike. The tracks of each name meet a met1 bus to the left of the array. All top plates are joined on met4 by a strap per row and a spine to the right of the last column. With `-dummy_ring 1` a ring of dummy units surrounds the array, with both plates of every dummy tied to one met3 ring.

A pad is drawn like every other unit. Its tab lands on an extra `dummy` track in every row channel, and its top plate is tied down to its own tab through via3, so both plates are on `dummy`. The row strap stops short of a pad. A run of units that ends before a pad climbs in the gap after its last unit to a met4 bypass above the row, which reaches the spine. With both pads and the dummy ring, the dummy bus is strapped on met2 to the ring's pad, so that all dummies are on one net.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-units` | required | Ordered name/unit-count pairs, for example `{a 2 b 2}` |
| `-w` | required | Unit side, 2 to 30 um |
| `-rows` | see above | Row count, from 1 to the unit count, within the pad rule above |
| `-dummy_ring` | 0 | 1 adds the ring of dummy units |
| `-origin` | `{0 0}` | Lower-left corner of the bbox |

| Terminal | Layer | Where |
| --- | --- | --- |
| `top` | met4, met2 | 1 um pad stack below the array, at the foot of the spine |
| `bottom.NAME` | met1, met2 | Vertical bus left of the array, the first name nearest to it, then the met2 track of every row |
| `dummy` | met1, met2 | With pads, the dummy bus left of the other buses and its track in every row. With the dummy ring, its pad below the bottom-left dummy, listed last. |

The unit pitch was measured on the extracted device positions by the `cap-pitch` test.

| Tracks | x pitch | y pitch |
| --- | --- | --- |
| 1 | w + 1.50 um | w + 1.78 um |
| 2 | w + 1.50 um | w + 2.24 um |
| 3 | w + 1.50 um | w + 2.70 um |
| 4 | w + 1.50 um | w + 3.16 um |

The x pitch comes from the 1.34 um rule between met3 and an unrelated MiM cap. There is one track for each name and one more for `dummy` when the grid has pads, and each track adds 0.46 um to the row channel.

## Spacing for cell scripts

Your cell script must keep these spacings between the returned bboxes. They are judged by the project's sign-off on the primitive test cells.

| Between | Minimum |
| --- | --- |
| A MOS primitive's bbox and the inner edge of its ring (`-clearance`) | 0.3 um |
| Two MOS primitives of the same type inside one ring, side by side with their row ends facing | 0.08 um |
| Two MOS primitives of the same type inside one ring, one above the other | 0.3 um |
| A p-tap ring's bbox and an n-tap ring's bbox | 0.005 um |
| Two p-tap ring bboxes | 0.02 um, or one shared side that coincides exactly |
| Two n-tap ring bboxes | 1.27 um. Two rings on one net may instead touch or share one side that coincides exactly. |
| Other met3 and a capacitor array's bbox | 1.2 um |

The 1.27 um between n-tap rings holds whatever their nets, because it is the n-well spacing. Two n-tap rings on one net that are less than 1.27 um apart fail it even when they are joined on met1, unless their bboxes touch or their rings share a side, so that the n-wells merge.

To wire between the tracks of a MOS primitive inside its ring, either cross the ring on met2 and wire outside it, or give the ring a `-clearance` of about 0.8 um so that a met1 strap with via1 fits between the row end and the ring.

## Extracted netlists

Every MOS dummy has its gate and both diffusions on `source`, and Magic extracts it with all three terminals on `source`. The project's sign-off LVS drops such fully shorted dummies, so your schematic does not list them. Capacitor dummies, those of the ring and the pads alike, extract with both plates on `dummy` and are dropped in the same way.

## Tests

Run the tests from the repository root with `make test-layout`. It creates the project's Python environment in build/venv from requirements.txt if it is missing, and then runs Magic on the test script:

```sh
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/primitives/tests/run.tcl < /dev/null
```

Once build/venv exists, you can also run that command yourself.

The run takes a few seconds and writes its scratch files to `build/primitives-tests`. It exits with 1 if a test fails, if any test is skipped or if no test runs, and with 2 if the run stops outside a test. The tests cover the parameter checks, with a case just past and one just inside every limit in the parameter tables, finger counts, finger order, centroids and the `offsets` key, ring enclosure and the ring's refusals, the capacitor grid with its rows and pads, and the unit pitch and finger positions measured on Magic's extraction. An extraction that finds no device fails its test. The `bbox-gds` test writes every primitive to GDS and reads its extent back with KLayout's Python module, run by build/venv/bin/python, and it fails if that interpreter or the module is missing. The machine's `PYTHON_EXE` is not used.

DRC and LVS of the primitives are not run by these tests. They are judged by the project's sign-off on the primitive test cells below.

## Test cells

Each test cell is drawn by a proc in its own script in `layout/primitives/tests/cells`, and `make layout` builds it into `build/primitives` with the cell runner of the layout kit. The cells are listed in signoff/ladder.toml, and `signoff run signoff/ladder.toml` checks their DRC in Magic and the kit's KLayout deck, their LVS against the schematics in `tests/cases/primitives` and their extraction. The schematics were written from the terminal and device tables of this guide, without reading the layouts, and every port is labelled on the terminal that the tables name.

| Cell | Contents |
| --- | --- |
| `prim_mirror_nmin` | Two one-device nfet mirrors at W = 0.42 um, L = 0.35 um and no dummies, 0.08 um apart in one p-tap ring of width 0.29 um at a clearance of 0.3 um |
| `prim_mirror_pwide` | A pfet mirror `{ref 2 tail 6 c 10}` at W = 1.005 um, L = 0.505 um with two dummies, ref strapped as a diode in the 0.8 um clearance, and a pfet pair 0.3 um above it, in one n-tap ring of width 0.5 um |
| `prim_pair_nmin` | An nfet `abba` pair of 4 fingers at W = 0.42 um, L = 0.35 um, no dummies, in a minimum p-tap ring |
| `prim_pair_pquad` | A pfet `quad` pair of 12 fingers at W = 2.37 um, L = 0.745 um with two dummies, in an n-tap ring |
| `prim_pseudo_min` | A pseudo-resistor of one pair at W = 0.42 um, L = 0.35 um with a ring of width 0.29 um at a clearance of 0.3 um |
| `prim_pseudo_fold` | A pseudo-resistor of six pairs in three rows at L = 3.005 um, with `b` carried on met2 from its pad across every row and out of the ring |
| `prim_cap_min` | A capacitor array of one 2 um unit |
| `prim_cap_rows` | `{a 3 b 5 c 5}` at w = 4.005 um in three rows with pads and the dummy ring, framed by met3 at 1.2 um that is tied to `top`, and `{d 2 e 3}` at w = 2.5 um in two rows with a pad and no ring |
| `prim_rings` | Six one-device mirrors in rings at the spacings of the table above: p-tap rings at 0.02 um and with a shared side, an n-tap ring 0.005 um above a p-tap ring, and n-tap rings at 1.27 um and with a shared side |

Because `b` of `prim_pseudo_fold` and the met3 frame of `prim_cap_rows` belong to nets of the cell, a short from them to the stack or the array fails LVS.
