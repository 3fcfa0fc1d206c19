SHELL := /bin/bash
PYTHON ?= python3
VENV ?= .venv
BIN = $(VENV)/bin
WORKERS ?= $(shell nproc)
FLAVOURS ?= R L SL
LIBS = $(foreach flavour,$(FLAVOURS),build/lib/acsent_$(flavour)_tt.lib)
# scratch libraries of the cells left out for another output's load, never released
STUDIES = $(foreach flavour,$(FLAVOURS),build/scratch/acsent_$(flavour)_tt_equal_load.lib build/scratch/acsent_$(flavour)_tt_kit_form.lib)
REPORTS ?= reports
# cells of tests/cases that the kit does not hold, each from its own netlist file (signoff/acsent_new.toml)
NEW_CELLS = tests/cases/INVn2p3_ASAP7_75t_R.sp tests/cases/nand2_n3p3.sp tests/cases/BUFx8copy_ASAP7_75t_R.sp
NEW = $(foreach file,$(NEW_CELLS),--netlist $(file))

.PHONY: setup lib check test compare kit vm sample bench unseen paths fanout-paths capacitance-sweep power fault-power release verilog mapping sensitivity reports tables study new corners signoff sequential fault-setup registered sample-sequential sequential-lib

# the stages of make check in order; each runs as its own make with the others taken as done, so that the log gives
# each stage's wall and CPU time (user and system time of every process that the stage waited for)
STAGES = test compare kit vm lib unseen verilog mapping paths power sensitivity new corners sequential registered signoff tables

setup:
	command -v patch >/dev/null || (apt-get update && apt-get install -y patch)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	$(BIN)/python -m acsent.tools

lib:
	for flavour in $(FLAVOURS); do $(BIN)/acsent lib --workers $(WORKERS) --flavour $$flavour || exit 1; done

test:
	$(BIN)/pytest -q -n $(WORKERS)

check:
	@for stage in $(STAGES); do \
	  done_stages=$$(for other in $(STAGES); do [ $$other = $$stage ] || printf -- ' -o %s' $$other; done); \
	  TIMEFORMAT="stage $$stage: wall %0R s, CPU %0U s user and %0S s system"; \
	  time $(MAKE) --no-print-directory $$done_stages REPORTS=build/reports $$stage || exit 1; \
	done

signoff:
	signoff run signoff/acsent.toml

compare:
	$(BIN)/acsent compare

# every subcircuit of the kit's three netlist files read as a new cell and compared with the shipped Liberty
kit:
	mkdir -p $(REPORTS)
	$(BIN)/acsent kit --report $(REPORTS)/kit_logic_tt.md

vm:
	$(BIN)/python -m acsent.switching --check

sample: lib
	cp build/lib/acsent_R_tt.lib liberty/acsent_R_tt.lib

bench:
	$(BIN)/acsent bench --workers 2 --cold

unseen: lib
	for flavour in $(FLAVOURS); do $(BIN)/acsent unseen --workers $(WORKERS) --flavour $$flavour || exit 1; done

paths: mapping
	$(BIN)/acsent paths --workers $(WORKERS) $(LIBS)

# the class of chains past the gate's fanouts and ramps on the TT libraries, judged against the bound of their
# class, outside make check (doc/manual.rst, "Timed paths")
fanout-paths: lib
	mkdir -p $(REPORTS)
	$(BIN)/acsent paths $(LIBS) --class --workers $(WORKERS) > $(REPORTS)/paths_fanout_tt.md

# every input pin's capacitance multiplied by one factor from 0.60 to 1.60, and the gate's designs and the class's
# chains up to thirty-two receivers timed again in OpenSTA against one ngspice run of each path, outside make check
# (doc/manual.rst, "Timed paths")
SWEEP_DESIGNS = chain adder4 control inverters_fanout4 nands_fanout4 mixed_fanout4 inverters_fanout1 nands_fanout1 \
	inverters_fanout8 nands_fanout8 inverters_fanout16 nands_fanout16 inverters_fanout32 nands_fanout32

