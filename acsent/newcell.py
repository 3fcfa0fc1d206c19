import argparse
import functools
import re
import sys
from dataclasses import dataclass

from acsent import liberty
from acsent.errors import AcsentError
from acsent.netlist import FLAVOURS, KIT_SUFFIX, CellNetlist, kit_netlist, read_subcircuits, topology
from acsent.stages import find_stages
from acsent.tools import commit

# the kit's device model of each flavour
FLAVOUR_MODELS = {"R": "rvt", "L": "lvt", "SL": "slvt"}


@dataclass
class NewCell:
    """A cell read from its own netlist file rather than from the kit's."""
    name: str
    path: str
    flavour: str
    area: float = None


def cell_flavour(cell, flavour=None):
    """The flavour that a kit-pattern name gives, which a stated flavour must agree with; otherwise the stated
    one, which is then required."""
    match = KIT_SUFFIX.match(cell)
    if match:
        if flavour and flavour != match.group("flavour"):
            raise AcsentError(f"{cell}: the name gives flavour {match.group('flavour')}, but --flavour is {flavour}")
        return match.group("flavour")
    if flavour not in FLAVOURS:
        raise AcsentError(f"{cell}: the name does not follow the kit's pattern (NAME_ASAP7_75t_R, _L or _SL), so "
                          "--flavour is required")
    return flavour


def read_file(path):
    """Every subcircuit of a netlist file; a file that is not SPICE fails naming the file."""
    try:
        found = read_subcircuits(path, lambda name: True)
    except UnicodeDecodeError:
        raise AcsentError(f"{path}: not a SPICE netlist: not text")
    if not found:
        raise AcsentError(f"{path}: not a SPICE netlist: it holds no .subckt")
    return found


def top_cells(path):
    """The subcircuits of a file that no other subcircuit of it instantiates."""
    found = read_file(path)
    used = {e.model for s in found.values() for e in s.elements if e.kind == "X"}
    return sorted(name for name in found if name not in used)


def read_cell_file(cell, path, models):
    """A cell's subcircuit and every subcircuit it instantiates, from its own file, with its device models checked
    against the model names of the kit's model file."""
    found = read_file(path)
    if cell not in found:
        raise AcsentError(f"{path}: holds no subcircuit {cell} (it holds {', '.join(sorted(found))})")
    children, waiting = {}, [found[cell]]
    while waiting:
        subcircuit = waiting.pop()
        for element in subcircuit.elements:
            if element.kind == "M" and element.model not in models:
                raise AcsentError(f"{path}: transistor {element.name} of {subcircuit.name} uses device model "
                                  f"{element.model}, which the kit's models do not define")
            if element.kind != "X":
                continue
            if element.model not in found:
                raise AcsentError(f"{path}: instance {element.name} of {subcircuit.name} names subcircuit "
                                  f"{element.model}, which the file does not hold")
            if element.model not in children and element.model != cell:
                children[element.model] = found[element.model]
                waiting.append(found[element.model])
    return CellNetlist(cell, path, found[cell], children)


@functools.lru_cache(maxsize=None)
def model_names(path):
    """The .model names of a SPICE model file."""
    try:
        with open(path) as handle:
            names = set(re.findall(r"^\s*\.model\s+(\S+)", handle.read(), re.M | re.I))
    except OSError as error:
        raise AcsentError(f"{path}: {error}")
    if not names:
        raise AcsentError(f"{path}: defines no .model")
    return frozenset(name.lower() for name in names)


def output_drive(logic):
    """Fins of the output stage's pull-up and pull-down: the devices whose channel meets the output, summed, for the
    output with the most fins in all."""
    drives = []
    for output in logic.outputs:
        stage = next((s for s in logic.stages if output in s.outputs), None)
        if stage is None:
            continue
        up = sum(d.fins for d in stage.pull_up if output in (d.drain, d.source))
        down = sum(d.fins for d in stage.pull_down if output in (d.drain, d.source))
        drives.append((up, down))
    if not drives:
        raise AcsentError(f"{logic.cell}: no stage drives an output, so the cell has no drive to take a grid from")
    return max(drives, key=lambda drive: (sum(drive), drive))


def nearest_drive(drive, candidates):
    """The candidate (name, (up, down)) nearest in fins, by the sum of the two differences; at equal distance the
    larger drive, then the first name."""
    if not candidates:
        raise AcsentError("no shipped cell to take a grid from")
    up, down = drive
    return min(candidates, key=lambda c: (abs(c[1][0] - up) + abs(c[1][1] - down), -sum(c[1]), c[0]))


