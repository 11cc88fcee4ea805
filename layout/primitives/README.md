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

Parameters are given as `-name value` pairs. Lengths are in um and must lie on the 0.005 um grid. An unknown name, a missing required parameter or a bad value raises a Tcl error with a one-line message that names the parameter. Each proc also checks that Magic has the sky130A technology loaded.

The MOS primitives contain no taps. You must enclose them with `ladder::guard_ring`, which also draws the n-well for PMOS, so every n-well is tied only through its own ring.

## Results

Every proc returns a dict with these keys.

| Key | Contents |
| --- | --- |
| `bbox` | `{x1 y1 x2 y2}` in um, the extent of the drawn shapes. Its lower-left corner is `-origin`. For an n-tap ring and a pseudo-resistor it includes the n-well. |
| `terminals` | A dict from terminal name to a list of rectangles `{layer x1 y1 x2 y2}`, where layer is `met1`, `met2` or `met4`. |
| `devices` | A list of dicts with `name`, `type` (the extracted model name), `w`, `l`, `fingers` and `centres` (the `{x y}` centre of every finger or unit). Dummies are listed under the name `dummy`. |

`guard_ring` also returns `inner`, the clear area inside the ring. `cap_array` also returns `pitch` (`{px py}` in um) and `grid` (the name of every unit, one list per row from the bottom). `pseudo_res` also returns `rows`.

## Current mirror

`ladder::mirror` draws all devices on one diffusion row with a shared gate and a shared source. Fingers come in pairs that share a drain, so both row ends are sources and every end dummy has its gate and both diffusions on `source`. The pairs are laid out as a palindrome with at most one device in the centre, so each device's finger centroid falls on the row centre when no more than one device has an odd number of pairs. For `{ref 2 tail 12}` the row is `tt tt tt rr tt tt tt`. Further devices with an odd number of pairs are placed next to the centre in reflected pairs of different names, which puts their centroids slightly off centre. For `{ref 2 tail 6}` the row is `tt tt rr tt`. The diode connection is left to your cell script.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-type` | required | `nfet` or `pfet` (the LVT devices) |
| `-w` | required | Finger width, at least 0.42 um |
| `-l` | required | Gate length, at least 0.35 um |
| `-devices` | required | Ordered name/finger-count pairs, for example `{ref 2 tail 12}`. Every count must be even. |
| `-dummies` | 1 | Dummy gates at each end |
| `-origin` | `{0 0}` | Lower-left corner of the bbox |

| Terminal | Layer | Where |
| --- | --- | --- |
| `gate` | met2 | Track below the row, across its full width |
| `source` | met2 | Lowest track above the row |
| `drain.NAME` | met2 | One track per device above `source`, in `-devices` order |

Dummy gates are tied to `source` through li at the row ends. A mirror of one device is a plain transistor with dummies. The finger pitch is L + 0.29 um, the row is (fingers + 2 × dummies) × (L + 0.29) + 0.32 um wide, and it is W + 1.52 um + 0.46 um per device high.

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

`ladder::guard_ring` draws a tap ring of diffusion, contacts, li and met1 around a box. An `ntap` ring also covers the ring and everything inside it with n-well, which extends 0.18 um beyond the ring.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-type` | required | `ptap` (around NMOS) or `ntap` (around PMOS) |
| `-box` | required | `{x1 y1 x2 y2}` in um, the area that the ring encloses, usually a primitive's `bbox` |
| `-width` | 0.34 | Width of every ring layer, at least 0.29 um |
| `-clearance` | 0.4 | Gap between the box and the ring's inner edge |

The only terminal is `ring`, the four met1 sides. Because the ring is on met1 alone, you can cross it on met2 to reach the tracks inside.

## Pseudo-resistor

`ladder::pseudo_res` draws a series stack of `-pairs` back-to-back pairs of `pfet_01v8_lvt`. The two devices of a pair share their middle diffusion, and both gates are tied to it through a poly bar and li. The stack sits in its own n-well inside an n-tap ring drawn with `ladder::guard_ring`, and the ring is strapped to the electrical middle node of the stack (after N of the 2N devices). With `-rows` the stack is folded into a serpentine of equal rows.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-pairs` | required | Number of back-to-back pairs N, at least 1 |
| `-w` | 0.42 | Device width, at least 0.42 um |
| `-l` | 20 | Device length, at least 0.35 um |
| `-rows` | 1 | Rows of the folded stack, must divide `-pairs` |
| `-ring_width` | 0.34 | Ring width |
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

