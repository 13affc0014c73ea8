import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_extracted.py"
spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

SCHEMATIC = """* made-up cell
.subckt tiny in out g vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2  $ two units
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15
xr in out vss sky130_fd_pr__res_high_po_0p35 l=30
xs out g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
xb in vss vss vdd vdd q sky130_fd_sc_hd__madeup_1
.ends tiny
"""

LIBRARY = """.subckt sky130_fd_sc_hd__madeup_1 A VGND VNB VPB VPWR X
X0 a_1_2# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1_2# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X a_1_2# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 X a_1_2# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
"""

# the resistor folded in three bodies, xs drawn as two fingers in series
EXTRACTED = """* made-up cell, extracted
.subckt tiny in out g vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.1 ps=1 w=1 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 in net_a vss sky130_fd_pr__res_high_po_0p35 l=10
X4 net_a net_b vss sky130_fd_pr__res_high_po_0p35 l=10
X5 net_b out vss sky130_fd_pr__res_high_po_0p35 l=10
X6 out g net_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 net_s g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xb_a_1_2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 xb_a_1_2 in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X10 q xb_a_1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 q xb_a_1_2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
C0 in out 1f
C1 net_a vss 2e-15
C2 net_b out 3f
C3 net_a net_b 4f
C4 xb_a_1_2 vss 0.5f
C5 net_s vdd 6f
.ends
"""

FEMTO = 1e-15


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, first, second, capacitance = line.split()
            found[frozenset((first, second))] = merge_extracted.value(capacitance)
    return found


@pytest.fixture(scope="module")
def merged():
    return merge_extracted.merge(SCHEMATIC, EXTRACTED, LIBRARY, name="tiny")


def test_devices_are_the_schematic(merged):
    text, totals, targets = merged
    lines = text.splitlines()
    assert lines[1] == ".subckt tiny in out g vdd vss"
    assert "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2" in lines
    assert "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" in lines
    assert "xr in out vss sky130_fd_pr__res_high_po_0p35 l=30" in lines
    assert "xs out g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3" in lines
    assert not any(line.startswith("X") for line in lines)


def test_kit_cell_is_flattened_with_magic_names(merged):
    text, totals, targets = merged
    lines = text.splitlines()
    assert "xb_X0 xb_a_1_2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "xb_X3 q xb_a_1_2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15" in lines


def test_capacitors_land_on_the_nearest_net(merged):
    text, totals, targets = merged
    assert targets == {"net_a": ["in"], "net_b": ["out"], "net_s": ["out", "vss"]}
    found = capacitors(text)
    expected = {("in", "out"): 5, ("in", "vss"): 2, ("out", "vdd"): 3, ("vdd", "vss"): 3, ("vss", "xb_a_1_2"): 0.5}
    assert set(found) == {frozenset(pair) for pair in expected}
    for pair, capacitance in expected.items():
        assert found[frozenset(pair)] == pytest.approx(capacitance * FEMTO)


def test_totals(merged):
    text, totals, targets = merged
    assert totals["capacitors"] == 6
    assert totals["magic"] == pytest.approx(16.5 * FEMTO)
    assert totals["kept"] == pytest.approx(1.5 * FEMTO)
    assert totals["moved"] == pytest.approx(12 * FEMTO)
    assert totals["dropped"] == pytest.approx(3 * FEMTO)
    assert totals["lumped"] == pytest.approx(13.5 * FEMTO)


def test_fingers_join_into_m():
    text, counts = merge_extracted.merge_fingers(EXTRACTED, name="tiny")
    lines = text.splitlines()
    assert counts == {"fingers": 9, "transistors": 8, "others": 3}
    assert "X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.1 as=0.4 pd=1 ps=4" in lines
    assert not any(line.startswith("X1 ") for line in lines)
    assert "X6 net_s g out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1" in lines
    assert "X4 net_a net_b vss sky130_fd_pr__res_high_po_0p35 l=10" in lines
    assert set(capacitors(text)) == set(capacitors(EXTRACTED))


def test_port_order_must_agree():
    swapped = EXTRACTED.replace(".subckt tiny in out g", ".subckt tiny out in g")
    with pytest.raises(ValueError, match="port order"):
        merge_extracted.merge(SCHEMATIC, swapped, LIBRARY, name="tiny")


def test_unreachable_net_stops():
    floating = EXTRACTED.replace(".ends\n", "C6 island vss 1f\n.ends\n")
    with pytest.raises(ValueError, match="island"):
        merge_extracted.merge(SCHEMATIC, floating, LIBRARY, name="tiny")


def test_missing_cell_stops():
    with pytest.raises(ValueError, match="madeup"):
        merge_extracted.merge(SCHEMATIC, EXTRACTED, "", name="tiny")
