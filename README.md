# llampsizer

llampsizer sizes, draws and signs off a fast binary readout channel for long silicon strips on IHP SG13G2. The channel is an active-feedback preamplifier, a two-stage AC-coupled shaper and a comparator, built from the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos at 3.3 V and ported from the design in "Fast CMOS Transimpedance Amplifier and Comparator circuit for readout of silicon strip detectors at LHC experiments" (section II). The Python package derives every size from the kit's own models, renders the netlists and benches from Jinja2 templates, and draws the layout with klayout.db and the kit's SG13_dev PCells.

The preamplifier, the shaper and the comparator are drawn, each as its own cell, and the channel cell places them in a row in the floorplan of a tile column, 79.17 um high; channel_pair holds two channels mirrored about their shared ground rail. The comparator's output inverter and its stage C return through VSSD, a pin of their own on the channel's right edge beside OUT, which a tile joins to VSS only at its pads, so that the current of OUT's edges stays off the VSS rail that the shaper's references share. The detector must return to VSS, as it does in every bench. Where the detector's return meets VSS only through the resistance of a pad, the current of OUT's edges on VSS reaches IN through the detector, and OUT was seen to fire twice on the no_chatter ramp at ff_cold and 3.3 V. Every cell is extracted with wire resistance, and every row runs on the extracted channel. The sizes are in design/channel.toml, the netlists in netlist/ and the notes in doc/preamp.rst, doc/shaper.rst, doc/comparator.rst, doc/channel.rst doc/sizing.rst and doc/refine.rst. `llampsizer size` derives every size of the channel from the locked limits, the gm/ID tables and the named settings of design/sizing.toml, and writes the result under build/size; design/channel.toml changes only through `make adopt`. The benches are preamp (the preamplifier alone), response (gain, peaking time and power at the comparator input), noise (ENC), shaperdc (the stage-1 DC gain), offset (the trip point referred to the input charge, one mismatch sample a run, with the pulse gain and the offset worked out in the deck's control block), timewalk (the walk at this netlist's 1 fC threshold, the sense of OUT, the zero-charge and 3.5 fC runs, and one output pulse for each hit of 1.2, 2, 3.5 and 10 fC and on a slow ramp of the threshold through the trip point) and cmpdelay (the comparator delay at 8 mV of peak overdrive). These are short forms, fast enough on the extracted channel for CI; their long forms in benches/long/ run outside CI, and doc/timing.rst compares the two. signoff/pending lists every item that is still open.

## 1 Commands

Two commands do all the set-up on a fresh machine.

| Command | Action |
|---|---|
| `make` | the main job end to end: creates the virtual environment .venv with the Python dependencies, sweeps the gm/ID tables of every corner into build/tables, renders the netlists and draws the layout of the committed design into netlist/ and build/layout, sizes the channel from the limits and the tables into build/size/channel.toml and renders and draws that design into build/size/netlist and build/size/layout, then refines the sized design over batch ngspice runs with the counts of the [refine] table into build/refine (`make build` stops before the refinement) |
| `make test` | runs pytest, then `signoff run signoff/channel.toml`, and prints signoff/pending |

`make netlist` also writes netlist/channel.nodeset (`llampsizer nodeset`), the operating point of the schematic channel at rest as a straight line in the supply, which the offset bench includes so that Newton's method starts next to each operating point. `make adopt` copies the sized design over design/channel.toml and renders and draws it again, and `make adopt-refined` does so for the refined design. `make refine` refines a design (START, the sized design by default) on the equations and then over batch ngspice runs of its schematic at every corner and supply, keeping its optuna study in an sqlite file under build/refine or at the URL STORAGE, and `make refine-sim` runs every bench of the refined design on its schematic (doc/refine.rst). `python -m llampsizer refine-timing` times a batch of candidates in one ngspice process for each point against one process for each candidate. `make sized-sim` runs every bench of the sized design on its schematic at every corner and supply (`signoff sim` with `-D netlist=build/size/netlist`), and `make sized-predict` holds its predictions against ngspice as `make predict` does for the committed design. `make study` installs matplotlib and redraws the input-device study of the preamplifier notes (doc/study_input.py). `make predict` sets the preamplifier figures and the channel's gain computed from the tables beside ngspice at every corner and supply, and the offset spread of the budget beside a sensitivity run that moves each device of the comparator and of shaper stage 2 by one sigma (`--offset-samples N` adds N mismatch samples of the offset bench). `make extracted-time` times one transient of the extracted preamplifier at tt. `python -m llampsizer.checks build/layout/channel.gds --cell channel` runs the project's own layout checks (labels, the guard ring round M1, the straps of its fingers, and the distance from each part of N+ active to a substrate tie), which catch the two layout faults that LVS cannot see and the parts that the kit's DRC deck passes past the latch-up rule LU.b. `python -m llampsizer --help` lists the tool's own commands (size, refine, refine-timing, netlist, nodeset, layout, bench, headroom, predict, noise), and a command that reads a design file (netlist, layout, refine, predict) refuses one that is garbled or breaks a drawing rule with one line naming the file, the entry and the rule, and exit status 2; a PostgreSQL STORAGE URL needs the `.[postgres]` extra. `python -m llampsizer.tables` builds the tables, and `--jobs` sets the number of ngspice workers wherever a batch is run. `python -m llampsizer.checks build/layout/preamp.gds` runs the layout checks of one cell (port labels, the guard ring and straps of the input device, and the latch-up distance), prints each fault on its own line, and exits with 0 when the cell is clean, 1 on faults and 2 when a check cannot run.

## 2 Tools needed

The machine must provide the tools below. Only processes of the kit under $PDK_ROOT are used.

| Tool | Use |
|---|---|
| Python 3.11 with venv | the package and its tests, with numpy, scipy, optuna, jinja2, klayout and pytest from PyPI |
| ngspice 45 | every simulation, one thread for each run |
| IHP SG13G2 kit under $PDK_ROOT | models, PCells and rule values |
| `signoff` | the project's sign-off: the kit's KLayout DRC, Magic and Netgen LVS, Magic extraction, and the benches at every corner on the extracted netlist |

Only a last line of SIGNOFF PASS from `signoff run signoff/channel.toml` is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and no release is cut while that list holds a row.

## 3 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| llampsizer/ | the Python package (kit, runner, sizes, netlists, layout, checks, command line) |
| design/ | the committed sizes, and the topology, bounds, layout rules and named settings of the sizing |
| templates/ | Jinja2 templates of the subcircuits |
| netlist/ | rendered subcircuits, committed and generated by `make netlist` |
| benches/ | ngspice benches that `signoff` runs |
| signoff/ | the sign-off configuration, the locked specification table and the pending list |
| tests/ | pytest cases; inputs written by the project in tests/cases, planted faults in tests/faults |
| doc/ | the design notes, the design review table and the timing record |
