import re
import sys

from acsent.errors import AcsentError

ACCURACY_CHECKS = ("arcs", "reference", "unseen", "paths")
PRESENT = re.compile(r"^acsent:liberty:(?P<cell>\w+)/(?P<corner>\w+)/present$")
LINE = re.compile(r"^acsent-own:line:(?P<cell>\w+)/\S+$")
ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.-]+:[A-Za-z_]+(?::\S+)?)\s+(?P<reason>\S.*)$")


def read_rows(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise AcsentError(f"pending line {number}: not 'NAME:CHECK[:ITEM] reason': {line.strip()!r}")
        rows.append((match.group("key"), match.group("reason")))
    return rows


def accuracy_rows(rows):
    """Rows that name an accuracy gate, which must fail CI instead of standing on the list."""
    found = []
    for key, reason in rows:
        check = key.split(":")[1]
        item = key.split(":", 2)[2] if key.count(":") >= 2 else ""
        if check in ACCURACY_CHECKS or any(word in item for word in ("unseen", "timed", "median")):
            found.append(key)
    return found


def unlisted(left_out, written, rows, corner="tt", config="acsent"):
    """Cells left out of the Liberty with no presence row, and presence rows of cells that were written."""
    keys = {key for key, _ in rows}
    missing = [present_key(cell, corner, config) for cell in left_out
               if present_key(cell, corner, config) not in keys]
    stale = sorted(present_key(cell, corner, config) for cell in written if present_key(cell, corner, config) in keys)
    return missing, stale


def line_key(cell, pin, output, side, table, slew):
    """The row of one slew row whose load range holds too few grid loads: CELL/PIN->OUTPUT/STATE/EDGE/SLEW."""
    state = ",".join(f"{name}={value}" for name, value in sorted(side.items())) or "always"
    return f"acsent-own:line:{cell}/{pin}->{output}/{state}/{table.split('_')[1]}/{slew:g}ps"


def unlisted_lines(listed, cells, rows):
    """Listed line rows with no row in the pending list, and line rows of the given cells that are no longer
    listed."""
    keys = {key for key, _ in rows}
    missing = sorted(key for key in listed if key not in keys)
    stale = sorted(key for key in keys if (match := LINE.match(key)) and match.group("cell") in cells
                   and key not in listed)
    return missing, stale


def present_key(cell, corner="tt", config="acsent"):
    """The row of a cell left out of the Liberty, under the name of the signoff configuration that lists it."""
    return f"{config}:liberty:{cell}/{corner}/present"


def not_present(rows, corner="tt"):
    """Cells whose Liberty presence stands on the list."""
    found = set()
    for key, _ in rows:
        match = PRESENT.match(key)
        if match and match.group("corner") == corner:
            found.add(match.group("cell"))
    return found


def main(path):
    try:
        with open(path) as handle:
            rows = read_rows(handle.read())
    except (OSError, AcsentError) as error:
        print(f"acsent: {error}", file=sys.stderr)
        return 1
    bad = accuracy_rows(rows)
    for key in bad:
        print(f"accuracy check on the pending list: {key}", file=sys.stderr)
    print(f"{len(rows)} pending rows, {len(bad)} naming an accuracy check")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "signoff/pending"))
