# Layout kit

The layout kit is the Tcl library under every cell of the ladder. It holds the rule values, the drawing helpers, a shape registry for each cell, the placement of built cells in a parent and a route planner. Each cell is a proc that takes the cell's name, its sizing and the sizings of the cells that it places, draws the cell into Magic and returns a dict, so a parent can build its children in the same Magic session and route to their ports. The kit loads the primitive library (layout/primitives) itself.

## Building a cell

Every cell is built by one runner script, and the Makefile has one pattern rule for it:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
    layout/cells/build.tcl CELL GDS SIZING [SIZING ...] < /dev/null
```

The first sizing is the cell's own, and any further ones are those of the cells that it places, each file named after its cell. Magic keeps its whole command line in `argv`, so the runner takes the words after its own path. The runner prints each file that it reads, draws the cell, writes the GDS and exits 1 with the Tcl error trace on any error.

The sizing files do not say which proc draws a cell, so the runner keeps that map:

| cell | proc | sizing |
| --- | --- | --- |
| mi_ota | `ota::build` | build/mi_ota/mi_ota.json |
| mi_ota_gm | `ota::build` | build/vd_diba/mi_ota_gm.json |
| vd_diba | `diba::build` | build/vd_diba/vd_diba.json, then mi_ota.json and mi_ota_gm.json |
| bias | `bias::build` | build/bias/bias.json |
| prim_* | `primcell::build` | the cell's script in layout/primitives/tests/cells |

A primitive test cell has its sizes written in its script, which defines the proc `primcell::draw::NAME`. Its sizing in the runner is the script itself, and the proc gets an empty sizing.

Each run writes one GDS. `kit::finish` still gives every kit resistor cell fresh tiles after its write, because Magic 8.3 drops URPM (79/20) from a kit resistor cell on a second `gds write` of the same session, and a parent that writes its children as well would then lose the resistor layer.

## Writing a cell proc

A cell proc starts the cell with `kit::begin`, draws with the kit's helpers and the primitives, and ends with `kit::result`:

```tcl
namespace eval tap {}

