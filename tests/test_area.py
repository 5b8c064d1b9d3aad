# ============================================================================
# test_area.py          Netlist and LEF reading of the area estimate
# ============================================================================

import pytest

from benches import area
from benches.area import AreaError, read_lef, read_netlist, tally

CELLS = {"sky130_fd_sc_hd__inv_1": 3.7536, "sky130_fd_sc_hd__buf_1": 3.7536,
         "sky130_fd_sc_hd__buf_2": 5.0048}


def block(tmp_path, body, name="blk"):
    path = tmp_path / "block.spice"
    path.write_text(body)
    return tally(read_netlist([path]), name, CELLS)


def nfet(params):
    return f".subckt blk d g s\nxm1 d g s s sky130_fd_pr__nfet_01v8 {params} $ note w=9\n.ends blk\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_one_nfet(tmp_path):
    result = block(tmp_path, nfet("w=2 l=0.15 nf=1 ad=0.58 as=0.58"))
    assert result.devices == 1
    assert result.area == pytest.approx(2 * (0.15 + 0.58))
    assert result.utilisation == 0.25
    assert result.estimate == pytest.approx(2 * 0.73 / 0.25)


def test_capacitor_resistor_and_cell(tmp_path):
    result = block(tmp_path, ".subckt blk a b vdd vss\n"
                             "xc a b sky130_fd_pr__cap_mim_m3_1 w=3 l=4\n"
                             "xr a b vss sky130_fd_pr__res_high_po w=0.5 l=100\n"
                             "xr2 a b vss sky130_fd_pr__res_high_po_0p35 l=10\n"
                             "xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1\n"
                             "cw a vss 5f\n"
                             ".ends blk\n")
    assert result.devices == 4
    assert result.area == pytest.approx(12 + 50 + 3.5 + 3.7536)
    assert result.passive == pytest.approx(12 + 50 + 3.5)
    assert result.estimate == pytest.approx(3.7536 / 0.25 + (12 + 50 + 3.5) / 0.8)


def test_continuation_lines(tmp_path):
    result = block(tmp_path, ".subckt blk d g\n+ s\n* comment w=100\nxm1 d g s s\n"
                             "+ sky130_fd_pr__pfet_01v8_lvt w=4\n+ l=1\n.ends blk\n")
    assert result.area == pytest.approx(4 * 1.58)


def test_utilisation_by_content(tmp_path):
    cells = block(tmp_path, ".subckt blk a b vdd vss\n"
                            "xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1\n"
                            "xb b vss vss vdd vdd a sky130_fd_sc_hd__buf_2\n.ends blk\n")
    assert cells.utilisation == 0.7
    assert cells.estimate == pytest.approx((3.7536 + 5.0048) / 0.7)
    mixed = block(tmp_path, ".subckt blk a b vdd vss\n"
                            "xi a vss vss vdd vdd b sky130_fd_sc_hd__inv_1\n"
                            "xm b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends blk\n")
    assert mixed.utilisation == 0.25


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_fingers_do_not_multiply(tmp_path):
    one = block(tmp_path, nfet("w=2 l=0.15 nf=1"))
    two = block(tmp_path, nfet("w=2 l=0.15 nf=2"))
    assert two.area == pytest.approx(one.area)


