import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            parameters = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = found.get(tuple(words[1:5]), []) + [parameters]
    return found


def merged(name):
    return merge_fingers.merge((CASES / name).read_text())


def test_fingers_on_the_same_nets_become_copies():
    found = devices(merged("fingers_two_devices.spice"))
    joined = found[("a", "g1", "b", "vss")]
    assert len(joined) == 1
    assert joined[0]["m"] == "5"
    assert joined[0]["w"] == "20u" and joined[0]["l"] == "0.45u"
    assert joined[0].get("ng", "1") == "1"


def test_end_fingers_join_with_the_mean_diffusion():
    # three inner fingers of 3.8p a side and two end fingers of 6.8p on a: a's side is their mean, b's stays
    joined = devices(merged("fingers_two_devices.spice"))[("a", "g1", "b", "vss")][0]
    assert float(joined["ad"]) == pytest.approx(5.0e-12, rel=1e-6)
    assert float(joined["pd"]) == pytest.approx(28.5e-6, rel=1e-6)
    assert float(joined["as"]) == pytest.approx(3.8e-12, rel=1e-6)
    assert float(joined["ps"]) == pytest.approx(20.38e-6, rel=1e-6)


def test_swapped_finger_keeps_its_own_sides():
    # X3 is X4 turned round, so both end fingers have their wide side on a; read unturned, each side would be 4.4p
    text = (".subckt toy a b vss\n"
            "X3 b g1 a vss sg13_hv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0\n"
            "X4 a g1 b vss sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0\n"
            ".ends toy\n")
    joined = devices(merge_fingers.merge(text))[("a", "g1", "b", "vss")]
    assert len(joined) == 1 and joined[0]["m"] == "2"
    assert float(joined[0]["ad"]) == pytest.approx(6.8e-12) and float(joined[0]["pd"]) == pytest.approx(40.68e-6)
    assert float(joined[0]["as"]) == pytest.approx(3.8e-12) and float(joined[0]["ps"]) == pytest.approx(20.38e-6)


def test_different_width_is_not_merged():
    found = devices(merged("fingers_two_devices.spice"))
    widths = sorted((parameters["w"], parameters["m"]) for parameters in found[("c", "g2", "vss", "vss")])
    assert widths == [("10.1u", "1"), ("10u", "2")]


def test_every_capacitor_is_kept():
    text = merged("fingers_two_devices.spice")
    assert [line for line in text.splitlines() if line.startswith("C")] == [
        "Cw0 a b 6.4e-14", "Cw1 a vss 1.6e-14", "Cw2 g1 vss 4.7e-14"]
    assert text.splitlines()[0] == ".subckt toy a b c vss"
    assert text.splitlines()[-1] == ".ends toy"


def test_finger_count_is_kept():
    found = devices(merged("fingers_two_devices.spice"))
    total = sum(int(parameters["m"]) for group in found.values() for parameters in group)
    assert total == 8


def test_finger_without_area_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="no diffusion"):
        merged("fingers_no_area.spice")


def test_unread_line_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="can't read"):
        merged("fingers_garbled.spice")


def test_many_fingers_in_one_instance_are_refused():
    text = ".subckt toy a b vss\nX0 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=20u l=0.45u ng=4\n.ends toy\n"
    with pytest.raises(merge_fingers.MergeError, match="single finger"):
        merge_fingers.merge(text)


def test_command_exits_non_zero(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers_garbled.spice"), str(output)]) != 0
    assert merge_fingers.main([str(CASES / "fingers_no_area.spice"), str(output)]) != 0
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(output)]) != 0
    assert not output.exists()
    assert merge_fingers.main([str(CASES / "fingers_two_devices.spice"), str(output)]) == 0
    assert output.exists()


def test_other_devices_pass_unchanged():
    text = (".subckt toy a b vss\n"
            "X0 a g b vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0\n"
            "X1 a g b vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0\n"
            "X2 a b vss rppd l=1.27u w=4.7u b=0\n"
            "X3 a vss cap_cmim l=75u w=75u\n"
            "Rfloat0 b 0 1e15\n"
            ".ends toy\n")
    lines = merge_fingers.merge(text).splitlines()
    assert "X2 a b vss rppd l=1.27u w=4.7u b=0" in lines
    assert "X3 a vss cap_cmim l=75u w=75u" in lines
    assert "Rfloat0 b 0 1e15" in lines
    assert [line for line in lines if "sg13_hv_nmos" in line] == [
        "X0 a g b vss sg13_hv_nmos ad=3.8e-12 pd=2.038e-05 as=3.8e-12 ps=2.038e-05 w=20u l=0.45u pre_layout=0 m=2"]
