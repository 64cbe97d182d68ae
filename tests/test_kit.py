# Kit access tests

import copy

import pytest

from elskew import ElskewError, kit


def test_unknown_cell(kit_library):
    print("look up an unknown cell")
    with pytest.raises(ElskewError, match="'sky130_fd_sc_hd__nosuch_1' is not in kit library"):
        kit_library.cell("sky130_fd_sc_hd__nosuch_1")


def test_missing_liberty(cfg, tmp_path):
    print("point tt at a kit Liberty that does not exist")
    broken = copy.deepcopy(cfg)
    for corner in broken["corner"]:
        if corner["name"] == "tt":
            corner["kit_liberty"] = "sky130_fd_sc_hd__tt_025C_0v00"
    with pytest.raises(ElskewError, match=r"kit Liberty .*sky130_fd_sc_hd__tt_025C_0v00\.lib is missing"):
        kit.read_library(broken, "tt", cache_dir=tmp_path)


def test_unknown_kit(cfg, tmp_path):
    print("name the kit library nokit")
    broken = copy.deepcopy(cfg)
    broken["kit"]["library"] = "nokit"
    with pytest.raises(ElskewError, match="kit 'nokit' of sky130A is not installed"):
        kit.read_library(broken, "tt", cache_dir=tmp_path)
    with pytest.raises(ElskewError, match="kit 'nokit' of sky130A is not installed"):
        kit.netlist_text(broken, "sky130_fd_sc_hd__a22oi_1")


def test_netlist_ports(cfg):
    print("read the a22oi_1 subcircuit")
    text = kit.netlist_text(cfg, "sky130_fd_sc_hd__a22oi_1")
    assert text.lower().startswith(".subckt sky130_fd_sc_hd__a22oi_1 ")
    assert text.rstrip().lower().endswith(".ends")
    assert kit.subckt_ports(text) == ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
