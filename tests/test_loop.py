"""Loop bench netlist surgery tests."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("loop", os.path.join(HERE, "..", "benches", "loop.py"))
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

HIERARCHICAL = """\
.subckt tia in out vg vdda vss
XMP out in vdda vdda sg13_lv_pmos w=24u l=0.13u ng=24
XMN out in vss vss sg13_lv_nmos w=8u l=0.13u ng=8
XRF out in vss rppd w=2u l=26u b=0
XMF in vg out vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends tia
.subckt slicer inp inn out ntail vdda vddd vss
XP1 out inp vddd vddd sg13_lv_pmos w=2u l=0.13u
XN1 out inp vss vss sg13_lv_nmos w=1u l=0.13u
.ends slicer
.subckt rx_core pd rep_in vg out ntail vdda vddd vss
xtia pd tia_out vg vdda vss tia
xreplica rep_in rep_out vg vdda vss tia
xslicer rep_out tia_out out ntail vdda vddd vss slicer
.ends rx_core
"""

FLAT = """\
.subckt rx_core pd rep_in vg out ntail vdda vddd vss
X1 rep_out rep_in vdda vdda sg13_lv_pmos w=24u l=0.13u
X2 rep_out rep_in vss vss sg13_lv_nmos w=8u l=0.13u
X3 rep_out rep_in vss rppd w=2u l=26u b=0
X4 tia_out pd vdda vdda sg13_lv_pmos w=24u l=0.13u
X5 tia_out pd vss vss sg13_lv_nmos w=8u l=0.13u
X6 tia_out pd vss rppd w=2u l=26u b=0
X7 pd vg tia_out vss sg13_lv_nmos w=3u l=0.13u
C1 tia_out pd 0.2f
X8 out tia_out vddd vddd sg13_lv_pmos w=2u l=0.13u
X9 out tia_out vss vss sg13_lv_nmos w=1u l=0.13u
.ends rx_core
"""

# Extraction order: fingers with drain and source either way round, Mf's drain on out
EXTRACTED = """\
.subckt rx_core pd rep_in vg out ntail vdda vddd vss
X0 vdda rep_in rep_out vdda sg13_lv_pmos w=1u l=0.13u
X1 rep_out rep_in vdda vdda sg13_lv_pmos w=1u l=0.13u
X2 vss rep_in rep_out vss sg13_lv_nmos w=1u l=0.13u
X3 rep_out rep_in vss rppd w=2u l=26u b=0
X4 vdda pd tia_out vdda sg13_lv_pmos w=1u l=0.13u
X5 vss pd tia_out vss sg13_lv_nmos w=1u l=0.13u
X6 tia_out pd vss vss sg13_lv_nmos w=1u l=0.13u
X7 pd tia_out vss rppd w=2u l=26u b=0
X8 tia_out vg pd vss sg13_lv_nmos w=1.5u l=0.13u
C1 pd tia_out 0.2f
X9 vddd tia_out out vddd sg13_lv_pmos w=2u l=0.13u
X10 vss tia_out out vss sg13_lv_nmos w=1u l=0.13u
.ends rx_core
"""


def subckts_from(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return loop.read_subckts(str(path))


def test_hierarchical_tia_is_probed_in_its_own_copy(tmp_path):
    subckts = subckts_from(tmp_path, HIERARCHICAL)
    cells, prefix, output, moved = loop.break_stage(subckts, "pd")
    assert prefix == "xrx.xcore.xtia"
    assert output == "xrx.xcore.tia_out"
    assert moved == ["XMF", "XRF"]
    assert "xtia pd tia_out vg vdda vss tia_probe" in cells["rx_core"]["body"]
    assert "xreplica rep_in rep_out vg vdda vss tia" in cells["rx_core"]["body"]
    body = cells["tia_probe"]["body"]
    assert "XRF loop_fb in vss rppd w=2u l=26u b=0" in body
    assert "XMF in vg loop_fb vss sg13_lv_nmos w=3u l=0.13u ng=2" in body
    assert "vloop_probe loop_fb out dc 0 ac {loop_vac}" in body
    assert subckts["tia"]["body"] == cells["tia"]["body"]


def test_hierarchical_replica_is_found_by_its_input(tmp_path):
    cells, prefix, output, _ = loop.break_stage(subckts_from(tmp_path, HIERARCHICAL), "rep_in")
    assert prefix == "xrx.xcore.xreplica"
    assert output == "xrx.xcore.rep_out"
    assert "xreplica rep_in rep_out vg vdda vss tia_probe" in cells["rx_core"]["body"]


def test_flat_core_breaks_only_the_stage_on_its_input(tmp_path):
    cells, prefix, output, moved = loop.break_stage(subckts_from(tmp_path, FLAT), "pd")
    assert (prefix, output) == ("xrx.xcore", "xrx.xcore.tia_out")
    assert moved == ["C1", "X6", "X7"]
    body = cells["rx_core"]["body"]
    assert "X3 rep_out rep_in vss rppd w=2u l=26u b=0" in body
    assert "X7 pd vg loop_fb vss sg13_lv_nmos w=3u l=0.13u" in body
    assert "X9 out tia_out vss vss sg13_lv_nmos w=1u l=0.13u" in body


def test_extracted_fingers_either_way_round_stay_in_the_inverter(tmp_path):
    cells, prefix, output, moved = loop.break_stage(subckts_from(tmp_path, EXTRACTED), "pd")
    assert (prefix, output) == ("xrx.xcore", "xrx.xcore.tia_out")
    assert moved == ["C1", "X7", "X8"]
    body = cells["rx_core"]["body"]
    assert "X4 vdda pd tia_out vdda sg13_lv_pmos w=1u l=0.13u" in body
    assert "X6 tia_out pd vss vss sg13_lv_nmos w=1u l=0.13u" in body
    assert "X8 loop_fb vg pd vss sg13_lv_nmos w=1.5u l=0.13u" in body


def test_extracted_replica_is_found_by_its_input(tmp_path):
    _, _, output, moved = loop.break_stage(subckts_from(tmp_path, EXTRACTED), "rep_in")
    assert output == "xrx.xcore.rep_out"
    assert moved == ["X3"]


def test_slicer_inverters_are_not_feedback_stages(tmp_path):
    subckts = subckts_from(tmp_path, HIERARCHICAL)
    assert loop.feedback_inverters(subckts["slicer"]["body"]) == []


@pytest.mark.parametrize("text", [HIERARCHICAL.replace("XRF out in", "XRF out nowhere")
                                  .replace("XMF in vg out", "XMF nowhere vg out"),
                                  HIERARCHICAL.replace(".subckt rx_core", ".subckt rx_top")
                                  .replace(".ends rx_core", ".ends rx_top")])
def test_netlist_without_the_stage_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        loop.break_stage(subckts_from(tmp_path, text), "pd")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        loop.read_subckts(str(tmp_path / "absent.spice"))