`ladder::cap_array` draws square units in a grid of R rows and C columns, where R is the largest divisor of the unit count that does not exceed its square root. Names are placed so that every unit has a partner of the same name at the point reflected through the array centre. Only one name with an odd count can take the centre unit, and further odd names are placed in reflected pairs of different names, so their centroids are off centre. A prime unit count gives a single row.

Each unit has its own met3 bottom plate with a tab that reaches down over met2 tracks, one track per name, in the channel below its row. A via2 joins the tab to the track of its own name, and all tabs are drawn alike. The tracks of each name meet a met1 bus to the left of the array. All top plates are joined on met4 by a strap per row and a spine to the right of the last column. With `-dummy_ring 1` a ring of dummy units surrounds the array, with both plates of every dummy tied to one met3 ring.

| Parameter | Default | Meaning |
| --- | --- | --- |
| `-units` | required | Ordered name/unit-count pairs, for example `{a 2 b 2}` |
| `-w` | required | Unit side, 2 to 30 um |
| `-dummy_ring` | 0 | 1 adds the ring of dummy units |
| `-origin` | `{0 0}` | Lower-left corner of the bbox |

| Terminal | Layer | Where |
| --- | --- | --- |
| `top` | met4, met2 | 1 um pad stack below the array, at the foot of the spine |
| `bottom.NAME` | met1, met2 | Vertical bus left of the array, the first name nearest to it, then the met2 track of every row |
| `dummy` | met2 | Pad below the bottom-left dummy, only with the dummy ring |

The unit pitch was measured on the extracted device positions by the `cap-pitch` test.

| Names | x pitch | y pitch |
| --- | --- | --- |
| 1 | w + 1.50 um | w + 1.78 um |
| 2 | w + 1.50 um | w + 2.24 um |
| 3 | w + 1.50 um | w + 2.70 um |

The x pitch comes from the 1.34 um rule between met3 and an unrelated MiM cap. Each further name adds one 0.46 um track to the row channel.

## Spacing for cell scripts

These spacings were checked with Magic's full DRC and with the kit's KLayout deck by the tests.

| Between | Minimum |
| --- | --- |
| A MOS primitive's bbox and the inner edge of its ring (`-clearance`) | 0.3 um |
| Two MOS primitives of the same type inside one ring | 0.3 um |
| A p-tap ring's bbox and an n-tap ring's bbox | 0.13 um |
| Two n-tap ring bboxes on different nets | 1.27 um |
| Two p-tap ring bboxes | 0.27 um, or one shared side that coincides exactly |
| Other met3 and a capacitor array's bbox | 1.2 um |

To wire between the tracks of a MOS primitive inside its ring, either cross the ring on met2 and wire outside it, or give the ring a `-clearance` of about 0.8 um so that a met1 strap with via1 fits between the row end and the ring.

## Extracted netlists

Every MOS dummy has its gate and both diffusions on `source`, and Magic extracts it with all three terminals on `source`. The project's sign-off LVS drops such fully shorted dummies, so your schematic does not list them. Capacitor dummies extract with both plates on `dummy`.

## Tests

Run the tests from the repository root:

```sh
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/primitives/tests/run.tcl
```

The run takes about half a minute and writes its scratch files to `build/primitives-tests`. It exits with 1 if a test fails and with 2 if the run stops outside a test. The tests cover the parameter checks, finger counts, finger order and centroids, the nets of the end dummies, ring enclosure, the capacitor grid and pitch, Magic DRC over a range of parameters for every primitive, the KLayout deck on the same cells, and the device count, sizes and nets of an extracted netlist for every primitive. The KLayout deck runs with `feol`, `beol` and `offgrid` on, and those tests are skipped when `klayout` is not on the path.
