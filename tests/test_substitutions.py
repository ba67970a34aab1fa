import sys

import pytest

from vetal import MeasurementError


@pytest.fixture(scope="module")
def substitutions(root):
    sys.path.insert(0, str(root / "scripts"))
    import substitutions
    return substitutions


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XR" or
            line.startswith("rsubstitute")}


def test_linear_switch_replaces_every_switch_finger(substitutions, cases):
    text = substitutions.linear_switch((cases / "core_substitutions.spice").read_text())
    kept = instances(text)
    assert "X28" not in kept and "X34" not in kept
    assert kept["rsubstitute"].split()[1:] == ["xswitch_d", "xswitch_s", "28"]
    assert "X52" in kept and "X0" in kept


def test_halved_reference_keeps_half_of_the_stage_2_fingers(substitutions, cases):
    text, before, after = substitutions.halved_reference(
        (cases / "core_substitutions.spice").read_text())
    kept = instances(text)
    assert (before, after) == (58, 29)
    assert kept["X0"].endswith(" m=28")
    assert kept["X23"].endswith(" m=1")
    assert kept["X1"].endswith(" m=56")  # stage-3 reference untouched


def test_an_odd_finger_count_is_refused(substitutions, cases):
    text = (cases / "core_substitutions.spice").read_text().replace("m=56\nX1", "m=55\nX1")
    with pytest.raises(MeasurementError, match="55 fingers cannot be halved"):
        substitutions.halved_reference(text)


def test_a_core_without_the_switch_is_refused(substitutions, cases):
    text = (cases / "core_flat.spice").read_text()
    with pytest.raises(MeasurementError, match="no sg13_lv_nmos"):
        substitutions.linear_switch(text)
