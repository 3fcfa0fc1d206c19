import shutil

from acsent import cache
from acsent.ngspice import library_path
from acsent.simulate import SESSION_OPTIONS, Corner, osdi_path

DECK = "* arc transient\nv_pin A1 0 pwl(0 0 1n 0)\n.end\n"


def key(point, source="s", deck=DECK):
    corner = Corner()
    return cache.point_key(deck, point, SESSION_OPTIONS, [corner.models, osdi_path()], library_path(), source)


def test_points_get_different_keys():
    first = {"pin": "A1", "output": "Y", "when": "(!A2 * B1 * B2)", "slew": 5.0, "load": 0.36}
    second = {**first, "slew": 320.0, "load": 23.04}
    assert key(first) != key(second)
    assert key(first) != key({**first, "when": "(!A2 * B1 * !B2)"})
    assert key(first) == key(dict(reversed(list(first.items()))))


def test_source_change_changes_every_key(tmp_path):
    root = tmp_path / "acsent"
    shutil.copytree(cache.PACKAGE, root, ignore=shutil.ignore_patterns("__pycache__"))
    before = cache.source_hash(str(root))
    measure = root / "measure.py"
    measure.write_text(measure.read_text() + "\nEXTRA = 1\n")
    after = cache.source_hash(str(root))
    assert before != after
    points = [{"pin": "A", "output": "Y", "when": "", "slew": s, "load": c} for s in (5.0, 40.0) for c in (0.72, 46.08)]
    assert all(key(p, before) != key(p, after) for p in points)


def test_cache_round_trip(tmp_path):
    store = cache.Cache(str(tmp_path))
    assert store.get("ab" * 32) is None
    store.put("ab" * 32, {"cell_rise": 1.5})
    assert store.get("ab" * 32) == {"cell_rise": 1.5}


def test_a_garbled_entry_is_named_discarded_and_written_again(tmp_path, capsys):
    store = cache.Cache(str(tmp_path))
    key = "cd" * 32
    store.put(key, {"cell_rise": 1.5})
    path = store.path(key)
    for garbage in ("{not json", "[1, 2]", "\xff\xfe"):
        with open(path, "w", encoding="latin-1") as handle:
            handle.write(garbage)
        assert store.get(key) is None
        assert f"cache entry {path} is garbled" in capsys.readouterr().err
        store.put(key, {"cell_rise": 2.5})
        assert store.get(key) == {"cell_rise": 2.5}
