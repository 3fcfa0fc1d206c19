# acsent

acsent takes one ASAP7 standard-cell transistor netlist and derives the cell's logic, its timing arcs with their sensitising side states, and an NLDM delay model, using ngspice as the only simulator. It writes Liberty that OpenSTA, Yosys and the `signoff` command read, and per-cell JSON with the conference paper's linear delay model (delay = d0 + zeta * Cout, "Statistical Timing Yield Improvement of Dynamic Circuits Using Negative Capacitance Technique", Section III, eq. (5)).

acsent characterises INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5, FAx1 and BUFx8 in the R, L and SL flavours at the TT corner (7nm_TT.pm, 0.7 V, 25 C). A cell is written to Liberty whole or not at all, with its timing, its leakage in every input state and the internal energy of every arc, taken from the same runs as the delays (doc/manual.rst, "Power"). FAx1 goes into its per-cell JSON only, because the load on CON moves its SN delays and no Liberty form that OpenSTA applies carries that load. It stands in signoff/pending in every flavour with its measured sensitivity, as does every other part of the design not built yet. At the kit's SS (0.63 V, 100 C) and FF (0.77 V, 0 C) corners `make corners` characterises a fixed sample, INVx1, NAND2xp5, XNOR2xp5 and BUFx8 of R, into the scratch libraries build/scratch/acsent_R_ss.lib and acsent_R_ff.lib, with unseen points, mapping and `signoff run signoff/acsent_corners.toml`; their timed paths miss 10 % (a fanout-4 chain at SS, the mapped adder with its SPEF at FF), so they are reported as a study, the libraries are not released and both corners stand in signoff/pending; the rest of the list at those corners is not built yet. Flip-flops and latches with no set or reset input are characterised from their transistors into a library of their own, with clock-to-output tables, setup, hold and minimum pulse width found by search, energy and leakage (doc/manual.rst, "Flip-flops and latches characterised"); CI runs DFFHQNx1 and DHLx1 of R and signs them off, and maps and times a registered pipeline on them.

## Set-up and test

```
make setup
make check
```

- `make lib` characterises the cells into build/lib/acsent_{R,L,SL}_tt.lib, with per-cell JSON in build/release/json; points already in build/cache are read, not run again.
- `make sequential` characterises DFFHQNx1 and DHLx1 of R into build/lib/acsent_sequential_R_tt.lib (per-cell JSON in build/sequential), checks them at unseen points into REPORTS/unseen_sequential_tt.md, writes their Verilog models and runs `signoff run signoff/acsent_sequential.toml`; `make sample-sequential` copies the library to the committed sample liberty/acsent_sequential_R_tt.lib, which the sign-off holds to the library just built. scripts/sequential_kit.sh runs every flip-flop and latch of R, one library a cell, outside CI (several hours on five cores), and scripts/sequential_kit_report.py writes reports/sequential_kit_R_tt.md from its logs and from `signoff run signoff/acsent_sequential_kit.toml`.
- `make fanout-paths` times the class of paths past the gate's fanouts and ramps, chains of eight INVx1 and eight NAND2xp5 with one receiver a net from 150 ps and 320 ps ramps, the fanout-4 chains from 320 ps and eight to sixty-four receivers a net from 10, 150 and 320 ps, on the three TT libraries, into REPORTS/paths_fanout_tt.md, and fails when a path misses the class's bound of 20 % (about 27 minutes on six cores, outside `make check`). `make capacitance-sweep` times the gate's designs and that class again with every pin capacitance scaled by factors from 0.60 to 1.60, into REPORTS/capacitance_sweep_tt.md, the measured reason for the class's bound (doc/manual.rst, "Timed paths").
- `make release` writes the release pack in build/release (the three libraries, per-cell JSON with its switching voltages, findings and a manifest of hashes), checks it against its manifest, and ends with the verdict of `signoff run signoff/acsent.toml --release`; while signoff/pending holds a row the pack is marked not signed off.
- `make reports` writes the reports of reports/ from the last `make check`: linear_tt.md, zeta_spread_tt.md, unseen_tt.md, vm_tt.md, devices_tt.md, fax1_chain_sn_tt.md (the carry chain on the scratch libraries) and sensitivity_tt.md, with their PNG files. `make check` runs all of them but the carry-chain study (`make study`), which takes about 5 minutes on two cores.