proc tap::build {name design {children {}}} {
    kit::begin $name {met3 met4}
    set ring [ladder::guard_ring -type ptap -box {0 0 4 4}]
    kit::keep vss [kit::terminal $ring ring]
    kit::portLabel vss [kit::firstOf $ring ring]
    return [kit::result parts [dict create ring $ring]]
}
```

A parent builds a child with `kit::make`, which calls the child's proc once for each name in a session and gives the same result to later calls. A second build of one name from another sizing is refused, because Magic keeps one cell of each name, so a child that is drawn twice with different sizes needs two names. `kit::make` makes the parent the edit cell again when the child is done.

| proc | arguments | result |
| --- | --- | --- |
| `kit::begin` | name, layers whose wires are checked | creates the cell with an empty registry and makes it the edit cell |
| `kit::make` | name, proc, sizing, sizings of the children | the cell's result |
| `kit::result` | further keys as key value pairs | the edit cell's result |
| `kit::finish` | name, GDS path | writes the cell and reports its size |
| `kit::readSizing` | path of a json file | the sizing as a dict |
| `kit::entry` | sizing, group, name, dict of key and net | the entry, after checking that each key is on the net that the floorplan routes |

Every result holds these keys. A proc adds `parts` with whatever its parent needs.

| key | contents |
| --- | --- |
| `bbox` | `{x1 y1 x2 y2}` of the cell in um |
| `ports` | a dict from port name to `{layer x1 y1 x2 y2}`, in the order the ports were labelled |
| `shapes` | the cell's registry, as below |
| `keepouts` | areas `{layer x1 y1 x2 y2}` that a parent must keep its wires out of, where the layer `via2` closes an area to via2. The OTA closes its rows, stacks and arrays to met1, because they hold met1 and via1 that the registry does not record, its rows, stack pads and arrays to via2, and the area within 1.34 um of a MiM capacitor to met3 (capm.11) and within 0.5 um to met4. |
| `parts` | the primitives, instances or other pieces of the cell |

## Shape registry

Each cell has its own registry, keyed by the cell's name, so a parent keeps its shapes while a child is drawn. A shape is `{kind net layer x1 y1 x2 y2}` in um:

| kind | drawn by |
| --- | --- |
| `wire` | `kit::wire`, `kit::hwire`, `kit::vwire`, `kit::path`, `kit::riser`, resistor joins |
| `via1`, `via2`, `via3` | the metal pads of `kit::via` |
| `terminal` | a primitive's terminal or a resistor contact, recorded by `kit::keep` |

On the layers that `kit::begin` was given, `kit::wire` refuses a rectangle that comes nearer than the layer's spacing to a shape of another net, or that enters a keepout of its layer. The OTA and the bias cell check met3 and met4 only, because their rows and rings keep some met1 and met2 to themselves. The VD-DIBA checks all four metals and adopts the keepouts of its OTAs.

## Rule table

The rule values sit in `kit::rules` and are read with `kit::rule NAME` and `kit::half NAME` (half the value). All are in um.

| rule | value | use |
| --- | --- | --- |
| `units` | 200.0 | Magic internal units per um, the grid that `kit::snap` rounds to |
| `met1_space`, `met2_space` | 0.14 | spacing of checked wires to other nets |
| `met3_space`, `met4_space` | 0.3 | spacing of checked wires to other nets |
| `met1_wire` | 0.26 | width of a met1 riser, as wide as the met1 of a via1 |
| `met2_wire` | 0.3 | height of a met2 track |
| `met3_wire` | 0.33 | width of a met3 line, as wide as the met3 of a via2 |
| `met4_wire` | 0.3 | width of a met4 line |
| `met1_bar` | 0.3 | height of a met1 bar that joins resistor contacts |
| `via1` | cut 0.26, met1 0.26 x 0.32, met2 0.32 x 0.3 | via1 and its pads |
| `via2` | cut 0.28, met2 0.37 x 0.3, met3 0.33 x 0.33 | via2 and its pads, met2 0.045 um past the cut along x (via2.4a) |
| `via3` | cut 0.32, met3 0.5 x 0.5, met4 0.5 x 0.5 | via3 and its pads, each at least 0.24 um2 |
| `res_space` | 0.48 | gap between res_xhigh_po segments at the generator's nx pitch |
| `capm_met3` | 1.34 | met3 kept off a MiM capacitor (capm.11) |
| `capm_met4` | 0.5 | met4 kept off a MiM capacitor |
| `nwell_space` | 1.27 | n-well spacing of rings on different nets (nwell.2a) |

## Drawing helpers

| proc | arguments | result |
| --- | --- | --- |
| `kit::wire` | net, layer, x1 y1 x2 y2, kind (default wire) | paints, records and gives `{layer x1 y1 x2 y2}` |
| `kit::hwire`, `kit::vwire` | net, y and x1 x2 (met2), or x and y1 y2 (met1) | the wire |
| `kit::via`, `kit::via1` to `kit::via3` | kind, net, x y | drops the cut and records its pads |
| `kit::path` | net, points x y ... | met2 lines with square ends, each checked against met2 first |
| `kit::reach` | net, met2 rectangle, riser x, y | met2 from the rectangle to a via1 at x, gives y |
| `kit::riser`, `kit::trunk` | net, x, heights or rectangles | a met1 riser through all of them |
| `kit::freeY` | net, x1 x2, low high | the lowest height where met2 fits clear of other met2 |
| `kit::segments` | prefix, count, l, x, top | places kit resistor segments, gives their contacts, pitch, width and height |
| `kit::series` | contacts, nodes, top or bottom | joins the segments in series, gives the joins |
| `kit::portLabel`, `kit::netLabel` | name, rectangle | paints the metal and labels it, and records a port |
| `kit::pin`, `kit::pins` | name and rectangle, or result and terminal name pairs | labels a port on existing metal without painting |

## Placing and routing to a built cell

`kit::place INSTANCE CELL DX DY FLIP PINS` places a built cell with its origin at DX DY, upside down when FLIP is 1, so that a point maps to `(DX + x, DY - y)` flipped or `(DX + x, DY + y)` upright. PINS maps the child's port names to nets of the parent, and the child's other nets become `INSTANCE/NET`. `kit::adopt INSTANCE` then records the child's shapes and keepouts in the parent under those nets, and `kit::portOf INSTANCE PORT` gives a port in the parent's coordinates.

The planner builds routes as lists of steps (`{wire net layer x1 y1 x2 y2}` or `{via2 net x y}`), tries them against the registry and draws the first that fits.

| proc | arguments | result |
| --- | --- | --- |
| `kit::wires` | instance, pin | the pin's met2 tracks (wires and terminals one met2 wire high) in the parent |
| `kit::spots` | tracks | points on the tracks where a via2 keeps 0.45 um along the track from every via1 and stays out of the via2 keepouts |
| `kit::hop` | instance, net, pin, pin | joins two pins of an instance on met3, gives the length |
| `kit::extend` | net, tracks, edge x | runs a track out to the edge on met2, with a jog if needed |
| `kit::taps` | net, met1 riser | heights on the riser where a via stack fits |
| `kit::first` | routes, description | draws the first route that fits, or fails |
