# huitile

huitile compiles unit devices of the IHP SG13G2 process into matched layout arrays and writes the SPICE subcircuit of every array it tiles. One Python description of an array (its devices, a pattern string such as `ABBA/BAAB` and the nets) drives two back ends. The layout builder places the kit's SG13_dev PCells through KLayout and draws the gate bars, the routing channels and the tie ring. The netlister writes the same array as a subcircuit with one instance a unit. LVS therefore compares two independent renderings of one description.

The first design is the differential cascode IF amplifier of a pulsed-radar receiver, whose split cascodes steer the signal current so that the gain cancels when the block is disabled. Its five cells (input pair, steering cascode array, loads, bias mirror and the EN and ENB drivers) are built in this release, and so is a sweep of nmos and pmos pairs, mirrors and quads and of rppd arrays that signs off the primitives. The library also builds blocks from signed-off cells. The drivers are the first such block, and the block ifamp, the whole amplifier under one guard ring, is built from all five cells and signed off with them.

## Requirements

| tool | use |
|---|---|
| `$PDK_ROOT` with ihp-sg13g2 | PCells, DRC and LVS decks, device models |
| KLayout with the kit's PCells | layout builder, run as `klayout -zz -r` with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` |
| ngspice 45 with the kit's .spiceinit | simulation of the benches |
| Magic 8.3 with the kit's magicrc | the LEF abstract (`lef write`) |
| xschem 3.4 | the symbols and their testbenches |
| OpenVAF (openvaf on PATH) | the Verilog-A view, compiled to build/va/ifamp.osdi |
| Python 3.11 | numpy, spicelib, pytest and the klayout module, installed from pyproject.toml |
| `signoff` | the sign-off of the project |

The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR and deletes them once loaded. Two KLayout runs that start together in one TMPDIR can therefore remove each other's file and fail with a FileNotFoundError. The Makefile gives each run a TMPDIR of its own under build/tmp; do the same when starting `klayout` by hand beside another run.

scipy is not a dependency, because no module imports it. The gm/ID loader and the sizing script use numpy alone.

`signoff` is a required tool. It is the sign-off of the project, and a configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

signoff/pending holds one open item a line, its key and its reason two or more spaces apart, and lines that begin with # are comments. A key takes letters, digits and the characters _ - : * . only. huitile.pending reads the list for the scripts that judge their misses against it, and it refuses a garbled row, naming the file, the line number and the line. A row under huitile:crossing: or huitile:margins: must be at most 300 characters long.

## Use

Two commands do the whole set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | installs the Python packages if missing, builds every layout and netlist and runs `signoff run` on every configuration in signoff/ |
| `make test` | the unit tests (pytest) and the ring check on the built cells |
| `make rings` | the ring check alone |
| `make layouts`, `make netlists` | build/gds/CELL.gds and build/netlist/CELL.spice for every cell of the configurations |
| `make gmid` | regenerates the gm/ID tables in data/gmid |
| `make sizing` | sizes the core of the IF amplifier from the tables and writes blocks/ifamp_sizes.json, doc/ifamp_sizing.md and doc/ifamp_spread.md |
| `make sizing-check` | runs the sizing again into build/sizing_check and fails, with a unified diff, unless it reproduces the committed sizes and reports |
| `make bench` | tiles and netlists an 8 by 8 nmos array and places the same 64 PCells bare, and prints both times and their ratio; then times the own RC extraction of ifamp against `signoff extract` of the same GDS on one core and prints both times and their ratio |
| `make views` | all four views: the xschem symbols build/symbols/ifamp.sym and ifamp_plain.sym and the LEF abstract build/lef/ifamp.lef (`make symbols`, `make lef`), the Verilog-A model (`make va`) and the datasheet (`make datasheet`, which needs a signoff run) |
| `make symbol-check` | netlists each symbol's testbench with xschem and compares its complex gain at 1 GHz at tt with the ac bench's on signoff's extracted netlist (after `signoff run signoff/ifamp.toml`) |
| `make va` | compiles va/ifamp.va with OpenVAF into build/va/ifamp.osdi and writes build/va/ifamp.spice, the subcircuit ifamp around the model |
| `make va-params` | regenerates va/ifamp_tt.va from runs at tt on signoff's extracted ifamp (after `signoff run signoff/ifamp.toml`) |
| `make va-check` | compares the model with signoff's extracted ifamp at tt and requires three faulty copies of the model to fail (after `signoff run`) |
| `make datasheet` | writes doc/ifamp_datasheet.md and its plots in doc/ifamp_datasheet/ from signoff's run of this commit and the reports (`DATASHEET_ARGS="--out FILE --plots FOLDER"`) |
| `make extract` | the own RC extraction of every cell of signoff/ifamp.toml into build/extract/CELL.spice, then its comparison with signoff's extraction of ifamp and the re-simulation of both, written to doc/ifamp_extraction.md (`EXTRACT_ARGS="--out FILE --jobs N"`); it fails on a comparison outside its bound and needs a `signoff run signoff/ifamp.toml` first |
| `make drivers` | sizes the EN and ENB drivers and writes blocks/ifamp_drivers.json and doc/ifamp_drivers.md |
| `make couplings` | reads the couplings of the extracted block ifamp from signoff's netlist and writes doc/ifamp_couplings.md, failing when a twin pair misses the wiring rules |
| `make margins` | reads vds − vdss of every conducting finger of the tail, the pair and the cascodes and the drops of the load path from signoff's extracted ifamp at every corner, writes doc/ifamp_margins.md and fails on a miss that signoff/pending does not list, or on a listed corner or load path that no longer misses |
| `make tone` | compares isolation_tran with the isolation bench at 1 GHz in signoff's run at tt and fails when they differ by more than 0.2 dB at either output |
| `make branches` | shows the pieces of VDD in signoff's extracted ifamp and fails unless the load heads and the VCAS branch meet only at the VDD pin |
| `make mismatch` | runs the isolation bench on 500 fixed-seed mismatch samples of the extracted block at every corner and writes doc/ifamp_mismatch.md (not part of CI) |
| `make crossings` | runs the ac and current benches and the saturation margins on the extracted block at the 72 crossings of process, temperature, supply and rppd corner, the isolation bench where a figure binds, writes doc/ifamp_crossings.md and fails on a miss that signoff/pending does not list (`python3 scripts/crossings.py --vicm` sets the input common mode) |
| `python3 scripts/steering_area.py` | routes variants of the steering cascode array and writes their areas to doc/steering_area.md |
| `python3 scripts/picture.py GDS PNG` | draws a cell with the kit's layer colours, for a look at its layout |

The configurations are signoff/ifamp.toml (the cells of the IF amplifier) and signoff/primitives.toml (the primitives sweep). The Makefile reads the cells from the `cells` list of each, and `CONFIGS=signoff/ifamp.toml` limits a target to one configuration. The planted faults build only their own configuration in this way.

## Descriptions

A cell is described in blocks/ by an `Array`. Each device is given by a letter, its unit (`nmos`, `pmos` or `rppd` from huitile.units) and the nets of its drain, gate and source. Sizes are exact decimal strings in um (`"6u"`). A unit refuses a size that the PCell would draw wrongly and raises ValueError naming the parameter and the bound, so nothing is written.