`make setup` installs the Python packages into `.venv` (numpy, scipy, lmfit, liberty-parser, jsonschema, matplotlib, pytest, pytest-xdist) and fails if ngspice with libngspice, OpenSTA (`sta`), Yosys or `signoff` is missing, or if `$PDK_ROOT` or `$FLOW_HOME` is unset. `make check` runs pytest, compares the derived logic and arcs of the 24 locked cells with the shipped Liberty (`acsent compare`), reads every subcircuit of the kit's three netlist files as a new cell and compares it the same way, the flip-flops, latches and clock gates included, read from their transistors for their storage group and timing groups (`make kit`, reports/kit_logic_tt.md), checks the predicted switching voltage of every arc against DC sweeps (`make vm`), characterises the cells into build/lib/acsent_{R,L,SL}_tt.lib, checks the written tables, their energies included, at random off-grid points and each written leakage state against a second simulation (`acsent unseen`), writes the Verilog cell models and maps two designs onto each library with Yosys (`make verilog`, `make mapping`), times the worst paths of the mapped designs and of chains with four receivers on every net in OpenSTA against ngspice with SDF and SPEF (`acsent paths`), compares OpenSTA's `report_power` of INVx1 at a stated activity and of the mapped adder at the activity of its own ngspice run, read from a VCD, with ngspice's supply power (`make power`), runs the per-device Vth sensitivity, the n-sigma load budget played back in ngspice and the Monte Carlo check on INVx1, NAND2xp5, XNOR2xp5 and AOI211xp5 of each flavour (`make sensitivity`), characterises the new-cell cases from their own files and signs them off (`make new`), characterises the flip-flop DFFHQNx1 and the latch DHLx1 of R into build/lib/acsent_sequential_R_tt.lib, checks them at unseen points and signs them off with `signoff run signoff/acsent_sequential.toml` (`make sequential`), maps and proves a registered pipeline and times its worst register-to-register path against ngspice (`make registered`), runs `signoff run signoff/acsent.toml`, and last runs the report generators but the carry-chain study into build/reports (`make tables`). Each of these stages ends with a line of its wall time and CPU time in the log.

## A cell the kit does not hold

A new cell goes from its own netlist file (a SPICE `.sp` with its parasitic subcircuits, or a `.cdl`) to Liberty, per-cell JSON and findings:

```
.venv/bin/acsent lib --netlist mycell.sp --lef mycell.lef --config acsent_new
.venv/bin/acsent compare --netlist mycell.sp
.venv/bin/acsent unseen --netlist mycell.sp
```

A cell whose name follows the kit's pattern (NAME_ASAP7_75t_R, _L or _SL) takes its flavour from it; any other name needs `--flavour`. The area comes from `--lef`, or from `--area` for one cell; without either the cell is refused. The library is build/lib/acsent_new_F_tt.lib, the JSON build/new/release/json, and the simulation copy that was characterised build/netlist/tt/CELL.sp, which `signoff` simulates through the `[[cell]] netlist` entries of signoff/acsent_new.toml. `make new`, part of `make check`, runs this for the three new-cell cases of tests/cases (an inverter and a two-input NAND that no kit cell matches in fins, and BUFx8 renamed) and ends with `signoff run signoff/acsent_new.toml`.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice and the kit's OSDI BSIM-CMG model | every simulation |
| `signoff` | the project's sign-off: Liberty reading by OpenSTA and Yosys, logic, re-simulation of the arcs, and the kit median |
| OpenSTA (`sta`) | read by `signoff`, and the timed paths |
| Yosys | read by `signoff`, and the mapping check |
| `patch` | planting the faults of signoff/acsent.toml and their tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

## Simulator binding

acsent drives libngspice directly through ctypes (acsent/ngspice.py). InSpice as served for Python 3.11 does not import, because it uses Python 3.12 syntax, and the ctypes binding needs no second Python. The library is /usr/local/lib/libngspice.so unless `ACSENT_NGSPICE` names another.

## Commands

