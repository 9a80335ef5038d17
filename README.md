# jibeline

jibeline is a library of differential repeater cells for long global wires on IHP SG13G2 (ihp-sg13g2 under `$PDK_ROOT`). A bit travels as a true and complement pair (`A`, `A_N`) on two neighbouring wires. Repeaters restore the pair along the wire, a receiver turns it back into one full-swing signal, and a bias cell drives `VBN` on a Metal3 track that runs through every cell of a row.

Every cell is a KLayout PCell written in Python on `klayout.db`, built from the kit's `SG13_dev` devices. The cells sit on the kit's `CoreSite` with the kit's rail and well boundaries, so they abut the `sg13g2_stdcell` cells. Every number of the template is fixed in the document Template, and the findings of the architecture's review, with the test or run that covers each, are kept in the document Design review. Both are in `doc/`.

The low-swing repeaters (`jl_rep_low_*`) and the charge-recycling repeaters (`jl_rep_share_*`) follow the DesignCon 2005 paper on low-voltage differential repeaters, changed for 1.2 V. Each starts with a differential front end that restores full swing, and drives the next segment through NMOS and PMOS drop devices. The input termination that holds the pair's levels is part of every cell that receives a low-swing pair. These cells are drawn only after a sizing study on the reference wire has fixed their operating point, and each cell or check that does not exist yet is listed in `signoff/pending`.

Three cells are drawn so far. Each sits on one row of `CoreSite` and has the same pins.

| Cell | Circuit | Devices (W/L in um) | Size (um) |
|---|---|---|---|
| `jl_rep_full_1` | two static inverters with crossed outputs, so `Z = !A_N` and `Z_N = !A` | NMOS 4/0.13, PMOS 8/0.13, eight fingers each | 10.56 by 3.78 |
| `jl_rep_full_2` | as `jl_rep_full_1`, the full-swing baseline at the operating point (2 mm at 0.5 Gb/s) | NMOS 8/0.13, PMOS 16/0.13, sixteen fingers each | 19.20 by 3.78 |
| `jl_rep_low_1` | the DesignCon paper's low-voltage repeater behind a differential front end, so `Z = A` at a swing of about 0.2 V | the sizes of the document Study, section Resizing jl_rep_low_1 | 204.96 by 3.78 |

The operating point holds for a link of a driver cell and four repeaters. A longer chain of 2 mm segments loses bits at ss (`jl_rep_full_2` at 125 C, `jl_rep_low_1` at 85 C), because each segment shortens an isolated bit.

| Port | Direction | Description |
|---|---|---|
| `A`, `A_N` | input | pair in, Metal2 bars on neighbouring columns, true on the left |
| `Z`, `Z_N` | output | pair out, Metal2 bars on neighbouring columns, true on the left |
| `VBN` | inout | bias track on Metal3, a feedthrough in these cells |
| `VDD`, `VSS` | supply | Metal1 rails at the top and bottom edge |

### jl_rep_low_1

