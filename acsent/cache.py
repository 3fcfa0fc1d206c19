import functools
import hashlib
import json
import os
import sys
import tempfile

from acsent.errors import AcsentError

PACKAGE = os.path.dirname(__file__)
# every file that renders, runs or measures a point
SOURCES = ("netlist.py", "simulate.py", "measure.py", "ngspice.py", "cache.py", "decks/arc.sp")


def file_hash(path):
    if not os.path.exists(path):
        raise AcsentError(f"{path}: not found")
    status = os.stat(path)
    return _file_hash(os.path.realpath(path), status.st_size, status.st_mtime_ns)


@functools.lru_cache(maxsize=None)
def _file_hash(path, size, modified):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def source_hash(root=PACKAGE, sources=SOURCES):
    digest = hashlib.sha256()
    for name in sources:
        digest.update(name.encode())
        digest.update(file_hash(os.path.join(root, name)).encode())
    return digest.hexdigest()


def point_key(deck_text, point, session_options, model_files, library_file, source):
    record = {
        "deck": hashlib.sha256(deck_text.encode()).hexdigest(),
        "point": {k: point[k] for k in sorted(point)},
        "session": list(session_options),
        "models": [file_hash(p) for p in model_files],
        "ngspice": file_hash(library_file),
        "source": source,
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, root):
        self.root = root

    def path(self, key):
        return os.path.join(self.root, key[:2], key + ".json")

    def get(self, key):
        """The stored figures, or None. An entry that does not read as a JSON object is named, discarded and run
        again by the caller."""
        path = self.path(key)
        if not os.path.exists(path):
            return None
        try:
            with open(path) as handle:
                figures = json.load(handle)
            if not isinstance(figures, dict):
                raise ValueError(f"a {type(figures).__name__}, not an object")
            return figures
        except (ValueError, UnicodeDecodeError) as error:
            print(f"acsent: cache entry {path} is garbled ({error}); discarded, the point runs again", file=sys.stderr)
            os.remove(path)
            return None

    def put(self, key, figures):
        path = self.path(key)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path), suffix=".part")
        with os.fdopen(handle, "w") as out:
            json.dump(figures, out, sort_keys=True)
        os.replace(temporary, path)