@functools.lru_cache(maxsize=None)
def kit_drives(flavour, process="TT"):
    """The output-stage drive of every shipped cell of the flavour that has a delay table and a kit netlist."""
    shipped = set()
    for path in liberty.shipped_libraries(flavour, process):
        shipped.update(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", liberty.read_text(path), re.M))
    netlist = kit_netlist(f"INVx1_ASAP7_75t_{flavour}")
    found = read_subcircuits(netlist, lambda name: name in shipped or name.startswith("PM_"))
    drives = []
    for name in sorted(shipped & set(found)):
        prefix = f"PM_{name}%"
        cell = CellNetlist(name, netlist, found[name], {k: v for k, v in found.items() if k.startswith(prefix)})
        try:
            stages = find_stages(topology(cell))
        except AcsentError:
            # a cell whose stages form a loop (a flip-flop) or that has no signal output has no output stage here
            continue
        outputs = [p for p in cell.ports if any(p in s.outputs for s in stages) and p not in ("VDD", "VSS")]
        logic = StagesOnly(name, outputs, stages)
        drives.append((name, output_drive(logic)))
    return drives


@dataclass
class StagesOnly:
    cell: str
    outputs: list
    stages: list


def shipped(cell, flavour, process="TT"):
    """Whether the flavour's shipped Liberty holds the cell."""
    pattern = re.compile(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", re.M)
    return any(pattern.search(liberty.read_text(path)) for path in liberty.shipped_libraries(flavour, process))


def grid_from_drive(logic, flavour, process="TT"):
    """The index grid of the flavour's shipped cell whose output stage has the nearest drive, with that cell and
    why."""
    drive = output_drive(logic)
    name, chosen = nearest_drive(drive, kit_drives(flavour, process))
    slews, loads = liberty.index_grid(liberty.shipped_cell(name, process))
    reason = (f"{logic.cell} is not in the shipped Liberty; its output stage has {drive[0]} pull-up and {drive[1]} "
              f"pull-down fins, and {name} ({chosen[0]} and {chosen[1]}) is the shipped {flavour} cell nearest in "
              "fins")
    return [float(s) for s in slews], [float(c) for c in loads], {"cell": name, "reason": reason}


def one_flavour(sources):
    """The one flavour of cells that go into one library."""
    flavours = sorted({source.flavour for source in sources})
    if len(flavours) != 1:
        raise AcsentError(f"the cells are of flavours {', '.join(flavours) or 'none'}; a library holds one")
    return flavours[0]


def new_cells(paths, names, flavour, lef=None, area=None, need_area=True, need_flavour=True):
    """The cells named, or every top subcircuit of the files, each with its file, flavour and area. A cell in two
    files, a name in none, or a cell without a LEF or a stated area fails."""
    where = {}
    for path in paths:
        for name in read_file(path):
            where.setdefault(name, []).append(path)
    chosen = names or [name for path in paths for name in top_cells(path)]
    cells = []
    for name in chosen:
        files = where.get(name, [])
        if not files:
            raise AcsentError(f"{name}: in none of {', '.join(paths)}")
        if len(files) > 1:
            raise AcsentError(f"{name}: in {' and '.join(files)}; name one file")
        size = None
        if need_area:
            if lef:
                size = liberty.macro_area(name, lef)
            elif area is not None:
                if len(chosen) > 1:
                    raise AcsentError(f"--area states one cell's area, and {len(chosen)} cells are named")
                if not area > 0:
                    raise AcsentError(f"{name}: --area {area} is not positive")
                size = float(area)
            else:
                raise AcsentError(f"{name}: no area: give --lef FILE or --area, because a zero area lets ABC prefer "
                                  "the cell")
        cells.append(NewCell(name, files[0], cell_flavour(name, flavour) if need_flavour else flavour, size))
    return cells


# the specification's bound between two characterisations of one circuit under two names
SAME_PERCENT = 0.1


def same_tables(first, second, percent=SAME_PERCENT):
    """Every table entry of two cells' timing groups at the grid points they share, as (group, table, slew, load,
    first, second, difference in %), with the worst; both cells must have the same groups and share a point of
    each table. first and second are {(pin, output, when): {table: (index_1, index_2, values)}}."""
    if set(first) != set(second):
        raise AcsentError(f"the cells have different timing groups: {sorted(set(first) ^ set(second))}")
    rows = []
    for group in sorted(first):
        for table in sorted(first[group]):
            if table not in second[group]:
                raise AcsentError(f"{group}: only one cell has {table}")
            entries = []
            for name, tables in (("first", first), ("second", second)):
                slews, loads, values = tables[group][table]
                entries.append({(float(s), float(c)): float(values[i][j]) for i, s in enumerate(slews)
                                for j, c in enumerate(loads)})
            shared = sorted(set(entries[0]) & set(entries[1]))
            if not shared:
                raise AcsentError(f"{group} {table}: the two grids share no point")
            for slew, load in shared:
                a, b = entries[0][(slew, load)], entries[1][(slew, load)]
                difference = 100 * (a - b) / abs(b) if b else (0.0 if a == b else float("inf"))
                rows.append((group, table, slew, load, a, b, difference))
    if not rows:
        raise AcsentError("no table to compare")
    worst = max(rows, key=lambda row: abs(row[-1]))
    return rows, worst, abs(worst[-1]) <= percent


def cell_tables(path, cell):
    """{(pin, output, when): {table: (index_1, index_2, values)}} of one cell of a Liberty file acsent wrote."""
    library = liberty.read_library(path)
    if cell not in library.cells:
        raise AcsentError(f"{path}: holds no cell {cell}")
    return {(t.pin, t.output, t.when): t.tables for t in library.cells[cell].timing}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m acsent.newcell",
                                     description="tables of one circuit characterised under two names, compared")
    parser.add_argument("--same", nargs=4, metavar=("LIB", "CELL", "LIB", "CELL"), required=True,
                        help="the renamed copy's library and name, then the kit cell's")
    args = parser.parse_args(argv)
    try:
        first, second = cell_tables(*args.same[:2]), cell_tables(*args.same[2:])
        rows, worst, within = same_tables(first, second)
    except (AcsentError, OSError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    print(f"Made by `python -m acsent.newcell --same {' '.join(args.same)}` at commit {commit()}.")
    print(f"{len(rows)} table entries at the grid points that {args.same[1]} and {args.same[3]} share; the largest "
          f"difference is {worst[-1]:+.4f} % ({worst[0][0]}->{worst[0][1]} {worst[0][2] or 'default'} {worst[1]} at "
          f"{worst[2]:g} ps, {worst[3]:g} fF: {worst[4]:.4f} ps against {worst[5]:.4f} ps)")
    if not within:
        print(f"FAIL: the same circuit differs by more than {SAME_PERCENT:g} %")
        return 1
    print(f"PASS: every shared entry is within {SAME_PERCENT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
