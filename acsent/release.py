import hashlib
import json
import os
import shutil

import jsonschema

from acsent.characterise import write_json
from acsent.errors import AcsentError
from acsent.pending import read_rows
from acsent.unseen import read_timing

MANIFEST = "manifest.json"
SCHEMA = os.path.join(os.path.dirname(__file__), "schema", "cell.schema.json")
# parts of the pack that hold one file a cell
PARTS = (("json", "json"), ("findings", "txt"))


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def library_cells(path):
    return sorted({key[0] for key in read_timing(path)})


def cell_schema():
    with open(SCHEMA) as handle:
        return json.load(handle)


_validators = {}


def schema_validator(schema):
    """A validator for the schema, which is itself checked once a process rather than once a document."""
    text = json.dumps(schema, sort_keys=True)
    if text not in _validators:
        kind = jsonschema.validators.validator_for(schema)
        kind.check_schema(schema)
        _validators[text] = kind(schema)
    return _validators[text]


def check_cell_json(data, label, schema=None):
    try:
        error = jsonschema.exceptions.best_match(schema_validator(schema or cell_schema()).iter_errors(data))
        if error is not None:
            raise error
    except jsonschema.ValidationError as error:
        where = "/".join(str(part) for part in error.absolute_path) or "top level"
        raise AcsentError(f"{label}: does not follow the per-cell schema at {where}: {error.message}")
    # a cell with no arc or no pin capacitance is one whose every output is a constant (a tie cell)
    constant = all(text in ("0", "1") for text in data.get("functions", {}).values())
    for key in ("arcs", "capacitance"):
        if not data.get(key) and not constant:
            raise AcsentError(f"{label}: no {key}, but not every output is a constant")


def read_cell_json(path, schema=None):
    """A per-cell JSON, checked against the schema."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise AcsentError(f"{path}: not readable JSON ({type(error).__name__}: {error})")
    check_cell_json(data, path, schema)
    return data


def stray_files(folder, cells):
    """Files of the pack's per-cell parts that name a cell not in its libraries."""
    stray = []
    for kind, extension in PARTS:
        directory = os.path.join(folder, kind)
        if not os.path.isdir(directory):
            continue
        for name in sorted(os.listdir(directory)):
            cell = name[:-len(extension) - 1] if name.endswith("." + extension) else None
            if cell not in cells:
                stray.append(f"{kind}/{name}")
    return stray


def left_out_cells(folder, cells, schema):
    """Cells of the pack's JSON that no library holds, each with the reasons its JSON gives for leaving it out. A JSON
    of a cell that is neither in a library nor marked as left out is a stray file."""
    directory = os.path.join(folder, "json")
    found = {}
    for name in sorted(os.listdir(directory)) if os.path.isdir(directory) else []:
        cell = name[:-len(".json")]
        if not name.endswith(".json") or cell in cells:
            continue
        data = read_cell_json(os.path.join(directory, name), schema)
        if not data["liberty"]["written"]:
            found[cell] = data["liberty"]["left_out"]
    return found


