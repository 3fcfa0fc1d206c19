acsent reference manual
=======================

acsent derives the logic, timing arcs, sensitising states and NLDM delay tables of an ASAP7 standard cell from its transistor netlist, with ngspice as the only simulator. The netlist is split into channel-connected stages, and switch-level evaluation of the stages gives each output's Boolean function. Every input-to-output arc is found together with the side-input states that sensitise it. One transient deck per arc and state runs in an in-process libngspice session, over a grid of input slews and output loads that is refined where bilinear interpolation misses direct runs. The measured tables are written as Liberty that OpenSTA, Yosys and ``signoff`` read, and the fitted linear delay model goes into per-cell JSON.

Inputs
------

All inputs are read from the installed kit and flow. Nothing of the kit is copied into the repository apart from single-cell fixtures under tests/fixtures/.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Input
     - Location
     - Use
   * - Cell netlists
     - ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``
     - Topology and the simulation copy. ``acsent arcs --kind cdl`` reads the ``.cdl`` instead.
   * - Device models
     - ``$PDK_ROOT/asap7/models/ngspice/7nm_{TT,SS,FF}.pm``
     - Included by each deck, the one of the corner
   * - BSIM-CMG model
     - ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``
     - Loaded once per session
   * - Shipped Liberty
     - ``$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_*_{RVT,LVT,SLVT}_{TT,SS,FF}_nldm_*.lib*``
     - Header values and each cell's index grid
   * - Cell LEF
     - ``$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{R,L,SL}_1x_*.lef``
     - Cell area

The header is read from the first shipped library of the flavour in name order. The kit's index grid for each cell, taken from the cell's first delay table, is the starting grid. No table value is read from the shipped Liberty.

Netlist and simulation copy
---------------------------

The reader takes the cell's subcircuit and the parasitic subcircuits it instantiates (those named ``PM_`` followed by the cell name), joins continuation lines and drops comments. For logic, the subcircuits are flattened, every resistor is shorted, capacitors are dropped, and each merged net is named after its port or a top-level node. Signal ports on a transistor channel are outputs and the other signal ports are inputs. A cell without VDD and VSS ports, with two ports shorted together, or with an input that reaches no transistor is refused.