capacitance-sweep: mapping
	mkdir -p $(REPORTS)
	$(BIN)/python -m acsent.capacitance_sweep $(LIBS) --workers $(WORKERS) --designs $(SWEEP_DESIGNS) > $(REPORTS)/capacitance_sweep_tt.md

# INVx1 at a stated activity and the mapped adder with the activity of its own run, in OpenSTA against ngspice
power: mapping
	$(BIN)/python -m acsent.design_power --workers $(WORKERS) --report $(REPORTS)/design_power_tt.md $(LIBS)

# the one-cell power check on INVx1 of R characterised afresh, for the power faults of signoff/acsent.toml; the
# package runs as a module, so that a patched copy of the project runs its own code
fault-power:
	$(BIN)/python -m acsent.cli lib --workers 2 --flavour R --build build/fault_power --out build/fault_power/acsent_R_tt.lib INVx1
	$(BIN)/python -m acsent.design_power --workers 2 --checks cell --build build/fault_power build/fault_power/acsent_R_tt.lib

# the fixed sample of the per-device sensitivity, budget playback and Monte Carlo check; make release runs every cell
SENSITIVITY_CELLS = INVx1 NAND2xp5 XNOR2xp5 AOI211xp5

sensitivity: lib
	$(BIN)/python -m acsent.sensitivity $(SENSITIVITY_CELLS) --flavours $(FLAVOURS) --workers $(WORKERS) --monte-carlo

verilog: lib
	$(BIN)/python -m acsent.verilog $(LIBS) --out build/verilog

mapping: lib
	$(BIN)/python -m acsent.mapping $(LIBS)

# the new cells: findings, Liberty, unseen points, the renamed copy against its kit cell, mapping and sign-off
new: lib
	$(BIN)/acsent compare --flavour R --findings build/new/findings $(NEW)
	$(BIN)/acsent lib --workers $(WORKERS) --flavour R --config acsent_new --lef tests/cases/new_cells.lef $(NEW)
	$(BIN)/acsent unseen --workers $(WORKERS) --flavour R $(NEW)
	$(BIN)/python -m acsent.newcell --same build/lib/acsent_new_R_tt.lib BUFx8copy_ASAP7_75t_R build/lib/acsent_R_tt.lib BUFx8_ASAP7_75t_R
	$(BIN)/python -m acsent.verilog build/lib/acsent_new_R_tt.lib --out build/verilog $(NEW)
	$(BIN)/python -m acsent.mapping build/lib/acsent_new_R_tt.lib --designs control $(NEW)
	$(BIN)/python -m acsent.switching --check --flavours R --records build/new/vm $(NEW)
	$(BIN)/acsent release --flavour R $(NEW)
	$(BIN)/acsent release --verify --folder build/new/release
	signoff run signoff/acsent_new.toml

# the fixed sample of flip-flops and latches, R flavour, in a library of their own: characterised, compared at unseen
# points with direct runs and searches, given Verilog models and signed off (signoff/acsent_sequential.toml)
SEQUENTIAL_CELLS = DFFHQNx1 DHLx1
SEQUENTIAL_LIB = build/lib/acsent_sequential_R_tt.lib

sequential-lib:
	$(BIN)/python -m acsent.clocked --workers $(WORKERS) --flavour R $(SEQUENTIAL_CELLS)

sequential: sequential-lib
	mkdir -p $(REPORTS)
	$(BIN)/python -m acsent.clocked --workers $(WORKERS) --flavour R --unseen $(REPORTS)/unseen_sequential_tt.md $(SEQUENTIAL_CELLS)
	$(BIN)/python -m acsent.verilog $(SEQUENTIAL_LIB) --out build/verilog
	signoff run signoff/acsent_sequential.toml