| bound | value | rule |
|---|---|---|
| gate length | at least 0.13 um | Gat.a |
| finger width | at least 0.15 um | Act.a |
| finger width under 0.3 um | a multiple of 10 nm | the PCell drops its contacts otherwise |
| every size | on the 5 nm grid | grid rules |
| fingers | a positive whole number | |
| rppd width and length | at least 0.5 um | Rppd.a, Rppd.e |

The router adds two bounds of its own. A routed unit needs two fingers or more, because its gate strap takes the slot of an inner drain column, and a finger of at least 0.315 um, which holds a Via1 with its enclosures in the Metal1 strip of each contact column.

Every row of a pattern gets one end dummy at each end, drawn with the finger width and length of its neighbour, its gate and outer terminal on the bulk net. Neighbouring units share a contact column only where the terminals that meet are on one net and both units have the same finger width and length. The tiler mirrors a unit where that lets it share. Elsewhere the diffusion is broken at the Act.b spacing.

The gate fingers of each unit are joined by a poly bar in the head region beside the Activ. Sources and gates drop by Metal2 straps to the Metal3 channel on the head side of the row, and drains to the channel on the other side. Each strap lands on its track with as many Via2 cuts as the track holds across its width, and on its strip with the Via1 cuts that its column current needs, two at least. A strap overlaps only the end of its Metal1 strip nearest its channel, so drain and source straps never run side by side. Each channel track carries one net, and its width follows the DC current of that net at 125 °C. Nets reach the ports by vertical Metal2 trunks beside the rows. An array with `drains_up` turns every row over, so that the drains of its first row leave by the upper channel and its sources and gates by the lower one. Every array cell is enclosed by a ptap ring, labelled with the bulk port on Metal1.

Each port leaves by a pin, a stack of Via2, Metal3, Via3 and a Metal4 pad on its trunk, labelled on Metal4. The pins sit in a band of the rows that no Metal3 track crosses, so a wire of the level above can land on the pad from Metal4 or Metal5. Pins that leave by the top (the default) sit in the highest such band, pins named in the array's `pin_ends` as leaving by the bottom in the lowest. In an array with `drains_up` the pins that leave by the top sit beyond every track. A net of one track named in `track_pins` has no trunk. Its pin is a Metal4 pad on its track, at a given offset from the axis and of a given width, with Via3 cuts on its own track alone and reaching across the tracks of the other nets so named, so that twins span the same height. A net of more tracks is refused there. The pins of a matched pair of nets are mirror twins about the axis of the array (the first net on the left, its partner on the right, at one height), and a net with trunks on both sides (a control net such as EN or TAIL) leaves by twin pins on both. The tie ring also carries a Via1 to Metal4 stack at the middle of its lower and upper sides, where the level above ties it by metal.

A matched pair of nets (the two drains of a pair, for example) is placed as mirror images about the vertical axis of the array. Where the two tracks share a channel their order alternates from row to row, and odd rows are mirrored about their own axis, so that the two rows of a common-centroid pattern see the same surroundings turned by 180 degrees. The two nets of a matched pair are kept 1 um apart in a channel, and a third trunk is placed between their trunks, because a capacitance between two nets that swing in antiphase loads each of them twice.

## Blocks

A block is described in blocks/ by a `Block` from huitile.block: its ports, the cells it places and the wires that join them, and whether a ptap guard ring tied to its bulk net (VSS) encloses it. Each `Place` names an instance, the description of the cell (an array or another block), the lower left corner of the cell's outline in nm, a mirror flag that turns the cell left to right inside that outline, and the block net of every port of the cell. A description imports nothing from KLayout. `huitile.block.plan` routes a placed array in Python, so a description can place its cells from their outlines and pins (`outline`, and `axis`, the axis of a plan found from a net's twin pins).