`jl_rep_low_1` receives a low-swing pair and drives the next segment at low swing. A 3.9 kohm `rhigh` resistor (0.5 um by 1.1 um, 3.90 kohm at tt and 25 C in the kit's model) terminates `A` to `A_N`, so the pair holds its levels through a long idle, and its current lowers the drops' source impedance, so a line settles closer to its level within a bit. Two self-biased complementary amplifiers with swapped inputs restore full swing, one for each line, and a small inverter follows each. Each line ends in the paper's low-voltage output stage. Its PMOS switch pulls up through an NMOS drop device with its gate at `VDD`, and its NMOS switch pulls down through a PMOS drop device with its gate at `VSS`.

| Section | Devices (W/L in um, fingers) |
|---|---|
| amplifier, each line | input pairs NMOS 3/0.13 (6) and PMOS 6/0.13 (6), tails NMOS 6/0.13 (12) and PMOS 12/0.13 (12) |
| restoring inverter, each line | NMOS 1/0.13 (2), PMOS 2/0.13 (2) |
| switches, each line | NMOS 4/0.13 (8), PMOS 8/0.13 (8) |
| drops, each line | NMOS 74/0.13 (148), PMOS 148/0.13 (148) |

The true line is drawn on the left half of the cell and the complement line, mirrored, on the right half. The drops take 75.8 um of each half. The four pins lie in the middle, above the termination, with `A` and `Z` in the upper part of the row and `A_N` in the lower part, so a via stack can reach each of them clear of the `VBN` strip. Wires in the band between the device rows carry the inputs, the amplifier outputs and the stage outputs along the cell on Metal1 and Metal2. Nothing but the bias strip is drawn on Metal3.

Its datasheet states tt and ss from 85 C to 125 C, because the double drop loses its swing at ss when cold (document Study, section Temperature and the single drop). The next cell's termination sets the levels, so the Liberty file describes the cell driving such a termination. The cell was resized for that range on its own schematic form and on its extracted link (document Study, section Resizing jl_rep_low_1). At ss 85 C its extracted link keeps only 60.6 mV of worst far-end swing against the locked 60 mV (signoff run at commit e33bf42).

| Corner | Output levels, DC, into the next termination (V) | Swing (mV) |
|---|---|---|
| `typ_1p20V_25C` | 0.482 and 0.708 | 226 |
| `slow_1p08V_125C` | 0.447 and 0.614 | 167 |

These levels come from an ngspice operating point of the schematic with a driving `jl_rep_low_1` and the next termination (the `fixture` of its `[[cell]]` entry), and the same run on the extracted netlists of commit e33bf42 gave the same levels to the millivolt. At the operating point one cell draws 88 uA from `VDD` at tt and 62 uA at ss 125 C, of which the termination takes 58 uA and 44 uA. Its `[[cell]]` entry states the levels as the inputs' drive levels, and states 0.50 V and 0.69 V at tt (0.46 V and 0.60 V at ss) as the outputs' highest 0 and lowest 1. `signoff` takes corner `params` only from the locked specification, whose corners have none, so each level is written as a straight line in `vdd` through its two corner values. The lines hold at these two corners only.

The cells' layouts share one drawing module, `jibeline/cells/draw.py`, which holds the frame (boundary, NWell, rail ties and implants), the rails and the bias strip, the pins, the device rows, the rail ties of the strips and the gate band. `jibeline/cells/rep_full.py` and `jibeline/cells/rep_low.py` place and wire the devices of each family on it.

The package `jibeline` holds what ships, the cells in `jibeline/cells/` with the build, the LEF, Liberty and Verilog views and the characteriser. The reference wire and the link benches are in `jibeline/bench/`, and the sizing study, its tables, the paper's equations, the termination trade, the share study and the bias-set drop study are in `jibeline/study/`. The study's schematics stay in `study/` at the top.

## Set-up

You need two commands on a fresh machine:

    make          # builds the layouts, LEF views, extracted netlists, wire figures, Liberty, Verilog and the block into build/
    make test     # runs the unit tests and then the sign-off

`make` creates a Python environment in `build/venv` on top of `$PYTHON_EXE` (which must have the `klayout` module) and installs the PyPI packages of `requirements.txt` there. `.ci/run` installs the Debian packages it uses, checks that the tools below are present, and runs both commands with the time of each stage.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff run signoff/jibeline.toml`) |
| KLayout and its Python module | layout generation and the kit's DRC deck |
| Magic and Netgen | extraction and LVS inside `signoff` |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), with OpenROAD | placement and routing of the block |
| ngspice | characterisation, and simulation inside `signoff` |
| ihp-sg13g2 under `$PDK_ROOT` | devices, rules and models |
| Python 3.11 with pytest | the unit tests |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. Until every cell and check exists, the run ends with `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its reason. CI prints that list.

The design names lclayout for the control gates. No cell uses it yet, so it is not installed.

## Layout of the repository

| Path | Contents |
|---|---|
| `jibeline/` | template numbers, kit device wrappers, PCells (`jibeline/cells/`), the LEF writer, the build step, the characteriser and the benches and study |
| `cells/` | schematics (`.spice`, written apart from the layout) and Verilog models generated by `jibeline.verilog` |
| `lef/` | LEF views generated from the layouts by `jibeline.lef` |
| `lib/` | Liberty files generated by `jibeline.characterise` |
| `block/` | the block `jl_lanes`: flow configuration, gate-level netlist, constraints and flow scripts |
| `benches/` | SPICE decks that `signoff` runs as benches |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | template, design review, the study with its sweep table, and a picture of the routed block |
| `tests/` | unit tests |

## Characterisation

`make lib` characterises every cell at both corners of the specification (`typ_1p20V_25C` and `slow_1p08V_125C`) and writes `build/lib/jibeline_<corner>.lib`. It then writes each cell's Verilog model into `build/verilog/` with `specify` delays taken from the typical file. The committed copies in `lib/` and `cells/` must equal these, and `signoff` compares them. After a change to a cell, run `make lib` and copy both folders back.

The characteriser simulates `build/netlist/<cell>.spice`, with the kit's model sections for each corner. That file is the netlist that `signoff extract` writes to `build/extracted/<cell>.spice`, with every set of identical MOS fingers (the same nodes in the same order, model and parameters) joined into one instance with `m`. `make netlist` writes it with `jibeline.parallel`, and `signoff` simulates the same file, because the configuration names it as the cells' `extracted` netlist. It is the same circuit as Magic's. Magic writes the 256 drop fingers of `jl_rep_low_1` as 256 instances, and the joined netlist ran a table in 27 s where Magic's took 257 s. `tests/test_parallel.py` holds the joined netlist of `jl_rep_full_1` within 0.5% of Magic's in each delay at the typical specify point. Joining the fingers into one instance with `ng` instead made `jl_rep_low_1` 8% to 13% slower, so that form is not used. It runs one ngspice process for each group of inputs that switch together (a pair declared by `legal` in the cell's `[[cell]]` entry, or a single pin) and each state of the other inputs. Each process loops over a fixed table of 5 input slews by 5 loads with `alterparam`, so the models load once. Every ngspice run has one thread, and the processes are spread over the cores (`make lib JOBS=2`), each worker in its own folder under `build/characterise/`.

