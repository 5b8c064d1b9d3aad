# ============================================================================
# test_npc_enclosure.py          Known-answer tests of the npc enclosure
# ============================================================================

import os

import klayout.db as db
import pytest

from benches.npc_enclosure import LayoutError, npc_faults

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def contact_gds(path, left, right=185, npc=True, licon=True, tops=1):
    """One 0.17 um poly contact at the origin, npc reaching left and right
    of its centre by the given nm and 185 nm up and down."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for index in range(1, tops):
        layout.create_cell("spare%d" % index)
    cell.shapes(layout.layer(66, 20)).insert(db.Box(-300, -165, 300, 165))
    if licon:
        cell.shapes(layout.layer(66, 44)).insert(db.Box(-85, -85, 85, 85))
    if npc:
        cell.shapes(layout.layer(95, 20)).insert(db.Box(-left, -185, right, 185))
    layout.write(str(path))
    return str(path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_full_enclosure_passes(tmp_path):
    assert npc_faults(contact_gds(tmp_path / "a.gds", 185)) == []


def test_one_nanometre_short_fails(tmp_path):
    assert len(npc_faults(contact_gds(tmp_path / "a.gds", 184))) == 1


def test_half_enclosure_fails_on_the_short_side(tmp_path):
    faults = npc_faults(contact_gds(tmp_path / "a.gds", 135))
    assert len(faults) == 1 and faults[0][0] < 0
    faults = npc_faults(contact_gds(tmp_path / "b.gds", 185, right=135))
    assert len(faults) == 1 and faults[0][0] > 0


def test_contact_without_npc_fails(tmp_path):
    assert len(npc_faults(contact_gds(tmp_path / "a.gds", 185, npc=False))) == 1


def test_drawn_core_has_every_poly_contact_enclosed():
    assert npc_faults(os.path.join(ROOT, "build", "layout", "gs_dtc_core.gds")) == []


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        npc_faults(str(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(LayoutError):
        npc_faults(str(path))


def test_layout_without_poly_contact_fails(tmp_path):
    with pytest.raises(LayoutError):
        npc_faults(contact_gds(tmp_path / "a.gds", 185, licon=False))


def test_two_top_cells_fail(tmp_path):
    with pytest.raises(LayoutError):
        npc_faults(contact_gds(tmp_path / "a.gds", 185, tops=2))
