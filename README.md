# acsent

acsent takes one ASAP7 standard-cell transistor netlist and derives the cell's logic, its timing arcs with their sensitising side states, and an NLDM delay model, using ngspice as the only simulator. It writes Liberty that OpenSTA, Yosys and the `signoff` command read, and per-cell JSON with the conference paper's linear delay model (delay = d0 + zeta * Cout, "Statistical Timing Yield Improvement of Dynamic Circuits Using Negative Capacitance Technique", Section III, eq. (5)).

The first slice characterises INVx1, NAND2xp5, OAI22xp5 and BUFx8 of the R flavour at the TT corner (7nm_TT.pm, 0.7 V, 25 C). Every other cell of the locked list stands in signoff/pending with its reason.

## Set-up and test

```
make setup
make check
```

`make setup` installs the Python packages into `.venv` (numpy, scipy, lmfit, liberty-parser, pytest) and fails if ngspice with libngspice, OpenSTA (`sta`), Yosys or `signoff` is missing, or if `$PDK_ROOT` or `$FLOW_HOME` is unset. `make check` runs pytest, characterises the cells into build/lib/acsent_R_tt.lib, checks the written tables at random off-grid points (`acsent unseen`), and runs `signoff run signoff/acsent.toml`.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice and the kit's OSDI BSIM-CMG model | every simulation |
| `signoff` | the project's sign-off: Liberty reading by OpenSTA and Yosys, logic, re-simulation of the arcs, and the kit median |
| OpenSTA (`sta`), Yosys | read by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which CI prints.

## Simulator binding

acsent drives libngspice directly through ctypes (acsent/ngspice.py). InSpice as served for Python 3.11 does not import, because it uses Python 3.12 syntax, and the ctypes binding needs no second Python. The library is /usr/local/lib/libngspice.so unless `ACSENT_NGSPICE` names another.

## Commands

| command | does |
|---|---|
| `acsent lib [CELL ...] --workers N` | characterise and write build/lib/acsent_R_tt.lib and build/release/json/CELL.json |
| `acsent unseen [CELL ...]` | written tables against direct runs at random off-grid points (fixed seed), with a histogram |
| `acsent bench --workers 2 --cold` | timepoints and wall time per cell from an empty cache |
| `acsent arcs CELL ... [--kind cdl]` | stages, functions and arcs of cells |

The reference manual is doc/manual.rst, and the design review's result is doc/design_review.rst.