Each table point is one transient from the DC state, with a straight input ramp between the input's levels, the same load on every output, one rising and one falling edge of the group, and a settling time after each. An input's thresholds are shares of its own swing, as in the driver of `signoff`, so the table's slew is the time that the ramp takes from 45% to 55% of a low-swing input's swing. An output's thresholds are shares of VDD. The characteriser reads the waveforms itself and stops with a message when a crossing is missing, an output has not settled within 2% of its rail (or past its stated level) before the next edge, or the ngspice output is cut short or garbled.

| Figure | Measured as |
|---|---|
| delay and transition | from the input's delay threshold to the output's, and between the slew thresholds |
| input capacitance | charge drawn by the pin over its edge, less the DC current that a termination draws at each voltage, divided by the pin's swing, at the table's middle slew and 0.2 pF |
| leakage | supply current times VDD at the DC operating point of each state |
| internal energy | energy from VDD over the edge and its settling time, less leakage and the charge that each rising output load takes from VDD, times VDD (C times the output's own swing times VDD) |
| `max_capacitance` | the load at which the slowest output transition reaches the largest table slew, interpolated in the table, at most its largest load |

Both outputs of a pair switch on every edge, and a timing tool adds the arcs of both. Each arc therefore carries half of the edge's internal energy. A power tool adds half of C VDD squared for each output toggle, so it overstates the switching energy of a low-swing output, whose load takes only C times its swing times VDD. The Verilog delays are the typical table's entry at 0.2 ns slew and 0.2 pF, about the load of 0.5 mm of the reference wire.

A cell's functions and table grid are kept in `jibeline/logic.py`, and its ports, pairs, bias pins and fixture in its `[[cell]]` entry of `signoff/jibeline.toml`. A cell chooses its Liberty file by the `swing` of its logic table. Full-swing cells go into `jibeline_<corner>.lib`, with the kit's slew thresholds of 20% and 80%. A cell with any low-swing pin goes whole into `jibeline_low_<corner>.lib`, whose slew thresholds are 45% and 55%, so that every output threshold lies inside the swing. The `levels` of a `[[cell]]` entry give each low-swing input its drive levels and each output its highest 0 and lowest 1. Each level is a number, or arithmetic on `vdd` and the corner's `params`, which `signoff` takes only from the `[[corner]]` tables of the specification. The characteriser reads them the same way at each corner, and stops when a level can't be read, when the two pins of a pair differ, or when an output threshold lies outside the output's levels. Low-swing arcs also start from DC, with the receiving cell's termination as the cell's `fixture`, because `signoff` re-simulates every arc from DC. No arc is preconditioned with a bit pattern.

The characteriser prints its time and a projection for the library. In the two clean-clone CI runs of 22 December 2026 on 2 cores, `jl_rep_full_1` took 12 s and 16 s at both corners, with 22 s and 31 s of ngspice time in all. With the joined netlists, `make lib JOBS=2` took 35 s for `jl_rep_full_1`, `jl_rep_low_1` and `jl_rep_full_2` at both corners, with 66 s of ngspice time, of which `jl_rep_low_1` took 51 s. A cell with more input groups or side states runs one process for each, so its cost grows with their number.

`signoff`'s capacitance item can't judge a terminated input. It takes the charge that the pin's source delivers over the edge less the source's standing current after the edge, and the termination's current reverses at the edge, so the item's figure moves with the termination. For `A` of `jl_rep_low_1` at tt it gave 24.2 fF with the 20 kohm termination, where Liberty held 78.6 fF and an ngspice AC run at the DC levels gave 55 fF, and it gives 215.4 fF with the 3.9 kohm termination, where Liberty holds 64.3 fF. The item stays open in `signoff/pending` as a `tool:` row, and `tests/test_characterise.py` holds the characteriser's figure on a stand-in with a 20 kohm termination and a known input capacitance (`tests/cases/terminated_standin.spice`).

The fault `swapped_delay_edges` plants a Liberty writer that exchanges the rising and falling delay tables, and `signoff`'s arcs check must fail on it.

The `signoff` energy item for a pair accepts both one arc's energy and the sum of both arcs against the whole edge, so it can't tell a factor of 2 in that split. The unit tests hold it instead, against an ideal switched-RC stand-in (`tests/cases/rc_standin.spice`) and against a second ngspice simulation of `jl_rep_full_1` at both corners that uses ngspice's own measurements, and the item stays open in `signoff/pending` as a `tool:` row. A probe that doubled every `rise_power` and `fall_power` in both Liberty files still passed all 74 items of `signoff run --only arcs`. The fault `whole_edge_per_arc` plants a characteriser that gives each arc of a pair the whole edge's energy, and the stand-in test and both corners of the second simulation must fail on it.

These tests compare energies in fJ and capacitances in fF. `pytest.approx` adds an absolute tolerance of 1e-12 unless it is told otherwise, so a comparison in joules or farads passes whatever the value.

## Reference wire and link bench

Every bench drives the reference wire, a pair on Metal5 at minimum width and spacing between two `VSS` shields. `make wire` draws a test structure of it, extracts it with the kit's Magic set-up, and writes the figures per micrometre to `build/wire/m5_pair.toml` beside a hand estimate and the platform's OpenRCX table. The ladder takes its resistance from Magic and its capacitance from the OpenRCX table, because Magic's coupling at minimum spacing is about twice the other two. At a corner whose `res` or `cap` is `wcs` it takes the worst case of that figure. The worst-case capacitance is the OpenRCX figure times the ratio of Magic's `hrhc` style to its typical style, and `tests/test_wire.py` holds it on 2 mm against the kit's own max and nom OpenRCX rules. The document Study, section Reference wire, gives the figures.

`jibeline.bench.ladder` writes a segment as 20 pi sections per millimetre, with coupling capacitors between the two lines in every section. `jibeline.bench.link` drives four segments with a PRBS7 and measures one period after a lead (a whole period in the studies, and under `signoff` only the period's last 16 bits, which gave the figures of a whole period within 0.1%; document Study, section Bench runs and time), and it also sends a single bit after an idle run at each level, started from the DC operating point. The ideal source drives a fifth cell of the same kind on its own supply, which drives the first measured cell through a segment of its own, so every measured cell sees the link's levels and edges. For each link it prints energy per bit (in wire, cell and static parts), delay per segment between pair crossings, the worst far-end difference half a bit after each crossing, the width of the sampling window in which no case loses a bit, and the bits lost by each case at the centre of that window. The bench follows each sent edge by its bit's index from the source through the input of every cell to the far end, so the delay holds for any latency, and an edge that never reaches the far end is counted in `lost_edges`, never paired with another edge's crossing. Its largest time step is 12.5 ps for the low-swing link and the kit chains and 25 ps for the full-swing pairs, from the convergence runs of `make converge`, which halve the step on the `jl_rep_low_1` link at the operating point and on the full-swing links at tt and ss 125 C until no figure moves by more than 2 mV of swing or 1% of delay and energy. The document Study, section Time step, gives those runs. Where a point runs a low-swing link with `jl_rep_full_2` or a kit chain beside it, the bench also prints the ratios of energy and delay.

`signoff run` runs it as three benches on the extracted netlists, each with the links that its rows read, so that `signoff` runs their points side by side and a fault re-runs only its own link. The bench `full` runs the `jl_rep_full_1` link on 0.5 mm and 1 mm segments: its rows `full_lost_bits` hold the lost bits at 0 at both corners and at ss at -40 C, on 0.5 mm segments at 0.5 Gb/s and 1 Gb/s and on 1 mm segments at 0.5 Gb/s, the points at which x1 loses no bit at ss. The bench `kit` runs the `sg13g2_buf_4` chain, the kit's nearest buffer there, on one line of the same ladder on 0.5 mm segments for the kit's stretch rows. The bench `link` holds the locked rows at the operating point, 2 mm segments at 0.5 Gb/s. There it runs the `jl_rep_full_2` and `jl_rep_low_1` links and the `sg13g2_buf_8` chain, whose ratios must come from one run, and prints `full2_lost_bits`, `low_lost_bits`, `low_swing_mv`, `low_energy_ratio`, `low_delay_ratio` and the stretch rows `low_kit_energy_ratio` and `low_kit_delay_ratio`. At ss 85 C it runs the `jl_rep_low_1` link, and at ss -40 C only the `jl_rep_full_2` link, as their rows ask. At ss 85 C and at the point that names 125 C it also runs the `jl_rep_low_1` link with the offset that `--offset-mv` states, the limit of `low_offset`, at every front end after the driver, once in each sense. A source in series with each true input is scaled until the pins of the first measured cell show the offset (up to 0.05 mV more, never less), and `low_offset_lost_bits` is the larger count of the two senses' lost bits over the PRBS and idle cases. `signoff` gives the slow corner's own point and the row's 125 C point the same `SIGNOFF_TEMP`, so the bench tells them apart by the `_temp_125` that ends the second one's run folder. `make signoff` prints the runs and run time of every point of the benches after the verdict.

The fault `half_drive_baseline` draws and describes `jl_rep_full_1` at 2 um NMOS and 4 um PMOS, the first sizes of the design review, and the row `full_lost_bits` must fail on it at ss.

The bench `offset` is the deck `benches/offset.sp`. For each of `signoff`'s 200 mismatch samples at ss 125 C and ss 85 C it finds, by one DC sweep in steps of 0.5 mV, the differential input at the pins of the extracted `jl_rep_low_1` at which its output pair changes sign, from ideal sources at the cell's running common mode. The locked row `low_offset` holds the mean plus and minus three standard deviations within 6 mV, a tenth of the minimum swing, because a repeater's offset adds up along its link. `python -m jibeline.bench.offset draw --seed N` runs the same deck outside `signoff` with seeds of your own, as a score, and `python -m jibeline.bench.offset link --offset-mv X` runs the `jl_rep_low_1` link with a source in series with every front end's true input, scaled until the pins show the offset, once in each sense. Neither is part of `make test`. The document Study, section Front-end offset, gives their figures.

`make linkstudy` sweeps the links of `jl_rep_full_1`, `jl_rep_full_2` and `jl_rep_low_1` and chains of four kit buffers over segment length, bit rate and temperature, writes `doc/study/link_sweep.csv` and the tables of the study, and prints which buffer is nearest to `jl_rep_full_1` and which to `jl_rep_full_2` at the operating point. A buffer counts only where it loses no bit and keeps at least half a bit of open sampling window. Then `python -m jibeline.study.equations` recomputes equations 6, 7 and 9 of the DesignCon paper on the extracted `jl_rep_low_1`, with the drop devices' threshold voltages at the operating point, the capacitance of the ladder and of the extracted pins, and an ideal share switch as a second simulation, and writes `doc/study/equation_tables.rst`. Neither is part of `make test`.

`make idle` holds each level for 10 us before the bench's single bit on the extracted `jl_rep_low_1` link (2 mm, 0.5 Gb/s, tt and ss 125 C) and prints its delay, swing and lost bits beside those of the bench's start from `.op`. Its four long runs took 3359 s to 3400 s each at the 12.5 ps step on the resized cell (on the tree of commit e33bf42), so it runs outside CI. The document Study, section Long idle, gives its result.

`make frontend` runs the front-end trade of `jl_rep_low_1` on the same schematic form, with the input pairs' lengths as parameters, over the settings of `study/frontend.toml`: the offset over 200 mismatch samples at ss 85 C and ss 125 C, the pins' capacitance and the front end's current, and for the settings near the offset limit the link at tt, ss 125 C and ss 85 C with the largest offset at every front end that keeps every bit at ss 85 C. It writes `doc/study/frontend.csv` and `doc/study/frontend.rst`. Its two rounds took 419 s and 2038 s, then 155 s and 1216 s, on five workers (on the trees of commits d4c3681 and 2bfbecd), and it is not part of `make test`. The document Study, section Front-end trade of jl_rep_low_1, gives its findings. `make frontend_extracted` runs the same trade on clones of the extracted `jl_rep_low_1` netlist that `signoff` simulates, over the settings of `study/frontend_extracted.toml`: each clone keeps the drawn cell's wiring and takes a setting's finger counts and input pair lengths (`jibeline/study/clone.py`). It makes the extracted netlist first where it is missing, writes `doc/study/frontend_extracted.csv` and `doc/study/frontend_extracted.rst`, and is not part of `make test`; the document Study, section Front-end trade on extracted clones, gives its runs and findings.

`make trade` runs the termination trade of `jl_rep_low_1` on its own schematic form, `study/jl_rep_low_cell.spice` (the template's fingers and the kit's `rhigh`), over the settings of `study/trade.toml` at tt, ss 125 C and ss 85 C on the operating point. For each setting it gives the termination's current, each drop's source impedance, the far-end level after runs of 1, 2, 3 and 7 equal bits, the slowest edge, the worst swing and the energy, into `doc/study/trade.csv` and the tables of `doc/study/trade.rst`. It took 950 s on eight workers on the tree of commit bdb738a and is not part of `make test`. `python -m jibeline.bench.link sweep --merge` replaces in a sweep table only the rows of the links it runs, so one cell's rows can be run again after it changes.

`make share` runs the charge-recycling study of `jl_rep_share_1` on its own schematic form, `study/jl_rep_share_cell.spice` (the template's fingers and the kit's `rhigh`, with the output stages on a supply `VDDO` and the delay chain and pulse gates on `VDDC`), over the settings of `study/share.toml` at tt, ss 125 C and ss -40 C, on the operating point and on 1 mm at 1 Gb/s. Each setting runs the share cell and the same cell with its share gates on `VSS` beside the extracted `jl_rep_full_2` link. It gives each link's energy by supply, delay, worst swing and lost bits, and the timing of every share pulse of one cell, into `doc/study/share.csv` and the tables of `doc/study/share.rst`, which propose the share cell's rows. It took 1186 s on eight workers on the tree of commit 80ab6b5 and is not part of `make test`.

`make half` runs the first part of the bias-set drop study: `jl_rep_half_1` with `VBN` from `jl_bias_1`, both on their own schematic form in `study/jl_rep_half_cell.spice`, over the settings of `study/half.toml` at tt, ss 125 C and ss -40 C, on the operating point and on 1 mm at 1 Gb/s, beside the extracted `jl_rep_full_2` link, into `doc/study/half.csv` and `doc/study/half.rst`, with `VBN`, the bias cell's current and `VBN`'s settling from power-up. It took 495 s on six workers on the tree of commit 1727658 and is not part of `make test`.

`make sizing` runs the sizing study of the low-swing repeaters on their schematics in `study/`. The plan `study/sizing.toml` names each variant's nominal sizes and the sweeps that change one group of them, over segment length, bit rate, the pair's spacing and temperature. `jibeline.study.sizing sweep` runs every point on the link bench and writes `doc/study/sizing_sweep.csv`. `jibeline.study.sizing stages` runs the small benches of the front end over common mode, the operating point with the drop devices' threshold voltages, and the share pulse's timing, into `doc/study/sizing_stages.csv`. `jibeline.study.sizingtables` then writes the tables of the document Study. The study takes about an hour and a half on 7 cores and is not part of `make test`. A run that ngspice did not finish stops the sweep with an error after the table is written, and `python -m jibeline.study.sizing sweep --retry` runs only those rows again.

## Block

`make block` places and routes `jl_lanes`, a block of four lanes of `jl_rep_full_1`, one lane of `jl_rep_full_2` and two lanes of `jl_rep_low_1`, with OpenROAD-flow-scripts, and writes `build/block/6_final.odb`, `6_final.def`, `6_final.v`, `6_final.gds` and a picture, `jl_lanes.png`. `signoff` judges the block through its routed check, with DRC and LVS on the GDS. `make blockcheck` adds the `VBN` strip check, the shield check and the pair-net check, and `make test` runs it before `signoff`. Each central cell adds its own lanes here as it is drawn.

`block/platform.sh` copies the kit's ihp-sg13g2 platform from `$FLOW_HOME` to `build/block/platform` at every build, and nothing of it is committed. `block/config.mk` adds the LEF of every jibeline cell in the block from `lef/`, both Liberty files of each corner (`jibeline_<corner>.lib` and `jibeline_low_<corner>.lib`) from `lib/`, and the GDS from `build/gds/`. The gate-level netlist `block/jl_lanes.v` is written out instance by instance, not generated, and goes in without synthesis. Each lane is fed from an input pin pair on the left edge (`inN_p`, `inN_n`) and ends at an output pin pair on the right edge (`outN_p`, `outN_n`).

| Lane | Cells | Row | Repeater pitch | Low-swing segments |
|---|---|---|---|---|
| 0 | `jl_rep_full_1` x 3 | 5 | 101.28 um | |
| 1 | `jl_rep_full_1` x 3 | 12 | 133.44 um | |
| 2 | `jl_rep_full_1` x 3 | 19 | 166.56 um | |
| 3 | `jl_rep_full_1` x 3 | 26 | 199.68 um | |
| 4 | `jl_rep_full_2` x 3 | 0 | 199.68 um | |
| 5 | `jl_rep_full_1`, `jl_rep_low_1` x 2 | 31 | 102.24 um, 1003.2 um | 1002.24 um, then 130.47 um to the pins |
| 6 | `jl_rep_full_1`, `jl_rep_low_1` x 2 | 36 | 102.24 um, 501.6 um | 500.64 um, then 632.07 um to the pins |

The first repeater of every lane is placed 20.16 um from the core's left edge, and each pitch is taken from one cell's origin to the next. Lane 4 has the pitch of lane 3, so the two cells drive segments of equal length. The input pins of a lane are placed within 6 um below and 10 um above its row, and that region must stay clear of the other lanes' regions. Lane 4 therefore lies in row 0, below lane 0, and lane 6 in row 36, above lane 5.

Lanes 5 and 6 carry the low-swing repeater. Their input pins drive a `jl_rep_full_1`, whose full-swing pair the front end of `jl_rep_low_1` accepts, and that pair is routed by the router as two ordinary nets. The input pins of `jl_rep_low_1` lie near the middle of the cell, so the first pitch of 102.24 um puts them 199.68 um after those of `jl_rep_full_1`. The second pitch sets the low-swing segment between the two `jl_rep_low_1`, and the last pair runs from the second one to the output pins on the die's right edge. Lane 5 has the segment of 1 mm, so its shields need ties along the way.

The die is 1380 um by 184 um. Lane 5 needs 1351.68 um from the core's left edge to the end of its last repeater, and the kit's power ring lies 4.5 um to 16.5 um outside the core, so the core is 1340 um wide, 20 um inside the die. The core holds 37 rows, one for each lane's pins clear of the others.

`block/lanes.tcl` holds the lane table, and `block/place.tcl` places the instances of lane N, `lN_r0`, `lN_r1` and on, `FIRM` from it at the end of floorplanning, so every cell that carries a `VBN` strip is placed before global routing, and the global placer has nothing left to move. The script stops with an error when a lane's row is missing, when a cell would overlap the cell before it or run past the end of its row, and when a jibeline cell belongs to no lane. Every jibeline cell and every net on a pair pin is marked `dont_touch` by `block/dont_touch.tcl` before floorplanning, ahead of the flow's first repair step, so the resizer never swaps a lane cell or buffers a pair. Note that `global_connect` skips a `dont_touch` instance and would leave its supply and bias pins open, so `block/pdn.tcl` lifts the cells' `dont_touch` for its `global_connect` and sets it again at once. The kit's fill cells (`sg13g2_fill_1` to `sg13g2_fill_8`) fill the rows after routing. The decap cells are left out, because they break rule M1.b.

### Shielded low-swing routes

OpenROAD routes no shields, and its global router skips a net that already carries wires, so `block/routes.tcl` draws the whole route of every low-swing net on OpenDB after the power grid step, as special wiring. A low-swing net is one that a pair output (`Z`, `Z_N`) of a cell drives at a low-swing level class (section Pair nets below). The script finds every such pair from the netlist and draws it as the reference wire.

| Part | Geometry |
|---|---|
| Lines | Metal5, 0.2 um wide at 0.41 um pitch, centred on the middle of the row; the true line on the upper side in the driver's own frame |
| Shields | `VSS` on Metal5, 0.2 um wide at 0.21 um from each line's outer side (0.615 um from the middle) |
| Pin escape | a via stack on the pin's vertical Metal2 bar (Via2, a Metal3 pad along the row clear of the Metal3 `VBN` strip, Via3), a Metal4 bar to the line's height and Via4 |
| Ties | a via stack from each shield down to the `VSS` Metal1 rail of the row (Via4 on both shields, a Metal4 bar, Via3, Via2, Via1), at each end and at most 45 um apart |
| Block pins | Metal5 pins of 0.72 um at the die's right edge, on the lines |

The script searches each via stack's height along its pin bar, and each tie's place along the row, in steps of 5 nm, and it keeps every shape at the kit's spacing from the cells' pins and obstructions and from the power grid's wires and via arrays. A tie may share the cuts of a via array of the power grid, because both then merge, and that is how the last tie before each output pin stands on the ring's via array, 3.9 um from the die's edge. The Metal3 pads of the escapes lie along the row, because detailed placement counts a vertical Metal2 or Metal3 special shape over a cell as a blocked layer and stops the flow. The nets are marked special, so neither router touches them, and the lines run straight through each repeater's row, so no bend has to be shielded.

### Shield and pair-net checks

`python -m jibeline.blockcheck.shields --def build/block/6_final.def` reads the final DEF. For each low-swing net it traces the one Metal5 line, follows the escape at each end down to the Metal2 pin, and finds the `VSS` Metal5 shield at minimum spacing (0.21 um, to within 5 nm) on the line's outer side, away from its partner. It prints the length that runs without that shield beyond 5 um of escape at each end, and `unshielded_um`, the worst net. It then traces each tie of each shield piece down through `VSS` metal and vias to a `VSS` Metal1 shape, and reports a piece with fewer than two ties, with ties more than 50 um apart, or with an end more than 5 um from its nearest tie. Their count is `badly_tied`. The check fails on any unshielded length or badly tied piece. A net with the router's wiring, a net with no special wiring, a broken line, an escape that can't be followed and a block with no low-swing net stop the check with an error. `tests/test_shields.py` holds it on a hand-written case of two pairs.

`python -m jibeline.blockcheck.pairnets --verilog build/block/6_final.v` reads the final netlist. A pair net is any net on a pair pin of a jibeline cell. The check fails if a pair net reaches a cell other than a jibeline repeater, receiver or split cell, or a pin of such a cell that is not a pair pin, if it has no driver or two, if a receiving pin does not accept its driver's level class, or if the two lines of one driver reach different cells. The classes are kept in the table `LEVELS` of `jibeline/library.py`, beside the cells' other data.

| Cell | Accepts | Drives |
|---|---|---|
| `jl_rep_full_1`, `jl_rep_full_2` | full swing | full swing |
| `jl_rep_low_1` | full swing, double drop | double drop |
| `jl_rep_half_1`, `jl_rep_share_1` (not drawn) | full swing, single drop | single drop |
| `jl_rx_1`, `jl_rx_2` (not drawn) | full swing, single drop | |
| `jl_rx_low_1` (not drawn) | full swing, double drop | |
| `jl_split_1` (not drawn) | | full swing |

A block input pin drives full swing, and a block output pin accepts every class. The PMOS-input front end is listed as accepting a full-swing pair because the sizing study's links fed their first cell from one. A single drop into the complementary front end of `jl_rep_low_1` fails the check. `tests/test_pairnets.py` holds a kit buffer on one line of a pair (fails), the same buffer on a logic net (passes), a double-drop driver into `jl_rep_full_1` (fails), a single-drop driver into `jl_rep_low_1` (fails) and into `jl_rx_1` (passes), and the netlist of the routed block.

The architecture's row `shields` is written in `signoff/jibeline.toml` with the bench `block`, which runs the shield check with `--figures`, but `signoff` takes figures only from a command that simulates its cell's netlist, so the row stands open as a `tool:` row in `signoff/pending`, and `make blockcheck` judges the shields instead. The fault `shield_ties_removed` keeps only the end ties of the first pair of lane 5, about 1 mm apart, and `make blockcheck` must fail on it.

### Power, antennas and time

`VBN` is a special net, as the architecture asks. The netlist leaves it out, and `block/pdn.tcl` (the platform's power grid script with the marked lines added) joins every `VBN` pin with `add_global_connection`. It draws a Metal3 strip along every row, with the height and width that it reads from the `VBN` pin of the jibeline cells (0.2 um, in the middle of the row), so a cell connects by abutment wherever it is placed. Four Metal4 straps tie the strips together and end at the die's top and bottom edges as the block pins of `VBN`. The strips are drawn at the power grid step, before global placement and routing, so the router never routes `VBN` and treats its wires as obstructions. No routed Metal3 wire can then lie where a jibeline cell's strip lies. The other choice, letting the router join the strips as an ordinary net, was not taken, because the router would then cross and approach the strips like any other wire. Until the bias cell exists, `VBN` is driven from its block pins.

jibeline fill cells do not exist yet. When they do, they must be placed before global routing, by a step like `block/place.tcl`, and they will land on the strips that every row already carries.

Note that pdngen cuts each strip back to its outermost via. The first run had its straps inside the core, and the strips stopped short of six of the twelve repeaters. Because `VBN` reaches no device of `jl_rep_full_1`, the routed check still passed, DRC and LVS included. `make blockcheck` therefore reads the final DEF and fails unless `VBN` is special wiring only and the strip of every jibeline cell, as placed and flipped, lies wholly on Metal3 wiring of `VBN`. `make test` runs it before `signoff`, and the fault `vbn_strips_cut` moves the straps back into the core to show that it fails.

The routed check does not judge the block's timing, antennas or metal density. `make block` therefore runs OpenROAD's `check_antennas` on the routed database with `block/antennas.tcl` after the flow, and the kit's own antenna deck (its `run_drc.py` with `--antenna_only`) on the GDS through `python -m jibeline.blockcheck.antennadeck`, prints both counts beside the flow's time, and fails on any violation. `check_antennas` sees a jibeline pin's gate and diffusion only through the areas in its LEF (section LEF views below), while the kit's deck traces the GDS itself. `tests/test_block_antennas.py` runs `block/antennas.tcl` on `jl_rep_full_1` with one Metal2 wire on `A` and nothing else on the net: 1540 um passes and 1580 um fails, on either side of the limit of 200 times the gate area of 1.56 um2 over a wire 0.2 um wide (1560 um). `tests/test_antennadeck.py` runs the kit's deck on the same case drawn in GDS, where the cell's own metal on `A` counts too: 1530 um passes, and 1575 um fails at each of the 16 gate fingers. The scripts' own fails (no database or report, a garbled one, an unset name, a kit that is not there) are tested there too. The block's SDC times the lanes from pin to pin against a virtual clock of 2 ns, but no figure of it is signed off.

`make block` prints its time from floorplan to GDS, against the architecture's budget of 10 minutes. With lanes 5 and 6 on the wider die, a local run of `make block` on 8 cores at commit f1db0e2 took 49 s. In the clean-clone CI run of commit 25e3f3a on 2 cores it took 50 s, the whole `make` stage took 107 s, both antenna checks found no violation, and `signoff`'s routed check passed with 168 devices matched and no DRC violation.

`doc/jl_lanes_f1db0e2.png` shows the GDS of that run at 2400 pixels wide, drawn by `block/picture.py` with only the active, poly and metal layers, and `doc/jl_lanes_shields_f1db0e2.png` shows the second `jl_rep_low_1` of lane 5 with Metal1 to Metal5 and their vias (`box=1236,137,1262,146.5`). There the pair of the 1 mm segment ends on `A` and `A_N`, the pair to the pins starts on `Z` and `Z_N`, and both run between the same two shields, whose ties drop to the `VSS` rail at the top of the row.

## LEF views

`jibeline.lef` writes each cell's LEF from its layout: the size from the boundary, each pin from the metal under its label, and the rest of the metal as obstructions. It traces each pin's net from the label down through Via2, Via1 and Cont, and writes the antenna areas in the kit's style: `ANTENNAGATEAREA` is the net's GatPoly over Activ, under `ANTENNAMODEL OXIDE1`, and `ANTENNADIFFAREA` is the net's Activ outside GatPoly, the drains it touches. An input that reaches no gate, an output that touches no drain, a pin shorted to another label's net, or a missing or unreadable layout stops the writer with a message. For `jl_rep_full_1` each input reaches (4 + 8) um x 0.13 um = 1.56 um2 of gate, and each output touches four drains 0.38 um long on fingers of 0.5 um and 1.0 um, 2.28 um2. For `jl_rep_low_1` each input reaches two input pairs of (8 + 4) um x 0.13 um, 3.12 um2, and each output touches the 64 drains of its two drops, 64 x 0.38 um x (0.5 + 1.0) um = 36.48 um2. `tests/test_lef.py` holds the LEF to these hand calculations.

## Layout faults

The fault `drop_device_width` draws every finger of the PMOS drop of `Z_N` (`XDPN`) at 1.015 um instead of 1.0 um, 1.5% over its schematic width, and `signoff`'s lvs must fail on it. `signoff` matches sizes within 1%, and the kit's PCell rounds W/ng down to its 5 nm grid, so a widening meant to be 1% can be drawn at exactly 1% and pass. The fault's build step therefore runs `python -m jibeline.drawn jl_rep_low_1 XDPN`, which measures the device's gate fingers (GatPoly over Activ) in the built GDS, prints the drawn width against the schematic's, and fails unless it is more than 1% over. In its run it printed 129.92 um against 128 um, 1.50% over, and lvs failed with `XDPN is sg13_lv_pmos W=128 L=0.13 in the schematic and W=129.92 L=0.13 in the layout`. Drawn at 1.01 um a finger, the same device measured 1.00% over and passed `signoff`'s lvs. `tests/test_drawn.py` holds the measurement on the clean cell (0% over), just past 1% and at exactly 1%.

## Using the PCells in KLayout

The PCell library is named `jibeline`. To load it in the KLayout GUI, add the repository's `klayout` folder to `KLAYOUT_PATH` beside the kit's, with `PDK_ROOT` set:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e

The autorun macro `klayout/pymacros/jibeline.lym` registers the library, and it also loads the kit's `SG13_dev` library.