def add_switching_voltage(data, path):
    """Device fits and the VM of every arc-state, from the switching-voltage check's fragment."""
    try:
        with open(path) as handle:
            fragment = json.load(handle)
        if fragment["cell"] != data["cell"]:
            raise ValueError(f"it holds {fragment['cell']}")
        data["switching_voltage"] = {"bound_mv": fragment["bound_mv"], "devices": fragment["devices"],
                                     "arc_states": fragment["arc_states"], "command": fragment["command"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AcsentError(f"{path}: no switching-voltage record of {data['cell']} ({type(error).__name__}: {error})")


def assemble(libraries, folder, pending_path, command, commit, findings="build/findings", switching="build/vm"):
    """Copy the libraries into the release folder, check the per-cell JSON of each of their cells against the
    schema, add its switching voltages, copy its findings, and write a manifest of file hashes with the command,
    commit and pending rows behind it."""
    cells = []
    for library in libraries:
        if not os.path.exists(library):
            raise AcsentError(f"{library}: Liberty not found")
        cells.extend(library_cells(library))
    schema = cell_schema()
    left_out = left_out_cells(folder, cells, schema)
    cells += sorted(left_out)
    stray = stray_files(folder, set(cells))
    if stray:
        raise AcsentError(f"{folder}: {', '.join(stray[:6])} belong to no cell of the libraries"
                          + (f", and {len(stray) - 6} more" if len(stray) > 6 else ""))
    missing = [f"json/{cell}.json" for cell in cells if not os.path.exists(os.path.join(folder, "json", f"{cell}.json"))]
    missing += [os.path.join(findings, f"{cell}.txt") for cell in cells
                if not os.path.exists(os.path.join(findings, f"{cell}.txt"))]
    missing += [os.path.join(switching, f"{cell}.json") for cell in cells
                if not os.path.exists(os.path.join(switching, f"{cell}.json"))]
    if missing:
        raise AcsentError(f"{folder}: the release lacks {', '.join(missing[:6])}"
                          + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    os.makedirs(os.path.join(folder, "findings"), exist_ok=True)
    for cell in cells:
        path = os.path.join(folder, "json", f"{cell}.json")
        data = read_cell_json(path, schema)
        if data["liberty"]["written"] == (cell in left_out):
            raise AcsentError(f"{path}: the JSON says the cell is {'' if data['liberty']['written'] else 'not '}in the "
                              f"Liberty, and the libraries {'do not hold' if cell in left_out else 'hold'} it")
        add_switching_voltage(data, os.path.join(switching, f"{cell}.json"))
        check_cell_json(data, path, schema)
        write_json(path, data)
        target = os.path.join(folder, "findings", f"{cell}.txt")
        shutil.copyfile(os.path.join(findings, f"{cell}.txt"), target)
        if cell in left_out:
            with open(target, "a") as handle:
                handle.write("".join(f"not in the Liberty: {reason}\n" for reason in left_out[cell]))
    for library in libraries:
        os.makedirs(os.path.join(folder, "lib"), exist_ok=True)
        shutil.copyfile(library, os.path.join(folder, "lib", os.path.basename(library)))
    with open(pending_path) as handle:
        rows = read_rows(handle.read())
    files = {}
    for root, _, names in os.walk(folder):
        for name in sorted(names):
            path = os.path.join(root, name)
            relative = os.path.relpath(path, folder)
            if relative != MANIFEST:
                files[relative] = file_hash(path)
    manifest = {"command": command, "commit": commit, "cells": cells, "left_out": sorted(left_out),
                "pending_rows": len(rows),
                "files": dict(sorted(files.items())),
                "status": (f"not signed off: {pending_path} holds {len(rows)} rows" if rows else
                           "signed off only where `signoff run --release` ends in SIGNOFF PASS")}
    with open(os.path.join(folder, MANIFEST), "w") as handle:
        json.dump(manifest, handle, indent=1)
    return manifest


def verify(folder):
    """Every file of the manifest is present with its hash, and the pack holds no file the manifest lacks."""
    path = os.path.join(folder, MANIFEST)
    try:
        with open(path) as handle:
            files = json.load(handle)["files"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AcsentError(f"{path}: no manifest of file hashes ({type(error).__name__}: {error})")
    problems = []
    for relative, expected in sorted(files.items()):
        target = os.path.join(folder, relative)
        if not os.path.exists(target):
            problems.append(f"{relative} is missing")
        elif file_hash(target) != expected:
            problems.append(f"{relative} no longer matches its hash in the manifest")
    for root, _, names in os.walk(folder):
        for name in names:
            relative = os.path.relpath(os.path.join(root, name), folder)
            if relative != MANIFEST and relative not in files:
                problems.append(f"{relative} is not in the manifest")
    if problems:
        raise AcsentError(f"{folder}: " + "; ".join(problems))
    return len(files)
