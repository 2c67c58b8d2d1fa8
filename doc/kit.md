# Kit views

The kit gives lucidring its cell layouts, device models, timing tables and mismatch model. The libraries are characterised on netlists extracted from the layouts, the plain netlists and a stress view stay beside them for comparison, and the kit's own tables and mismatch are measured against the project's runs.

## Netlists

Every deck simulates the kit cell's own layout. `lucidring extract` runs `signoff extract` on the layout of each of the six kit cells of both libraries and reads each netlist back. signoff writes `build/extracted/CELL.spice`: one flat subcircuit with the schematic's ports in their order, every finger as its own device (so `m` is 1 throughout) with its drain and source areas and perimeters, and the wiring capacitors. The reader takes only `X` devices of the `sky130_fd_pr__` FETs with `w`, `l`, `ad`, `pd`, `as` and `ps`, and capacitors of two nodes and a positive value. A missing netlist, any other card, another key, ports out of the schematic's order, a cut file, a file without a device or with more than one subcircuit, or a failed `signoff extract` stops the build with the cell's name. The netlist text is part of every deck, so the cache key of every deck takes it. The project's own cells have no layout and are simulated from their schematics.

Every deck runs ngspice in its default mode, without the `set ngbehavior=hsa` of the kit's spinit, which signoff's own runs use. The hdll pfet_01v8_hvt is drawn at L = 0.18 um, on the edge between the kit's [0.15, 0.18) um and [0.18, 0.25) um bins. The default mode binds it to the lower bin and hsa to the upper one, so the hdll dF/dL of that device and the hdll figures at ss and ff hold in the default mode only.

The plain netlists stay for comparison: `reports/rings.md` gives the inv_1 rings on them beside the extracted ones. They have no junction or wiring capacitance. The hd netlists are read from the kit SPICE as they are. The hdll CDL cards become X instances of the `sky130_fd_pr__` devices with their `w`, `l`, `m`, `mult`, `sa`, `sb` and `sd`. The stress keys `sa`, `sb` and `sd` lower an hdll nMOS current against the same hd device, which has none. In the `.ci/run` of commit 544b979, test `kit-ngspice-1` printed an hdll/hd current ratio of 0.9413 for inv_1 and 0.9363 for nand2_2 at Vgs = Vds = 1.8 V, and 1.0000 for both with the stress keys removed. So the two libraries differ by more than their drawn sizes.

The extracted netlists carry no stress parameters, while every device card of the kit CDL carries `sa`, `sb` and `sd`, which the device models use. The `cdl` view of `config/libraries.tcl` names the kit CDL of each library (for hdll it is the file of the plain netlists). The stress view (`kit::subckt LIBRARY CELL stress`) is the extracted netlist with the CDL's `sa`, `sb` and `sd` added to each device card, which is otherwise unchanged. An extracted device takes the keys of the CDL devices with its model, gate and bulk and the same drain and source nets in either order, with net names compared without case as SPICE reads them. A device that matches no CDL device, or matches CDL devices with different keys, stops the read with the cell's name. Every hdll kit cell and the hd inv_1 have a stress view. The other hd cells have none, because Magic names their internal nets otherwise than the CDL (test `kit-stress-7`). The libraries and every study use the extracted netlists as written, because signoff's arcs check simulates exactly those with `parasitics = "c"`. The stress view is reported beside them in `reports/rings.md` and `reports/kit_tables.md`, because silicon carries the stress.

## Kit tables

`lucidring kit-tables` measures how far the extracted inv_1 lies from the kit's own timing tables, and how much of that the stress keys account for. It simulates inv_1 of both libraries at tt_025C_1v80 at the 49 points of the kit's own 7 x 7 grid, with the same arc decks as the libraries, on the extracted view and on the stress view. Each simulated cell_rise, cell_fall, rise_transition and fall_transition is compared with the kit's table of the same arc, read in seconds by the units of the kit's header. The kit writes a transition as the time between the slew thresholds divided by `slew_derate_from_library`, as the project writes its slew, so the two compare directly. In `reports/kit_tables.md` of run 948391d the median cell_rise error is +25.76% (hd) and +24.59% (hdll) on the extracted view and +9.62% and +8.35% on the stress view, so the stress keys remove 63% and 66% of the median excess. The median rise_transition error falls from +29.55% and +26.93% to +13.18% and +11.06% (55% and 59% removed). The falling edge moves the other way, from -3.91% and -3.99% to +2.60% and +3.03% for cell_fall, because the stress keys lower the nfet_01v8 current.

So the stress keys explain about two thirds of the rising gap, and the rest is not explained. On the stress view the rising edge still lies about 9% (cell_rise) and 11% to 13% (rise_transition) above the kit's tables, while the falling edge lies within about 3% of them. A probe at review found that model corner, model set, input shape, thresholds, temperature and supply do not account for it, and nothing in this project has looked further. The libraries are still characterised on the extracted netlists as written, because signoff judges exactly those, and they pass its extracted class.

## Kit sigma

`lucidring kit-sigma` measures the kit's own sigma of delvto for every device geometry and flavour that the six cells of both libraries and the project's cells use. A deck holds 200 copies of one device with `MC_MM_SWITCH=1`, each drawing its own deviate, under a fixed `.option seed` that is the base seed of `config/seeds.tcl` plus a checksum of the model and size. The sigma is the sample standard deviation about the mean, because some flavours (pfet_01v8_hvt) carry a non-zero nominal delvto. The results are in `reports/kit_sigma.md`. The kit draws one deviate for a card whatever its `m`, so every row is the sigma of one finger.