Every transistor line is checked as it is read, before any run, and a failing line refuses the cell that holds it, when that cell is read, with the file, line, device and reason, and nothing is written; the other cells of the same file still read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Rule
   * - Fin count
     - ``nfin`` present, a whole number of one or more (``nfin=0`` divided by zero in the step's first guess, ``nfin=2.5`` was accepted)
   * - Gate length
     - ``L`` present and within 0.1 % of the range that the device may take, 20 nm to 20 nm (``netlist.LENGTH_RANGE``): the BSIM-CMG cards of 7nm_TT/SS/FF.pm state no ``lmin`` or ``lmax``, and every device of the kit's three ``.sp`` and ``.cdl`` files has a 20 nm gate (tests/test_netlist.py::test_every_device_of_the_kit_passes_the_checks)
   * - Model
     - For a cell from its own file, a model that the corner's model file defines; a kit cell's model must start with ``nmos`` or ``pmos``
   * - Bulk
     - On VSS for an nFET and VDD for a pFET, after resistors are merged, because the kit's cards set ``bulkmod = 1`` and so take the bulk as a terminal

After stages are found, each stage of a cell that is not refused for its loops or as pass-transistor logic is checked for complementary devices: every pFET lies on a path of pFETs to VDD and touches no VSS, every nFET on a path of nFETs to VSS and touches no VDD. A net inside the stage that pFETs join to VDD and nFETs join to VSS, and that is not a stage output, lets a path of both types join the rails (a pFET from the output to a series node of the nFET stack, which an operating point put at 0.554 V at A=0, B=1, C=0), and refuses the cell too. A device placed otherwise cannot pull its net the way its type does, and the cell is refused as not complementary CMOS, naming the device and its line (an inverter with its pFET to VSS and its nFET to VDD derived ``Y = 0`` with no arc before this check). A transmission gate joins two signal nets and is refused as pass-transistor logic first.

Simulation uses a copy of the same subcircuits, written into the deck.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - In the simulation copy
   * - Transistor
     - Renamed from ``M...`` to ``N...`` with ``W=`` removed and ``nfin`` kept, because the OSDI BSIM-CMG model needs instance names that begin with N and takes no width.
   * - Resistor under 0.05 ohm
     - Raised to 0.05 ohm
   * - Other resistors and capacitors
     - Nodes and value kept, later parameters dropped

The extracted netlists hold resistors of 1e-5 ohm, with which FAx1's operating point does not converge. ``signoff`` applies the same 0.05 ohm floor to the same netlist, so both simulate one circuit.

Stages and logic
----------------

A stage is a group of transistors joined through source and drain, cut at the supplies. Its output nets are the nets it drives that are gates of a transistor or output ports. Its nFETs form the pull-down graph and its pFETs the pull-up graph. Stages are ordered so that each stage follows the stages driving its gates.

A channel-connected group that reaches no signal port, through its channels or its gates or those of the groups it joins, is set aside as a decap group, and so is a device whose drain and source share one rail (a capacitor between the rails): it is named in ``acsent arcs`` and in the per-cell JSON (``decap_groups``) and left out of stages and logic. The kit's CKINVDC cells hold six or eight such groups beside their inverter (diode-connected and cross-coupled devices between the rails), and derive ``Y = !A``. A cell whose every group is set aside (DECAPx1) is a physical cell with no signal pin: ``acsent arcs`` and ``acsent compare`` report it as such and derive nothing, and nothing is written for it.

Loops of stages are found as strongly connected components of the graph in which a stage feeds each stage whose gate it drives. A port in a channel that no rail reaches without passing another signal net of its stage is driven from outside the cell, so it is taken as an input there and feeds no loop.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Outcome
   * - A loop with no input in its fan-in (TIEHIx1, TIELOx1)
     - Switch level keeps both starts (from H = 0 TIEHIx1's nFET is off and its drain floats), so the loop is settled by an ngspice operating point (``.op``) from two starts, its first net (an output port if it has one) at 0 and at 1 and every other net at the level its stage gives from there, a floating net at the other level (acsent/constants.py, decks/loop_op.sp). A net that ends within 10 % of the supply from the same rail from both starts takes that rail as a constant, and the loop evaluates as one stage of constants. Two starts that end apart, or away from a rail, refuse the cell with both levels named. The runs go into the cache like any other.
   * - A loop of two or more stages fed by an input
     - A storage loop: the cell has no combinational logic (``stages.StorageLoop``) and is read by acsent.sequential.
   * - A stage that feeds its own gates (a diode-connected device on a stage with inputs)
     - Refused, naming the stage's nets.
   * - A device whose channel joins two signal nets of its stage (a transmission gate)
     - Refused as pass-transistor logic, naming the device and both nets. A transmission-gate XOR2 is refused this way, never as sequential. Two outputs in one channel-connected group with no device directly between them (a shared pull-up) are a static stage and derive.
   * - A loop of two or more stages fed by an input, in a cell that acsent.sequential reads
     - Read as a flip-flop or latch, as under "Sequential cells".


Each stage is evaluated at switch level for every assignment of the primary inputs, with four values.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Value
     - Condition on an output net
   * - 0
     - A path of conducting nFETs joins it to VSS, and no pFET path that could conduct joins it to VDD.
   * - 1
     - A path of conducting pFETs joins it to VDD, and no nFET path that could conduct joins it to VSS.
   * - Z
     - No path that could conduct joins it to either rail.
   * - X
     - Any other case, including both rails at once.

A device whose gate is at X or Z could conduct, so X and Z propagate as X through later stages. Each output gets a truth table over the primary inputs, which is written for Liberty as a minimal sum of products (``(!A1 * !A2) + (!B1 * !B2)`` for OAI22xp5): the fewest prime implicants, then the fewest literals, and of those the first in the order of the sorted implicants. Every essential prime implicant is in every cover, so the search runs only over the rest: for each number of implicants in turn, it branches on the uncovered minterm that fewest implicants cover, which finds every cover of that size, and takes the best by literals and order. It stops with an error past 1,000,000 search steps (``logic.COVER_STEPS``). AOI333xp33's 27 implicants are all essential, so its cover takes one step; before, the search over every combination of them did not end within 300 s. On 600 random tables of 3 to 5 inputs and on a five-input table with a cyclic core of 24 implicants (39 CPU-seconds the old way, 0.2 now) the cover is the one that the search over every combination at 0142e3b gave (a probe, not committed, besides tests/test_kit.py::test_a_cyclic_cover_of_five_inputs_is_the_exhaustive_searchs). Every input state is evaluated, so a cell of more than 12 inputs (4096 states, ``logic.STATE_LIMIT``) is refused before evaluation; the kit's widest cells have 9. Characterisation refuses a cell with any X or Z output state and names the first such state, because only static complementary CMOS is characterised. The evaluation also gives every internal net's value in each state, which the decks use as ``.nodeset`` values.

Arcs and sensitising states
---------------------------

An arc runs from a primary input to an output. For an input pin and an assignment of the other inputs (the side state), the state sensitises the arc when the output is 0 with the pin at one level and 1 with the pin at the other. The state's sense is positive_unate when the output rises with the pin and negative_unate otherwise. An arc whose states all share one sense has that sense, and any other arc is non_unate (XNOR2xp5).

An output port can also be a related pin, when it is a gate of the stage that drives another output (FAx1 CON, which feeds the SN stage). Such an arc is found by evaluating the cell with the port forced to 0 and to 1 in each assignment of the primary inputs. A state sensitises it when the other output differs between the two. The port is driven by its own stage, so in a state it only ever moves to the value that stage sets there, and the output then moves to its own value in that state. The state's group therefore carries ``timing_type : combinational_rise`` or ``combinational_fall`` for that one edge, and its ``when`` is the full primary-input assignment. In A=1, B=1, CI=0 the CON stage sets CON=0, so CON can only fall there and SN can only rise.

An arc with one sensitising state is written as one timing group without ``when``. An arc with more states gets one timing group per state, and a unate arc also gets a default group. A state's group carries ``when`` and ``sdf_cond`` with the full side assignment, for example ``when : "(!A2 * !B1 * B2)"`` and ``sdf_cond : "~A2 & ~B1 & B2"`` for OAI22xp5 A1. ``sdf_cond`` has no outer parentheses, because OpenSTA's ``read_sdf`` does not match a parenthesised COND that ends in a plain pin to its arc (Warning 191). The kit's own Liberty shows the same warning when its SDF is read back. A group of several states, which the merge rule of the design will write and the writer does not yet, takes ``when`` as the sum of its products and ``sdf_cond`` with each product bracketed and no blank, terms joined by ``|`` (``(~A1&A2&~A3)|(~A1&~A2&A3)``, ``arcs.sdf_sum``), because OpenSTA 3.1.0 reads a summed condition with blanks back with Warning 191 (design review DR25). The default group has no ``when`` and carries the arc's sense. Each of its four tables is the largest over the arc's states, entry by entry and table by table, so its delay is the slowest state's and its transition the largest, and a transition table stays continuous where the slowest state changes between grid points.

A non_unate arc (XNOR2xp5, FAx1 to SN) gets no default group. OpenSTA writes a default group into SDF as an unconditional IOPATH with no edge, so two defaults of opposite sense look alike, and ``read_sdf`` annotates the later one onto both. OpenSTA times every ``when`` group when no case analysis applies, so each edge still gets its slowest state. The JSON keeps the arc's non_unate sense.

Comparison with the shipped Liberty
-----------------------------------

``acsent compare`` derives each cell's logic and timing groups from its netlist, with no simulation, and compares them with the cell in the shipped Liberty of its flavour at TT. Pins and directions are compared by name. Functions are compared by their truth tables over the derived inputs, never as text, so an X or Z state of a damaged netlist is a function mismatch that names the state. Each shipped ``when`` is read as the set of full side states that it allows (the assignments of every input but the related pin, or of every input for an arc from an output port), so ``!B`` and ``(!B)`` match and a sum of products such as AO31x2 B's ``(!A1 * A2 * !A3) + (!A1 * !A2 * A3)`` stands for two states. Arcs are then compared state by state: each state of each side must be sensitised on the other with the same ``timing_sense`` and ``timing_type``. The default group is its own item. A shipped ``when`` that names a pin that is not a side pin of the arc, does not parse (an unbalanced bracket) or allows no state fails the comparison, naming the cell and the text, and so does a state that two shipped groups of one arc both hold. Once a function differs, the cell's timing groups are not compared.

Every difference is a finding. Two kinds of difference follow from rules of the design and are printed with their reason.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Reason
   * - The kit has a non_unate default group that acsent does not write (FAx1 A, B and CI to SN)
     - No default group for a non_unate arc, as above
   * - The kit's ``timing_type`` on an arc from an output port is the opposite edge (FAx1 CON to SN, six states)
     - The kit's group is for the edge that the output cannot make in that state, because the port only moves to its own stage's value there
   * - The same states with the same sense, grouped differently: one shipped group of several states where acsent writes a group for each (OAI31xp33 B to Y ``(A1 * A2 * !A3) + (A1 * !A2 * A3)``, A2O1A1Ixp33 C to Y ``(!A1 * B)``)
     - acsent writes one group per sensitising state; the merge rule of the design is not built (design review DR23)

A state on one side only is a finding with no known reason.

``acsent compare`` prints every finding and writes them to build/findings/CELL.txt, one file for each cell and flavour, which holds ``no findings`` when there are none. It exits with status 1 when any finding has no known reason, or when a netlist or a Liberty file is missing or does not parse. On the 24 cells of the locked list it prints 39 findings, all in FAx1 (thirteen for each flavour), each with its reason (``acsent compare`` at 0142e3b, and with the code of the sequential cells before it was committed, the same findings files). A physical cell is printed as such with nothing compared, and the cells after it are still compared.

The kit's cells
---------------

``acsent kit`` reads every subcircuit of the kit's R, L and SL netlist files as a new cell, apart from the parasitic ``PM_`` subcircuits, derives its logic and arcs and compares it with the shipped TT Liberty, one process a flavour (``--workers``, the cores the process may run on by default, three at most), each reading its netlist file and shipped Liberty once. For the comparison only the pins, functions and timing groups' attributes are parsed: every table and power group is cut out of the cell's text first (``liberty.shipped_cell(..., tables=False)``). Each cell's findings go to build/kit/findings/FLAVOUR/CELL.txt and the counts to reports/kit_logic_tt.md. ``make check`` runs it (``make kit``), and ``acsent kit CELL ... --flavours F`` runs a subset.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Outcome
     - Fails
     - Rule
   * - Functions, pins and timing groups match
     - no
     -
   * - Findings, each with a known reason
     - no
     - The reasons of "Comparison with the shipped Liberty"
   * - Physical cell with no signal pin
     - no
     - Every group set aside; the shipped cell, if there is one, must have no signal pin either
   * - Sequential: storage group, clock, stored values and set and reset match
     - no
     - As under "Sequential cells"; the one finding left is that the arcs are not derived yet
   * - Storage that acsent cannot name yet
     - no
     - Refused by acsent.sequential; the shipped cell must hold an ``ff``, ``latch`` or ``statetable`` group or be a clock gate, and the row ``acsent-own:kit:sequential`` of signoff/pending must name it
   * - Findings with no known reason, listed
     - no
     - The cell stands in signoff/pending as ``acsent-own:kit:CELL``; a row for a cell that no longer has such a finding fails
   * - Findings with no known reason
     - yes
     -
   * - Refused
     - yes
     - Any other refusal, and a cell derived as combinational whose shipped cell is sequential or the reverse
   * - Crash
     - yes
     - Any error that is not acsent's own

At b91909a (``acsent kit``, reports/kit_logic_tt.md) each flavour's 208 subcircuits give 119 matches, 50 cells with findings that all have a reason (48 of them grouping alone, FAx1 with the reasons of its output port, and HAxp5), 6 physical cells (the DECAP cells, which the shipped Liberty does not hold) and 33 sequential cells read and matching the kit's groups (under "Sequential cells"). HAxp5's CON to SN in (A * B) is a state alone on its edge: the kit writes a ``when`` group only for a state that shares its output edge with another state of the arc, and carries a state alone on its edge in the default group, as it does the one state of an arc. In every flavour the default's ``cell_fall`` and ``fall_transition`` of that arc equal no ``when`` group, and ngspice with CON driven in (A * B) meets them within 2.3 % at three points, against 12 % to 39 % slower in (A * !B) and (!A * B); such a state is a finding with that reason where the kit's default holds both edges with its sense. A survey of every combinational cell found 232 states alone on their edge in each flavour, 231 of them the one state of an arc, and the kit writes no ``when`` group for any of them. The sweep took 10.7, 11.2 and 12.7 CPU-seconds for R, L and SL, one process each, on a machine that was running CI and characterisation on other cores, the slowest cell AOI333xp33_ASAP7_75t_R at 0.32 CPU-seconds (39c9c0c: 20.6, 21.0 and 21.3). Before the cover search was bounded and the comparison read the shipped cell without its tables, ``acsent arcs AOI333xp33_ASAP7_75t_R`` did not end within 300 s, and a first sweep with the tables parsed took 6.8 minutes.

Sequential cells
----------------

A cell whose stages form a storage loop fed by an input is read by acsent/sequential.py. Every stage is evaluated at switch level, as under "Stages and logic", but over sequences of input states and with charge: a net that no conducting path joins to a rail (a Z) keeps its last value, and the stages are swept until nothing moves (at most 64 sweeps, after which the nets still moving are X). The stages outside every loop, the clock and data buffers, settle before the loops are swept, because switch level has no delay to order a clock and its inverse, and an overlap of the two in the sweep left the master loop of DFFHQNx1 at X. A transmission gate conducts as its two devices do, so the kit's flip-flops, whose slave is joined to the master by one, read as they are.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Rule
   * - Set and reset
     - From an unknown start, every full input state is settled once. An input whose one level forces every output to one value in every state is a set or reset input; they are found one at a time, each among the states that those already found leave free, so a set and a reset both active force one value (DFFASRHQNx1: SETN low gives QN = 0, RESETN low QN = 1, both QN = 0).
   * - Latch
     - An input whose one level makes every output known from an unknown start in some state and no output known at the other level, and after which the outputs hold when the level ends, is a latch's enable; the outputs at that level are what it stores (DHLx1: enable ``CLK``, data ``D``).
   * - Flip-flop
     - An input whose edge from the other level stores a known value in some state, where neither level alone makes an output known, and after which the outputs hold while the data moves at either level (the clock moved first and the data after), is the clock of a flip-flop, rising or falling.
   * - Outputs
     - The first output's stored value is the variable IQ; every output is IQ or its complement IQN, or the cell is refused. A data state that stores no known value is kept as X, so that the comparison names it.
   * - Clock gate
     - Where no clock is found and there is one input whose level forces the outputs (ICGx1: CLK low gives GCLK = 0), that input is a clock gate's clock when, for each data state, the outputs after it leaves that level take a value that the data set before, hold while the data move, and go back to the forced value with the clock, and the data make them pass the clock for some states and hold the forced value for others: a latch open while the output is forced, then an AND of the clock (``CLK & IQ``) or an OR (``CLK | !IQ``). The kind is ``latch_posedge`` or ``latch_negedge``, with ``_precontrol`` where two or more data pass the latch. The enable and test pins are not told apart, as the latched value (``ENA + SE``) treats them alike.
   * - Refusal
     - No such input (a loop that no input opens on an edge or a level), more than one (two clocks), or an output that is neither IQ nor IQN (nor the clock and IQ for a gate) refuses the cell, naming it and what was not understood, and nothing is written.

``acsent arcs`` prints the storage group in Liberty's form (``ff (IQ, IQN) { clocked_on : "CLK"; next_state : "!D"; clear : "!SETN"; preset : "!RESETN"; clear_preset_var1 : L; }`` for DFFASRHQNx1) and each output's function. ``acsent compare`` and ``acsent kit`` compare it with the shipped group by behaviour, not by text, since the kit names its variables otherwise (``ff (IQN, IQNN)`` with ``next_state : "!D"`` and QN = IQN for DFFHQNx1, where acsent stores QN's value as IQ): the kind of group, the clock pin and its edge or level, the pins with ``clock : true``, each output's stored value over every data state through the kit's next_state (or data_in) and output function, and every output that each full state with a set or reset active forces, through the kit's clear, preset and clear_preset_var1 and var2. Each difference is a finding with no reason. A clock gate is compared for its kind, the pins with ``clock_gate_clock_pin``, ``clock_gate_out_pin`` and (together) ``clock_gate_enable_pin`` and ``clock_gate_test_pin``, and the gated output in each data state against the shipped statetable (the value it latches while its latch is open) through the output's ``state_function``. A cell that acsent.sequential refuses is, in ``acsent compare``, a finding with no reason, as a function mismatch is.

The timing groups that a later characterisation measures are derived from the same behaviour and compared with the kit's state by state, as the combinational arcs are, within each pin, related pin and timing_type. A group's states are full states of every input but its related pin; a constrained input's own when leaves it out, as the kit's does, so its two levels are one group.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Rule
   * - Clock to output
     - ``rising_edge`` or ``falling_edge``, non_unate, no when: the capturing edge of a flip-flop, the opening edge of a latch
   * - Latch data to output
     - ``combinational`` with the sense of the stored value, in the states where the latch is open; one state gives a group with no when
   * - Setup and hold
     - ``setup_`` and ``hold_`` of the edge that stores the data (a latch's closing edge), on every data input, related to the clock, a group for each state of the other inputs (sets and resets inactive) in which the input changes the stored value, and a default group; an input with no other input to state gets one group with no when
   * - Clear and preset
     - From each set or reset input to each output, ``preset`` where it forces the output high and ``clear`` where low, in every state in which it moves the output; and, where releasing it while another is active hands the output to the other (DFFASRHQNx1 SETN rising while RESETN is low), an arc of the other's kind from its release
   * - Recovery and removal
     - ``recovery_`` and ``removal_`` of the capturing edge on each set or reset, related to the clock, in the data states whose stored value differs from what the input forces
   * - Between sets and resets
     - ``non_seq_setup_`` and ``non_seq_hold_`` of the other's release edge, on each against each other, in every state
   * - Pulse width
     - ``min_pulse_width`` of the clock, a group for each stored value holding its data states; of each set or reset, a group for each state with the others inactive; no default group
   * - Clock gate
     - The clock to the gated output ``combinational`` and positive_unate with no when, and ``combinational_fall`` (``_rise`` for an OR gate) in every data state, a group for each latched value, since the edge that ends the passing level follows whatever the data do after the latch has closed; setup, hold and pulse width as above, against the edge that closes the latch

``acsent arcs`` prints every group with its when.

At 39c9c0c (``acsent kit``) all 33 sequential cells of each flavour derive the kit's storage groups, functions and timing groups, each difference a grouping of states with its reason (DFFASRHQNx1's clear, preset, pulse-width and non-sequential groups, where the kit merges states). Before the clock gate rule the 10 ICG cells of each flavour were refused as a loop that no input opens, because the clock's low level forces GCLK low, so the clock read as a reset and no clock was left. Flip-flops and latches with no set or reset are characterised as the next section describes; the cells that are not stand in signoff/pending (``acsent-own:kit:sequential``).

doc/design_review.rst names the test of each refusal, under "Refusals of cells that store a value".

Flip-flops and latches characterised
------------------------------------

``python -m acsent.clocked CELL...`` characterises flip-flops and latches with no set or reset input into a library of their own (``BUILD/lib/acsent_sequential_FLAVOUR_CORNER.lib``), with per-cell JSON under ``BUILD/sequential``. Every run is a transient of decks/clocked.sp from a starting state: the clock's level, the data bits and the data bits last captured. The switch-level evaluation of acsent/sequential.py captures the stored bits and then moves the inputs to the start, one input a step, and its net values are the deck's initial conditions (``.ic``), which hold the stored state through the operating point without a capturing edge in the run. Nodesets did not: ngspice's gmin stepping drops them, and the scan flip-flops' loops then settled at the value that their data set. Each run checks that every output starts at its rail. Every node carries the 1e15 ohm shunt of the leakage decks, which keeps a scan flip-flop's multiplexer node that every device leaves floating from a singular matrix. The clock and data are PWL sources set per run; an edge is a straight ramp by the header's thresholds, and a pulse shorter than its ramp is a triangle whose two delay-threshold crossings keep their times.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Run and measurement
   * - Clock to output
     - One run a capture pair, at each clock slew and load of the kit's delay grid for the cell. Every data state is in a pair, with the partner of the other stored value that differs from it in the most pins, so that every data pin moves in some run. The clock captures the first data state, closes, opens again on the same data, closes, the data move to the second state (while the clock holds the level that does not capture), the clock captures it and closes, and the data move back. The two captures give both output edges (``rising_edge`` or ``falling_edge``, non_unate); every output must settle before the next edge, or the run is repeated with a longer wait, and with a finer step where the step cap was over half the output transition. A table takes the largest over the pairs. The grid is refined as the combinational tables are (see "Grids and refinement").
   * - Latch data to output
     - The latch held open, the data pin moving from the low to the high bit and back, on the delay grid (``combinational`` with the stored value's sense).
   * - Setup and hold
     - At each point of the kit's constraint grid (data slew by clock slew), a search on the time of the data edge's delay-threshold crossing against the clock's. A flip-flop's setup run starts with the data at the bit before the edge, stored; the data edge comes before the capturing edge, and the run passes where the output switches to the new value with a clock-to-output delay no more than 10 % over that of a run whose data edge is long settled, and settles there with no return across the delay threshold. A flip-flop's hold run stores the other value, captures the data before their edge and passes on the same criterion with the data edge after the clock. A latch's setup run measures the delay from the data edge while the latch is open, against the closing edge; a latch's hold run passes where the output, holding what the latch closed on, moves less than 10 % of the supply from its rail. ``rise_constraint`` is the data's rising edge.
   * - Pulse width
     - ``min_pulse_width`` of the clock per clock slew and stored value: a pulse to the level that captures (or opens) must switch the output to the new value within the same 10 % over its settled delay, and for a flip-flop a pulse to the other level must let the next capturing edge do so. ``rise_constraint`` is the high pulse; a latch has only the pulse of its open level.
   * - Capacitance and power
     - Each input's capacitance is the largest charge over swing of its ramps in the table runs at the first load. The energy of each capturing edge, less leakage and the charge put on the load of a rising output, is the output's ``internal_power`` related to the clock; the clock's other edges and the data edges are the input pins' own (passive) ``internal_power`` over their slew. Leakage is VDD's current at the end of a 20 µs transient from the initial conditions of every static state of the inputs and the stored value, with the outputs checked at their rails, and a ``when`` over inputs and outputs as the kit writes it. An operating point from nodesets at every node's voltage let SDFHx1 fall into the other stored value in two states of 32.

Every setup, hold and pulse-width point is judged from two starts, and the larger of their least passing offsets is written. One is the deck above, a clock that has stood still: its operating point leaves a node between two devices that are both off at its leakage equilibrium. The other is a running clock's: from the start with the clock inactive and the data at the stored bits, one run captures them by a clock cycle whose edges all take the point's clock slew, brings the clock to the start's level and then moves each data pin that differs, each edge 200 ps past the end of the ramp before it, and every node of the cell's stages at its voltage 500 ps after the last edge becomes a ``.ic`` of a second deck. One start is searched, the running clock's at a check's first point and after that the one that gave the value at the point before; the other is run once at that answer and searched up from it only where it fails there, since a start that passes there has its own least passing offset at or below it. In DFFHQNx1's setup of D falling (clock 0, D 1, stored 1) the node between the series pull-ups M16 and M17 sits at 0.67 V at the operating point and at 0.13 V after a cycle at 80 ps, and the setup ``fall_constraint`` at 320 ps data and 80 ps clock is 18.02 ps from the stopped start and 21.12 ps from the running one (both searched in full by ``python -m acsent.clocked --unseen`` at 6be3e64). With every node held, ngspice's gmin stepping can fail where its source stepping completes (DHLx1 from clock 0, D 1, stored 0 after a cycle at 5 ps); a clocked run accepts that, since each output is checked at its rail. A search of the second start steps out from 0.5 ps.

The search starts from the result of the point before it along the data slew (along the clock slew for a pulse), extrapolated in the logarithm of the slew through the last three points, steps out from 0.5 ps (2 ps where no point comes before it) to a bracket with a passing and a failing offset, and narrows it by false position on the delay's pushout where both ends have one (Illinois) and by halving otherwise, to 0.1 ps. The bracket must be found within 12 runs and within 1 ns of the first guess, and the narrowing within twice the halvings that the bracket needs, or the search fails with the cell, check, point and deck named; the passing end is written. A flip-flop's settled run serves every data slew of a clock slew. The constraint runs load each output with the first load of the delay grid.

The cell is written whole or not at all: every group that ``storage_arcs`` derives must have its tables, and a clock to output table that misses its check points past the bound leaves the cell out (acsent/clocked_liberty.py, ``missing_parts``). The storage group is written as ``ff (IQ, IQN)`` or ``latch (IQ, IQN)``, the clock pin has ``clock : true``, and each constraint table carries its own index values.

``python -m acsent.clocked --unseen REPORT CELL...`` reads the written library back and compares every setup, hold and pulse-width table at random points off its index values (seed 20261222; six a constraint table, three a pulse-width table), and every setup and hold table also at 320 ps data and 80 ps clock, with the direct searches there from both starts, as above, started from the interpolated value, and every clock to output and latch data to output table at six random points of its grid with a direct run, within 5 % or 2 ps; a miss fails ``make sequential``. ``--tables`` limits the comparison to some of the kinds ``setup``, ``hold``, ``pulse`` and ``delay``, and the report says which were left out; the setup fault's command compares the setup tables alone, the only ones its patch moves. The report holds a histogram of each and a table of the fixed points with the running clock's answer and the stopped clock's where it was searched.

Cells with set or reset inputs (recovery, removal and the arcs from set and reset are not measured yet) and clock gates are refused with that reason.

In a local ``make sequential-lib`` with six workers and ``make sequential`` with six, with the code of this section, pinned to six cores while a CI run held the other two, DFFHQNx1 took 1975 runs and DHLx1 2219, against 1640 and 1714 from the stopped clock's start alone and 3137 and 3030 with both starts searched in full, and the library 30.2 CPU-minutes; the stage's wall time on two cores is under "CI time". Its unseen constraints were within -1.16 ps (DHLx1's pulse width at 214.8 ps) and every fixed point within 0.03 ps, its delays within -0.68 ps, and ``signoff run signoff/acsent_sequential.toml`` passed, setup, hold and pulse width at one grid point each included; signoff notes the constraints 15 % from the kit's at the median and does not judge them. At 87bcc30, before the running clock's start, the setup and hold tables lay 2.33 ps (DFFHQNx1) and 1.81 ps (DHLx1) from the kit's at the median and 10.79 ps and 11.97 ps at most, compared point by point from the per-cell JSON of a local ``make sequential``. The worst register-to-register path of the pipeline was 1.89 % from ngspice (reports/registered_paths_tt.md).

Outside CI, scripts/sequential_kit.sh ran every flip-flop and latch of the R file one cell a library, and reports/sequential_kit_R_tt.md gives each cell's runs, time, unseen worst and signoff items. Fourteen flip-flops and latches with one data pin, and the scan flip-flops SDFHx1 to SDFHx3, were written with every unseen point within 5 % or 2 ps, and ``signoff run signoff/acsent_sequential_kit.toml`` passed every item of the fourteen. Of the scan flip-flops, SDFHx1 and SDFHx2 fail signoff's energy of D and SI, because the table runs move D, SE and SI together and each pin's passive energy is the whole window's, and SDFHx3 fails one hold point (21.73 ps written where signoff finds the cell still failing at 23.85 ps). SDFLx1 was not written, since one run of its pulse-width search meets a singular matrix at every step cap, and SDFHx4 and SDFLx2 to SDFLx4 were not run in the time of the session. A scan flip-flop costs about 18,000 runs, eleven times a flip-flop with one data pin, for its twenty constraint groups. Each stands in signoff/pending by name.

Decks and the libngspice session
--------------------------------

Each stimulus, a related pin and a sensitising state of the other inputs, has one deck, rendered from the template acsent/decks/arc.sp with Python's ``string.Template``. The deck holds the model include, the simulation copy, ``.temp``, ``.option noinit method=gear chgtol=1e-16 itl1=1000`` with the truncation tolerances, the supplies, a DC source on each side input at the state's level, a PWL source on the pin, the cell instance, a load capacitor of the same value on every output (``c_load_con`` and ``c_load_sn`` for FAx1, as ``signoff``'s benches load every output of a cell), the pin-charge integrator described under "Measurement", and a ``.nodeset`` for each stage output, internal or a port, at its switch-level value with the pin low. The deck names no output of its own: one run measures every output that the stimulus switches, so arcs that share a stimulus share the deck, its cache entries and its runs (FAx1 A to CON and A to SN where B differs from CI, and likewise for B and CI). The step then follows the shortest transition of those outputs; tests/test_simulation.py::test_shared_stimulus_against_separate_runs holds FAx1 A with B=1 and CI=0 within 0.2 % of runs that measure CON or SN alone. An arc from an output port (FAx1 CON to SN) is driven by the PWL source on the port, which overrides the port's own stage, and the port carries no load. Gear integration and the small ``chgtol`` are set because trapezoidal integration stalled NAND2xp5 at 7.5 ps and 23.04 fF with "timestep too small". The nodesets on output ports were added when FAx1 A to SN with B=0 and CI=0 failed its operating point ("Dynamic gmin stepping failed") once the load capacitors were renamed, which changes the order of the circuit's elements. The operating point is solved by Newton's method from the nodesets; ``itl1=1000`` raises ngspice's limit of 100 iterations, which the same FAx1 state passed with every threshold raised by 10 mV (the Vth-sensitivity deck), while the figures of a deck that converged within 100 did not change. The same deck with ``itl1`` at 100 or 300 fails that state outright, so the limit stays. Every point of a deck starts from the same DC state, and from the switch-level nodesets Newton's method takes over a thousand iterations and gmin stepping on 5 of the 18 FAx1 decks in R and SL (about a fifth of a FAx1 point's time). A worker therefore solves each deck's operating point once before its first point, reloads the deck with a ``.nodeset`` on every node at that solution, and keeps that text while it lives, so each run's operating point takes a few iterations. Every deck is settled, even one that runs a single point, so that a point's figures do not depend on which worker ran it (tests/test_simulation.py::test_settled_deck_against_a_second_simulation holds the figures within 0.3 % of the deck as rendered, and the iterations of FAx1 CI to SN with A and B high from over 500 to under 50). Over the 18 FAx1 decks of R at five points each the settled figures moved by at most 0.14 % (a CON to SN transition at 320 ps and 46.08 fF). A deck whose operating point fails is left as rendered, so its runs report the failure with the point named.

ngspice runs in the acsent process through libngspice, called with ctypes. A process holds one session. The session is told ``set num_threads=1``, because the installed build otherwise runs two OpenMP threads a simulation, and it loads the OSDI library once. A deck is loaded once. Each of its points is run by altering the load capacitors and the pin source, saving the pin voltage, the output voltage and the pin source current, and running ``tran``. The vectors are copied out and all plots are destroyed before the next point. A printed line that reports a failure (such as "timestep too small", a singular matrix, failed gmin or source stepping, or no convergence), a non-zero return or a transient that stops early raises an error naming the cell, arc and state.

Points run in worker processes, started fresh and not forked, each with one session and one run folder build/runs/worker-N. The number of workers defaults to the number of cores the process may run on (its CPU affinity, which ``taskset`` or a container narrows), not the machine's. Points are sent to a worker in groups of 8 points of one deck, and a worker keeps its loaded deck while the next group uses the same deck. A worker is replaced after 200 groups. The workers of a process are kept from one batch of points to the next (a worker's start, Python, numpy, libngspice and the OSDI models, costs about 0.4 CPU-seconds), a caller that stops before the last result takes them down with the tasks still running, and ``acsent bench`` stops them after each cell so that their CPU time counts for it. When any point fails, the pool stops and acsent exits with the error, and no failed point is cached or replaced by a value.

Measured figures are cached under build/cache/ by a SHA-256 key over the following:

* the rendered deck text,
* the point (pin, output, ``when``, slew and load),
* the session options,
* the hashes of the device model file, the OSDI library and libngspice,
* the source files that render, run and measure a point (netlist.py, simulate.py, measure.py, ngspice.py, cache.py and decks/arc.sp).

A rerun therefore repeats no completed simulation, and two points of one cell never share a key.

Measurement
-----------

The input makes one rising and then one falling edge, each a straight ramp whose threshold-to-threshold time equals the index slew times the derate. The written Liberty has no ``normalized_driver_waveform``, so ``signoff`` replays the same ramp. The first ramp starts at 5 ps, and the second starts once the output has had time to settle. Each edge is measured in its own window.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Quantity
     - Value
     - Source
   * - Delay threshold, input and output
     - 50 % of VDD
     - Shipped header
   * - Slew thresholds
     - 10 % and 90 % of VDD
     - Shipped header
   * - ``slew_derate_from_library``
     - 1
     - Shipped header
   * - Supply and temperature
     - 0.7 V, 25 C
     - acsent's TT corner
   * - Settled output
     - Within 1 % of VDD of its rail
     - acsent
   * - Truncation tolerances
     - reltol=1e-4, trtol=0.2
     - acsent
   * - Step cap
     - 1/5 of the shortest transition of the outputs that the stimulus switches
     - acsent
   * - Runs per point
     - At most 8
     - acsent

acsent stops when the header's rise and fall thresholds differ. Delay runs from the input's crossing to the output's crossing of the delay threshold. Transition is the output's time between the slew thresholds, divided by the derate. The output must start within the settled band of its starting rail, or the point fails.

The step is set by ngspice's truncation-error control with tolerances tighter than its defaults (reltol=1e-4 and trtol=0.2, against 1e-3 and 7), so that it grows where nothing moves, under one cap over the whole transient; the ramp corners of the PWL source are breakpoints. The first run takes its cap from an estimate of the output transition, max(2 ps + 30 ps/fF × load / fins, 0.15 × slew), where fins is the smallest fin count in the stage driving the output. A run is repeated in three cases:

* with twice the settling time, when the output has not settled before the second edge or at the end,
* with the cap set to 1/5 of the shorter measured transition, when the cap is larger than 1/2 of it,
* with half the cap, when ngspice stops with "timestep too small".

Against a run under ngspice's default tolerances with a cap of 1/400 of the transition, this control stayed within 0.18 % on delay and 0.37 % on transition at five points each of OAI22xp5, BUFx8, XNOR2xp5 and FAx1, with 2.3 to 3.2 times fewer timepoints (reports/step_control_tt.md at 559b716, the setting "truncation error, trtol=0.2, cap 1/5"). tests/test_simulation.py::test_step_control_against_a_tenth_of_the_cap holds one point of a single-stage, a two-stage and a multi-stage cell to 0.5 % on delay and 1 % on transition against such a run.

A point that has no settled run with a small enough cap within its runs raises an error.

Input pin capacitance is charge over swing. The charge that the pin source delivers while its ramp runs is divided by VDD for the rising and for the falling edge. The deck integrates it in the circuit: a current-controlled source copies the pin source's current into a 1 fF capacitor (``f_charge``, ``c_charge``, with 1e12 ohm to ground for the operating point), so that the capacitor's voltage is the delivered charge in fC, and the charge of an edge is that voltage at the last corner of the ramp less its value at the first. The ramp corners are breakpoints, so both are timepoints. The capacitor is integrated by the same method at the same timepoints as the device charges whose currents it sums, so the charge converges with the delays and not with a finer step. The integrator in a grid run is within 0.03 % of one at a cap of 1/100 of the transition at four points of BUFx8, FAx1 and OAI22xp5 (reports/charge_tt.md at 7239460), and tests/test_simulation.py::test_pin_charge_of_a_grid_run_against_a_fine_step holds BUFx8 and FAx1 within 0.5 %. Before 367a08e the charge was a trapezoid sum of the sampled pin current, which did not converge with the grid step (BUFx8_ASAP7_75t_R A falling read 0.6195 fF at 10 ps, against 0.6334 fF from a run whose cap resolved the ramp). The capacitance is therefore read from the grid run at the capacitance point; up to 367a08e it took a run of its own, whose cap of 1/640 of the input ramp held over the whole transient. The same integrator also gives the charge over the whole edge, from the start of the ramp to the end of the edge's window, which adds the charge that the pin still draws after its ramp as the cell's output swings through the gate-to-drain capacitance. Which of the two loads a driver depends on the net. On a lightly loaded, fast net the receiver's output swings after the net has passed its thresholds, so the driver sees the charge over the ramp, and on a loaded, slow net the receiver switches while the net still moves, so the driver sees most of the whole edge's charge (INVx1_ASAP7_75t_R A rising: 0.485 fF over the ramp and 0.615 fF over the whole edge, ``acsent lib`` at 81b206d). A Liberty pin has one value for both, so the written capacitance is the mean of the two. Both are taken at the first load and at the slew of a lightly loaded net that a cell of the same kind drives: the mean of the state's own rise and fall transitions at the second index slew (10 ps in the kit's grids) and the first load, with each charge interpolated linearly between the index slews of the grid run and held at the end slews beyond them. A pin's value is the largest over all sensitising states of all arcs from that pin. The rule is judged by the timed paths (see "Timed paths"), where chains with four receivers on every net and the mapped designs, whose nets carry one or two, must both hold within 10 %. ``signoff`` compares pin capacitance roughly with the charge over the whole edge, within a factor of 1.35. ``capacitance`` is the larger of ``rise_capacitance`` and ``fall_capacitance``.

Grids and refinement
--------------------

A table starts from the kit's index values for the cell. In the R flavour these are seven input slews from 5 ps to 320 ps and seven loads (0.72 fF to 46.08 fF for INVx1, 0.36 fF to 23.04 fF for the xp5 cells, 5.76 fF to 368.64 fF for BUFx8). Each state of the arc is measured on the whole grid. The candidate check points are the midpoint of each slew interval at each load, the midpoint of each load interval at each slew, and the centre of each grid cell, 120 on a 7 by 7 grid against 49 grid points. Only some of them are run, chosen from the grid's own curvature. Linear interpolation misses a smooth curve at an interval's midpoint by h²/8 times its second derivative, which is estimated from the divided differences of the neighbouring grid values (the larger of the two triples that hold the interval). A midpoint is run when that prediction, for any table of any state of the arc, exceeds a quarter of the arc bound (1.25 % or 0.5 ps). A cell centre is run when the slew and load predictions beside it together exceed it. The last interval of each axis follows the same rule, its curvature taken from the one triple that holds it. The states of an arc share its check points. Up to 4887722 every check point in a last interval was run whatever its prediction. reports/check_points_tt.md (``python scripts/check_points_study.py``) ran every candidate check point of the 17 written arcs of each flavour on the kit's grids: in each flavour every midpoint whose direct run missed interpolation by more than half the bound (108 in all, 87 of them in a last interval) had a prediction of at least 0.75 of the bound, three times the threshold, and the rule now runs 563 of the 2040 points in R where it ran 785, with no skipped point worse than before (0.43 of the bound in R). That study covers the kit's grids before refinement only; the refined grids are covered by the check points that refinement runs and by ``acsent unseen``.

The arc bound is 5 % or 2 ps, whichever is larger. Where bilinear interpolation of the grid misses a direct run at a check point by more than half the arc bound (2.5 % or 1 ps), the interval is split and its midpoint becomes a grid point. A miss at a cell centre splits both intervals. An axis holds at most 13 index values, and when the splits of one pass would take an axis past that, the axis keeps its values for the pass. Refinement runs at most 4 passes and stops early when no grid changes. Check points serve to build the grid, so they are not counted as unseen points. The error at the skipped check points is measured by ``acsent unseen --skipped``, which finds them again from the written tables by the same rule. On the R flavour at bfe503b, with the last intervals under the same rule, it compared 26480 figures at 2608 skipped points, and the worst was -3.63 % (-0.87 ps, MAJIxp5 B to Y (!A * C) rise_transition at 60 ps and 0.36 fF), inside the arc bound (reports/skipped_checks_tt.md). The worst skipped point in a last interval was 0.26 of the bound (INVx1 A to Y cell_fall at 280 ps and 1.08 fF), and at SS and FF on the corner sample 0.19 and 0.18 of it. L and SL were not run with ``--skipped`` at that commit.

After the last pass the check points of the final grid are held to the full arc bound. An arc that misses it is marked as not written in the cell's JSON with its worst miss (table, error in ps and %, slew and load), and its cell is then not whole, as described under "Whole cells".

Linear delay model
------------------

For each arc, state, table and input-slew row, the values are fitted against load by least squares in closed form (the normal equations, linear.line_fit, which the load ranges use too) as value = d0 + zeta × C. This is the delay model of "Statistical Timing Yield Improvement of Dynamic Circuits Using Negative Capacitance Technique" (Section III, eq. (5), delay = zeta × Cout), with the intrinsic term d0 taken as the intercept as the specification asks. zeta is reported in ps/fF with its standard error, and d0 in ps, with the row's largest residual and the load at which it occurs.

One straight line per slew row holds only at fast input slews. The Liberty therefore carries the measured grid, which bilinear interpolation evaluates as the same linear form on each load interval. The line fitted over the whole row goes into the JSON as ``whole_row_line``, and each delay row also gets a line over its load range (``load_range``), which is the line a user of zeta should take.

Load range
~~~~~~~~~~

Each slew row of cell_rise and cell_fall gets the widest load range, ending at the row's largest load, over which one line holds within the arc bound (5 % or 2 ps) at every grid and check point inside it. The range starts at the two largest grid loads and grows down one grid load at a time. Each time the line is refitted by least squares over the grid loads in the range, in closed form, and every grid point and every check point of that row inside the range is compared with it. Growth stops before the first range in which a point misses. Check points on a slew row are the load-axis midpoints that characterisation ran directly, in any refinement pass, and the line never sees them, so they are the playback against ngspice, and no run is added for it. A line fitted over the whole row and judged afterwards would be dragged by the smallest loads: on the kit's INVx1 tables the 80, 160 and 320 ps rows would keep 2, 1 and 0 loads, while the refitted range of acsent's own INVx1_ASAP7_75t_R rows keeps 4 to 10 grid loads (320 ps: 8.64 to 46.08 fF, 4 grid and 2 check points, cell_rise worst +3.57 %; ``acsent lib`` at 9edee00). No row of the 24 pairs holds fewer than 3 grid loads there (reports/linear_tt.md).

Each row of ``load_range`` gives d0 and zeta with their standard errors (none on two points), the range (``low_ff``, ``high_ff``), the numbers of grid and check points inside it, the worst error there in ps and % with its load, the point that stopped the growth with its error and kind, whether the range reaches down to the smallest load, and the row's grid delays and check points, so that the range can be found again from the JSON. Where the two largest loads already miss, the range is the largest load alone and d0 and zeta are null. A row whose range holds fewer than 3 grid loads is marked ``listed`` and stands in signoff/pending as ``acsent-own:line:CELL/PIN->OUTPUT/STATE/EDGE/SLEW`` with its range and the miss that stopped it, where STATE is the side assignment (``A1=0,B=1``) or ``always``. ``acsent lib`` prints every listed row of a written cell and fails when one has no row in signoff/pending, or when a row stands there for a cell it ran whose range now holds 3 or more grid loads. A cell left out of the Liberty keeps its ranges in the JSON and stands in signoff/pending whole.

The ranges are a model that neither OpenSTA nor Yosys reads, so ``acsent unseen`` also plays the line back at its random points. At a slew between two rows, d0 and zeta are each interpolated linearly in slew between the two rows, and the line is judged at the points whose load lies inside both rows' ranges, against the same direct run as the tables. Its worst error is an accuracy gate at 5 % or 2 ps that fails CI, beside the tables'. The load range is found for the delay tables only, since eq. (5) is a delay model. The transitions keep their whole-row line.

Power
-----

Every written cell carries leakage per full input state and the internal energy of every arc and state, at TT and on the corner sample, in the kit's form. Energy is in the library's capacitance unit times its voltage unit squared (fJ) and leakage in its ``leakage_power_unit`` (1 pW).

Leakage is the VDD current of a DC operating point in each full input state, times VDD. The whole leakage is VDD's, since in a static state the current flows from VDD to VSS. Each state gets a ``leakage_power`` group with ``related_pg_pin : VDD`` and its value and one with ``related_pg_pin : VSS`` and zero, with a ``when`` that names every input and output, as in ``(A * !B * Y)``. The mean over the states is the group with no ``when`` and ``cell_leakage_power``. The leakage decks (acsent/decks/leakage.sp) shunt every node to ground with 1e15 ohm (0.7 fA at VDD), which keeps a node that every device leaves floating from a singular matrix. Newton's method from the switch-level nodesets alone can fail on such a node, so each state's run starts from the operating point of a DC deck of its starting state with a 1e14 ohm shunt, whose node voltages become its nodesets. Where ngspice's gmin stepping fails and its source stepping or transient operating point then completes, the operating point stands; every other failure fails the cell with the state named.

Internal energy comes from the transient runs that give delay and slew, and no run is added. The deck integrates VDD's current in the circuit as it integrates the pin's (``f_supply`` into a 1 fF capacitor, 1 V being 1 fC, with 1 Gohm to ground), and the charge that the resistor drains over a window is added back from the waveform. Each run makes one rising and one falling input edge, each in its own window, and the energy of an edge is

   E = VDD × (Q_VDD − I_leak × T − C × ΔV_rising)

where Q_VDD is the charge VDD delivers over the window, T the window's length, I_leak the VDD current of the run's operating point, and C × ΔV_rising the charge that the window puts on the load of each output that rises in it: its C times the swing it made over the window. The swing is measured rather than taken as VDD, because a window ends once the output is within 1 % of its rail, and the last per cent of the load's charge, up to 0.15 fJ at 22 fF and 0.7 V, is delivered in the next window. The leakage of the state after the edge is not taken apart from the operating point's, because the current at the end of a window still carries the tail of the output's edge. Sampled there, it moved the energy of XNOR2xp5_ASAP7_75t_R A to Y (B) at 22.09 fF by 0.09 fJ on 0.85 fJ between input slews of 12.600 and 12.602 ps. The two states' leakage differs by tens of picoamperes, a ten-thousandth of a femtojoule over a window.

The energy of the edge on which an output rises goes into its ``rise_power`` table and the other edge's into ``fall_power``, in an ``internal_power`` group per related pin (and per ``when`` state where the arc has several) with ``related_pg_pin : VDD``, on the delay tables' own index grid and ``power_template`` of the same size. A second group with ``related_pg_pin : VSS`` holds scalar zeros. The load's C × VDD² is switching power, which OpenSTA adds from the net's capacitance, so it is taken out of the edge on which VDD charges the load and out of no other. OpenSTA 3.1.0 adds a pin's VDD and VSS groups, so each edge's energy is written once: an integral taken on each supply would count the load's discharge through VSS as internal energy (INVx1_ASAP7_75t_R at 20 ps and 0.72 fF would then be written with 1.000 fJ a cycle against 0.518 fJ of supply energy in ngspice, doc/design_review.rst, DR22). Where a run switches several outputs, each edge's energy is shared equally between them. The energy of the edge on which the output falls can be negative (INVx1_ASAP7_75t_R at 20 ps and 0.72 fF, -0.06 fJ), and the rise and fall sum is what a cycle costs. Energies are written to four significant figures, which keeps the R sample under 300 KB.

The per-cell JSON holds each state's leakage (``leakage``: ``when``, ``side``, ``current_a``, ``power_w``) and each arc state's energy tables (``energy_fj``).

The checks of power:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Against
     - Bound
   * - Rise plus fall energy at the random points of ``acsent unseen``, every supply's groups added as OpenSTA adds them
     - The same direct runs that check the delay tables
     - 5 % or 0.05 fJ, whichever is larger
   * - Leakage of every written state, read back from the Liberty with both supplies added
     - The VDD current at the end of a 20 us transient in which every input starts at the other level and moves into the state at 10 ps, at the same tolerances
     - 2 %
   * - ``signoff run``, arcs item
     - Its own runs
     - A factor of 1.35 on each pin's rise plus fall energy and three leakage states
   * - INVx1 and the mapped adder4 in OpenSTA ``report_power``
     - ngspice's supply power of the same stimulus ("Design power")
     - 5 % and 10 %
   * - tests/test_power.py::test_inverter_energy_at_its_largest_load_by_hand
     - C × VDD² of 46.08 fF at 0.7 V, 22.58 fJ, for the VDD energy of the rising edge
     - 3 %

Both ``acsent unseen`` checks are accuracy gates that fail CI. The two runs of a state differ in steps of about 0.16 pW, so R's small currents stand nearest the bound. The figures of the written libraries are under "Checks". The worst rise and fall energy, as a share of its bound, was +1.18 % in R, +1.62 % in L and +3.88 % in SL (NAND2xp5_ASAP7_75t_SL A to Y at 196.0 ps and 16.46 fF, 0.9047 fJ against 0.8709 fJ, 0.68 of its bound of 0.05 fJ). Tighter tolerances did not bring the two runs together: an absolute current tolerance of 1e-13 A made the operating point of NAND2xp5_ASAP7_75t_L in (A * B) fail, and a node tolerance of 1 nV moved the operating point of OR4x1_ASAP7_75t_R in (!A * B * C * D * Y) to 78.4 pA against 60.7 pA at the end of the transient, where at the default the two runs read 60.25 pA and 60.48 pA. The kit's input pins carry ``internal_power`` for input edges that switch no output, which acsent does not write, so OpenSTA counts no energy for such an edge.

Beyond the written cells the second simulation does not hold everywhere. A sweep of both leakage runs over every combinational subcircuit of the R netlist file with at most seven inputs (a scratch script, not part of acsent, with the code of this section) ran 148 cells and 2848 states. The operating point failed in 7 cells (among them HB4xp67, NOR5xp2, OA331x1, OA33x2 and OAI321xp33, each in one state), and 27 cells had a state whose two runs differ by more than 2 %, the worst AOI321xp33_ASAP7_75t_R in (!A1 * !A2 * !A3 * B1 * B2 * C * !Y) at 6.4 %, with AND5x2 at 5.7 % and AOI311xp33 at 5.1 %. Each of these states holds nodes between off devices in series. The eight cells of the locked list were within 1.11 % in that sweep. L and SL were not swept with this code. ``acsent unseen`` on a library of such a cell fails, as it should.

Liberty
-------

One library is written per flavour and corner, named ``acsent_R_tt``, ``acsent_L_tt`` and ``acsent_SL_tt`` at TT. Its first line is a comment naming the ``acsent lib`` command that wrote it. The header copies the shipped header's delay model, units, thresholds, derate, nominal process, voltage and temperature, the ``voltage_map`` entries for VDD and VSS, and its first operating condition, which is also the default. Each table size gets a ``lu_table_template`` (``delay_template_8x9`` for 8 slews and 9 loads), and each table carries its index values.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Contents
   * - ``cell``
     - ``area`` from the LEF, and ``pg_pin`` groups VDD (primary_power) and VSS (primary_ground)
   * - Input ``pin``
     - ``direction``, ``related_power_pin``, ``related_ground_pin``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
   * - Output ``pin``
     - ``direction``, related supply pins, ``function``, ``max_capacitance`` and ``max_transition`` at the top of the written arcs' grids
   * - ``timing``
     - ``related_pin``, ``timing_sense``, ``timing_type : combinational``, ``when`` and ``sdf_cond`` where the arc has several states, and ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``
   * - ``leakage_power``
     - Per full input state with ``when`` on VDD and zero on VSS, and the mean with no ``when``, beside ``cell_leakage_power`` (see "Power")
   * - ``internal_power``
     - In the output pin, per related pin and ``when`` state where the arc has several: ``rise_power`` and ``fall_power`` on VDD, scalar zeros on VSS

The file is written to a temporary name and renamed, so a failed run leaves no partial library. Constraints are not written.

Whole cells
-----------

A cell is written to Liberty whole or not at all. An output whose function is a constant (TIEHIx1 ``H``, settled as under "Stages and logic") has no arc and is written with its function and no timing group; the per-cell JSON of such a cell has no arcs and, with no input, no pin capacitance, which ``release.check_cell_json`` allows only when every output is a constant. OpenSTA takes an output that has a function and no timing group as a startpoint, so every path through it is timed from zero (FAx1 with its SN groups left out timed ci to s[3] of the carry chain at 14.16 ps against 176.2 ps in ngspice). A missing arc or ``when`` state does the same more quietly, because OpenSTA then drops the paths through that pin or times an edge by a faster state (XNOR2xp5 A to Y by its (!B) state alone is 28.0 ps against 39.3 ps). The Liberty writer therefore derives the cell's arcs and states from its logic again and writes the cell only when every arc from a primary input and every sensitising state is present and within its bound, and every output has a timing group. Otherwise it refuses the cell, naming what is missing and the measured error of an arc that missed its bound.

Every input arc of a cell with two or more outputs is also run with each other output at the two ends of that output's own index range, at the kit grid's second slew and middle load. The difference of the two runs is the change that output's load makes to the delay over its range, measured and not extrapolated, and divided by the range it is the sensitivity in ps per fF. Where that change passes 5 % or 2 ps of the delay it moves, the cell is left out of the written Liberty whole, because no Liberty form that OpenSTA applies carries another output's load into a delay. OpenSTA 3.1.0 evaluates a ``related_out_total_output_net_capacitance`` axis at zero related load, and the kit's own form, with timing groups from CON to SN, draws Warning 1212. The rule follows from the measured figures and names no cell. The largest change decides, and the per-cell JSON gives it under ``liberty.other_outputs``.

.. list-table::
   :header-rows: 1
   :widths: 10 25 25 20 20

   * - Flavour
     - Largest change (FAx1 CI to SN, cell_fall), state
     - Delay with CON at 0.72 fF and at 46.08 fF
     - Delay it moves, equal loads of 5.76 fF
     - Change per fF over the range
   * - R
     - 492.9 ps, (!A * B)
     - 69.5 ps, 562.4 ps
     - 139.1 ps
     - 10.87 ps/fF
   * - L
     - 355.5 ps, (A * !B)
     - 54.4 ps, 410.0 ps
     - 103.9 ps
     - 7.84 ps/fF
   * - SL
     - 286.9 ps, (A * !B)
     - 45.9 ps, 332.7 ps
     - 85.0 ps
     - 6.32 ps/fF

The figures come from ``acsent lib --flavour R``, ``L`` and ``SL`` at 9b11b32, at 10 ps with SN at 5.76 fF and CON at each end of its index range. The delay does not move in proportion to the load: in R it rises by 13.8 ps/fF from 0.72 fF to 5.76 fF and by 10.5 ps/fF above, and the rule's first form, one sensitivity from a run with CON at twice SN's load carried over the whole range, gave 542.7 ps (``acsent lib`` at ffb84be), 10 % above the measured change. The SN arcs whose input does not also switch CON change by under 0.03 ps/fF, and the CON arcs by under 0.01 ps/fF on the load of SN.

A cell left out for another output's load is run on the kit's grid alone, with no check points or refinement, because no table of it is written. Its per-cell JSON holds every arc, the CON to SN arc included, with ``liberty.written`` false, the reasons under ``liberty.left_out`` and ``kit_grid_only`` on each arc. ``acsent lib`` prints ``acsent:liberty:CELL/tt/present`` with the reason for each cell left out, and it exits with status 1 unless signoff/pending holds that row, or when the row stands for a cell that was written. The release pack carries the JSON of a cell left out, and the cell's findings end with the reasons.

``acsent lib`` also writes two scratch libraries beside each released one, build/scratch/acsent_F_tt_equal_load.lib and acsent_F_tt_kit_form.lib. They hold the written cells and every cell left out for another output's load that is otherwise whole, once with its tables for equal loads on every output and once in the kit's form, with timing groups from the output port (one edge each, ``combinational_rise`` or ``combinational_fall``, and a default) and from each input only in the states in which that port holds. They serve the carry-chain study under "Timed paths" and are never released.

Cells from their own netlist files
----------------------------------

The library team's netlists arrive before any Liberty exists, so ``acsent lib``, ``unseen``, ``compare``, ``arcs`` and ``release`` take ``--netlist FILE``, which may repeat. A file is a SPICE ``.sp`` with the cell's subcircuit and the subcircuits it instantiates, or a ``.cdl``, read with the same reader and turned into the same simulation copy as a kit cell. Without cell names, the cells are the subcircuits of the files that no other subcircuit instantiates. A name that follows the kit's pattern gives the flavour, and ``--flavour`` must agree with it; any other name needs ``--flavour``. Each of these fails with one line naming the file and what is wrong, before anything is written to build/lib or the cache:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Message
   * - a named cell in none of the files
     - ``CELL: in none of FILE``
   * - a subcircuit that instantiates one the file lacks
     - ``FILE: instance X of CELL names subcircuit SUB, which the file does not hold``
   * - a transistor model that the kit's model file (7nm_TT.pm) does not define
     - ``FILE: transistor M of CELL uses device model MODEL, which the kit's models do not define``
   * - a file with no ``.subckt``, or not text
     - ``FILE: not a SPICE netlist: it holds no .subckt`` (or ``not text``)
   * - a file that does not exist
     - ``FILE: netlist not found``
   * - a name outside the kit's pattern without ``--flavour``
     - ``CELL: the name does not follow the kit's pattern ..., so --flavour is required``
   * - a cell without ``--lef`` or ``--area``
     - ``CELL: no area: give --lef FILE or --area, because a zero area lets ABC prefer the cell``
   * - a LEF without the cell
     - ``CELL: not in LEF``

A cell that the flavour's shipped Liberty lacks starts from the index grid of the shipped cell whose output stage has the nearest drive. The drive is the fins of the output stage's pull-up and pull-down devices whose channel meets the output, for the output with the most fins. The candidates are the flavour's shipped cells with a kit netlist and an output stage, the distance is the sum of the two fin differences, and at equal distance the larger drive wins, then the first name. The per-cell JSON names that cell and why under ``grid_from``. Refinement and the check points then run as for every cell. The area is the LEF macro's SIZE, or ``--area`` for one cell.

For such a cell ``acsent compare`` prints that there is nothing to compare as one finding, and writes the derived functions and every arc with its states and senses as the findings list, for the library team to read in place of arcs typed by hand. The library is build/lib/acsent_new_F_tt.lib, named apart from the kit cells' library, and holds only the files' cells. Its JSON goes to build/new/release/json, the switching-voltage records (``python -m acsent.switching --check --netlist FILE``) to build/new/vm, and ``acsent release --netlist FILE`` packs them in build/new/release after checking that the library holds exactly the files' cells. ``acsent lib`` also writes the simulation copy it characterised to build/netlist/tt/CELL.sp. ``signoff`` simulates a ``[[cell]] netlist`` as it is, and the kit's form (``M`` devices with ``W``) does not run under the OSDI model, so signoff/acsent_new.toml names these copies: ``signoff`` simulates the very text that was characterised. That configuration writes out the kind, kit, limits and corner of signoff/acsent.limits.toml, since that file's cell list is the locked one, and sets ``unlike_kit`` because the kit has no table of these cells, so the kit median does not apply and the report says so. A present row of these cells is keyed ``acsent_new:liberty:CELL/tt/present`` (``acsent lib --config acsent_new``).

``make new`` runs the three cases of tests/cases through all of this:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What it holds
   * - INVn2p3_ASAP7_75t_R
     - an inverter with 2 n fins and 3 p fins, which no kit inverter has (theirs are equal); its grid comes from AND3x1_ASAP7_75t_R, one fin away, the larger of the nearest
   * - nand2_n3p3
     - a two-input NAND with 3 n fins in series and 3 p fins in parallel, one finger each, whose name does not follow the kit's pattern; its grid comes from HAxp5_ASAP7_75t_R (6 and 3 fins); also in CDL form, which reads to the same logic and arcs
   * - BUFx8copy_ASAP7_75t_R
     - BUFx8_ASAP7_75t_R with every name changed (tests/cases/renamed_copy.sh). ``python -m acsent.newcell --same`` compares its tables with BUFx8_ASAP7_75t_R of build/lib/acsent_R_tt.lib at every grid point the two share, within 0.1 %. The cache key covers the deck text, which holds the cell's name, so the copy's points are run again, and a test runs one point of each and finds the same figures

It then checks the unseen points and the line, maps yosys/control.v onto the new library and proves it equal to its RTL (ABC needs three cell kinds, which the buffer gives), checks the switching voltages, packs and verifies the release, and runs ``signoff run signoff/acsent_new.toml``. The mapping check finds its inverter and two-input NAND by their functions, not by name. On the first runs the three cells were written whole, ``signoff`` passed, the tables at the unseen points were within -1.72 % and the line within -2.11 %, and the copy's 196 shared table entries were equal to the fourth decimal (``make new`` at 3d1658c).

Corners
-------

``acsent lib``, ``acsent unseen`` and ``acsent bench`` take ``--corner``, one of the kit's three. A corner sets the model file that each deck includes, the supply and the temperature, and the shipped Liberty of its process gives the header, the thresholds and each cell's index grid. ``acsent lib`` refuses a corner whose supply or temperature differs from the operating condition of that header.

.. list-table::
   :header-rows: 1
   :widths: 12 26 14 16 32

   * - Corner
     - Models
     - Supply
     - Temperature
     - Shipped Liberty
   * - ``tt`` (default)
     - ``7nm_TT.pm``
     - 0.7 V
     - 25 C
     - ``*_{RVT,LVT,SLVT}_TT_nldm_*``
   * - ``ss``
     - ``7nm_SS.pm``
     - 0.63 V
     - 100 C
     - ``*_SS_nldm_*``
   * - ``ff``
     - ``7nm_FF.pm``
     - 0.77 V
     - 0 C
     - ``*_FF_nldm_*``

The library of a corner is build/lib/acsent_F_CORNER.lib. Its per-cell JSON and key manifests go under build/corners/CORNER/, so that a corner never overwrites TT's JSON or the release pack, and its unseen rows to build/unseen/F_CORNER.json. ``acsent paths`` reads each library's corner from its ``nom_voltage`` and ``nom_temperature`` and simulates the paths there, and its report names the corners. The pin capacitance follows the corner through the slew at which it is read (see "Measurement").

``make corners`` runs a fixed sample at SS and FF in ``make check``: INVx1, NAND2xp5, XNOR2xp5 and BUFx8 of the R flavour, through ``acsent lib``, ``acsent unseen``, the mapping of the two designs, the timed paths of both mapped designs (adder4 also with its SPEF) and of the three fanout chains, and ``signoff run signoff/acsent_corners.toml``. The inverter, the two-input NAND and the buffer are what ABC needs to map (design review DR2 and CF3), and XNOR2xp5 brings non_unate arcs with their ``when`` groups. The rest of the locked list is not characterised at SS and FF, because each corner costs as much CI time as TT, and the corners stand in signoff/pending for it.

The sample's timed paths miss 10 % at both corners, so its libraries are written to build/scratch/acsent_R_ss.lib and acsent_R_ff.lib, never released, and the paths are a study whose errors are reported and not judged (reports/paths_corners.md). Each corner stands in signoff/pending with its measured error. At SS the NAND2xp5 chain from 10 ps is fast, at FF the mapped adder with its SPEF is slow. The lumped wires of the SPEF weigh more against the stronger FF cells, and OpenSTA's reduction of them is pessimistic there. With the charge over the ramp alone as the pin capacitance that adder was +8.94 % and the fanout chains down to -16.78 % at FF, a span that no one pin capacitance brings inside the bound.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 14 32

   * - Corner
     - Unseen points, tables
     - Unseen points, line
     - Kit median
     - Timed paths (study)
   * - SS
     - -1.51 % (NAND2xp5 A to Y default cell_rise at 133.7 ps, 1.59 fF)
     - +3.41 % (BUFx8 A to Y cell_fall at 154.9 ps, 6.60 fF)
     - passed
     - -10.55 % (nands_fanout4 from 10 ps) to +8.65 % (adder4 with SPEF)
   * - FF
     - -1.30 % (NAND2xp5 A to Y default cell_rise at 133.7 ps, 1.59 fF)
     - +3.55 % (BUFx8 A to Y cell_fall at 154.9 ps, 6.60 fF)
     - passed
     - -8.61 % (nands_fanout4 from 10 ps) to +10.95 % (adder4 with SPEF)

The figures come from ``make corners`` at 81b206d, where ``signoff run signoff/acsent_corners.toml`` passed on the scratch libraries.

The rest of the locked list was run at the two corners once, outside ``make check``, with the code of d47ac73: ``acsent lib --corner ss --flavour F --out build/lib/acsent_F_ss_all.lib`` and ``acsent unseen`` on that library for R, L and SL, and at FF the same for AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5 and BUFx8 with INVx1 and NAND2xp5. ``signoff``, the mapping and the timed paths were not run on those libraries. Every unseen point was within its bound.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Corner, flavour
     - Unseen points, tables, worst
     - Unseen points, line, worst
   * - SS, R
     - -2.27 % (AOI211xp5 B to Y, -2.00 ps)
     - +3.41 % (BUFx8 A to Y, +2.86 ps)
   * - SS, L
     - -2.17 % (MAJIxp5 C to Y)
     - -2.96 % (MAJIxp5 A to Y, -3.57 ps)
   * - SS, SL
     - -1.71 % (AOI211xp5 A2 to Y default)
     - +5.71 % (BUFx8 A to Y at 9.2 ps and 7.30 fF, +1.51 ps, inside the 2 ps floor)
   * - FF, R
     - -1.86 % (MAJIxp5 C to Y)
     - +3.56 % (BUFx8 A to Y, +1.82 ps)
   * - FF, L
     - -2.70 % (MAJIxp5 C to Y, -0.60 ps)
     - -4.71 % (MAJIxp5 C to Y, -2.03 ps)
   * - FF, SL
     - -1.53 % (OAI22xp5 A1 to Y)
     - -3.89 % (OAI22xp5 A1 to Y, -2.06 ps)

FAx1 is left out whole at SS as at TT (CI to SN cell_fall moves by 829.9 ps on 225.0 ps in R, 582.6 on 162.6 in L and 442.9 on 126.0 in SL as CON moves over its range). At FF, FAx1_ASAP7_75t_R stops ``acsent lib``: its CON to SN arc in (A * B * !CI) fails the operating point at 5 ps and at 10 ps with 0.72 fF (gmin stepping, then source stepping, in each of the eight passes down to a 0.014 ps step), and no figure is written for a run that fails. The same state of FAx1_ASAP7_75t_L converges at 5 ps and 0.72 fF; FAx1 at FF was not run further.

Switching voltage
-----------------

The switching voltage VM of every arc and sensitising state is predicted from alpha-power fits of single devices and compared with a DC sweep of the cell. The prediction works on the stage that drives the arc's output. Its switching net is the gate net of that stage whose change alone flips the stage output, tried from both end states of the related pin. This is the pin itself (XNOR2xp5 A when B is low, FAx1 A to SN when B equals CI), an internal net (BUFx8, XNOR2xp5 A when B is high) or the output port CON (FAx1 A to SN when B differs from CI, and every CON to SN state). A state in which no gate net, or more than one, flips the stage alone is refused and named.

The n and p devices of each flavour are swept in DC at 25 C and 0.7 V with one fin and L = 20 nm. Drain current is fitted with lmfit to I = k (W/L) (|Vgs| - |Vth|)^alpha, the alpha-power law of "Novel Timing Yield Improvement Circuits for High-Performance Low-Power Wide Fan-In Dynamic OR Gates" (Section III-C, eq. (8)), over two regions. The switching-voltage fit covers the drives at which cells switch, and the VM prediction uses it. The saturation fit covers the drives above threshold at full drain-source voltage. It is reported, and no bound applies to it. W/L is counted in fins, because every device of the kit is drawn at L = 20 nm. Residuals are taken relative to the current, because VM depends on the ratio of the two currents. Vth is kept with its sign, so the p threshold is negative, and the equations use its magnitude.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Gate drive of the switching-voltage fit
     - VDD/2 ± 0.1 V (0.25 V to 0.45 V) in 5 mV steps
   * - Drain-source voltage of the switching-voltage fit and stacks
     - VDD/2 in magnitude (0.35 V)
   * - Constant-current threshold
     - Gate drive at which a sweep from 0 V to VDD at VDD/2 drain-source voltage crosses 352 nA (100 nA times Weff/L, Weff = 70.5 nm)
   * - Gate drive of the saturation fit
     - Constant-current threshold plus 50 mV up to VDD, from a sweep of its own in 5 mV steps, with at least 10 drives in the region
   * - Drain-source voltage of the saturation fit
     - VDD in magnitude (0.7 V)
   * - On-curve
     - One device at 50 mV drain-source voltage, gate drive 0 V to VDD
   * - Stacks
     - Two and three single-fin devices, the switching device at each position, every other gate fully on
   * - Reference sweep
     - 10 mV steps on the pin, then the step at the crossing split into 20 until neither curve moves more than 1 mV across it, at most 6 times
   * - Bound
     - 15 mV on every arc-state, in all three flavours

The two fits give different Vth and alpha because they describe different parts of the curve. For R devices the switching-voltage region starts below the constant-current threshold, where the current still rises steeply, so alpha comes out above the range of 1 to 2 that the paper gives for velocity saturation and Vth comes out low (R n alpha 3.64 and Vth 0.174 V, against a constant-current threshold of 0.289 V). The saturation region lies wholly above threshold, and the saturation fit of the same device gives alpha 1.50 and Vth 0.291 V. Neither fit is a threshold extraction. The worst relative residual of the switching-voltage fit is 12 % for R n and under 5 % for L and SL. Both fits of every flavour and device type are tabled in reports/devices_tt.md, made at commit a149581. A fit held to alpha of at most 2 left residuals of 120 % on R and is not used.

VM solves kn (W/L)n (VM - |Vthn|)^alphan = kp (W/L)p (VDD - VM - |Vthp|)^alphap, bracketed between |Vthn| and VDD - |Vthp|. With equal exponents this is the paper's eq. (9), VM = (|Vthn| + r (VDD - |Vthp|)) / (1 + r) with r = (kp (W/L)p / kn (W/L)n)^(1/alpha). Equations (8) and (9) are missing from the text copy of the paper and are rebuilt from the definitions beside them.

Each side of the stage is reduced for the state before the widths are taken. Devices whose gate is at the off level are dropped, and so are devices left on a dead end by them. Devices in parallel between the same two nets form one segment. The remaining segments must form plain chains from the rail to the output, each holding exactly one switching segment. The fins of that segment are folded into an effective width by the fold factor of its position, and the side's width is the sum over its chains. A network that branches, a chain with two switching segments and a stack of more than three devices are refused, naming the cell, arc and state.

The fold factor is the stack current over the single-device current, as a geometric mean over the fit region. It is measured, because a stacked device loses gate drive to its raised source and a plain W/N fold misses (AOI211xp5 B with A1=1, A2=0, C=0 comes out 21 mV low, SL OAI22xp5 A1 18 mV low). Where an on segment differs in width from the switching segment (A1 and A2 in parallel above B in AOI211xp5 with both low), it counts as W_switching / W_segment devices, and 1/factor is interpolated linearly over the measured stacks. An on device adds like a series resistance, which is why the reciprocal is interpolated.

A device whose gate moves with the switching net but is not the switching net sits in parallel with an on device (A in XNOR2xp5 when B is high, and A, B or CI in FAx1 when CON switches). At the crossing its gate is near the VM of the stage that drives the switching net, so that VM is predicted first. The device then counts as the share of an on device that the on-curve gives at that gate drive. Treated as off or as fully on, these devices put the SL XNOR2xp5 errors at +6.3 mV and -4.1 mV, against +0.4 mV with the share.

The reference deck, acsent/decks/cell_dc.sp, holds the simulation copy of the cell, the side inputs at the state's levels, a swept source on the related pin and ``.nodeset`` values for the internal stage outputs. An arc from CON is swept with the source on CON, which overrides the CON stage in DC. The output and the switching net (``v(xdut.NET)`` for an internal net) are saved, and VM is the voltage at which they are equal, interpolated linearly. The output must meet the switching net exactly once in every sweep. A sweep that fails, does not cross, crosses more than once or is not resolved within its refinements raises an error naming the deck, and nothing is cached for it. Splitting the step down to 0.1 mV moved no measured VM by more than 0.1 µV on BUFx8, XNOR2xp5, FAx1 and INVx1 in R and SL. Against a first step of 1 mV, the 10 mV step moved no measured VM of the 174 arc-states by more than 0.06 µV and took the check from 84 s to 67 s on one core (``switching --check`` at 4887722 with each step, from an empty cache). Device and cell sweeps are cached under build/cache/ with a source hash over netlist.py, stages.py, logic.py, arcs.py, simulate.py, ngspice.py, cache.py, devices.py, reference.py and both deck templates. The prediction in switching.py is left out of the hash, so a change to it, such as the planted fault below, reuses every cached sweep. The device sweeps run first in the acsent process, because the predictions choose each deck's switching net. The cell sweeps then run in worker processes (``--workers``, the cores the process may run on by default) and go into the cache, and the check reads them back cell by cell (tests/test_switching.py::test_sweeps_in_workers_match_the_sweeps_in_process holds NAND2xp5's sweeps in two workers to the same figures as in the process, read back with no sweep run again).

``python -m acsent.switching --check [CELL ...] [--flavours R L SL] [--build DIR]`` (``make vm``) runs the check on the [library] cells of signoff/acsent.limits.toml, or on the named cells, where a base name takes every chosen flavour. It prints a Markdown report whose first line names the command. The report holds the switching-voltage fits with their standard errors, the fold factors, a table per cell (arc, state, switching net, effective widths, predicted and measured VM, error in mV) and the worst error per flavour. The command exits with status 0 when every arc-state is within 15 mV. Otherwise it prints ``VM bound missed`` with every arc-state that misses and its error, and exits with status 1. Both device fits and the predicted and measured VM of each arc-state are written to build/vm/CELL.json, the fits under ``switching_fits`` and ``saturation_fits`` of ``devices``, and ``acsent release`` adds them to the per-cell JSON of the release under ``switching_voltage``. With ``--plots DIR`` it writes a PNG per flavour of predicted against measured VM (vm_FLAVOUR_tt.png), and with ``--devices-report FILE`` a report of both fits with the constant-current threshold of each device, and the fold factors. The Vth of the switching-voltage fit is a parameter of eq. (8) over its region, not the device's threshold, and tests/test_devices.py::test_fitted_threshold_against_a_second_method compares it with the ratio method on the same sweep, in which I / (dI/dV) = (V - Vth) / alpha is a straight line in V.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 45

   * - Flavour
     - Arc-states
     - Worst error
     - Arc-state
   * - R
     - 58
     - +1.2 mV
     - FAx1_ASAP7_75t_R CI to SN, (!A * !B)
   * - L
     - 58
     - +3.2 mV
     - FAx1_ASAP7_75t_L CI to SN, (!A * !B)
   * - SL
     - 58
     - +4.7 mV
     - FAx1_ASAP7_75t_SL CI to SN, (!A * !B)

These figures come from ``python -m acsent.switching --check`` in ``.ci/run`` at d23cc17, on an empty cache, which ran 42 device sweeps and 503 cell sweeps in 116 s on one core. reports/vm_tt.md holds the whole report.

The fault ``swapped_np`` (tests/faults/swapped_np.patch) gives the n side of the prediction the p fit and the p side the n fit. It moves every predicted VM by +4.0 mV to +4.1 mV in R, +25.1 mV to +26.1 mV in L and +36.0 mV to +37.8 mV in SL. All 116 L and SL arc-states then miss the bound and no R arc-state does, which is why ``make vm`` always runs all three flavours. The fault's own command in signoff/acsent.toml runs L and SL alone, where the planted bug shows.

Verilog models
--------------

``python -m acsent.verilog LIB ...`` writes one Verilog model for each cell of the Liberty files, to build/verilog/CELL.v. The logic is derived from the cell's netlist by the same switch-level evaluation that gives the Liberty ``function``, and each output is a continuous assignment of its minimal sum of products. The Liberty function of every output must agree with the derived one in every input state, and the Liberty pins must be the netlist's. Otherwise the command stops with an error. ``signoff`` reads the models through ``[library] verilog``.

The ``specify`` block holds one path for each timing group of the Liberty.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Timing group
     - Path
   * - Arc with one sensitising state, no ``when``
     - ``(A => Y) = (rise, fall);``
   * - State group with ``when``
     - ``if (~A2 & ~B1 & B2) (A1 => Y) = (rise, fall);``, with the full side assignment of the state
   * - Default group of an arc with several states
     - None, because the ``if`` paths of its states cover every value of the side inputs

The rise delay of a path is the group's ``cell_rise`` value at the first index point, which is the smallest slew and load of the table (5 ps and 0.36 fF for the xp5 cells of the R flavour). The fall delay is the ``cell_fall`` value at the same point. Each value is written exactly as it stands in the Liberty, so it lies inside the range of the group's tables, and a comment in each module names the point. The models use ```timescale 1ps/1ps``, so a simulator rounds each delay to a whole picosecond. A Verilog simulation with these delays is therefore optimistic for loaded paths. Timing is judged in OpenSTA with the Liberty, never with the models.

The command stops with an error on a missing or unreadable Liberty file, on a timing group whose related pin is an output, on a ``when`` that is not a sensitising state of its arc, on an arc that the netlist does not have, and on a default group whose arc lacks a ``when`` group for some state.

Sequential cells
~~~~~~~~~~~~~~~~

A cell with an ``ff`` or ``latch`` group gets a model of its stored state. The group's two variables (``IQ`` and ``IQN`` as acsent writes them) become registers, and each output is a continuous assignment of its Liberty function of them. A flip-flop stores ``next_state`` at the edge that ``clocked_on`` names, and a latch follows ``data_in`` while ``enable`` holds. Clear and preset are level-sensitive and win over the clock. Where both are active, the registers take ``clear_preset_var1`` and ``clear_preset_var2`` (``X`` where none is given, and ``N`` leaves them as they were). A flip-flop's clear and preset are placed in an ``always @*`` block of their own beside the clocked block, because a single block on the edges of both would keep the value of both active after one of them is released.

The group is checked against the storage that ``acsent.sequential`` derives from the netlist (``acsent arcs CELL`` prints it). The kind, the clock pin and its edge or level, the value that each output shows after a capture for every data state, and the value that clear and preset force in every input state must agree, and the Liberty pins must be the netlist's. A group that lacks ``clocked_on``, ``next_state``, ``enable`` or ``data_in``, or whose expressions name a pin that is not an input, stops the command with an error that names the cell.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Timing group
     - Specify entry
   * - ``rising_edge``, ``falling_edge``
     - ``(posedge CLK => (QN : D)) = (rise, fall);``, the data being the pins of ``next_state`` or ``data_in``
   * - ``combinational``, ``clear``, ``preset``
     - ``(D => Q) = (rise, fall);``, or one delay where the arc has only one of ``cell_rise`` and ``cell_fall``
   * - ``setup_*`` with ``hold_*``
     - ``$setuphold(posedge CLK, posedge D, setup, hold);`` for ``rise_constraint``, and ``negedge D`` for ``fall_constraint``
   * - ``recovery_*`` with ``removal_*``
     - ``$recrem(posedge RESETN, posedge CLK, recovery, removal);``
   * - ``min_pulse_width``
     - ``$width(posedge CLK, high);`` from ``rise_constraint`` and ``$width(negedge CLK, low);`` from ``fall_constraint``

A setup, hold, recovery or removal group written without its partner gives ``$setup``, ``$hold``, ``$recovery`` or ``$removal`` alone. Groups of other kinds, such as ``non_seq_setup_*``, give no entry. Every value is the first entry of its table, taken from the first group of the arc where the arc has several (the ``when`` groups of ``min_pulse_width``, for example). The comments above ``specify`` name the index points. Yosys reads the models with ``read_verilog``, but not with ``read_verilog -specify``, which refuses ``$width``.

Mapping
-------

``python -m acsent.mapping`` maps two combinational designs onto each written library with Yosys and proves each mapped netlist equal to its RTL.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Design
     - Contents
   * - yosys/adder4.v
     - 4-bit ripple-carry adder (``a``, ``b`` and ``cin`` to ``sum`` and ``cout``)
   * - yosys/control.v
     - Next state of a 3-bit up/down counter with ``enable`` and ``clear``, and its terminal count

For each library and design, the mapping run (yosys/map.ys) reads the RTL, runs ``synth -flatten`` and maps with ``abc -liberty``. The mapped netlist must contain only cells of that library, with every pin connected and no pin tied to a constant, and every output must be driven by a cell. The libraries hold no tie cells, so a constant or an output wired straight to an input fails the check. The proof run (yosys/prove.ys) reads the RTL as gold and the mapped netlist with the library's Verilog models as gate, forms ``miter -equiv -flatten`` and proves it with ``sat -verify -prove trigger 0``. The models are written afresh from the library into the run folder, so the proof uses the logic derived from the netlists and not the Liberty functions that ABC mapped with.

Yosys runs in quiet mode, in which it prints only warnings and errors, and a run that prints anything fails. A proof passes only when the log holds exactly one ``SUCCESS`` line from ``sat``. A ``FAIL`` line gives "not equal", and any other outcome (a crash, a missing log, no result line) is an error. Each Yosys run gets a new TMPDIR inside its run folder, which is removed afterwards. Yosys caches ABC's form of a Liberty under ``$TMPDIR``, keyed by path and modification time, so a library rewritten within the same second would otherwise map onto cells it no longer holds.

Every library must hold INVx1 and NAND2xp5 of its flavour, because ABC cannot map an adder onto the other cells without an inverter and a two-input gate. A library that lacks either one is not mapped, and the check fails with a message naming the missing cell. ABC does not use cells with two outputs, so no mapped design contains FAx1.

The command prints a Markdown report. Its first line names the command, and a table gives the library, design, cells used, instance count and proof result, followed by one line for each failure. The command exits with status 1 when a library is missing or unreadable, when a run fails, or when a proof is not "equal". Without arguments it maps build/lib/acsent_R_tt.lib, acsent_L_tt.lib and acsent_SL_tt.lib.

Timed paths
-----------

``acsent paths`` times the worst paths of seven designs on each library with OpenSTA and compares every one with a transistor-level simulation of the whole netlist in ngspice. Five are hand netlists, sta/chain.v, tests/cases/fax1_chain.v and the three chains with four receivers on every net, with their cells renamed to the library's flavour. The other two are the designs that ``python -m acsent.mapping`` mapped onto the same library file (build/mapping/LIB/DESIGN/DESIGN.v). The FAx1 carry chain and the mapped adder are timed a second time with a SPEF of lumped wires. A mapped netlist that is older than the library, or that was mapped onto another file, is refused.

ABC leaves cells with two outputs out of mapping, so FAx1 is timed in a netlist of its own. tests/cases/fax1_chain.v chains four FAx1 through their inverted carries, each CON driving the next CI, so the carry changes polarity from stage to stage and the outputs are not an adder's sum. Each SN drives an INVx1, whose output is a port (``s``), and the last CON is the port ``co``. CON thus carries one CI pin and SN one INVx1 pin, while the SN tables were measured with equal loads on CON and SN.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Design
     - Output load
     - Parasitics
   * - sta/chain.v (INVx1, NAND2xp5, OAI22xp5, BUFx8)
     - 20 fF
     - None
   * - tests/cases/fax1_chain.v (FAx1, INVx1)
     - 2.88 fF
     - None, and then the SPEF below
   * - adder4, as mapped
     - 2.88 fF
     - None, and then the SPEF below
   * - control, as mapped
     - 2.88 fF
     - None
   * - sta/inverters_fanout4.v, sta/nands_fanout4.v, sta/mixed_fanout4.v
     - None
     - None

The three fanout chains, written by scripts/fanout_chains.py, hold eight stages each: eight INVx1, eight NAND2xp5 entered by B and A in turn with the other input tied high, and INVx1, NAND2xp5, XNOR2xp5 and BUFx8 twice, the first XNOR2xp5 with its other input tied high and the second tied low. Every net between stages also drives three INVx1 inputs whose outputs are ports with no load, and the last stage drives one INVx1 input, so each internal net carries four receivers. A tied input is ``1'b0`` or ``1'b1`` in the netlist. OpenSTA holds such a pin constant, and the deck connects it to VSS or VDD with no source, wire or nodeset. A tied input is used rather than a port held by case analysis, because OpenSTA 3.1.0 still takes the slew of a port held by ``set_case_analysis`` into the worst slew of the nets that its arcs reach (a 150 ps transition on the side inputs of the NAND2xp5 chain raised the slews along it from 33 to 40 ps to 48 to 60 ps). The SDF round trip skips the pins that a tied net holds, which have no arrival.

The chains run from a 10 ps and from a 150 ps input transition, every other design from 20 ps. sta/worst.tcl first scans the startpoints of every endpoint of the design (``sta::endpoints``). ``get_fanin -to ENDPOINT -flat -startpoints_only`` lists every startpoint of the endpoint's fan-in cone, not only that of its worst path, and ``get_property PIN is_port`` tells a port from a cell pin. The startpoint of each endpoint's worst path, from ``find_timing_paths``, must be among them. A startpoint at a cell pin fails the check, naming the design, library and pin, because every path from it is timed from zero. It then asks OpenSTA 3.1.0 for the worst unconstrained paths with ``report_checks -path_delay max -unconstrained -group_path_count 100 -endpoint_path_count 100 -unique_paths_to_endpoint -fields {input_pins}``. OpenSTA repeats one pin sequence for each edge and ``when`` group, so acsent keeps the slowest report of each pin sequence and takes the five slowest. A path may pass from one output port of a cell to another (CI to CON to SN of FAx1 in the kit's form), which is read as a stage from the port to the output.

For each path, every assignment of the other primary inputs is tried in counting order, with the inputs in port order. The netlist is evaluated with the logic that acsent derives from each cell's transistor netlist, with the launch input at 0, at 1 and unknown. A state sensitises the path gate by gate when every net along it differs between 0 and 1, and every other input pin of each cell on the path is known while the launch input is unknown. Such a pin cannot glitch, whatever the delays. The first such state is taken, except that a state in which each cell on the path also switches every output port that drives the stage of its exit is taken before the others. For FAx1 that is an arc into SN in a state where the same input moves CON (A to SN when B differs from CI), because those are the states whose SN tables hold for equal loads on CON and SN only. In a library that has timing groups from that port (the kit's form), the port must hold instead, because the library times an edge that moves the port through the port. An input of the cell on the path may move while a stage from the cell's output port is checked. A path with no sensitising state fails, and so does a design with more than 16 side inputs.

sta/sensitised.tcl times each path for a rising and a falling launch edge, with ``-through`` on every pin of the path, first without and then with ``set_case_analysis`` on the side inputs, so that only the ``when`` groups of that state apply. The report gives both figures and judges the second. OpenSTA must time the same pin sequence, and the output edge must be the one that the cell logic gives.

The deck (acsent/decks/path.sp) holds the simulation copy of every cell, one instance for each instance of the netlist, a DC source at the state's level on each side input, a straight ramp that rises and then falls on the launch input, and the load capacitor on every output. An internal net is loaded only by the cell pins it drives, and each net starts from a ``.nodeset`` at its switch-level value. The decks run in the worker pool of characterisation (``--workers``, the core count by default), each worker with one single-threaded libngspice session.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Quantity
     - Value
   * - Step
     - Truncation-error control with ``trtol=0.2`` and ngspice's default ``reltol``, under a cap of 2 ps
   * - Time between the edges, and after the second
     - 1.5 times the slowest arrival reported for the design, plus 50 ps
   * - Settled net
     - Within 1 % of VDD of its rail, for every net before each edge and at the end
   * - Passes
     - At most 3, the wait doubled after a pass in which a net has not settled
   * - Delay
     - From the input's to the output's crossing of 50 % of VDD

On control path 2 of the R library, step caps of 1, 0.5, 0.25 and 0.1 ps gave 112.3, 112.1, 112.1 and 112.1 ps for the falling launch edge. Against a run of the first four decks of the R library (chain and control paths, both launch edges) with a fixed 0.05 ps cap, the earlier fixed 0.5 ps cap moved no path delay by more than 0.043 %, and the present setting moved none by more than 0.096 % from the 0.5 ps run while taking 23.6 CPU-seconds against 37.2. Two looser settings were not taken: a 2 ps cap with ``trtol=1`` moved a delay by 0.333 % from the 0.05 ps run, and ``reltol=1e-4`` as in the arc decks left one operating point unsolved. These runs were made with the libraries of ``.ci/run`` at 4887722, outside CI.

The SPEF gives each net of the mapped adder and of the carry chain one lumped wire, a resistor from the driver to a far node that holds the wire's capacitance and every load. The wire is 10 µm long for each load (a cell input or an output port) on M2, the platform's lowest routing layer (``MIN_ROUTING_LAYER`` in $FLOW_HOME/platforms/asap7/config.mk). Its resistance and capacitance per micron are read from ``set_layer_rc -layer M2`` in $FLOW_HOME/platforms/asap7/setRC.tcl, which is in the kit's Liberty units of kilohm and fF per micron.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Resistance
     - 46.2311 ohm/µm
   * - Capacitance
     - 0.184542 fF/µm
   * - A net with two loads
     - 20 µm, 924.6 ohm, 3.691 fF

The loads join the far node through 0 ohm resistors in the SPEF and directly in the deck, which holds the same resistor and capacitor. OpenSTA must read the file with no warning.

sta/worst.tcl also reports the min and max arrival of each edge at every instance pin and output, writes SDF with ``write_sdf -digits 3``, reads it back and reports the arrivals again. No arrival may move by more than 0.01 ps, which covers the rounding to three digits. The round trip runs on every design, the adder with SPEF included.

A hand netlist is timed only on a library that holds each of its cells. When a library lacks a cell of a hand netlist, signoff/pending must hold the row ``acsent:liberty:CELL/tt/present`` (for example ``acsent:liberty:FAx1_ASAP7_75t_L/tt/present``). The command then prints one line saying that the design is not timed and why, and the report says the same. Without the row the check fails. FAx1 is left out of every written library (see "Whole cells"), so the carry chain is not timed on them.

With ``--study`` the command times the scratch libraries that ``acsent lib`` writes for the cells left out for another output's load. The paths are found, sensitised and simulated as above, and each path's error is reported and not judged against 10 %. OpenSTA's numbered warnings are listed in the report instead of failing the run, while anything that cannot run still fails. ``make reports`` runs it on the carry chain of all three flavours. reports/fax1_chain_sn_tt.md at 9b11b32 (the same rows as at 4df4999) gives the chain at -20.81 % (R), -17.11 % (L) and -14.78 % (SL) against ngspice with the equal-load SN tables, because the last CON drives 2.88 fF and each SN one INVx1 pin, and within -3.83 % to +5.07 % in the kit's form with and without the SPEF, with Warning 1212 for each of the seven groups from CON.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--designs NAME ...``
     - Time only these designs (chain, fax1_chain, inverters_fanout4, nands_fanout4, mixed_fanout4, adder4, control, and with ``--class`` the chains of that class), for example the carry chain on a library that holds only FAx1, INVx1 and NAND2xp5
   * - ``--class``
     - Time the chains of the class past the gate's fanouts and ramps at the class's input ramps, each path judged against 20 % (see below)
   * - ``--pending FILE``
     - The pending list read for absent cells, signoff/pending by default
   * - ``--study``
     - Time scratch libraries, keep OpenSTA's warnings and report errors without the path bound
   * - ``--workers N``
     - Worker processes for the ngspice runs, the cores the process may run on by default

The command prints a Markdown report with a table for each library and design. Each row gives the path, the launch input and edge, the output and its edge, the cells along the path, the side-input state, OpenSTA's delay in any state and in the sensitising state, the ngspice delay and the error in ps and %. The SDF and SPEF lines, the largest error and the wall time follow. The command exits with status 1 when a path edge misses its bound, 10 % or with ``--class`` 20 %, when an arrival moves across the SDF round trip, or when anything cannot run. That includes a missing tool, library or mapped netlist, a cell of a hand netlist that the library lacks with no pending row, a startpoint at a cell pin, a warning or error from OpenSTA, a line of its output that is not read, a missing report section, no path, a path with no sensitising state, and a failed or unsettled simulation. Without arguments it times build/lib/acsent_R_tt.lib, acsent_L_tt.lib and acsent_SL_tt.lib. reports/paths_tt.md holds the last report.

The pin capacitance sets how lightly and heavily loaded nets agree with ngspice (see "Measurement"). With the charge over the ramp alone the fanout chains were timed up to 18.8 % fast, and with the charge over the whole edge the mapped control design up to 13.4 % slow. With the mean of the two every path of the gate's designs in R, L and SL at TT is within 10 %, and these are the fanouts and input ramps over which that holds: nets of one receiver from 20 ps ramps (sta/chain.v and the carry chain), of up to four receivers from 20 ps ramps (the mapped designs, whose most loaded net is the control design's ``enable`` with four) and of four receivers from 10 ps and 150 ps ramps (the fanout chains). The binding paths are the NAND2xp5 chain from 10 ps in R on the fast side and the control design in SL on the slow side:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Library
     - Fanout chains
     - Mapped designs, chain.v
     - Adder4 with SPEF
   * - R, TT
     - -9.93 % to +1.63 %
     - -2.08 % to +4.02 %
     - +4.54 % to +6.36 %
   * - L, TT
     - -7.78 % to +1.51 %
     - -1.23 % to +6.72 %
     - +5.02 % to +6.42 %
   * - SL, TT
     - -6.85 % to +1.62 %
     - -0.49 % to +8.33 %
     - +4.97 % to +6.06 %

These figures come from ``acsent paths`` at 81b206d (reports/paths_tt.md). The NAND2xp5 chain in R is a tenth of a point inside the bound, so any change to the capacitance rule, the grids or the tables must be checked against it.

Paths past the gate's fanouts and ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Past those fanouts and ramps the paths form one class, with one bound of 20 %, twice the gate's, for the measured reason below. ``acsent paths --class`` (``make fanout-paths``, outside ``make check``) times the chains of eight INVx1 and of eight NAND2xp5 that scripts/fanout_chains.py writes as it writes the fanout chains: one receiver a net from 150 ps and 320 ps ramps, the three fanout chains from 320 ps, and eight, sixteen and thirty-two receivers a net, forty for NAND2xp5 and sixty-four for INVx1, each from 10, 150 and 320 ps. Forty INVx1 inputs are 22.0 fF in R, inside NAND2xp5's ``max_capacitance`` of 23.04 fF, and sixty-four are 35.2 fF, where INVx1's transition from an 80 ps ramp is about 315 ps against its ``max_transition`` of 320 ps; in L and SL the same counts pass those limits a little, so the class is timed to about the libraries' limits in R and somewhat past them in L and SL. Every path is found, sensitised and simulated as in the gate, and each path edge is judged against 20 %; a miss fails the command and keeps its row in the report. The command runs outside ``make check`` because its 429 ngspice runs of up to 520 cells take about 27 minutes on six cores, more than CI's 60 minutes on two cores leave. ``acsent paths --class`` with the code of d990ad6, 429 ngspice runs in 1594 s on six cores, passed (reports/paths_fanout_tt.md):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Library
     - One receiver a net, 150 and 320 ps
     - Four, 320 ps
     - Eight to sixty-four, 10 ps
     - Eight to sixty-four, 150 and 320 ps
   * - R, TT
     - +3.42 % to +6.74 %
     - -5.39 % to +1.95 %
     - -17.73 % to -11.21 %
     - -17.25 % to -6.49 %
   * - L, TT
     - +4.37 % to +10.22 %
     - -4.87 % to +1.65 %
     - -15.68 % to -8.99 %
     - -15.17 % to -5.50 %
   * - SL, TT
     - +3.79 % to +14.53 %
     - -5.10 % to +1.91 %
     - -13.87 % to -7.64 %
     - -13.40 % to -4.58 %

The errors on heavily loaded nets are optimistic, so OpenSTA passes setup checks on such paths by up to that much more than the silicon allows. They grow with the receivers and flatten: the NAND2xp5 chains of R from 10 ps reach -13.42 %, -15.80 %, -17.20 % and -17.62 % at eight, sixteen, thirty-two and forty receivers a net.

The measured reason is this. The delay and transition tables are held to straight-ramp runs into a lumped load, at and between their index points, by ``signoff``'s arcs item and by the unseen points at 5 % or 2 ps, so that the one figure of the written NLDM libraries that these paths leave free is the pin capacitance. ``python -m acsent.capacitance_sweep`` (``make capacitance-sweep``) multiplies the capacitance, ``rise_capacitance`` and ``fall_capacitance`` of every input pin of a library by one factor from 0.60 to 1.60 in steps of 0.02, and times the gate's designs and the class's chains up to thirty-two receivers again in OpenSTA under their sensitising states, against one ngspice run of each path, which the pin capacitance does not move (reports/capacitance_sweep_tt.md, made with the code of 7815dc1 in 765 s on six cores, before ``--apart`` was added):

.. list-table::
   :header-rows: 1
   :widths: 12 17 19 19 14 19

   * - Library
     - Factors at which the gate holds
     - One receiver a net from 150 and 320 ps
     - Sixteen and thirty-two receivers from 10 ps
     - Every design
     - Least worst error over every design
   * - R, TT
     - 1.00 to 1.10
     - 0.70 to 1.06
     - 1.10 to 1.30
     - none
     - 10.89 % at 1.08
   * - L, TT
     - 0.98 to 1.06
     - 0.68 to 0.98
     - 1.08 to 1.26
     - none
     - 12.39 % at 1.04
   * - SL, TT
     - 0.96 to 1.02
     - 0.68 to 0.92
     - 1.06 to 1.24
     - none
     - 14.53 % at 1.00

At 1.00 each design's errors are those of reports/paths_tt.md and reports/paths_fanout_tt.md, whose decks are the same. The factors at which each design holds 10 % form one range, and the ranges of the lightly loaded chains from slow ramps and of the heavily loaded chains from fast ones do not meet in any flavour. The INVx1 chains hold INVx1 alone, receivers included, and on their own their ranges are also apart (SL: 0.64 to 0.92 for one receiver from 320 ps, 1.02 to 1.24 for sixteen from 10 ps), so no value of INVx1's input capacitance, moved on both edges together, times both within 10 %.

With ``--apart`` the sweep moves each pin's ``rise_capacitance`` and ``fall_capacitance`` by factors of their own, 0.60 to 1.60 in steps of 0.05, 441 pairs. On the INVx1 chains with one receiver a net from 150 and 320 ps and with sixteen from 10, 150 and 320 ps, no pair holds all five within 10 % in L (least worst 11.22 %) or in SL (13.19 %), so there no capacitance of INVx1's input, edge by edge, times both; in R two pairs hold them, 1.10 rise with 1.05 fall and 1.15 rise with 1.00 fall (reports/capacitance_apart_tt.md, with the code of 58f052c in 148 s on six cores). Over the gate's designs and the class's chains with one, sixteen and thirty-two receivers a net in R, no pair holds every design within 10 %, and the least worst error is 10.87 % at 1.15 rise with 1.05 fall (reports/capacitance_apart_R_tt.md, with the code of 58f052c in 362 s on six cores). A rule that sets cells or pins apart was not swept.

Two waveform effects that a table of straight ramps into a lumped load does not carry set the two ends, seen in single runs outside acsent. With sixteen INVx1 inputs on a net driven by INVx1 of R from a 90 ps ramp, the driver's delay is 56.3 ps against 60.5 ps with the same capacitance lumped, while its transition is 81.2 ps against 70.8 ps: the receivers' Miller charge arrives as they switch, near the net's midpoint, and in the chain each stage takes about 71 ps where OpenSTA gives 59 ps. On the SL INVx1 chain with one receiver a net from 320 ps, the first net has a slow start and a steep middle, and OpenSTA's straight-ramp view of it times the second stage 2.35 ps slow and the third and fourth 1.84 ps together, of the path's 5.64 ps. OpenSTA 3.1.0 reads a pin's ``receiver_capacitance`` groups, but a copy of the SL library with INVx1's at 2 fF timed the one-receiver chain the same under each of its delay calculators, so the CCS receiver model gives no way out for these NLDM paths. Two models were not tried: tables characterised from a ``normalized_driver_waveform`` in place of the straight ramp, and CCS output-current tables, neither of which the libraries write.


Register-to-register paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m acsent.registered LIB ...`` pairs each library of logic cells with the library of registers (a library that holds an ``ff`` or ``latch`` group) of the same flavour and corner, maps yosys/pipeline.v onto the pair and times its worst register-to-register path in OpenSTA against ngspice. The design registers ``a``, ``b`` and ``cin``, adds them with the ``adder4`` module of yosys/adder4.v and registers ``sum`` and ``cout``, 14 flip-flops in all. yosys/map.ys maps the flip-flops with ``dfflibmap`` onto the library of registers before ``abc`` maps the logic onto the other library. yosys/prove.ys then reads the Verilog models of both libraries and runs yosys/equiv.ys (``equiv_make``, ``equiv_simple -seq 5``, ``equiv_induct -seq 5`` and ``equiv_status -assert``) in place of the miter of the combinational designs. Any unproven signal fails the proof, and so does a proof that matched fewer signals than the design has output bits.

OpenSTA times the mapped design with a propagated clock of 500 ps (``--period``) on the port that clocks every register, 20 ps slew on the clock and on every input, no external delay on the other ports and 2.88 fF on every output. The clock slew must lie within the index range of the clock-to-output tables. With a clock, sta/startpoints.tcl prints each start on a register with the output it launches and the clock that ``find_timing_paths`` gives it, and marks an endpoint that no constrained path reaches as unconstrained. A startpoint is accepted at an input port or at a register output that a clock launches, and any other cell pin or unconstrained endpoint fails (DR26). ``acsent paths`` runs the same scan on designs with no clock, which accepts ports alone.

The worst path (more with ``--paths``) is sensitised over the fan-in of the capturing register's data pin, whose inputs are register outputs and ports, and timed for both edges of the launching register's output with ``set_case_analysis`` on the register outputs of that fan-in. The deck holds the whole netlist, flip-flops included, with the clock and the input ports as sources. The input ports are chosen so that one clock edge loads the registers of the fan-in with the sensitising state, and the launching register with 0 and then 1. The flip-flops start from ``.ic`` values at the state that the held inputs load, because ngspice's gmin stepping drops nodesets and a loop then settles either way. The clock captures at the start of the run, launches one edge two half periods later and the opposite edge two half periods after that, and the inputs move on the falling clock edges between. The half period and the settling checks are those of the combinational decks. The arrival runs from the clock's 50 % crossing to that of the capturing register's data pin and must lie within 10 % of OpenSTA's, and the report gives the setup check's required time and slack beside it. The command exits with status 1 on a failed mapping or proof, a rejected startpoint or unconstrained endpoint, a missing section or unread line of OpenSTA's output, and a path edge outside 10 %.

Design power
------------

``python -m acsent.design_power`` holds the power that OpenSTA reads from a library to the supply power of ngspice runs of the same stimulus. Each library gets two checks. INVx1 of the library's flavour runs at a stated activity, and the adder4 that ``python -m acsent.mapping`` mapped onto the library runs at the activity of its own simulation. Both compare the total of OpenSTA's ``report_power`` (internal, switching and leakage power) with ngspice's average VDD supply power over the same window, never one table with another. OpenSTA 3.1.0 adds a pin's VDD and VSS ``internal_power`` groups, so a library that leaves the load's discharge in a VSS group, or takes C × VDD² out of both edges, can hold plausible tables and still report the wrong power. With the kit's INVx1_ASAP7_75t_R and C × VDD² added to its VSS ``fall_power``, the cell check gives +68.3 % at 0.72 fF and +98.9 % at 46.08 fF (tests/test_design_power.py::test_a_load_discharge_left_in_the_vss_group_is_caught).

The cell is a one-instance Verilog netlist of INVx1, its pins the ports. It is checked at the smallest and at the largest load of its delay tables' index in the library, because at the largest load the load's C × VDD² is 99 % of the supply energy, and only at the smallest does an error in the internal energy alone move the total. OpenSTA takes the activity from ``set_power_activity -input_ports [all_inputs] -activity 2 -duty 0.5`` on a virtual clock whose period is that of the square wave, since ``set_power_activity -clock`` and ``read_vcd`` both need a clock.

The design is adder4 with the SPEF of lumped wires and the output loads of the timed paths (see "Timed paths"), so that OpenSTA's switching power sees the capacitance that the run holds. Its inputs step through random vectors. From the run acsent writes a VCD of every net, each port and each pin of each instance under the scope of the top module (``$scope module adder4``, then one scope per instance holding its pins), which is the hierarchy that ``read_vcd -scope adder4`` looks up. A net changes value where its driver's node crosses half of VDD, so a glitch that crosses it counts two toggles and one that stays on its side counts none. OpenSTA reads the library, the netlist, the SPEF and the VCD. ``read_vcd`` annotates no pin, and prints no error, when its scope does not match the VCD's hierarchy, after which ``report_power`` falls back on default activities. The check therefore requires the count of OpenSTA's line ``Annotated N pin activities.`` to equal the pins that the VCD holds (ports and instance pins, 62 for the adder), and ``report_activity_annotation`` to count no unannotated pin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Cell stimulus
     - A square wave of 4000 ps period from low, both edges 20 ps straight ramps (an index slew of the cell), two whole cycles
   * - Design stimulus
     - 40 vectors after the first (``--vectors``), every input 0 or 1 with equal odds from numpy's ``default_rng`` with seed 1 (``--seed``), each held 500 ps, every change a 20 ps straight ramp that starts with its vector
   * - Ramps
     - ``measure.ramp_points`` with the library's thresholds, as in the characterisation benches (25 ps from rail to rail for 20 ps between 10 % and 90 %)
   * - Output load
     - The index load on Y for the cell, and 2.88 fF on every output of the design after the lumped wires
   * - Settled net
     - Every net within 1 % of VDD of its switch-level value before the first edge and at the end of each vector or half period, or the run fails
   * - Supply power
     - VDD times the charge that VDD delivers over the window, divided by the window (2 periods for the cell, 40 holds for the design). The charge is integrated in the circuit by a current-controlled source into 1 pF, and the charge that its 1 Gohm resistor drains is added back from the waveform
   * - Step
     - Truncation-error control with ``trtol=0.2`` under a 5 ps cap. A 2 ps cap moved the supply power of the R adder by under 0.001 % and took 1.3 times the CPU
   * - VCD
     - Crossings of half VDD, linearly interpolated, in a time scale of 1 fs, the last time stamp at the end of the window
   * - Bounds
     - 5 % for the cell at each load, 10 % for the design

A library whose cells carry no ``internal_power`` group on an output, or neither ``leakage_power`` nor ``cell_leakage_power``, fails before any run, because OpenSTA would then count switching power alone. The command prints a Markdown report whose first line names the command and commit. A table gives each cell check (slew, load, period, OpenSTA's internal, switching and leakage power and its total, ngspice's supply power and the error) and another each design check (pins annotated, toggles of the VCD and the same figures). The command exits with status 1 when a check misses its bound, and when anything cannot run. That includes a missing library, mapped netlist or tool, a library without power groups, a net that has not settled, a warning or error from OpenSTA, a line of its output that is not read, a missing report section and an annotation count that differs from the pins of the VCD. ``make power`` runs it in ``make check`` on the three libraries of build/lib and writes the report to reports/design_power_tt.md (build/reports under ``make check``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--kit``
     - Read the power from the kit's shipped Liberty of each library's flavour and corner in place of the library, list OpenSTA's numbered warnings instead of failing on them, and keep the netlists, runs and bounds of the library named
   * - ``--vectors N``, ``--seed N``
     - The design's random vectors after the first, 40, and their seed, 1
   * - ``--workers N``
     - Worker processes for the ngspice runs, the cores the process may run on by default
   * - ``--build DIR``
     - Build folder of the mapped netlists and of the netlists, SPEF and VCD that the command writes (DIR/power), build by default
   * - ``--report FILE``
     - Write the report to FILE as well as printing it

The figures below were made by ``make power`` (``python -m acsent.design_power --workers 4 --report build/reports/design_power_tt.md`` on the three libraries of build/lib) with the code of 3f15f38. Powers are in µW.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Check
     - Internal
     - Switching
     - Leakage
     - OpenSTA
     - ngspice
     - Error
   * - R, INVx1, 0.72 fF
     - 0.04132
     - 0.0882
     - 0.0000365
     - 0.12956
     - 0.12993
     - -0.29 %
   * - R, INVx1, 46.08 fF
     - 0.056415
     - 5.6448
     - 0.0000365
     - 5.7013
     - 5.7012
     - +0.00 %
   * - L, INVx1, 0.72 fF
     - 0.047635
     - 0.0882
     - 0.000337
     - 0.13617
     - 0.13675
     - -0.42 %
   * - L, INVx1, 46.08 fF
     - 0.05769
     - 5.6448
     - 0.000337
     - 5.7028
     - 5.7028
     - +0.00 %
   * - SL, INVx1, 0.72 fF
     - 0.070015
     - 0.0882
     - 0.00346
     - 0.16167
     - 0.16273
     - -0.65 %
   * - SL, INVx1, 46.08 fF
     - 0.060883
     - 5.6448
     - 0.00346
     - 5.7091
     - 5.708
     - +0.02 %
   * - R, adder4 with SPEF
     - 4.1334
     - 18.899
     - 0.00120
     - 23.033
     - 24.171
     - -4.71 %
   * - L, adder4 with SPEF
     - 4.7764
     - 19.447
     - 0.0109
     - 24.234
     - 25.201
     - -3.84 %
   * - SL, adder4 with SPEF
     - 6.0606
     - 19.657
     - 0.111
     - 25.829
     - 27.261
     - -5.25 %

OpenSTA annotated 62 of 62 pins in each flavour, from 546 toggles (R) and 556 (L and SL). OpenSTA reads the adders 3.8 % to 5.3 % below ngspice and the inverter within 0.7 %; the adders' shortfall was not taken apart into its internal and switching parts. With ``--kit`` the kit's Liberty gave the same checks -2.01 %, -0.72 % and -0.50 % on the adders and up to +4.83 % on the SL inverter at 0.72 fF (``python -m acsent.design_power --kit`` at 03909f2, before this section's code was committed); the kit's SIMPLE file gave Warning 1212 (timing group from output port) for ten groups of FAx1 and HAxp5 in every run. At 0.72 fF and 20 ps the R inverter draws 0.520 fJ a cycle from VDD in ngspice.

Vth sensitivity and load budget
-------------------------------

Each arc and sensitising state is run at one reference point, the 20 ps input slew and the kit's fourth load of the cell (5.76 fF for INVx1, 2.88 fF for the xp5 cells, 46.08 fF for BUFx8), a grid point whose nominal run the cache holds. It is run again with the threshold magnitude of every device raised by the stated shift (``--shift-mv``, 10 mV by default), which gives the common-shift sensitivity that the specification names, and once more for each device on its own, raised by the same shift. The shifted decks are the arc's deck with ``delvtrand`` added to the shifted device lines and nothing else changed, so each has its own cache key, and every run uses the worker pool, step control and measurement of characterisation, one ngspice thread a run. A sensitivity is the shifted less the nominal delay of one edge (cell_rise, cell_fall) per mV.

DELVTRAND is an instance parameter of BSIM-CMG, and a positive value lowers the threshold magnitude of n and p devices alike, so a raise of 10 mV is ``delvtrand=-0.01``. In a DC sweep of single-fin devices at 0.7 V drain-source voltage, a device with ``delvtrand`` of ±30 mV carries the nominal device's current at exactly 30 mV more or less gate drive, from 0.1 V to 0.6 V of gate drive. ngspice refuses an unknown instance parameter on the same line. tests/test_sensitivity.py repeats the sweep for the rvt, lvt and slvt devices.

Mismatch is random per device, so the delay spread is a root sum of squares. ASAP7 ships no mismatch or statistical model, so sigma of each device's threshold is Pelgrom's area law with a stated A_VT (``--avt``): sigma_i = A_VT / sqrt(nfin_i × Weff × L), with Weff = 2 HFIN + TFIN = 70.5 nm a fin and L = 20 nm from the model card. The default A_VT of 1 mV·µm is this project's assumption, of the order that FinFET processes report, and every sigma and budget scales with it: 26.6 mV for one fin, 15.4 mV for the 3-fin devices of INVx1. sigma of the delay is sqrt(sum (sensitivity_i × sigma_i)²) per edge.

The load budget follows "Statistical Timing Yield Improvement of Dynamic Circuits Using Negative Capacitance Technique" (Section III). A timing-yield target Y gives n = Φ⁻¹(Y) (eq. (6)), and 99.87 % gives n = 3.01, the paper's 3.0. d0 and zeta are the line of the same arc, state, edge and 20 ps row over its load range (under "Load range"). The budget n sigma / zeta is the load reduction that moves the mean delay by n sigma (eq. (9), where it appears as C_NEG = -n sigma / zeta). The paper designs its gate for a target delay equal to its nominal delay, so the target is the arc's nominal delay at the reference load, and the linear largest load is the load at which d0 + zeta × C + n sigma equals it. A linear largest load outside the line's load range, or a row without a line, is listed in the report and the budget file with why, and not released.

The linear figure is then played back. Each device is set to its most probable failing shift, n sigma_i² sensitivity_i / sigma, which moves the delay by n sigma along the most likely direction, and the load at which ngspice's delay there equals the target is found by secant steps on the load, each step a run, from the linear largest load, until the delay is within 0.5 % of the target. That load is the released largest load. The search stays inside the line's load range, and a target that no load there reaches, or that 8 runs do not reach, is listed with the delay at the bound. Beside it the report gives the linear figure's error: the delay at the linear largest load less the target in ps, and the linear less the played-back load in fF, because a small zeta turns a small delay error into a large load error.

A cell left out of the Liberty (it stands in signoff/pending as not present, as FAx1 does) keeps its sensitivities and its linear budget, marked as holding for equal loads on every output only, and is not played back or released (doc/design_review.rst, DR21).

With ``--monte-carlo`` each flavour gets a second simulation at one point. The arc-state is a written one whose rise and fall sigma differ by more than 1.5 times: the three states of largest ratio at the reference load are run with each device on its own there, and then at each larger kit load in turn until one passes, because the ratio grows with load; at the first load where any passes, the largest ratio wins. For the edge of larger sigma, one run with every device at its n = 2 most probable failing shift gives the target, so that point's load is the played-back largest load of that target. 500 samples with independent Gaussian shifts on every device (sigma_i each, numpy's generator with seed 20261221) are run there. Each edge's sample sigma must lie within 10 % of its root sum of squares there, so a swapped edge fails, and the number of samples within the target must lie inside the 99 % binomial interval of the n = 2 yield, 97.72 % (479 to 496 of 500), so a failing shift of the wrong sign fails. Both are checks that fail the command and CI. tests/faults/swapped_sensitivity_edges.patch and flipped_failing_shift.patch plant the two faults as ``[[fault]]`` entries of signoff/acsent.toml. The point and its samples do not depend on the sensitivities' edge or sign, so a planted fault reuses the cached samples and each fault run takes seconds.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - Threshold shift
     - Magnitude raised by 10 mV (``--shift-mv``), on every device at once and on each device on its own
   * - Reference point
     - 20 ps input slew, the kit's fourth load of the cell
   * - sigma_i
     - A_VT / sqrt(nfin_i × 70.5 nm × 20 nm), A_VT 1 mV·µm (``--avt``), assumed
   * - Timing yield
     - 99.87 % (n = 3.01), set by ``--yield``
   * - d0 and zeta
     - Per-cell JSON, the line over the load range of the 20 ps row of the same arc, state and edge
   * - Target delay
     - Nominal delay at the reference load
   * - Playback
     - Secant steps on the load within the line's range, each a run, to 0.5 % of the target, at most 8 runs
   * - Monte Carlo
     - 500 samples, seed 20261221, at the reference slew and the smallest kit load from the reference load up where a state's rise and fall sigma are over 1.5 times apart; sigma within 10 % on both edges, and the samples within the delay at the n = 2 failing shift inside the 99 % binomial interval of 97.72 %

``python -m acsent.sensitivity [CELL ...] [--flavours R L SL] [--build DIR] [--json DIR] [--workers N] [--yield PERCENT] [--shift-mv MV] [--avt MV_UM] [--monte-carlo] [--samples N] [--seed N]`` runs the default cells of each flavour unless cells are named; a base name takes every chosen flavour. ``make sensitivity`` in CI runs INVx1, NAND2xp5, XNOR2xp5 and AOI211xp5 with the Monte Carlo, and ``make release`` runs every cell. ``make release`` at 6be6953 ran the 24 pairs in 110.8 s on eight workers, with part of the runs in the cache: 204 budget rows played back, 108 rows of FAx1 marked as left out, none listed. Its Monte Carlo point was OAI22xp5 B2 to Y (A1 * A2 * !B1) at 20 ps in every flavour (2.88 fF in R and L, 5.76 fF in SL), where the check passed: the sample sigma of the rising edge within -1.3 % to -1.6 % of the root sum of squares and of the falling edge within -6.4 % to -7.5 %, and 489 to 490 of 500 samples within the target. The smaller edge's sample sigma lies under its root sum of squares in all three flavours, by two standard errors of a 500-sample sigma; whether that is the curvature of the delay in the shift or the 10 mV differences was not measured. The command prints a Markdown report whose first line names the command, commit, shift and A_VT. It holds a table per flavour (cell, arc, state, edge, nominal delay, common-shift sensitivity, sigma, zeta, budget, linear and played-back largest load, the linear figure's errors in ps and fF, and whether the row is played back, listed with why, or left out) and the Monte Carlo figures. The rows, with each device's fins, sigma, sensitivity and failing shift, go to build/release/budget/CELL.json with the shift, A_VT, Weff, L, yield and n, and the Monte Carlo record to build/release/budget/monte_carlo_FLAVOUR.json. The command exits with status 1 when a Monte Carlo check fails, when a per-cell JSON is missing or does not parse, a load-range row is missing (checked before the playback), a run fails, or a common-shift run gives exactly the nominal delay. reports/sensitivity_tt.md holds the report of the CI sample, made by ``make reports``.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Responsibility
   * - netlist.py
     - Subcircuit reader, flattening, merged-net topology, simulation copy
   * - stages.py
     - Channel-connected stages, pull-down and pull-up graphs, stage order
   * - logic.py
     - Four-valued switch-level evaluation, truth tables, minimal sum of products
   * - arcs.py
     - Arcs from inputs and from output ports, sensitising states, senses, the timing groups of an arc, ``when`` and ``sdf_cond`` text
   * - compare.py
     - Liberty function and ``when`` expressions, derived groups against the shipped cell, findings
   * - decks/arc.sp
     - Transient deck template for one arc and state
   * - decks/path.sp
     - Transient deck template for a whole mapped netlist with one launch input
   * - decks/power.sp
     - Transient deck template for a whole netlist stepping through input vectors, with the VDD charge integrator
   * - simulate.py
     - Corner, deck rendering, runs of one point with the step control
   * - clocked.py, decks/clocked.sp
     - Flip-flops and latches: starting states from switch level, PWL edges and pulses, table runs, the constraint and pulse-width searches, leakage by state
   * - registered.py
     - The registered design mapped onto a library of logic cells and one of registers and proved, its startpoint scan, and its worst register-to-register paths in OpenSTA against ngspice with the flip-flops at transistor level
   * - clocked_liberty.py, clocked_unseen.py
     - The written ``ff`` and ``latch`` cells, whole or not at all; their tables at unseen points against direct runs and searches
   * - corners.py
     - The kit's three corners, the corner of a Liberty header, and the folders of a corner's per-cell data
   * - measure.py
     - Ramp, crossings, delay, transition, charge, settling and step constants
   * - ngspice.py
     - libngspice session through ctypes and detection of failed runs
   * - pool.py
     - Worker processes with one libngspice session each, run folders, progress, the arc-point runner
   * - cache.py
     - Point keys and cached figures
   * - grid.py
     - Bilinear interpolation, check points, refinement
   * - linear.py
     - Least-squares fit of the linear delay model per slew row
   * - unseen.py
     - Random off-grid points, the written tables read back, errors, worst point and histogram
   * - design.py
     - Gate-level netlist reading, instance order, switch-level evaluation of a netlist, sensitising states, a library's cells, flavour and corner, and the mapped netlists of a library
   * - sta.py
     - OpenSTA runs, the sections of their output, timed paths, startpoints, arrivals and the case-analysis script
   * - path_decks.py
     - Node names of a whole netlist, instance lines and their operating point, path decks and their runs
   * - parasitics.py
     - Wire model of the platform's lowest routing layer, lumped wires and SPEF text
   * - paths.py
     - Timed paths: the designs of a library, the check of each path, comparison and report
   * - design_power.py
     - One cell at a stated activity and the mapped adder at the activity of its own run, OpenSTA's power against ngspice's supply power, and the report
   * - vcd.py
     - Threshold crossings of a waveform, VCD text of a flat netlist and its toggle counts
   * - devices.py
     - Single-device and stack DC sweeps, alpha-power fits, fold factors, on-curve
   * - switching.py
     - Switching nets, effective widths, VM prediction, the VM check and its report
   * - reference.py
     - Reference DC sweeps of a cell and their crossing
   * - decks/device_dc.sp, decks/cell_dc.sp
     - DC deck templates for device sweeps and for the reference sweep of one arc and state
   * - verilog.py
     - Written Liberty read back, cell models with specify paths, and the state and timing checks of flip-flops and latches
   * - mapping.py
     - Yosys mapping and proof runs, mapped-netlist checks, mapping report
   * - sensitivity.py
     - Vth-shifted decks, per-arc sensitivity, n-sigma load budget and its report
   * - spread.py
     - zeta of each arc across the flavours, from the per-cell JSON, and its plot
   * - histograms.py
     - Error histograms per flavour from the unseen rows and ``signoff``'s reference table, and their plots
   * - plots.py
     - matplotlib on its file-only backend, and the foot line and writing of every PNG
   * - release.py
     - Release folder, its completeness, the per-cell JSON schema check (schema/cell.schema.json), manifest and manifest check
   * - pending.py
     - Form of signoff/pending rows and the rows that name an accuracy check
   * - tools.py
     - The tools and variables that set-up requires
   * - characterise.py
     - Refinement loop, default tables, input capacitance, JSON
   * - liberty.py
     - Shipped header and index grids, LEF area, cell and timing groups, Liberty writer
   * - cli.py
     - The ``acsent`` command

Running acsent
--------------

acsent needs Python 3.11 or later with numpy, scipy, lmfit and liberty-parser, pytest and pytest-xdist for the tests, and the installed libngspice with OSDI support. ``make setup`` installs the Python packages into .venv, and the commands below run from there. Three environment variables are read.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Variable
     - Meaning
   * - ``PDK_ROOT``
     - Root of the installed kit (netlists, models, OSDI library)
   * - ``FLOW_HOME``
     - Root of the flow that holds the shipped Liberty and LEF
   * - ``ACSENT_NGSPICE``
     - libngspice to load, in place of the installed one

The ``make`` targets are the interface, and each of them calls ``acsent``, pytest or ``signoff``. ``make check`` runs its stages in order, each as a ``make`` of its own in which the other stages count as done, and bash's ``time`` prints one line a stage, such as ``stage lib: wall 1380 s, CPU 2650 s user and 40 s system``. The CPU time is that of every process the stage waited for, workers included. ``FLAVOURS`` (R L SL by default) and ``WORKERS`` (the core count by default) can be set on the ``make`` command line.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Command
     - Action
   * - ``make setup``
     - Install make if it is missing, create .venv with acsent and its Python packages, and stop unless ngspice, libngspice, ``sta``, ``yosys`` and ``signoff`` are found and ``PDK_ROOT`` and ``FLOW_HOME`` are set
   * - ``make lib``
     - Run ``acsent lib`` on the default cells of each flavour and write build/lib/acsent_R_tt.lib, acsent_L_tt.lib and acsent_SL_tt.lib
   * - ``make check``
     - Run pytest on the workers, then ``acsent compare``, ``make kit``, ``make vm``, ``make lib``, ``acsent unseen`` for each flavour, ``make verilog``, ``make mapping``, ``acsent paths``, ``make power``, ``make sensitivity``, ``make new``, ``make corners``, ``signoff run signoff/acsent.toml`` (``make signoff``) and ``make tables``, each as a stage of its own that ends with a line of its wall time and CPU time
   * - ``make new``
     - Take the three new-cell cases of tests/cases from their own files through ``acsent compare``, ``acsent lib``, ``acsent unseen``, ``python -m acsent.newcell --same``, the Verilog models, the mapping of yosys/control.v, the switching check, ``acsent release`` and ``signoff run signoff/acsent_new.toml``, as under "Cells from their own netlist files"
   * - ``make sample``
     - Run ``make lib`` and copy the R library to liberty/acsent_R_tt.lib
   * - ``make kit``
     - Run ``acsent kit`` over every subcircuit of the three netlist files into reports/kit_logic_tt.md (build/reports under ``make check``), as under "The kit's cells"
   * - ``make vm``
     - Run the switching-voltage check over the 24 locked cells
   * - ``make verilog``, ``make mapping``
     - Write the Verilog cell models of the three libraries, and map the two designs onto each library with Yosys and prove them equal
   * - ``make corners``
     - Run ``acsent lib`` and ``acsent unseen`` at SS and FF on INVx1, NAND2xp5, XNOR2xp5 and BUFx8 of R, map the two designs onto both libraries, time their paths and run ``signoff run signoff/acsent_corners.toml``, as under "Corners"
   * - ``make sensitivity``
     - Run ``python -m acsent.sensitivity`` with the Monte Carlo over INVx1, NAND2xp5, XNOR2xp5 and AOI211xp5 of each flavour
   * - ``make release``
     - Run ``make lib``, ``acsent compare`` and ``acsent release``, then ``signoff run signoff/acsent.toml --release``, which fails while signoff/pending holds a row
   * - ``make bench``
     - Run ``acsent bench --workers 2 --cold``
   * - ``acsent lib [CELL ...]``
     - Characterise the cells of one flavour and write the Liberty and per-cell JSON
   * - ``acsent bench [CELL ...]``
     - Characterise each cell separately and print a Markdown table of arc-states, points, timepoints, timepoints a point, CPU seconds of the workers and wall time per cell, with the total in CPU-minutes, headed by the command and commit
   * - ``acsent arcs CELL ...``, ``acsent arcs --all [--flavour F]``
     - Print the stages, decap groups, functions, arcs and sensitising states of the cells, or of every subcircuit of the flavour's netlist file in one process, with no simulation but the operating points of a loop with no input
   * - ``acsent kit [CELL ...] [--flavours F ...]``
     - Read and compare every subcircuit of the three netlist files (or the cells named) and write reports/kit_logic_tt.md, as under "The kit's cells"
   * - ``--netlist FILE`` of ``acsent lib``, ``unseen``, ``compare``, ``arcs`` and ``release``, and of ``python -m acsent.verilog``, ``acsent.mapping`` and ``acsent.switching``
     - Read the cells from their own netlist files, with ``--flavour``, ``--lef`` or ``--area`` and ``--config`` as under "Cells from their own netlist files"
   * - ``python -m acsent.newcell --same LIB CELL LIB CELL``
     - Compare the tables of two cells of one circuit at every grid point their grids share, and fail on a difference over 0.1 % or on no shared point
   * - ``acsent compare [CELL ...]``
     - Compare derived functions and timing groups with the shipped Liberty and write the findings, for the cells of signoff/acsent.limits.toml when none is named
   * - ``acsent spread [--slews S ...] [--plot PNG]``
     - Print zeta of every arc, state and delay table at the 5, 40 and 320 ps slew rows for R, L and SL, each refitted over the row's common load range (the highest of the three lowest loads to the lowest of the three highest), with its spread (largest over smallest) and the three cells of largest spread, from the per-cell JSON, and plot zeta against slew for the arcs of largest and smallest spread. A row without a common range of two grid loads in every flavour is named and not compared. The spread is reported, not judged
   * - ``acsent linear``
     - Print, per flavour and cell, the rows of the delay tables whose load range reaches down to the smallest load, the median range as a share of the load axis (in fF), the worst error inside any range and the listed rows, and below, the largest residual of the line fitted over the whole row and where on the load axis it falls
   * - ``python -m acsent.histograms``
     - Write reports/unseen_tt.md and a PNG per flavour: the unseen errors that ``acsent unseen`` wrote to build/unseen/FLAVOUR.json, and the errors against the kit's tables from ``signoff``'s build/signoff/acsent/models/reference.tt.csv, with the median per flavour and over all three
   * - ``acsent release [LIB ...] [--verify]``
     - Copy the three libraries into build/release/lib, check the per-cell JSON of each of their cells against acsent/schema/cell.schema.json, add its switching voltages from build/vm, copy its findings from build/findings, take in the JSON and findings of a cell that the JSON marks as left out of the Liberty, with its reasons at the end of its findings, refuse any other per-cell file of a cell that is not in the libraries, and write build/release/manifest.json. With ``--verify``, check every file of the pack against the manifest
   * - ``acsent unseen [CELL ...]``
     - Compare the written tables, and each state's line over its load ranges from the per-cell JSON (``--json``, default build/release/json), with direct runs at random off-grid points, print a histogram of the errors of each and fail when one of either misses the arc bound
   * - ``acsent paths [LIB ...] [--study]``
     - Scan the startpoint of every endpoint, and time the five worst paths of sta/chain.v, of the FAx1 carry chain tests/cases/fax1_chain.v where the library holds FAx1, and of the mapped designs on each library with OpenSTA, write and read back their SDF, read a SPEF of the carry chain and of the mapped adder, and compare every path and launch edge with ngspice on the whole netlist
   * - ``python -m acsent.design_power [LIB ...] [--kit]``
     - Compare OpenSTA's ``report_power`` of INVx1 at a stated activity and of the mapped adder4 at the activity of an ngspice run, read from its VCD, with the average VDD supply power of the same runs, as under "Design power"

A cell is named in full (``OAI22xp5_ASAP7_75t_R``) or by its base name (``OAI22xp5``), which takes the flavour's suffix. A full name of another flavour is refused. Without cell names, ``acsent lib``, ``acsent bench`` and ``acsent unseen`` take INVx1, NAND2xp5, AOI211xp5, OAI22xp5, XNOR2xp5, MAJIxp5, FAx1 and BUFx8. ``acsent unseen`` compares only the cells that the library holds and names the others.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Option
     - Commands
     - Meaning
   * - ``--flavour R|L|SL``
     - lib, bench
     - Threshold flavour, R by default
   * - ``--workers N``
     - lib, bench
     - Worker processes, the cores the process may run on by default
   * - ``--build DIR``
     - lib, bench
     - Build folder, build by default
   * - ``--out FILE``
     - lib
     - Liberty path, build/lib/acsent_FLAVOUR_tt.lib by default
   * - ``--cold``
     - bench
     - Use a new, empty build folder under the build folder, so that all points are simulated
   * - ``--kind sp|cdl``
     - arcs
     - Netlist to read, sp by default
   * - ``--netlist FILE``
     - compare
     - SPICE file that holds the cells, in place of the kit's
   * - ``--findings DIR``
     - compare
     - Folder of the findings files, build/findings by default
   * - ``--skipped``
     - unseen
     - Compare at the check points that characterisation skipped, in place of random points

``acsent lib`` prints the number of points in each refinement pass and its progress on standard error, and names each arc it leaves out. When characterisation fails it prints the error and exits with status 1.


An error inside a worker's run (a division by zero, an index error) stops the batch and reaches the user as one line that names the cell, arc, state and the first points of the failed task, the deck, which is written to build/runs/failed/CELL_PIN_OUTPUT_HASH.sp so that it can be run by hand, and the error's type and text (tests/test_simulation.py::test_a_measurement_that_raises_in_a_worker_is_one_line_with_the_deck_named). Any other error that acsent does not foresee is printed on one line with its type, text and the file, line and function that raised it, and the command exits with status 1.

A run of ``acsent`` stopped by SIGINT (Ctrl-C at a terminal, which reaches the workers too) or SIGTERM takes its workers down and prints one line, ``acsent: stopped by SIGINT; N points are cached under build/cache, and a rerun takes them up``, with no traceback from any worker, and exits with status 130 (SIGINT) or 143 (SIGTERM). Workers ignore SIGINT, so that only the parent ends them. Every point is cached as its result arrives, so the same command run again runs only the points not yet cached and finishes (tests/test_pool.py::test_a_stopped_run_says_what_is_cached_and_a_rerun_finishes stops ``acsent lib INVx1_ASAP7_75t_R`` on two workers once four points are cached, once by each signal, and reruns the SIGINT case to its Liberty). N counts every entry of the cache folder, of this run and of earlier ones.

CI time
~~~~~~~

CI runs ``.ci/run`` (``make setup`` and ``make check``) on two cores. The table gives each stage's wall time in three runs of a clean clone with shared/ beside it, HOME empty and CI=true, pinned to two cores of an eight-core machine (``taskset -c 0,1``). The third ran with nothing else on the machine; during the first and for about six minutes of the second's lib stage, probes ran on other cores. The first run, at 4887722, predates the stage lines, so its stages are taken from the log's time stamps at the first line of each. The second and third ran at ff5e2da and a7a191c, which differ in one test, and each stage's time is its own line. CPU time is in the stage lines of the later runs. The machine's speed varies between runs by up to a quarter (reports/bench_tt.md), so the runs compare stage against stage better than in total.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - 4887722 (s)
     - ff5e2da (s)
     - a7a191c (s)
   * - setup
     - 57
     - 66
     - 65
   * - test
     - 150
     - 83
     - 89
   * - compare
     - 19
     - 9
     - 8
   * - vm
     - 81
     - 47
     - 48
   * - lib
     - 1601
     - 1634
     - 1589
   * - unseen
     - 111
     - 107
     - 78
   * - verilog and mapping
     - 19
     - 14
     - 10
   * - paths
     - 220
     - 125
     - 111
   * - sensitivity
     - 199
     - 150
     - 153
   * - new
     - 113
     - 87
     - 78
   * - corners
     - 492
     - 324
     - 296
   * - signoff
     - 259
     - 192
     - 193
   * - tables
     - 41
     - 35
     - 32
   * - all
     - 3362 (56.0 min)
     - 2878 (48.0 min)
     - 2755 (45.9 min)

A fourth run at 6b83a39, whose code is that of a7a191c, took 2733 s (45.6 min) with nothing else on the machine, its lib stage 1554 s. The characterisation of the three libraries is most of the run, and about half of it is FAx1, whose 918 points a flavour cost about 0.6 CPU-seconds each on the kit's grid alone (``acsent bench``). The cuts made between 4887722 and a7a191c are these: pytest on the workers, the kit's netlist and Liberty files indexed once a process, the cell schema checked once a process, the reference sweeps of the switching check in workers with a 10 mV first step, each deck settled at its operating point once a worker, the last-interval check points under the curvature rule, the workers kept between batches and sized to the process's own cores, the path decks under truncation-error control with a 2 ps cap, and the ``swapped_np`` fault on the L and SL flavours. In the runs at ff5e2da and a7a191c the unseen worst of each flavour (R -1.97 %, L -2.42 %, SL -1.39 %), the worst of the line, the new-cell and corner unseen points, the 1083 ``signoff`` arc items and the presence rows came out as at 4887722, the kit median 2.2122 % against 2.2119 %, and the worst timed path of each library within 0.1 of a percentage point (SS -7.45 % against -7.35 %, FF +8.96 % against +9.03 %, R +5.29 %, L +5.38 %, SL +5.06 %). The lib stage kept its time although its points fell (1156 check points in the first pass of R against 1590). Side by side at the same time, two cores each, ``acsent bench --cold`` took 527 CPU-seconds for FAx1_ASAP7_75t_R and 172 for OAI22xp5_ASAP7_75t_R at 4004d8e against 655 and 226 at 6baee5f, and 600 for FAx1_ASAP7_75t_L at a7a191c against 666 at 6baee5f, so the work fell by 10 % to 24 % a cell. Three CI runs on a machine whose speed varies by up to a quarter do not separate that from the speed of the machine at each run.

Three later runs, the same way, measure the kit's cells in CI (``make kit``) before and after: at 0142e3b, before them, with probes of the kit sweep and its tests running on the other six cores for most of the run; at b282299, with ``make kit`` (one process for all three flavours), reading every subcircuit as a new cell and the device checks, with a review's probes on other cores; and at 322e71a, with the kit stage a process a flavour and the sequential cells read, derived and compared, with light work on other cores.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - 0142e3b (s)
     - b282299 (s)
     - 322e71a (s)
   * - setup
     - 95
     - 69
     - 65
   * - test
     - 87
     - 111
     - 117
   * - compare
     - 11
     - 8
     - 7
   * - kit
     - none
     - 69
     - 57
   * - vm
     - 48
     - 42
     - 40
   * - lib
     - 1651
     - 1483
     - 1499
   * - unseen
     - 96
     - 66
     - 82
   * - verilog and mapping
     - 10
     - 8
     - 8
   * - paths
     - 120
     - 124
     - 94
   * - sensitivity
     - 172
     - 154
     - 138
   * - new
     - 106
     - 82
     - 82
   * - corners
     - 260
     - 297
     - 256
   * - signoff
     - 213
     - 194
     - 184
   * - tables
     - 35
     - 37
     - 28
   * - all
     - 2904 (48.4 min)
     - 2744 (45.7 min)
     - 2657 (44.3 min)

The kit stage costs about a minute of wall time (57 to 69 s) and the tests of the kit's and sequential cells about 30 s; the lib stage, which moved by 168 s between the first two runs with the same characterisation code, shows how far the machine's speed varies. Those runs gave no margin under 45 minutes that the variance did not exceed.

Two later runs, the same way, were made on the machine of the session that built power, whose cores run the same work about 2.5 times as fast (a timepoint of ``acsent bench`` took 0.31 ms in R against 0.79 ms at a7a191c, under "Outputs"): at 03909f2, before power, with a helper's runs and ngspice probes on four of the other six cores, and at 7f14658, with power (the ``power`` stage, leakage operating points, settled transients and the supply integrator in every arc deck), with nothing else running.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Stage
     - 03909f2 (s)
     - 7f14658 (s)
   * - setup
     - 31
     - 33
   * - test
     - 53
     - 58
   * - compare
     - 3
     - 3
   * - kit
     - 22
     - 24
   * - vm
     - 16
     - 17
   * - lib
     - 608
     - 611
   * - unseen
     - 35
     - 40
   * - verilog and mapping
     - 4
     - 4
   * - paths
     - 41
     - 40
   * - power
     - none
     - 44
   * - sensitivity
     - 58
     - 58
   * - new
     - 34
     - 37
   * - corners
     - 115
     - 115
   * - signoff
     - 89
     - 143
   * - tables
     - 14
     - 16
   * - all
     - 1123 (18.7 min)
     - 1243 (20.7 min)

Power adds about two minutes: the ``power`` stage 44 s, and 54 s in ``signoff``, which runs the two power faults, each characterising INVx1 and NAND2xp5 of R afresh. The setup line is the run's wall time less its stages. At 7f14658, on that machine, CI ended within 45 minutes with more than 20 minutes to spare, and the bench's 24 pairs took 21.8 CPU-minutes cold, under 40; that margin was measured before the flip-flops and latches, and does not hold of the present code (below).

A run at 522d9b7, the same way on the eight-core machine of the session that built the running clock's start (``taskset -c 0,1``, with short runs of make sequential-lib on the other six cores for about ten minutes of it), took 3705 s (61.7 min), past the specification's 60 minutes. Its stages: lib 943 s, sequential 1043 s, signoff 637 s, corners 242 s, registered 176 s, paths 150 s, test 93 s, sensitivity 86 s, power 69 s, unseen 63 s, new 58 s, kit 37 s, vm 26 s, tables 25 s, mapping, verilog and compare 12 s, and 45 s of setup. The sequential stage judges each setup, hold and pulse-width point from a running clock's start as well as a stopped one: the library took 4602 constraint runs there against 3354 from the stopped start alone, and df68771 takes 4194. A second run at df68771, with the machine slower stage for stage (lib 1048 s, paths 186 s, corners 350 s), passed in 3913 s (65.2 min), the sequential stage 986 s, registered 135 s and signoff 542 s.

A run at c8a3759, the same way with nothing else on the machine, passed in 2104 s (35.1 min): lib 616 s, sequential 566 s, signoff 261 s, corners 152 s, paths 92 s, registered 86 s, test 58 s, sensitivity 57 s, power 43 s, unseen 40 s, new 37 s, kit 22 s, tables 19 s, vm 16 s, mapping, verilog and compare 7 s, and 32 s of setup. Most of the difference from the two runs before is the machine's speed, which its lib stage shows (616 s against 943 s and 1048 s with the same characterisation code), not the work: since df68771 a second start that fails at the first's answer hands that trial to its search instead of running it again, and the setup fault's command compares DFFHQNx1's setup tables alone (29 s clean and 79 s patched on two cores, against 77 s and 100 s for every table). Scaled by the lib stage's ratio, 1048 s against 616 s, the run would take about 3580 s (59.7 min) on the machine as it was at df68771, so the margin under 60 minutes rests on the machine's speed. A second run at 6f68af4, the same way, passed in 2505 s (41.8 min), with the machine slower stage for stage: lib 784 s, sequential 595 s, signoff 277 s, corners 181 s, paths 124 s and registered 112 s.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 32 50 18

   * - Output
     - Contents
     - Committed
   * - build/lib/acsent_FLAVOUR_tt.lib
     - Liberty of one flavour at TT
     - no
   * - build/release/json/CELL.json
     - Functions, stages, area, pin capacitances, and per arc the index values, states with their senses and ``when``, the line fitted over the whole row per table and slew row (``whole_row_line``: d0, zeta, its standard error and the largest residual with its load), the line over each delay row's load range (``load_range``, under "Load range"), the worst interpolation miss, whether the arc was run on the kit's grid alone and whether it was written, and under ``liberty`` whether the cell is in the Liberty and every reason it is not. A cell with several outputs also gets, per state, the delay change per fF of extra load on each other output (``other_output_loads``, from runs at the kit's second slew and middle load with that output at the two ends of its own index range: the delay with equal loads, the range, the delay at each end, the change and the change per fF), the largest change over that range under ``liberty.other_outputs``, and an arc from an output port its ``timing_type``, the two tables of its one edge and its ``primary_input_check``. In the release also the switching voltages. It follows acsent/schema/cell.schema.json, checked when ``acsent lib`` writes it and when ``acsent release`` gathers it
     - no
   * - build/keys/CELL.json
     - The cache key behind each grid figure of each arc and state, beside the cache and out of the release
     - no
   * - build/lib/acsent_new_FLAVOUR_tt.lib, build/new/
     - Liberty of the cells read with ``--netlist``, and under build/new their JSON (release/json), findings, switching-voltage records (vm) and release pack (release)
     - no
   * - build/netlist/tt/CELL.sp
     - The simulation copy of a cell read with ``--netlist``, as characterised, which signoff/acsent_new.toml names
     - no
   * - build/unseen/FLAVOUR.json, build/unseen/new_FLAVOUR.json
     - Every figure that ``acsent unseen`` compared, tables and line, with the command and commit; new_ for cells read with ``--netlist``
     - no
   * - liberty/acsent_R_tt.lib
     - Sample library copied from build/lib by ``make sample``, whose first line names the ``acsent lib`` command that wrote it
     - yes
   * - build/findings/CELL.txt
     - Findings of ``acsent compare`` for one cell and flavour, copied into build/release/findings for the characterised cells
     - no
   * - build/vm/CELL.json
     - Switching-voltage and saturation fits (``switching_fits``, ``saturation_fits``), and the predicted and measured VM of each arc-state
     - no
   * - build/verilog/CELL.v
     - Verilog model of one cell with its specify paths
     - no
   * - build/mapping/LIB/DESIGN/
     - Mapped netlist, Yosys scripts and logs, with the models used under build/mapping/LIB/verilog/
     - no
   * - build/release/budget/CELL.json, build/release/budget/monte_carlo_FLAVOUR.json
     - Per arc, state and edge the common-shift sensitivity, each device's fins, sigma, sensitivity and failing shift, sigma by root sum of squares, the budget, the linear and played-back largest load with the linear figure's errors, and whether it is released; the Monte Carlo record of each flavour
     - no
   * - build/release/manifest.json
     - SHA-256 of every file of the release folder, the cells, the command and commit that made it, and the number of pending rows. It says "not signed off" while signoff/pending holds a row
     - no
   * - build/cache/
     - Cached figures of each simulated point
     - no
   * - build/runs/worker-N
     - Run folder of each worker
     - no

Each report under reports/ is the output of one command, whose first line names the command and the commit it ran at.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Report
     - Made by
   * - reports/bench_R_tt.md, reports/bench_L_tt.md, reports/bench_SL_tt.md
     - ``acsent bench --workers 2 --cold --flavour F`` on the eight cells of each flavour at 0d37752, the three flavours at once, each pinned to two cores of its own, with ``make new`` on two other cores. The three took 21.8 CPU-minutes (7.5 R, 7.3 L, 7.0 SL) and 4.31 million timepoints in all. At a7a191c, on the machine of the sessions before, the same bench took 55.4 CPU-minutes and 4.25 million timepoints; the timepoints are about the same, and the CPU time a timepoint fell from 0.79 ms to 0.31 ms in R, which is the machine's speed and not a change of the work. The energy and leakage runs of 0d37752 are in these figures.
   * - reports/bench_tt.md
     - ``python scripts/bench_report.py`` from reports/bench_after_tt.md (``acsent bench --workers 2 --cold``, R flavour, at 70ac4de) and reports/bench_before_tt.txt (the same command run cell by cell at 559b716 under ``/usr/bin/time``)
   * - reports/design_power_tt.md
     - ``make power`` (``python -m acsent.design_power --workers 4`` on the three libraries of build/lib) with the code of 3f15f38, before the manual's changes of that run were committed: INVx1 at its smallest and largest load and the mapped adder4 in OpenSTA ``report_power`` against ngspice's supply power
   * - reports/compare_tt.md
     - ``acsent compare``
   * - reports/kit_logic_tt.md
     - ``acsent kit`` (``make kit``), every subcircuit of the three netlist files
   * - reports/vm_tt.md, reports/devices_tt.md, reports/vm_FLAVOUR_tt.png
     - ``python -m acsent.switching --check --plots reports --devices-report reports/devices_tt.md`` (``make reports``)
   * - reports/unseen_tt.md, reports/unseen_FLAVOUR_tt.png
     - ``python -m acsent.histograms`` (``make reports``) from ``acsent unseen`` for each flavour and ``signoff run``, as ``make check`` runs them
   * - reports/linear_tt.md
     - ``acsent linear`` (``make reports``)
   * - reports/skipped_checks_tt.md
     - ``acsent unseen --skipped``, R flavour
   * - reports/check_points_tt.md
     - ``python scripts/check_points_study.py``, every candidate check point of the kit's grids against its prediction, all three flavours
   * - reports/mapping_tt.md
     - ``python -m acsent.mapping``
   * - reports/paths_tt.md
     - ``acsent paths``
   * - reports/paths_corners.md
     - ``acsent paths`` on the SS and FF libraries of ``make corners``
   * - reports/paths_fanout_tt.md
     - ``acsent paths --class`` on the three TT libraries (``make fanout-paths``), outside ``make check``
   * - reports/capacitance_sweep_tt.md
     - ``python -m acsent.capacitance_sweep`` on the three TT libraries (``make capacitance-sweep``), outside ``make check``
   * - reports/capacitance_apart_tt.md, reports/capacitance_apart_R_tt.md
     - ``python -m acsent.capacitance_sweep --apart``, on the INVx1 chains of the three TT libraries and on the gate's designs and the class's chains of R, outside ``make check``
   * - reports/fax1_chain_sn_tt.md
     - ``acsent paths --study --designs fax1_chain`` on the six scratch libraries of build/scratch/ (``make study``, part of ``make reports`` and not of ``make check``, because it takes about 5 minutes of CI's 60 on two cores)
   * - reports/sensitivity_tt.md
     - ``python -m acsent.sensitivity``
   * - reports/zeta_spread_tt.md, reports/zeta_spread_tt.png
     - ``acsent spread --plot reports/zeta_spread_tt.png`` (``make reports``)
   * - reports/fax1_cost_tt.md, reports/step_control_tt.md, reports/charge_tt.md
     - ``python scripts/fax1_cost.py``, ``python scripts/step_probe.py``, ``python scripts/charge_probe.py``
   * - reports/review_cases.md
     - ``python scripts/review_cases.py``

Checks
------

``signoff run signoff/acsent.toml`` reads the three libraries of build/lib/ for the TT corner of the ASAP7 kit, with the Verilog models of build/verilog/. It checks that the libraries read with no error or warning, simulates each cell's logic against its Liberty function and Verilog model, compares the tables with the kit's, re-simulates delay and slew directly at and between grid points, and compares pin capacitance, three leakage states and each pin's rise plus fall energy roughly, within a factor of 1.35. The bounds are in signoff/acsent.limits.toml, which also holds the locked cell list. ``signoff run signoff/acsent_corners.toml`` does the same for the SS and FF libraries of the corner sample, with the same bounds written out, because the locked file's corner and cell list are TT's and the locked list (see "Corners"); ``make corners`` runs it in ``make check``, and the unseen points and timed paths of the sample are held to the same bounds as at TT.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Bound
   * - Delay and slew against direct runs
     - 5 % or 2 ps, whichever is larger
   * - Median against the kit's tables (plain ASAP7 netlists)
     - 25 %

With the truncation-error step control and the capacitance runs, ``signoff run signoff/acsent.toml --only arcs,liberty,reference`` at 4ce121b passed all 1083 items of its arcs check over the three libraries, with each default table the largest of its states table by table, and the kit median was 2.21 %. In ``.ci/run`` at 70ac4de, with FAx1 in R, one run for every output a stimulus switches, the pin charge from the grid run and edges measured from their last near-threshold crossing, ``signoff run`` passed all 1158 arcs items and the kit median over the three flavours was 2.23 % of 39984 figures; the unseen points were within -1.97 % (R), -2.42 % (L) and -1.39 % (SL). reports/unseen_tt.md has the histograms of the run at 9edee00, without FAx1, whose tables were within the same figures, with the kit median at 2.21 % of 37860 figures. Every timed path of that run was within 7.13 % (the FAx1 carry chain in R without its SPEF, before FAx1 was left out), and every path of reports/paths_tt.md at e024e8f is within 5.42 %.

acsent runs three accuracy checks of its own, which ``make check`` runs and which fail CI when missed. ``make check`` also runs ``acsent compare`` (every finding must have a known reason), the switching-voltage check (15 mV on every arc-state) and the Yosys mapping with its proof, each of which fails CI too, and the sensitivity report, which is not judged.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Method
     - Bound
   * - ``acsent unseen``
     - Six log-uniform random points an arc inside its written grid, off every grid and check point, seed 20261219 mixed with the arc's name. Each state's ``when`` group is compared with its own direct run, and each table of the default group with the largest of its states' runs. A default group also gets six points drawn in the grid cells whose corners do not share one largest state, where its slowest state changes between grid points. The written tables are read back from the Liberty file and interpolated with scipy's ``RegularGridInterpolator``, so the check does not share the refinement's interpolation code.
     - 5 % or 2 ps, worst point. At 4ce121b and again at 9edee00 the worst was -1.97 % (R), -2.42 % (L) and -1.39 % (SL), with a histogram per flavour in reports/unseen_tt.md
   * - ``acsent unseen``, the line
     - At the same points and runs, each state's line over its load ranges from the per-cell JSON, d0 and zeta linear in slew between the two slew rows around the point, at the points whose load lies inside both rows' ranges, against that state's direct run.
     - 5 % or 2 ps, worst point. At 9edee00 the worst was +3.24 % (R, BUFx8 A to Y cell_fall at 154.9 ps and 6.60 fF, +2.14 ps), +4.27 % (L) and +4.89 % (SL, AOI211xp5 A2 to Y cell_fall at 77.4 ps and 1.54 fF, +1.29 ps), with a histogram per flavour in reports/unseen_tt.md
   * - ``acsent unseen``, energy and leakage
     - At the same points and runs, the rise plus fall energy of each state's ``internal_power`` groups read back from the Liberty, every supply's groups added; and every written leakage state, both supplies added, against the VDD current at the end of a transient into the state (see "Power")
     - 5 % or 0.05 fJ for the energy, 2 % for leakage, worst point. With the code of 2ba4a67 and the leakage runs as described under "Power" (the commit after it), the worst energy was +1.18 % (R), +1.62 % (L) and +3.88 % (SL), and the worst leakage +1.11 % (R, AOI211xp5_ASAP7_75t_R in (A1 * A2 * B * !C * !Y), 14.56 pW against 14.40 pW), +0.17 % (L) and -0.02 % (SL)
   * - ``acsent paths``
     - The startpoint of every endpoint must be a port. The five worst paths of sta/chain.v, of the FAx1 carry chain where the library holds FAx1, and of the two mapped designs on each library, with the carry chain and the mapped adder also timed with a SPEF of lumped wires. Each path is timed by OpenSTA with ``set_case_analysis`` at a sensitising state and compared with ngspice on the whole netlist, as described under "Timed paths". OpenSTA must print no warning, and the SDF it writes must give the same min and max arrivals when read back.
     - 10 % of the path delay, each path and launch edge
   * - ``python -m acsent.design_power``
     - INVx1 at its smallest and largest index load with a square wave on its input, and the mapped adder4 with its SPEF through 40 random vectors, in OpenSTA ``report_power`` (the adder with the activity of every pin read from the run's VCD) against ngspice's average VDD supply power
     - 5 % for the cell and 10 % for the design, every pin of the design annotated from the VCD
   * - ``python -m acsent.clocked --unseen``
     - Six log-uniform random points a setup and hold table and three a pulse-width table, off every index value, seed 20261222, each against a direct search there (the largest over a group's states), and six points of each clock to output and latch data to output table against a direct run, on the flip-flop and latch of ``make sequential`` (see "Flip-flops and latches characterised")
     - 5 % or 2 ps, worst point, with a histogram in the report

pytest runs the unit tests under tests/. Test inputs that the project writes are kept in tests/cases/, and files taken from the kit in tests/fixtures/. CI runs ``make setup`` and then ``make check``, and fails when pytest or ``signoff`` fails.

Each fault that the specification names is a ``[[fault]]`` in signoff/acsent.toml, planted by ``signoff`` in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Must give
   * - ``swapped_np``
     - tests/faults/swapped_np.patch gives the n side of the switching-voltage prediction the p device fit and the p side the n fit
     - ``python -m acsent.switching --check`` exits with status 1 and prints ``VM bound missed``, through the L and SL arcs
   * - ``oai22xp5_series_device``
     - tests/faults/oai22xp5_series_device.patch drops the pull-up device on A1 from its series stack in tests/fixtures/OAI22xp5_ASAP7_75t_R.sp
     - ``acsent compare`` on the fixture exits with status 1 and prints ``function mismatch on Y``, naming the three states where Y floats
   * - ``swapped_mapped_cell``
     - tests/faults/swapped_mapped_cell.patch turns the first XNOR2xp5 of each netlist that Yosys maps into a NAND2xp5, which has the same pins
     - ``python -m acsent.mapping`` on the R sample exits with status 1 and prints that adder4's mapped netlist is not equal to its RTL (control fails too)
   * - ``load_energy_both_edges``
     - tests/faults/load_energy_both_edges.patch takes the load's charge out of both edges of a run, so that the edge on which the output falls is short by the load's C × VDD²
     - ``make fault-power`` (INVx1 of R characterised afresh and the one-cell power check) exits with status 2 and prints the cell's power against ngspice's, -68 % at 0.72 fF and -99 % at 46.08 fF
   * - ``load_discharge_in_vss``
     - tests/faults/load_discharge_in_vss.patch writes the load's discharge, C × VDD² at each index load, in the VSS ``fall_power`` group
     - ``make fault-power`` exits with status 2 and prints the cell's power against ngspice's, +68 % at 0.72 fF and +99 % at 46.08 fF
   * - ``setup_opposite_clock_edge``
     - tests/faults/setup_opposite_clock_edge.patch places the data edge of a flip-flop's setup search against the clock edge that ends a pulse, a ramp and 50 ps after the edge that captures, so every setup is found too long by that much
     - ``make fault-setup`` (the unseen points of DFFHQNx1's setup tables in the committed sample liberty/acsent_sequential_R_tt.lib, whose tables the clean code made, with ``--tables setup``) exits with status 1 and prints the worst point past 5 % or 2 ps, in a ``setup_rising`` table. ``signoff`` catches the same patch on a flip-flop characterised afresh: on e5d9670's code patched, ``signoff run`` of DFFHQNx1 failed both setup items, 221.4 ps written where the cell works at 155 ps; that run costs twice a flip-flop's characterisation in CI (signoff runs a fault's command clean and patched), so the gate runs the unseen check

Figures that are not met yet stand in signoff/pending, one row each, which CI prints before ``make check``. Rows named ``acsent:`` are read by ``signoff``. Rows named ``acsent-own:`` cover acsent's checks and parts not built yet, and ``signoff`` passes over them. An accuracy gate never stands there, and CI fails when a row names one.

Not built yet
-------------

The following parts of the design are not built yet, and their checks stand in signoff/pending:

* FAx1 in the written libraries, which the rule under "Whole cells" leaves out in every flavour,
* the SS and FF corners beyond the sample of ``make corners`` (INVx1, NAND2xp5, XNOR2xp5 and BUFx8 of R),
* the sequential cells beyond the sample of ``make sequential`` (DFFHQNx1 and DHLx1 of R): 17 other flip-flops and latches of R were characterised once outside CI (reports/sequential_kit_R_tt.md), SDFLx1 failed there and SDFHx4 and SDFLx2 to SDFLx4 were not run, set and reset (recovery, removal and their arcs) and clock gates are not characterised, and L and SL hold none (the row ``acsent-own:kit:sequential``).

The merge rule of the design (two states in one ``when`` group when they are electrically equivalent for the arc) is not built either; no check of its runs yet.

FAx1 is characterised in every flavour into its per-cell JSON, on the kit's grid alone, and its rows in signoff/pending give the measured sensitivity of its SN delays to the load on CON and the carry chain's error on both scratch libraries.