def test_multipliers_and_repeats(tmp_path):
    one = block(tmp_path, nfet("w=2 l=0.15")).area
    assert block(tmp_path, nfet("w=2 l=0.15 m=2")).area == pytest.approx(2 * one)
    assert block(tmp_path, nfet("w=2 l=0.15 mult=2")).area == pytest.approx(2 * one)
    assert block(tmp_path, nfet("w=2 l=0.15 m=2 mult=3")).devices == 6
    twice = block(tmp_path, ".subckt blk d g s\n"
                            "xm1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                            "xm2 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends blk\n")
    assert twice.devices == 2
    assert twice.area == pytest.approx(2 * one)


def test_subcircuits_count_per_instance(tmp_path):
    body = (".subckt unit a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=3\n"
            "xm a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.42\n.ends unit\n"
            ".subckt pair a b\nx1 a b unit\nx2 a b unit\n.ends pair\n"
            ".subckt blk a b\nxp1 a b pair\nxp2 b a pair\nxu a b unit\n.ends blk\n")
    result = block(tmp_path, body)
    assert result.devices == 10
    assert result.area == pytest.approx(5 * (6 + 1.0))


def test_product_buffer(tmp_path):
    netlist = read_netlist(sorted(area.ROOT.glob("spice/*.spice")))
    buffer = tally(netlist, "gs_buf", {})
    assert buffer.devices == 4
    assert buffer.area == pytest.approx((3 + 1.5 + 16 + 7) * 0.73)


def test_product_core_walk():
    netlist = read_netlist(sorted(area.ROOT.glob("spice/*.spice")))
    counts = area.copies(netlist)
    assert counts["gs_buf"] == 8
    assert counts["gs_mmdload"] == 7
    assert counts["gs_dtc_ctl"] == 1
    assert counts["gs_dtc_core"] == 1
    drivers = tally(netlist, "gs_core", CELLS, set(area.BLOCKS) | set(area.DRAWN))
    assert drivers.devices == 33
    assert drivers.area == pytest.approx(20 * 3.7536 + 13 * 5.0048)
    assert drivers.utilisation == 0.7


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_unknown_device_fails(tmp_path):
    with pytest.raises(AreaError, match="unknown device"):
        block(tmp_path, ".subckt blk d g s\nxm1 d g s s sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends blk\n")
    with pytest.raises(AreaError, match="unknown device"):
        block(tmp_path, ".subckt blk a b\nx1 a b gs_missing\n.ends blk\n")
    with pytest.raises(AreaError, match="not in the kit LEF"):
        block(tmp_path, ".subckt blk a y vdd vss\nxi a vss vss vdd vdd y sky130_fd_sc_hd__inv_16\n.ends blk\n")


def test_missing_or_garbled_size_fails(tmp_path):
    for params in ("l=0.15", "w=2", "w=abc l=0.15", "w=2u l=0.15", "w= l=0.15", "w=0 l=0.15",
                   "w=2 l=0.15 m=1.5", "w=2 w=3 l=0.15"):
        with pytest.raises(AreaError):
            block(tmp_path, nfet(params))
    with pytest.raises(AreaError):
        block(tmp_path, ".subckt blk a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=2\n.ends blk\n")
    with pytest.raises(AreaError):
        block(tmp_path, ".subckt blk a b vss\nxr a b vss sky130_fd_pr__res_high_po l=10\n.ends blk\n")


def test_unparsed_lines_fail(tmp_path):
    for body in (".subckt blk d g s\nm1 d g s s nmos w=2 l=0.15\n.ends blk\n",
                 ".subckt blk d g s\nxm1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n",
                 "xm1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.15\n",
                 ".subckt blk d g s\n.include other.spice\n.ends blk\n",
                 ".subckt blk d g s\nxm1 d g w=2 s s sky130_fd_pr__nfet_01v8 l=0.15\n.ends blk\n"):
        with pytest.raises(AreaError):
            block(tmp_path, body)


def test_parameters_on_own_subcircuit_fail(tmp_path):
    with pytest.raises(AreaError):
        block(tmp_path, ".subckt unit a\nxc a a sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends unit\n"
                        ".subckt blk a\nx1 a unit m=2\n.ends blk\n")


def test_block_missing_from_core_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt gs_buf a\n.ends gs_buf\n.subckt gs_core a\nx1 a gs_buf\n.ends gs_core\n")
    with pytest.raises(AreaError, match="instances no"):
        area.copies(read_netlist([path]))


# ----------------------------------------------------------------------------
# Kit LEF
# ----------------------------------------------------------------------------

LEF_TEXT = """VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__buf_2
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__buf_2
END LIBRARY
"""


def test_lef_sizes(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF_TEXT)
    cells = read_lef(path)
    assert cells == pytest.approx({"sky130_fd_sc_hd__inv_1": 1.38 * 2.72,
                                   "sky130_fd_sc_hd__buf_2": 1.84 * 2.72})


def test_kit_lef():
    cells = read_lef()
    assert cells["sky130_fd_sc_hd__inv_1"] == pytest.approx(1.38 * 2.72)
    assert cells["sky130_fd_sc_hd__dfxtp_1"] > cells["sky130_fd_sc_hd__inv_1"]


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(AreaError):
        read_lef(tmp_path / "none.lef")
    path = tmp_path / "cells.lef"
    for text in ("", LEF_TEXT.replace("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY ;"),
                 LEF_TEXT.replace("SIZE 1.840 BY 2.720 ;", ""),
                 LEF_TEXT.replace("1.380", "x")):
        path.write_text(text)
        with pytest.raises(AreaError):
            read_lef(path)
