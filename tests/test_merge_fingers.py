"""Tests of the finger merge of extracted netlists"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def merged_case():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.readlines())


def test_fingers_in_both_orientations_merge():
    # check the drain and source sums follow the nets, not the order
    lines, before, after = merged_case()
    print(f"case: {before} transistors into {after}")
    assert (before, after) == (5, 3)
    nmos = [line for line in lines if line.startswith("X0 ")]
    assert len(nmos) == 1
    fields = nmos[0].split()
    assert fields[1:6] == ["out", "in", "tail", "vss", "sg13_lv_nmos"]
    values = params(nmos[0])
    assert values["w"] == "2u" and values["m"] == "2" and values["l"] == "0.5u"
    assert values["ad"] == "0.38p" and values["as"] == "0.34p"
    assert values["pd"] == "2.38u" and values["ps"] == "2.68u"
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    assert len(pmos) == 1
    values = params(pmos[0])
    assert values["w"] == "8u" and values["m"] == "2"
    assert values["ad"] == "2.12p" and values["as"] == "1.52p"
    assert values["pd"] == "12.53u" and values["ps"] == "8.38u"


def test_device_on_another_net_stays_apart():
    lines, _, _ = merged_case()
    lone = [line for line in lines if line.startswith("X4 ")]
    assert lone and lone[0].split()[1:5] == ["out", "in", "vss", "vss"]
    assert params(lone[0])["m"] == "1"


def test_resistors_and_capacitors_kept():
    lines, _, _ = merged_case()
    assert "X5 out tail rppd l=20u w=0.5u" in lines
    assert "Cw0 in out 1.5e-16" in lines


@pytest.mark.parametrize("garbled", [
    "X9 out in sg13_lv_nmos w=2u l=0.5u",
    "X9 out in tail vss sg13_lv_nmos w=2x l=0.5u",
    "X9 out in tail vss sg13_lv_nmos ad0.38p w=2u l=0.5u",
    "Q9 out in tail npn",
])
def test_garbled_line_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt amp in out tail vss\n", garbled + "\n", ".ends\n"])


def test_script_refuses_garbled_file(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X0 out in tail vss sg13_lv_nmos w=two l=0.5u\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))