# the pipeline of yosys/pipeline.v mapped onto the R library and the library of registers, proved over clock cycles,
# and its worst register-to-register path in OpenSTA against ngspice with the flip-flops at transistor level
registered: lib sequential
	mkdir -p $(REPORTS)
	$(BIN)/python -m acsent.registered --workers $(WORKERS) build/lib/acsent_R_tt.lib $(SEQUENTIAL_LIB) > $(REPORTS)/registered_paths_tt.md

# the unseen points of the setup tables of DFFHQNx1 in the committed sample of the sequential library, which the
# setup fault of signoff/acsent.toml moves; the package runs as a module, so that a patched copy of the project runs
# its own code
fault-setup:
	$(BIN)/python -m acsent.clocked --workers 2 --flavour R --build build/fault_setup --out liberty/acsent_sequential_R_tt.lib --unseen build/fault_setup/unseen_sequential_tt.md DFFHQNx1 --tables setup

# the committed sample of the sequential library of R
sample-sequential: sequential-lib
	cp $(SEQUENTIAL_LIB) liberty/acsent_sequential_R_tt.lib

# the fixed sample of the kit's slow and fast corners, R flavour: the inverter, two-input NAND and buffer that mapping
# needs and XNOR2xp5 for its non_unate arcs, with unseen points, mapping and sign-off; their timed paths miss 10 %
# (signoff/pending), so the libraries are scratch libraries, never released, and the paths a study
CORNERS = ss ff
CORNER_CELLS = INVx1 NAND2xp5 XNOR2xp5 BUFx8
CORNER_LIBS = $(foreach corner,$(CORNERS),build/scratch/acsent_R_$(corner).lib)
CORNER_DESIGNS = adder4 control inverters_fanout4 nands_fanout4 mixed_fanout4

corners:
	mkdir -p $(REPORTS)
	for corner in $(CORNERS); do \
	  $(BIN)/acsent lib --workers $(WORKERS) --flavour R --corner $$corner --config acsent_corners --out build/scratch/acsent_R_$$corner.lib $(CORNER_CELLS) || exit 1; \
	  $(BIN)/acsent unseen --workers $(WORKERS) --flavour R --corner $$corner --lib build/scratch/acsent_R_$$corner.lib $(CORNER_CELLS) || exit 1; \
	done
	$(BIN)/python -m acsent.mapping $(CORNER_LIBS)
	$(BIN)/acsent paths $(CORNER_LIBS) --study --workers $(WORKERS) --designs $(CORNER_DESIGNS) > $(REPORTS)/paths_corners.md
	signoff run signoff/acsent_corners.toml

# the report generators, after make check: its per-cell JSON, unseen rows and signoff's reference table
reports: kit tables study

tables:
	mkdir -p $(REPORTS)
	$(BIN)/acsent linear > $(REPORTS)/linear_tt.md
	$(BIN)/acsent spread --plot $(REPORTS)/zeta_spread_tt.png > $(REPORTS)/zeta_spread_tt.md
	$(BIN)/python -m acsent.histograms --out $(REPORTS)
	$(BIN)/python -m acsent.switching --check --plots $(REPORTS) --devices-report $(REPORTS)/devices_tt.md > $(REPORTS)/vm_tt.md
	$(BIN)/python -m acsent.sensitivity $(SENSITIVITY_CELLS) --flavours $(FLAVOURS) --workers $(WORKERS) --monte-carlo > $(REPORTS)/sensitivity_tt.md

# the carry-chain study on the scratch libraries, reported and not judged; about 5 minutes on two cores, which CI's
# 60 leave no room for, so make check runs the other report generators and leaves this one to make reports
study:
	mkdir -p $(REPORTS)
	$(BIN)/acsent paths --study --designs fax1_chain --workers $(WORKERS) $(STUDIES) > $(REPORTS)/fax1_chain_sn_tt.md

release: lib compare vm verilog
	$(BIN)/python -m acsent.sensitivity --flavours $(FLAVOURS) --workers $(WORKERS) --monte-carlo
	$(BIN)/acsent release
	$(BIN)/acsent release --verify
	signoff run signoff/acsent.toml --release
