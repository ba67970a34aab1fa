import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import lowgain_whatif  # noqa: E402
from vetal import MeasurementError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lowgain_core.spice"
VALUES = {"rsh1": 130.0, "cs1": 96.0, "w1": 12.0, "rsh3": 195.0, "cs3": 150.0}


def edited(**changes):
    settings = {"ref1_fingers": 2, "c23_scale": 4.0, "sink_fingers": 3} | changes
    return lowgain_whatif.edited_core(CASE.read_text(), VALUES, **settings)


def test_slope_resistor_and_spare_fingers_leave():
    text = edited()
    assert "ref1 vss vss rppd" not in text
    assert len(re.findall(r"\bref1 iref vdd|vdd iref ref1", text)) == 2


def test_c3_shunt_and_tap_take_their_sizes():
    text = edited()
    assert re.search(r"xswitch_s vss vss rppd l=3\.000u w=4u", text)
    assert re.search(r"c3 xswitch_d cap_cmim l=10\.000u w=10\.000u", text)
    # four times the area doubles the side
    assert re.search(r"c2 b3 cap_cmim l=13\.670u w=13\.670u", text)
    assert "c1 b2 cap_cmim l=10.11u w=10.11u" in text


def test_c1_shunt_and_sink_fingers_are_added():
    text = edited()
    assert re.search(r"^xs1cs c1 s1d cap_cmim w=8\.000u l=8\.000u$", text, re.M)
    assert re.search(r"^xs1rsh s1s vss vss rppd w=4u l=2\.000u$", text, re.M)
    assert len(re.findall(r"xbias_sink xbias_sinkgate vss vss sg13_lv_nmos", text)) == 3
    assert text.rstrip().endswith(".ends vetal_core")


def test_more_fingers_than_drawn_fails():
    with pytest.raises(MeasurementError):
        edited(ref1_fingers=4)


def test_a_narrower_sink_fails():
    with pytest.raises(MeasurementError):
        edited(sink_fingers=0)


def test_a_core_without_its_tap_fails():
    text = CASE.read_text().replace("X7 c2 b3", "X7 c2 b4")
    with pytest.raises(MeasurementError):
        lowgain_whatif.edited_core(text, VALUES, 2, 1.0, 1)