A `Wire` runs through points in nm. Vertical runs are drawn on Metal4 and horizontal runs on Metal5, with a Via4 at every corner. Its first and last point may be a `Pin` (a port of a placed cell, with the side that picks one of twin pins), a `Port` (a port of the block, labelled on the wire's metal) or a `Tap` (a run straight to the lower or upper side of the guard ring, stacked down to its Metal1). A coordinate of any point may be a `Pin`, for that coordinate of the pin's centre. A wire that lands on a pin is stacked down to the pin's metal. A wire that ends on another wire of its net meets it by a Via4 where their metals differ.

The layout builder draws each placed cell as a GDS instance of its own top cell, then the wires and the guard ring, and labels every block port in the top cell. The netlister writes the subcircuit of every cell under the block once, followed by the block as a subcircuit that instantiates them, one instance a placed cell, so that LVS compares the flattened layout against the same hierarchy. The netlister plans the block before it writes, so both back ends run the same checks of the description. Both refuse, with a ValueError that names the instance, its cell and the port where there is one, and write nothing for:

| fault | example of the message |
|---|---|
| a net on a port the cell does not have | `twin: left (good_small) has no port D` |
| a port of a cell left on no net | `twin: port S of left (good_small) is on no net` |
| an instance name used twice | `instance_twice: instance name left is used twice, by good_small and good_small` |
| two cells whose outlines overlap | `overlapping: left (good_small) overlaps right (good_small)` |
| a position off the 5 nm grid | `twin: right (good_small) at x = 20002 nm is off the 5 nm grid` |
| two different cells under one name, anywhere below the block | `one_name_two_cells: left (good_small) and right (good_small) are two different cells under the name good_small` |
| a wire that lands on a pin of another net | `onto_another_net: a wire of DA ends on port DB of left (good_small), which is on DB` |
| a wire on a pin of an instance that is not placed | `unplaced_instance: a wire of DA ends on ghost, which is not placed` |
| a pin on a side that the cell does not have, such as the side that a mirror flag moved | `mirrored_side: port DA of left (good_small) has no pin on side left, only on right` |
| a wire that runs askew, has no length or ends on nothing of its net | `diagonal: wire of DA runs askew from (3000, 13000) to (4000, 21000)` |
| a wire closer than Mn.b, or the wide space, to a wire or pin of another net | `too_close: Metal5 of DA comes within 210 nm of DB near (5.5, 14.9) um` |
| a wire width that is not a multiple of 10 nm, which would put its edges off the grid | `width_off_the_grid: wire of DA is 301 nm wide, which puts its edges off the 5 nm grid (a multiple of 10 nm is needed)` |
| a Port on a net that is no port of the block | `port_not_of_the_block: S is no port of the block` |
| a block port that no wire labels by ending on a Port (the bulk net of a guard ring is labelled by the ring) | `block_port_unlabelled: port DB of the block is labelled by no wire that ends on Port('DB')` |
| a port of a cell on a block port or on a net shared with another cell, which no wire reaches | `cell_port_unwired: port GB of right (good_small) is on G, but no wire ends on its pin` |
| any refusal of a placed block, behind its instance | `nested_port_unlabelled: core (inner_unlabelled): inner_unlabelled: port S of the block is labelled by no wire that ends on Port('S')` |

The descriptions of these cases are in tests/cases/block_cases.py, and the tests run both build scripts on each. A refused build removes the layout, the build report or the netlist of an earlier build, and the Makefile deletes a target whose recipe fails.

A wire that lands on a pin of a lower metal stacks vias down to the pin's metal. The cuts into the wire's own metal are placed only where the run of the wire covers the pin, so a horizontal Metal5 run across a wider Metal4 pin, or a tap from a pin, keeps every Via4 under its Metal5. The metals between a tap and the Metal1 of the guard ring are drawn long enough along the ring for the least area of Mn.d, so the default 300 nm tap is clean in DRC.

## Cells

| cell | ports | content |
|---|---|---|
| ifamp_pair | XA XB INP INM TAIL VSS | M1 (XA, INP) and M2 (XB, INM) on TAIL, pattern `ABBA/BAAB` |
| ifamp_cascode | OUTP OUTM XA XB VCAS EN ENB VSS | both steering quads as mirror images in one row turned over, so that the drains face the loads, patterns `ABCDDCBADCBAABCD` and `HGFEEFGHEFGHHGFE` for four units a device (`ABCDDCBA` and `HGFEEFGH` for two) |
| ifamp_load | OUTP OUTM VDD VSS | R1 (OUTP to VDD) and R2 (OUTM to VDD), one rppd unit each, pattern `AB` between dummy resistors, the outputs on the lower heads |
| ifamp_bias | IBIAS TAIL VSS | MB, the diode on IBIAS, at the centre of the 24 units of the tail MT, in five rows of the tail's unit of 4 fingers of 4 um at L 0.5 um |
| ifamp_drivers_n, ifamp_drivers_p | EN ENB ENI ENBI ENO ENBO VSS (VCAS) | the pull-downs (on VSS) and the pull-ups (on VCAS, in an nwell ring) of both buffers |
| ifamp_drivers | EN ENB ENO ENBO VCAS VSS | the block of the two driver arrays, the pmos array above the nmos array |

The cells take their units and the tail current for their track widths from blocks/ifamp_sizes.json, which the sizing writes. The sizes chosen are four units a device of 12 fingers of 6 um at L 0.2 um for the pair, four units a device of 2 fingers of 3 um at L 0.2 um for each cascode, rppd loads of w 2 um and l 1.6 um, and 24 tail units of 4 fingers of 4 um at L 0.5 um with IBIAS 91 uA. The tail unit is twice as wide as in the first layout, for a lower vdsat at low supply, and is not chosen by the sizing. The loads and the tail carry half and all of the tail current at ff, 125 °C. Every millivolt that the load path drops is taken from the vds of the cascodes, so that path is widened beyond what its current needs. VDD, OUTP and OUTM of ifamp_load have tracks and pins 2 um wide, and OUTP and OUTM of ifamp_cascode and ifamp_plain_cascode tracks 1.11 um wide. Every femtofarad on an output lowers the output pole, so the outputs of the cascode array and the loads have no trunks. Each leaves by a pin on its own track, 2 um wide, with its twin 3 um from the axis (`track_pins`), and one straight wire joins the pins of the two cells. The drain straps of the outputs take only the Via1 cuts their current needs, because Metal2 along the whole drain strip would run beside the source straps of the X nodes.

The pins follow the floorplan of the block. XA and XB leave the pair by the top and the cascode array by the bottom, the inputs and TAIL leave the pair by the bottom, OUTP and OUTM leave the cascode array by the top and the loads by the bottom, on their tracks, and XA, XB, VCAS, EN and ENB leave the cascode array by the bottom, VCAS, EN and ENB on both sides. The bias mirror brings TAIL out at the top and IBIAS and VSS at the bottom, each on both sides.

### Drivers

EN and ENB enter as CMOS levels and are each buffered by two inverters on VCAS, the current-free branch of VDD that also biases the M3 gates. I1 (A) drives ENI, and I2 (B) drives ENO, the gates of M4A and M4B. I3 (C) and I4 (D) do the same for ENB, with ENBI and ENBO. scripts/drivers.py (`make drivers`) chooses the units and writes blocks/ifamp_drivers.json and its report, EN and ENB drivers of the IF amplifier.

Both arrays hold one row in which the ENB buffer is the mirror image of the EN buffer about the axis. The last inverters stand as often left of the axis as right of it (`BDBD...DBDB`), so ENO and ENBO each leave by twin pins on both sides, and both sides of the amplifier see the same gate wiring. The pmos array sits above the nmos array, both placed on the axis of their pins. Each net joins its pins of the two arrays by a Metal4 wire on its side, and each port leaves on Metal5 on every side where its net has a pin, EN and ENB as mirror twins at one height.

### The block ifamp

The block ifamp has the ports INP INM OUTP OUTM EN ENB IBIAS VDD VSS. Its cells are stacked on one vertical axis, from the bottom up the bias mirror, the drivers, the input pair, the steering cascode array and the loads, under one ptap guard ring tied to VSS. The drivers sit between the bias mirror and the pair rather than beside the bias mirror, because the drivers are one block that straddles the axis and the gate nets are shortest there.

| net | wiring |
|---|---|
| INP, INM | from the bottom of the block, on Metal4 beside the bias mirror and the drivers, to the lower pins of the pair |
| EN, ENB | from the bottom of the block, 19 um from the axis between the bias mirror and the inputs, to the input pins of the drivers, as mirror twins |
| IBIAS | from the bottom of the block on the axis to the IBIAS pins of the bias mirror on both sides |
| TAIL | from the upper pins of the bias mirror to the lower pins of the pair on both sides, 1.2 um wide |
| XA, XB | from the upper pins of the pair to the lower pins of the cascode array, mirror twins 1.2 um wide, jogged just above the pair |
| ENO, ENBO | from the twin pins of the drivers out to channels 26.5 and 27.5 um from the axis, up beside the pair, and in to the EN and ENB pins of the cascode array on both sides |
| OUTP, OUTM | straight up from the pins of the cascode array to the pins of the loads, 2 um wide, then over the loads to the top of the block |
| VDD | the VDD pin on the axis above the loads, with the feed of the loads on Metal5 2 um wide, and the VCAS branch of its own |
| VCAS (VDD) | from the VDD pin up, out to channels 28.5 um from the axis, down to the VCAS pins of the cascode array and to the supply of the drivers on both sides |
| VSS | the guard ring, with the sources of the bias mirror and the drivers tapped to its lower side, and the rings of the pair, the cascode array (below them) and the loads (above them, clear of the outputs) tied to its two sides on Metal5 |

VCAS is no net of its own. The schematic shows the M3 gates and the supply and nwell of the drivers on VDD, and LVS sees one net, but the extraction with wire resistance keeps the pieces of the branch apart from those of the load feed. `make branches` reads signoff's extracted netlist and takes the resistors of VDD apart at the VDD pin node. It fails unless the rppd heads fall in pieces of their own, apart from every piece that reaches an M3 gate or a source of the drivers.

The couplings between the twin nets of the extracted block are tabulated by `make couplings` in Couplings of the extracted IF amplifier, against the fifth wiring rule: the couplings of XA and XB (and of INP and INM) to each output, to the EN and ENB gate nets (ENO, ENBO) and to IBIAS, and the totals of XA and XB.

### Headroom

Every conducting device of the signal path must keep 30 mV of vds − vdss at every corner. `make margins` (scripts/margins.py) reads signoff's extracted netlist of ifamp, runs the current testbench's stimulus to an operating point in both states at the nine corners, and takes vds from the voltages of the drain and source nodes of every finger of the tail, the pair and the conducting cascodes (M3 and M4 enabled, M3 and M5 disabled). It checks that it found the finger count that blocks/ifamp_sizes.json gives and that every such finger conducts. It also splits the drop of each side's load path in three: the VDD feed from the VDD port to the rppd head, the wiring from the other head to the output port, and the wiring from the output port to the farthest conducting cascode drain. Its report is Saturation margins of the extracted IF amplifier. A miss fails it unless signoff/pending lists it as huitile:margins:CORNER (a role under the rule at one of the nine corners) or huitile:margins:load_path (the drop at ff_hot over its budget). A corner or the load path that is listed but no longer missed fails it too. Names under huitile:margins: that are crossings are judged by scripts/crossings.py, and a name that is neither a corner, a crossing nor load_path is refused.

The table gives the least margins at the specification's corners, of the core with the cells' wiring (Sizing of the IF amplifier core) and of the extracted block (`signoff run signoff/ifamp.toml` and `make margins` on the layout of this release).

| device | core, worst corner | extracted block, worst corner |
|---|---|---|
| tail | 45 mV (ss, −40 °C) | 25.6 mV (ss_cold), under the rule |
| pair | 124 mV (ff, 125 °C) | 110.4 mV (ff_hot) |
| cascode | 36 mV (ff, 125 °C) | 27.8 mV (ff_hot, M4B), under the rule |

The load path of the first layout dropped 53.7 mV at ff_hot and left every M3 and M4 finger at −8.2 mV there. Its rppd straps reached their tracks through one Via2 cut each. After the load-path repair it dropped 19.1 mV. The path as now drawn, with the outputs on their own tracks and no jog between the cells, drops 15.1 mV at ff_hot (6.6 mV in the feed, 4.8 mV from the heads to the output, 3.7 mV to the farthest drain), against a budget of 10 mV. In signoff's extraction about 4.8 ohm of each rppd head (its contacts and the Via1 cuts on it) lies outside the reach of the wiring. The budget, the cascode's margin at ff_hot and the tail's margin at ss_cold are listed in signoff/pending. The tail keeps less in the extracted block than in the core, where the wiring of TAIL and of the inputs drops nothing.

### ifamp_plain

ifamp_plain is the same stage with one unswitched cascode a side (ifamp_plain_cascode, MA from XA to OUTM and MB from XB to OUTP, each eight units of the cascode's unit with its gate on VCAS, pattern `ABBAABBABAABBAAB` in one row turned over as in ifamp_cascode). It has no drivers and no EN and ENB ports, and its cells and wires are placed as in ifamp, so that the gain loss of the steering compares like with like.

### Benches of the IF amplifier

The benches are plain ngspice decks in signoff's form. Each instantiates the block as `xdut inp inm outp outm en enb ibias vdd 0 ifamp`, feeds IBIAS from an ideal 91 uA source on VDD, makes the differential input from two voltage-controlled sources around a common mode of 0.68 V (the parameter vicm), and loads each output with {cload}. signoff runs each at the nine corners of the specification on the extracted block, and isolation_tran at tt alone.

| bench | analysis | figures |
|---|---|---|
| ac | .ac from 100 MHz to 20 GHz, enabled | gain_db at 1 GHz, f3db_ghz where the gain falls 3 dB below its 100 MHz value |
| isolation | .ac from 0.5 to 2 GHz, 16 points, in both states | outp_db, outm_db, the least of enabled minus disabled gain at each output, and outp_1ghz_db, outm_1ghz_db, the same at 1 GHz |
| isolation_tran | .tran with a coherent 1 mV tone at 1 GHz in both states | outp_db, outm_db, enabled minus disabled tone bin at each output (benches/fft.py reads the waves) |
| noise | .noise at 1 GHz, enabled | vn_nv, the input-referred differential density |
| current | .op in both states | enabled_ma, disabled_ma, the supply current with the bias branch |
| toggle | .tran with EN and ENB switched by 100 ps edges, ENB also 100 ps early and late, and .ac in all four states | enable_error_mv, disable_error_mv, the switching times of the M4 and M5 gates, the turn-off times, and the gain with EN and ENB enabled, disabled, both low and both high (benches/toggle.py reads the waves) |
| plain | .ac at 1 GHz on ifamp and ifamp_plain | gain_loss_db |

isolation_tran (benches/isolation_tran.sp, with benches/fft.py as its post script) cross-checks the .ac isolation. It drives a coherent 1 mV tone at 1 GHz, takes five whole periods after 10 ns of settling with a rectangular window, and reads the tone bin at each output in both states. signoff runs a bench only for the rows that name it, so the stretch rows isolation_tran_outp and isolation_tran_outm of signoff/ifamp.toml name it at tt alone. They hold the specification's isolation limit and gate nothing. One run takes about four minutes, and runs at all nine corners would not fit in the time of CI. `make tone` (scripts/tone_check.py) reads outp_db and outm_db of isolation_tran and outp_1ghz_db and outm_1ghz_db of the isolation bench at tt from signoff's run folder. It fails when the two differ by more than 0.2 dB at either output, and when a run, a log or a figure is missing or cannot be read. Its tests hold the transient against the .ac isolation within 0.003 dB on planted couplings. In `signoff run signoff/ifamp.toml` on the layout of commit bff58cf, isolation_tran read 57.15 dB at OUTP and 57.24 dB at OUTM at tt, and the isolation bench read 57.15 and 57.24 dB at 1 GHz, within 0.0001 dB at each output.

The specification's corners vary the transistors only, at 1.2 V. scripts/crossings.py runs the ac and current benches and reads the saturation margins (as `make margins` does) on signoff's extracted block at every crossing of process (ss, ff, sf, fs), temperature (-40 and 125 °C), supply (1.08, 1.2 and 1.32 V) and rppd corner (res_typ, res_bcs, res_wcs), 72 points. Wherever a figure misses its row or comes within 0.3 dB or 3 % of it, it also runs the isolation bench. It writes Crossings of the extracted IF amplifier, with the least margin of the tail, the pair and the cascodes at each point. The input common mode is a design value of the block (VICM in blocks/ifamp.py, 0.68 V, the least that keeps the tail near 30 mV at ss, −40 °C while the pair keeps most of its margin at 1.08 V). Every bench of the amplifier takes it as its parameter vicm, whose default a test holds to VICM, and `--vicm` sets it for the whole grid. The grid takes about four minutes on eight workers, and CI runs it (`make crossings`) with its report in build/. After the grid it compares the misses with signoff/pending (`--pending` names another list). A crossing at which a row of the specification misses must be listed as huitile:crossing:NAME, and one at which a saturation margin misses as huitile:margins:NAME, where NAME is the crossing's name (ff_hot_1v08_bcs for ff, 125 °C, 1.08 V and res_bcs). An unlisted miss fails it, and so does a listed crossing at which nothing is missed under that key. Every miss of the sized block is listed so, 24 rows in all, each with its figure. The report's section Misses and attempts gives the analysis and the attempts before its run. A supply crossing that binds and passes with typical rppd is to be kept as a row of signoff/ifamp.toml, and the grid of the sized block has none.

## Primitives

| primitive | call | ports |
|---|---|---|
| differential pair | `primitives.pair(name, unit, pattern, nets, current_ua)` | DA DB GA GB S B |
| ratioed mirror | `primitives.mirror(name, unit, pattern, nets, counts, unit_ua, rows)` | DA DB S B |
| split-cascode quad | `primitives.quad(name, unit, pattern, nets, current_ua)` | DA DB DC DD GA GB GC GD S B |
| resistor array | `primitives.resistors(name, unit, pattern, terminals, bulk, ports, current_ua, matched)` | as given |

In a mirror, device A is the diode (drain and gate on DA) and device B the output (drain on DB, gate on DA). The unit counts follow the pattern, so `BAB` is 1:2 and `BBABABB` is 2:5. Unit counts (m, n) can be given in place of a pattern, and the pattern with the least centroid distance over the given number of rows is then taken (`BABB` for 1:3 in one row) and written with its distance into the build report. A pattern and counts given together must agree. The diode connection is drawn inside the cell, because the gate straps of A and its drains reach the same DA trunk. Track widths follow unit_ua, the current of one unit.

A resistor array takes rppd units, and terminals gives each device letter its two nets (plus, minus). The units of one device are joined in parallel. Each row gets a dummy resistor at each end with both terminals on the bulk net. Units are placed 0.82 um apart (Sal.b beside the SalBlock of each), and never share anything. The head of each unit drops by a Metal2 strap, as wide as the pad on the head, to the channel beyond its end of the body, and the crossing of strap and track is filled with Via2 cuts. A track is made wide enough to hold the cuts that the current of each of its straps needs. A head that needs more Via1 cuts than its width holds gets more rows on Metal1 drawn out beyond it, and a head on a widened net gets at least three rows. The tiler draws rppd units with no bend or with one bend, whose two heads both lie at the lower end. The units of one array must share the length of their body.

A pmos array is drawn like an nmos array and is enclosed by an nwell ring in place of the ptap ring. NWell covers the ring and the array and encloses the ring by NW.e. The dummies have their gates and outer terminals on the well net. An array holds either nmos, pmos or rppd units alone.

Every build report (build/report/CELL.json) holds the centroid distance of the placed units in um.

### Sweep

blocks/sweep.py describes one cell for each point of the sweep, and signoff/primitives.toml signs them off with parasitics "rc". The rppd cells hold no MOS and keep parasitics "c", because Magic's resistance extraction can fail on such cells.

| primitive | cells |
|---|---|
| pair | `ABBA/BAAB` with 2 fingers, `ABAB` in one row with 3 fingers, `AB/BA` with 5 fingers, `ABBA/BAAB` at L 0.5 um |
| mirror | 1:1 `AB`, 1:2 `BAB`, 1:3 in one row and in two rows, 2:5 `BBABABB`, 1:4 `BBABB` with 3 fingers, and the tail mirror (one diode unit in the centre of a 5 by 5 array of units of 2 fingers of 4 um at L 0.5 um) |
| quad | `ABCD/DCBA` with 2 and with 3 fingers, `ABCDDCBA` in one row |
| pmos pair | `ABBA/BAAB` with 2 fingers, `ABAB` in one row with 3 fingers |
| pmos mirror | 1:3 in one row, 2:5 `BBABABB` |
| pmos quad | `ABCD/DCBA` |
| rppd | matched pair `ABBA` of units w 1 um and l 1.8 um (two in parallel make one load of the second cut), 1:2 `BAB`, `AB/BA` in two rows, one unit with one bend |
| nested block | `nested_pair_load`, an nmos pair `ABBA/BAAB` under a guard ring of its own below a pmos pair `ABBA/BAAB` in its nwell ring (2 fingers of 2 um at L 0.13 um), on one axis under a guard ring tied to VSS. Its VSS taps keep the default width of 300 nm, and two of them run on Metal5 from the 800 nm landing of the nmos ring to the sides of its guard ring |

Two testbenches in benches/ measure the specification's rows on the extracted cells at every corner. The mirror testbench drives 88 uA into DA of the 1:3 cell built from the tail's unit, holds DB at the voltage of DA with an ideal source, and prints ratio_error_pct, the magnitude of I(DB)/(3·I(DA)) − 1 in percent. The pair testbench feeds `pair_abba_baab_f2` from an ideal 400 uA tail with two ideal 2 kOhm loads, sweeps the differential input around a common mode of 0.75 V and prints offset_mv, the magnitude of the input at which the differential output is zero. Its figure is a few uV, so the bench lists offset_mv as printed in mV. The tests run both decks on netlists written by the netlister: the mirror deck on a 1:2 and a 1:4 array must read 33 %, and the pair deck with 1 mV planted in either gate must read 1 mV.

## gm/ID tables

scripts/gmid.py sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice with the kit's .spiceinit and cornerMOSlv.lib, one run for each device type and corner, in parallel with one thread each. The swept device is w 10 um in 2 fingers of 5 um. VGS runs from 0 to 1.2 V in 10 mV steps at VDS of 0.2, 0.4 and 0.6 V, for L of 0.13, 0.2, 0.3, 0.5 and 1 um, at the nine corners of the specification. The values of pmos are magnitudes. The tables are generated text files, data/gmid/DEVICE_CORNER.txt, rounded to four significant figures.

| field | unit | meaning |
|---|---|---|
| id_w | A/um | drain current per width |
| gm_id | 1/V | gm/ID |
| gds_id | 1/V | gds/ID |
| cgg_w | F/um | gate capacitance per width, overlaps included |
| cdd_w | F/um | drain capacitance per width, overlap and junction of the 2-finger device included |
| ft | Hz | gm/(2π Cgg) |
| sid_w | A²/Hz/um | drain thermal noise current density of the PSP model per width |
| vth, vdsat | V | threshold and saturation voltage |

`huitile.gmid.load(device, corner)` reads a table. `Table.at(l, vds, vgs, field)` interpolates linearly in VGS and VDS, and `Table.vgs_for(l, vds, field, value)` inverts a field that rises or falls steadily with VGS. The loader refuses a device, corner or L that the tables do not hold, a bias outside the grid and a missing or garbled file. The tables hold devices with their source on the bulk, so hand estimates from them leave out the body effect.

## Sizing

scripts/sizing.py chooses the devices of the core of the IF amplifier (pair, cascodes, tail, bias diode, loads and IBIAS) in whole units and writes blocks/ifamp_sizes.json, which blocks/ifamp.py reads. It takes its targets from the specification's limits with margins for the block's own wiring (9 dB, 2.5 GHz, 2.4 mA at ff, 125 °C), and from the headroom and mismatch budgets (30 mV of vds − vdsat for every conducting device at every corner, 31.5 dB of isolation at 3.5 standard deviations). It screens a grid of candidates with hand estimates from the gm/ID tables, simulates the survivors in ngspice at every corner with the wiring that signoff extracts from ifamp_pair and ifamp_cascode (so `signoff run signoff/ifamp.toml --only pex` must have run), and runs 400 fixed mismatch seeds at every corner on two netlists of the chosen core (one instance a unit, and one a finger as signoff extracts). doc/ifamp_sizing.md and doc/ifamp_spread.md are its reports. A whole run takes several minutes on 8 cores and is not part of CI. The wiring capacitance of each net is read from the extracted netlists by huitile.wiring. A capacitor between the two X nodes or between the two outputs is placed between them, because they swing in antiphase, and every other capacitor of a node is placed to ground. The X node or output with more capacitance stands for both.

`make sizing-check` runs scripts/sizing.py again with its outputs in build/sizing_check and compares them with blocks/ifamp_sizes.json, doc/ifamp_sizing.md and doc/ifamp_spread.md. It reads the wiring from build/signoff/ifamp, which an earlier `signoff run signoff/ifamp.toml` (at least `--only pex`) must have left, and it fails when those netlists are missing. The commit that each report names in its first paragraph is set aside. Any other difference fails the check and is printed as a unified diff, and a sizing run that finds no candidate fails it too. Because the cells are drawn from blocks/ifamp_sizes.json, new sizes change the wiring that the next run reads, and the layouts and the extraction must be rebuilt before the check is run again. The check uses four jobs unless SIZING_JOBS says otherwise and takes about 15 minutes with four, most of them in the mismatch seeds. CI runs it with eight jobs after `signoff run signoff/ifamp.toml`. The committed sizes were reached by rerunning the sizing on the cells drawn from its last output until it chose the same devices and the same tail current, which left the layouts unchanged.

The specification's corners vary the transistors only. The sizing report therefore also holds a crossing table for the chosen sizes. The core with the same wiring is simulated at ss, ff, sf and fs at 125 °C, each with the low and the high rppd corner of cornerRES.lib (res_bcs and res_wcs), and the table lists the gain at 1 GHz, the -3 dB frequency, the enabled supply current and the least vds − vdsat with its device. A figure that misses the sizing's target is marked. The crossings do not take part in the choice unless `--crossings` is given, and `--crossings-of FILE` simulates the crossings of a sizes file alone and prints the table. `--signoff FOLDER` reads the extracted netlists from FOLDER/netlists in place of build/signoff/ifamp.

The tests repeat the saturation margins at every corner, the hand estimates at two corners, one cold corner of the spread with 200 seeds, and the margin shift of one crossing (ff, 125 °C) from the load current and the change of the load resistance.

## Ring check

Extraction cannot see a tie ring that is open or tied to nothing, so scripts/check_rings.py judges the rings of each GDS (`python3 scripts/check_rings.py --net VSS --well-net VDD build/gds/*.gds`). The top cell is read flattened, and the rings of placed cells are judged together with those drawn in the top cell. A ptap ring is P+ Activ under pSD outside NWell, and an nwell ring is N+ Activ inside NWell. Every nmos gate and every rppd body must lie in the hole of a ptap ring, and every pmos gate in the hole of an nwell ring. Each ring is judged around the devices of its kind in its hole. Separate rings, each around its array, are accepted, and so are rings nested in one another.

Each ring is judged on the items below. Every item gives one report line with the verdict (`pass` or `fail`), the cell, the ring number, the kind, the net, the item and what was seen.

| item | a ring passes when |
|---|---|
| activ | its Activ forms one closed loop |
| guard | as a guard ring, it encloses every device and every other ring |
| well | the NWell encloses an nwell ring by 0.24 um (NW.e) on every side |
| metal1 | its Metal1 forms one closed loop over the ring Activ |
| contacts | contacts stand on all four sides, with no point of the tie Activ farther than 6 um from one (LU.d1 and LU.d) |
| label | its Metal1 carries the label of its net (`--net` for ptap rings, `--well-net` for nwell rings; either may name several nets separated by commas, as `make rings` gives `--well-net VDD,VCAS` for the drivers' nwell ring on VCAS) |
| pin | a path of metals and vias leads from its Metal1 to a pin of that net |

A ring that holds another ring of either kind in its hole is a guard ring, such as the ptap ring that a block draws around its cells and ties to VSS. A guard ring must enclose every device of the file (pmos gates included) and every other ring, except a ring that encloses the guard ring in turn. The nwell ring of a pmos cell can therefore lie in the hole of a ptap guard ring beside nmos cells and carry the label of its net.

A device that no ring of its kind encloses fails on a line without a ring number, which gives its position. A piece of tie Activ without a hole fails in the same way, because the library draws tie Activ only in rings and such a piece is a ring left open. Labels, Activ, contacts and the substrate never count as a connection. The last line is RINGS PASS or RINGS FAIL, and the exit status is 0 only on a pass.

A guard ring is judged against the cell that draws it in the GDS hierarchy. It must enclose the devices and rings drawn in that cell and in the cells placed in it, except a ring that encloses the guard ring in turn. A block with a guard ring can therefore be placed beside another cell, while a guard ring drawn in the top cell must still enclose every device and ring of the file. The pin item requires a pin of the top cell on the net traced from the ring's Metal1, that is, a text that the top cell itself draws on a pin layer. The label that a placed cell carries on its own ring does not count, so the ring of a cell placed in a block passes only where the block ties it by metal to a port or to its labelled guard ring. Any net name given for the kind of the ring is accepted, because the nwell ring of the drivers on VCAS is tied to the VDD port of ifamp. A cell judged alone is its own top cell, and its ring passes on its own label. The fault untied_cell_ring leaves out the vias that land the ties of the ring of ifamp_pair in the block, and the ring check must fail on that ring's pin item.

The ring kinds, their layers and their rules are written once in huitile/rings.py, which the router draws from and huitile/ringcheck.py checks against. The latch-up distances (LU.a and LU.b) are not judged by the ring check. They are judged by the kit's DRC in signoff and by the routing tests.

## Own RC extraction

huitile/extract/ extracts the wires of a cell from its GDS, so that the netlist of every array carries its own parasitics beside signoff's extraction. The devices are not recognised from the geometry. They are the instances of the netlister, flattened through the block's hierarchy (pair.XMA_0_1 is the unit A_0_1 of the placed cell pair), and each terminal is attached where the build report (build/report/CELL.json, key terminals_nm) records its metal: the Metal1 strip of every source and drain column, the Metal1 of the gate bar and the Metal1 of each rppd head. The extracted netlist is therefore the schematic with its wires, and the device check stays with signoff's LVS.

The GDS is read with klayout.db and flattened. Connectivity follows the kit's stack: source and drain islands (Activ less GatPoly), GatPoly less the rppd bodies (PolyRes), Cont, Metal1 to Metal5, TopMetal1, TopMetal2 and their vias. A row of units is one Activ polygon, so plain Activ would join every device of the row. Nets are named by the labels of the top cell alone, and an inner net by the net of the netlister that its terminals carry. The substrate is the bulk net of the nmos and rppd devices (VSS), and capacitance to the substrate is placed on its nearest node.

| quantity | model |
|---|---|
| wire resistance | klayout.pex RNetExtractor on each net, squares counted on Metal1 to TopMetal2 |
| via resistance | one resistor a cut, the resistance of a cut over its drawn area |
| device terminal | a node of its own for each MOS terminal, joined to each of its strips through the contacts under the strip (Cont or the gate contacts over the number of cuts); an rppd head is its own node |
| capacitance to the substrate | area of each conductor not over a lower one, and the share of its edges' fringe that no plate beside them takes |
| capacitance between layers | overlap of two nets on different layers, and the fringe of an edge onto the plates of other layers in the band beside it, above and below |
| coupling on one layer | facing edges of two nets within 2 um with no shape between them, the sidewall coefficient over the spacing plus its offset |

The fringe of an edge is laid out over a band on its outer side, as wide as the distance to the nearest shape of its own layer, or the kit's halo of 8 um where there is none. A plate of another layer in the band, between near and far from the edge, takes 2/pi (atan(m far) - atan(m near)) of the side overlap coefficient, m being 0.02 of the overlap coefficient of the two layers a um, and the nearer layer shields the farther one. The substrate keeps the perimeter coefficient times what the plates leave of 2/pi atan(m d), m taken from the area coefficient and d the width of the band, or the whole perimeter coefficient where no shape lies within the halo. Magic, run once on a lone Metal3 wire 20 um long and on the same wire with a neighbour at 0.24, 1 and 4 um while this model was written, gives the substrate the same share to three figures. Those runs are not kept as a test.

Each capacitance is cut into pieces of at most 5 um and placed at the resistance node nearest the centre of its piece. Nodes joined by less than 10 mOhm are merged. The netlist has the ports in the netlister's order.

Every coefficient is read from the kit's Magic extraction file (libs.tech/magic/ihp-sg13g2-extract.tech, section extract, style ngspice, the typical variant). Its units are milliohm a square, milliohm a cut, aF/um2 and aF/um. The file holds several variants, and a test states the typical values the reader must return, because the last Metal1 line of the file (85 milliohm a square) belongs to another variant. A missing file, section or coefficient fails with a message. The fault extract_variant reads every variant and must fail that test.

| layer | sheet (ohm/sq) | area (aF/um2) | perimeter (aF/um) | sidewall (aF, offset um) |
|---|---|---|---|---|
| GatPoly | not in the resistance network | 87.433 | 44.537 | 11.722, -0.023 |
| Metal1 | 0.110 | 35.015 | 39.585 | 28.735, -0.057 |
| Metal2 to Metal5 | 0.088 | 18.180, 11.994, 8.948, 7.136 | 34.798, 31.352, 29.083, 27.527 | see doc/ifamp_extraction.md |
| TopMetal1, TopMetal2 | 0.018, 0.011 | 5.649, 3.233 | 37.383, 31.175 | 162.172, 0.343 and 227.323, 1.893 |

A cut of Via1 to Via4 is 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm, Cont on Activ 17 ohm and Cont on GatPoly 15 ohm.

Bad input is refused with a message that names the cell and, where there is one, the instance and its terminal, and nothing is written: a missing or unreadable GDS, a build report without terminal shapes, a coefficient missing from the kit's file, a label on no metal, a terminal shape that touches no metal, two labels of different nets on one piece of metal, two nets of the netlist on one piece of metal, and one net in two pieces.

### Held to three points

| comparison | bound | figure | run |
|---|---|---|---|
| resistance of TAIL of ifamp_pair from its left pin to the farthest source strip, against a network of ten nodes worked from the build report and the drawn cuts | 5 % | 15.761 ohm against 15.870 ohm | tests/test_extract.py at 53ba0cc |
| total capacitance of TAIL and XA of ifamp_pair, worked box by box from the drawn shapes with the same coefficients | 5 % | TAIL 121.92 fF against 122.03 fF, XA 55.86 fF against 56.64 fF | tests/test_extract.py at 53ba0cc |
| total capacitance of every net of ifamp above 5 fF, against signoff's extraction | 30 % | 0.732 (IBIAS) to 0.990 | Own RC extraction of the IF amplifier, generated at 53ba0cc |
| resistance from the driving point to the farthest device terminal of TAIL, XA, XB, OUTP, OUTM, VDD and VCAS | 30 % | 0.855 (OUTM) to 0.948 (VDD) | the same report |
| gain at 1 GHz at tt, ss_hot, ff_hot and ff_cold | 0.3 dB | -0.019 to +0.014 dB | the same report |
| -3 dB frequency | 5 % | +0.36 to +0.60 % | the same report |
| input noise | 5 % | -0.26 to -0.10 % | the same report |
| enabled current | 1 % | -0.89 to -0.65 % | the same report |
| isolation without mismatch | none | 5.5 to 7.6 dB above signoff's netlist | the same report |

The hand calculations found two faults of the extractor on their way in, and both were mended before the figures above: a sidewall pair was coupled through a shape of the same net lying between its edges, and an edge was counted at each of two shielding distances. The own netlist holds less capacitance than signoff's on every net of ifamp, most within 5 %. IBIAS holds 27 % less and INP and INM 15 % less, and the cause was not found. The sidewall reach is not it: with 8 um, the halo of Magic, in place of 2 um, IBIAS of ifamp_bias moved by less than 1 % (one run on the model before the fringe bands). Magic gives IBIAS of ifamp_bias the same area and perimeter on every metal as the own geometry, which points to how the two models share the fringe of the gate poly and the straps between the substrate and the nets beside them. The enabled current is 0.65 to 0.89 % lower, close to its 1 % bound. The isolation of the own netlist is higher, because it places the fractions of a femtofarad between the enable nets and the two halves of the cascodes differently. The comparison keeps no bound on it. CI runs `make extract` after signoff's run and fails on any comparison outside its bound.

`make bench` at 53ba0cc, with nothing else running: the own extraction of ifamp took 14.14 s and `signoff extract` of it 4.08 s on one core (ratio 0.29). Most of the own time goes to the bands of the fringe, one query of the layout a piece of edge.

## Views

| view | file | made by | checked by |
|---|---|---|---|
| xschem symbol of ifamp | symbols/ifamp.sym | huitile/views/symbol.py (scripts/build_symbol.py, `make symbols`) from the block's ports | `make symbol-check` and signoff's rebuilt check against build/symbols/ifamp.sym |
| xschem symbol of ifamp_plain | symbols/ifamp_plain.sym | the same | the same, with its own testbench |
| Verilog-A model of ifamp | va/ifamp.va, written by hand, with va/ifamp_tt.va generated | scripts/va_model.py (`make va-params`), OpenVAF (`make va`) | `make va-check` |
| datasheet of ifamp | doc/ifamp_datasheet.md with doc/ifamp_datasheet/*.png | scripts/datasheet.py (`make datasheet`) from signoff's spec/values.csv and the reports | names the signoff version, the commit and the date of its run |
| LEF abstract of ifamp | lef/ifamp.lef | scripts/lef.tcl (`make lef`), Magic's `lef write -hide` on build/gds/ifamp.gds | signoff's lef check, its rebuilt check against build/lef/ifamp.lef and tests/test_views.py |

The committed views are generated, and each says so in its first lines. Change the block, then run `make views` and copy build/symbols/*.sym and build/lef/ifamp.lef over the committed files. signoff's rebuilt check fails while the two differ.

| port | direction | use | side of the symbol |
|---|---|---|---|
| INP, INM | input | signal | left |
| OUTP, OUTM | output | signal | right |
| EN, ENB | input | signal | bottom |
| IBIAS | input | signal | bottom |
| VDD | inout | power | top |
| VSS | inout | ground | bottom |

The port table is PORT_KINDS in blocks/ifamp.py, and both views take it from there. ifamp_plain has the same ports without EN and ENB.

### Symbol

The symbol is of type subcircuit, and its format line `@name @pinlist @symname` writes the pins in the order of the subcircuit (INP INM OUTP OUTM EN ENB IBIAS VDD VSS). It carries no schematic. Its `spice_sym_def` line replaces the subcircuit in xschem's netlist by a comment, so the netlist of a testbench must include the block's netlist: build/netlist/ifamp.spice before layout, or an extracted one such as build/signoff/ifamp/netlists/ifamp.spice. To use it, add the project's root to XSCHEM_LIBRARY_PATH and place `symbols/ifamp.sym`. tests/cases/xschemrc does this for the testbenches, with the folder in HUITILE_SYMBOLS.

tests/cases/ifamp_tb.sch holds the symbol with the sources of the ac bench (from xschem's devices library), their values as the parameters vdd, ibias, vicm, cload, gp and gm. scripts/symbol_check.py netlists it with xschem in batch, checks that the instance joins the nets in the subcircuit's order, and runs it in ngspice at tt beside the ac bench's own circuit, with the two input sources at gains of 0.5 and -0.5 and then of 1 and 0 (INP alone). The complex value of OUTP - OUTM, OUTP and OUTM at 1 GHz must agree within 0.01 dB and 0.1 degree. A magnitude does not see INP and INM, or OUTP and OUTM, exchanged, so the check compares the phase as well. The tests exchange the places of those pins in copies of the symbol and require the check to fail. In `make symbol-check` at commit 064796e, on signoff's extracted netlists of the layout that is unchanged since commit ba75ede, both symbols repeat the ac bench to 0.00001 dB and 0.0001 degree: ifamp gives 10.6846 dB at -32.06 degrees differentially and ifamp_plain 10.8568 dB at -27.63 degrees.

### LEF

scripts/lef.tcl reads the GDS with the kit's Magic technology, makes every label of the top cell a port, gives each the direction and use of the port table, and writes the abstract with `lef write -hide`: class BLOCK, the cell's bounding box as its size (60.36 by 137.52 um), every pin on the metal of its label, and every other piece of metal under an obstruction on its layer. A label that the table lacks, or a port of the table without a label, is refused and nothing is written. signoff/ifamp.toml names the abstract for the block, and signoff's lef check judges its size, its pins and that it covers every piece of metal. In a floorplan, place the abstract as a hard block on its outline, reach INP, INM, OUTP, OUTM, EN and ENB on Metal4, IBIAS and VDD on Metal5 and VSS on Metal1, and route nothing over it.

### Verilog-A model

va/ifamp.va is a behavioural model of the block, valid at tt with EN and ENB driven as a complementary pair. The differential input passes a first pole (tau) and an all-pass section (delay) that gives the stage's excess phase, and drives each output with half the transconductance gm into its load, rout on the output common mode with cout to VSS. When disabled, each output is driven by its own residual, a conductance behind the first pole and a capacitance straight from the input. The enable state is the sign of V(EN) - V(ENB) through a first-order lag of tau_switch. The model also holds the input capacitance, the input-referred white noise density on the first pole, the supply current and the output common mode in both states. It holds the IBIAS input as its small-signal resistance in series with the block's pin voltage at 91 uA, so that the model's pin sits higher than the block's by 91 uA times that resistance. With EN and ENB both low or both high, the model gives half the gain, where the block gives full gain or a third. These states are outside its range.

va/ifamp_tt.va holds the parameters as defines. `make va-params` (scripts/va_model.py params) generates it from signoff's extracted netlist at tt. A characterisation deck gives the responses at 1 MHz and at 0.5, 1 and 2 GHz in both states, the output impedance, the input current and the operating points. The noise and current benches give the noise and the supply current, and the turn-off time comes from the toggle bench in signoff's run. The output pole is taken from the output impedance. The first pole and the all-pass are fitted to the magnitude and the phase of the gain at 1 GHz. Each residual is fitted in complex values at 0.5 and 2 GHz to the block's ratio of disabled to enabled output. signoff's isolation figure is the band minimum at 2 GHz, and a residual fitted to it alone misses the isolation at 1 GHz by more than 1 dB (Design review findings, finding 24). The file names the run and the commit it came from.

`make va-check` runs the characterisation deck and the ac, isolation, noise and current benches on the model and on the block at tt, and a turn-off transient on the model. The toggle bench itself cannot run on the model, because it reads the gate nets of the cascodes inside the block. The bounds are 0.5 dB and 5 degrees on the complex gain at 1 GHz, 10 % on the -3 dB frequency, 1 dB on the isolation of each output at 0.5, 1 and 2 GHz, 20 degrees on the phase of each disabled output against the block's, 10 % on the noise, 2 % on the current in both states, 5 mV on the output common mode in both states and 20 % on the turn-off time. The two residuals differ by less than 1 dB, so an exchange of them is seen only in the phase of the disabled outputs. The check writes three faulty copies of the model, with the gain's sign reversed, with the residuals of the outputs exchanged and with EN's sense reversed, and fails unless each of them misses a bound.

`make va-check` at commit 2954c99, on signoff's extracted netlist of the layout that is unchanged since commit ba75ede, passed every bound. The gain at 1 GHz is 10.685 dB at -32.06 degrees in both. The -3 dB frequency is 2.678 GHz against 2.774 GHz (3.5 % low). The isolation of the model lies within 0.78 dB of the block's at every point, and the phase of each disabled output within 2.5 degrees. The noise is 1.572 nV/rtHz, the current 2.064 mA and the output common mode 0.956 V in both. The turn-off time is 0.476 ns against 0.434 ns. Each of the three faulty copies was caught.

To use the model, load build/va/ifamp.osdi (`osdi` in .spiceinit, or `pre_osdi`) and include build/va/ifamp.spice, which defines the subcircuit ifamp with the ports of the block.

### Datasheet

scripts/datasheet.py (huitile/views/datasheet.py) writes doc/ifamp_datasheet.md after a `signoff run signoff/ifamp.toml`. It reads build/signoff/ifamp/spec/values.csv, the limits of signoff/ifamp.limits.toml, signoff's report.json for its version, the toggle bench's logs at tt, lef/ifamp.lef for the outline and the pins, signoff/pending for the crossings that miss, and the reports of mismatch, crossings, couplings and extraction for the commits they name. Its sections are the function, the pins, the operating conditions, the electrical characteristics (least, typical and greatest over the nine corners beside the specification's limit), mismatch, crossings, switching, layout and the models. A missing column or row of values.csv, a report that names no commit, or a log without its figures fails it, and nothing is written. The plots of gain and isolation against frequency at tt, ss_hot, ff_hot and ff_cold come from sweeps of the benches' circuit on signoff's extracted netlist. The generator fails unless each sweep meets signoff's gain at 1 GHz within 0.01 dB at its corner. The committed datasheet names its run in its first lines. The date is that of the file build/signoff/ifamp/report.json, so a copied run keeps its date only when the copy keeps the files' times. It still quotes the 500-sample mismatch report of an earlier layout, and says so.