| command | does |
|---|---|
| `acsent lib [CELL ...] --flavour F --corner C --workers N` | characterise at corner C (tt, ss or ff; tt by default) and write build/lib/acsent_F_C.lib with every cell that is whole, build/release/json/CELL.json (at SS and FF build/corners/C/release/json/CELL.json) for every cell, and the scratch libraries of build/scratch when a cell is left out for another output's load |
| `acsent compare [CELL ...]` | derived functions, pins and timing groups against the shipped Liberty, with the findings list |
| `acsent unseen [CELL ...] [--skipped]` | written tables, and each state's line over its load ranges, against direct runs at random off-grid points (fixed seed), or at the check points that characterisation skipped, with a histogram of each |
| `acsent spread [--slews 5 40 320] [--plot PNG]` | zeta of each arc, state and edge across R, L and SL at three slew rows, refitted over the rows' common load range, with the spread (largest over smallest), reported and not judged |
| `acsent linear` | each slew row's load range over which delay = d0 + zeta * C holds within 5 % or 2 ps, per flavour and cell: rows reaching the smallest load, median range, worst error, listed rows; and the residual of the line over the whole row |
| `python -m acsent.histograms` | error histograms per flavour, unseen points and against the kit's tables (reports/unseen_tt.md) |
| `acsent release [--verify]` | the libraries, per-cell JSON and findings of build/release/ with a manifest of hashes, or the pack checked against its manifest; `make release` also runs `signoff run --release` |
| `acsent bench --workers 2 --cold` | timepoints and wall time per cell from an empty cache |
| `acsent arcs CELL ... [--kind cdl]`, `acsent arcs --all [--flavour F]` | stages, decap groups, functions and arcs of cells, or of every subcircuit of a flavour's netlist file |
| `acsent kit [CELL ...] [--flavours F ...]` | every subcircuit of the kit's netlist files read as a new cell and compared with the shipped Liberty, into reports/kit_logic_tt.md |
| `--netlist FILE` (lib, unseen, compare, arcs, release) | read the cells from their own netlist files, as under "A cell the kit does not hold" |
| `acsent paths [LIB ...] [--study] [--class]` | the startpoint of every endpoint, and the five worst paths of each design and library in OpenSTA against ngspice, with SDF and SPEF, within 10 %; with `--study`, the scratch libraries of build/scratch, errors reported and not judged; with `--class`, the chains past the gate's fanouts and ramps, within 20 % (`make fanout-paths`) |
| `python -m acsent.capacitance_sweep [LIB ...] [--designs NAME ...] [--apart]` | the gate's designs and the class's chains timed again in OpenSTA with every pin capacitance multiplied by factors from 0.60 to 1.60, or with `--apart` the rise and fall capacitance by factors of their own, against one ngspice run of each path (`make capacitance-sweep`) |
| `python -m acsent.design_power [LIB ...] [--kit]` | INVx1 at a stated activity and the mapped adder4 at the activity of its own run, read from a VCD of every net, in OpenSTA `report_power` against ngspice's average VDD supply power, within 5 % and 10 % (`make power`, reports/design_power_tt.md); with `--kit`, the power of the kit's shipped Liberty |
| `python -m acsent.sensitivity [--shift-mv 10] [--avt 1] [--monte-carlo]` | per-arc delay sensitivity to a stated Vth shift, on every device at once and on each on its own, sigma by root sum of squares, the n-sigma load budget and its largest load played back in ngspice, and the Monte Carlo check of sigma and yield (`make sensitivity`) |
| `python -m acsent.switching --check` | device fits and the switching-voltage check over the 24 cells (`make vm`) |
| `python -m acsent.verilog LIB ...`, `python -m acsent.mapping [LIB ...]` | Verilog cell models, flip-flops and latches included, and the Yosys mapping with its proof (`make verilog`, `make mapping`) |
| `python -m acsent.clocked CELL ... [--flavour F] [--unseen REPORT [--tables KIND ...]]` | flip-flops and latches with no set or reset: clock to output, latch data to output, setup, hold and minimum pulse width, capacitance, energy and leakage into build/lib/acsent_sequential_F_tt.lib; with `--unseen`, the written tables at random points against direct runs and searches, within 5 % or 2 ps (`make sequential`) |
| `python -m acsent.registered LIB ...` | the pipeline of yosys/pipeline.v mapped with `dfflibmap` and `abc`, proved over clock cycles, its startpoints scanned and its worst register-to-register path in OpenSTA against ngspice (`make registered`, reports/registered_paths_tt.md) |

The reference manual is doc/manual.rst, and the design review's result is doc/design_review.rst.
