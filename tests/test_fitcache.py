# ============================================================================
# test_fitcache.py          Keys and reuse of the fit cache
# ============================================================================

import pytest

from model import fitcache, fits

NETLIST = """* cells
.subckt top a b
xa a m mid
xb m b
+ leaf w=1
.ends top
.subckt mid a b
r1 a b 1k
.ends mid
.subckt leaf a b w=1
r1 a b 2k
.ends leaf
.subckt other a b
r1 a b 3k
.ends other
"""


def write(tmp_path, netlist=NETLIST, header="* header\n"):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(header)
    return (f"title\n.include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cells.spice'}\n"
            "xdut in 0 top\nvin in 0 1\n.end\n")


# ----------------------------------------------------------------------------
# Closure and key
# ----------------------------------------------------------------------------

def test_closure_follows_nested_and_continued_instances():
    text = fitcache.closure("xdut in 0 top\n", NETLIST)
    assert ".subckt top" in text and ".subckt mid" in text and ".subckt leaf" in text
    assert ".subckt other" not in text


def test_references_skip_parameters():
    assert fitcache.references("xa a b cell w=1 l=2\nr1 a b 1k\nXb c\n+ d CELL2\n") == {"cell", "cell2"}


def test_key_moves_with_a_reached_cell_only(tmp_path):
    deck = write(tmp_path)
    base = fitcache.key(deck, tmp_path, tmp_path / "cells.spice")
    write(tmp_path, NETLIST.replace("3k", "4k"))
    assert fitcache.key(deck, tmp_path, tmp_path / "cells.spice") == base
    write(tmp_path, NETLIST.replace("2k", "5k"))
    assert fitcache.key(deck, tmp_path, tmp_path / "cells.spice") != base


def test_key_moves_with_the_header_and_the_deck(tmp_path):
    deck = write(tmp_path)
    base = fitcache.key(deck, tmp_path, tmp_path / "cells.spice")
    write(tmp_path, header="* header\n.option seed=2\n")
    assert fitcache.key(deck, tmp_path, tmp_path / "cells.spice") != base
    write(tmp_path)
    assert fitcache.key(deck.replace("vin in 0 1", "vin in 0 2"), tmp_path, tmp_path / "cells.spice") != base


def test_key_ignores_where_the_includes_lie(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    assert (fitcache.key(write(one), one, one / "cells.spice")
            == fitcache.key(write(two), two, two / "cells.spice"))


def test_cosimulated_deck_has_no_key(tmp_path):
    deck = write(tmp_path) + '.model ctrl d_cosim simulation="ivlng"\n'
    assert fitcache.key(deck, tmp_path, tmp_path / "cells.spice") is None


def test_unterminated_subcircuit_fails():
    with pytest.raises(fitcache.CacheError):
        fitcache.subcircuits(".subckt open a b\nr1 a b 1k\n")


def test_missing_include_fails(tmp_path):
    with pytest.raises(OSError):
        fitcache.key(f"t\n.include {tmp_path / 'absent.spice'}\n.end\n", tmp_path, None)


# ----------------------------------------------------------------------------
# Store and fetch
# ----------------------------------------------------------------------------

def test_store_and_fetch_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(fitcache, "CACHE", tmp_path / "cache")
    run, other = tmp_path / "run", tmp_path / "other"
    run.mkdir()
    other.mkdir()
    (run / "old.txt").write_text("before the run")
    before = fitcache.snapshot(run)
    (run / "a.sp").write_text("deck")
    (run / "a.log").write_text("log text")
    (run / "out.txt").write_text("1 2 3")
    fitcache.store("k1", run, "a", before)
    assert sorted(path.name for path in (tmp_path / "cache/k1").iterdir()) == ["log", "out.txt"]
    hits = fitcache.hits
    assert fitcache.fetch("k1", other, "a", ["out.txt"]) == "log text"
    assert (other / "out.txt").read_text() == "1 2 3" and (other / "a.log").read_text() == "log text"
    assert fitcache.hits == hits + 1
    assert fitcache.fetch("k1", other, "a", ["missing.txt"]) is None
    assert fitcache.fetch("k2", other, "a", []) is None
    assert fitcache.fetch(None, other, "a", []) is None


def test_simulate_reuses_a_same_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fitcache, "CACHE", tmp_path / "cache")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = write(tmp_path).replace(".end\n", ".control\nop\nwrdata out.txt v(in)\n.endc\n.end\n")
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    hits = fitcache.hits
    fits.simulate(first, "divide", deck, ["out.txt"])
    assert fitcache.hits == hits
    fits.simulate(second, "divide", deck, ["out.txt"])
    assert fitcache.hits == hits + 1
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    changed = deck.replace("vin in 0 1", "vin in 0 2")
    fits.simulate(second, "divide", changed, ["out.txt"])
    assert fitcache.hits == hits + 1
    assert (second / "out.txt").read_text() != (first / "out.txt").read_text()


def test_spiceinit_without_its_sourcepath(tmp_path, monkeypatch):
    one, two = tmp_path / "one", tmp_path / "two"
    for place, root in ((one, "/a"), (two, "/b")):
        place.mkdir()
        (place / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(one))
    first = fitcache.spiceinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(two))
    assert fitcache.spiceinit(tmp_path) == first == "set ngbehavior=hsa"
    (two / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert fitcache.spiceinit(tmp_path) != first
