import json
import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ground  # noqa: E402

PH = 1e-12
CUTS = {"V1": (0.19, 0.29, 0.05), "V2": (0.19, 0.29, 0.05), "V3": (0.19, 0.29, 0.05),
        "V4": (0.19, 0.29, 0.05), "TV1": (0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 0.5)}

CELL = """* amplifier
.subckt vetal_lna rfin rfout vdd vss iref mode
xcore rfin rfout xin b1 e1 c1 c2 c3 vdd vss_core vss_stage2 vss_stage3 vss_shunt1 vss_shunt3 vss_output iref mode vetal_core
xlout rfout vss vetal_coil l=1077p
.ends vetal_lna
"""


@pytest.fixture(scope="module")
def record(cases):
    return json.loads((cases / "ground_record.json").read_text())


@pytest.fixture(scope="module")
def stack():
    # the kit is part of this machine's setup; without it the estimate cannot run
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return ground.kit_stack()[0]


def found(stage2=(9.19e-12, 1.428)):
    values = {name: {"device": name, "core": (0, 0), "stack": (0, 0), "total": (5e-12, 0.5)}
              for name in ground.NETS}
    values["vss_stage2"]["total"] = stage2
    return values


# formulas

def test_bar_inductance_matches_a_hand_value():
    # 100 um of 4 um by 0.49 um: 0.2 nH/mm x 0.1 mm x (ln(200 / 4.49) + 0.5 + 0.2235 x 0.0449)
    assert ground.bar_inductance(100, 4, 0.49) == pytest.approx(86.13e-12, rel=1e-3)


def test_a_bar_of_no_length_is_refused():
    with pytest.raises(ground.GroundError):
        ground.bar_inductance(0, 4, 0.49)


def test_cuts_fill_an_array_as_the_layout_script_draws_them():
    assert ground.cut_count(3.0, 3.0, CUTS["TV2"]) == 1
    assert ground.cut_count(6.0, 6.0, CUTS["TV2"]) == 9
    assert ground.cut_count(3.0, 3.0, CUTS["V1"]) == 36
    assert ground.cut_count(4.0, 5.0, CUTS["TV1"]) == 20
    with pytest.raises(ground.GroundError, match="fits"):
        ground.cut_count(1.0, 1.0, CUTS["TV2"])


# layer stack

def test_the_kit_stack_gives_thickness_height_and_sheet_resistance(stack):
    metals = stack["conductors"]
    assert metals["Metal2"]["thickness"] == pytest.approx(0.49)
    assert metals["TopMetal2"]["thickness"] == pytest.approx(3.0)
    assert metals["Metal1"]["sheet"] == pytest.approx(0.110)
    # four via levels and TopVia1 and TopVia2 between the bottoms of Metal2 and TopMetal2
    assert metals["TopMetal2"]["bottom"] - metals["Metal2"]["bottom"] == pytest.approx(9.23)
    assert metals["Metal2"]["bottom"] - metals["Metal1"]["bottom"] == pytest.approx(0.92)


def test_the_kit_stack_gives_each_via_its_resistance(stack):
    assert stack["vias"]["TopVia2"]["resistance"] == pytest.approx(1.1)
    assert stack["vias"]["TopVia1"]["resistance"] == pytest.approx(2.2)
    assert stack["vias"]["Via1"] == {"from": "Metal1", "to": "Metal2", "resistance": 9.0}


@pytest.mark.parametrize("text, missing", [
    ("CONDUCTOR Metal1 { WMIN=0.16 RPSQ=0.110 }\n", "thickness"),
    ("CONDUCTOR Metal1 { THICKNESS=0.42 }\n", "sheet resistance"),
    ("VIA Via1 { FROM=Metal1 TO=Metal2 AREA=0.0361 }\n", "resistance")])
def test_a_garbled_stack_is_refused(text, missing):
    with pytest.raises(ground.GroundError, match=missing):
        ground.layer_stack(text)


# bars and stacks

def test_a_bar_takes_the_resistance_of_its_metals_side_by_side(stack):
    bar = {"box": [0, 0, 40, 2], "along": "x", "metals": ["M1", "M2"], "distributed": False}
    assert ground.bar_resistance(bar, stack, CUTS) == pytest.approx(20 / (1 / 0.110 + 1 / 0.088))
    upright = dict(bar, box=[0, 0, 2, 40], along="y")
    assert ground.bar_resistance(upright, stack, CUTS) == pytest.approx(20 / (1 / 0.110 + 1 / 0.088))


def test_a_stack_takes_each_level_over_its_cuts(stack):
    # V2 to V4 with 8 by 10 cuts, TopVia1 with 4 by 5, TopVia2 with 2 by 2
    bar = {"box": [0, 0, 4, 5], "along": "z", "metals": ["M2", "TM2"], "distributed": False}
    expected = 3 * 9 / 80 + 2.2 / 20 + 1.1 / 4
    assert ground.bar_resistance(bar, stack, CUTS) == pytest.approx(expected, rel=1e-6)
    turned = dict(bar, metals=["TM2", "M2"])
    assert ground.bar_resistance(turned, stack, CUTS) == pytest.approx(expected, rel=1e-6)


def test_the_via_stack_to_the_ground_plane(stack):
    # 6 um square, 11.44 um between the centres of Metal1 and TopMetal2
    inductance, resistance = ground.via_stack("TM2", stack, CUTS)
    assert inductance == pytest.approx(ground.bar_inductance(11.44, 6, 6), rel=1e-4)
    assert inductance == pytest.approx(3.157 * PH, rel=2e-3)
    assert resistance == pytest.approx(4 * 9 / 144 + 2.2 / 36 + 1.1 / 9, rel=1e-6)
    inductance, resistance = ground.via_stack("M2", stack, CUTS)
    assert resistance == pytest.approx(9 / 144)
    assert 0 < inductance < 1 * PH
    assert ground.via_stack("M1", stack, CUTS) == (0.0, 0.0)


def test_a_distributed_bar_counts_a_third(stack, record):
    drawn = record["returns"]["vss_stage2"]
    plate = ground.bar_inductance(30, 1.5, 0.49)
    stack_bar = drawn["bars"][1]
    expected = plate / 3 + ground.bar_inductance(*ground.span(stack_bar, stack))
    inductance, resistance = ground.core_values(drawn, stack, CUTS)
    assert inductance == pytest.approx(expected, rel=1e-9)
    assert resistance == pytest.approx(0.088 * 20 / 3 + 3 * 9 / 80 + 2.2 / 20 + 1.1 / 4,
                                       rel=1e-6)


def test_each_pin_adds_its_via_stack(stack, record):
    values = ground.estimate(record, stack)
    assert list(values) == list(ground.NETS)
    down = ground.via_stack("TM2", stack, CUTS)
    stage3 = values["vss_stage3"]
    assert stage3["stack"] == pytest.approx(down)
    assert stage3["total"] == pytest.approx((stage3["core"][0] + down[0],
                                             stage3["core"][1] + down[1]))
    assert values["vss_stage3"]["core"][0] > values["vss_stage2"]["core"][0]


def test_paths_to_pieces_of_a_pin_are_in_parallel(stack, record):
    paths = record["returns"]["vss"]["paths"]
    # the rail reaches its piece on Metal2, one via level above the plane; the tie on TopMetal2
    rail = [a + b for a, b in zip(ground.core_values(paths[0], stack, CUTS),
                                  ground.via_stack("M2", stack, CUTS))]
    tie = [a + b for a, b in zip(ground.core_values(paths[1], stack, CUTS),
                                 ground.via_stack("TM2", stack, CUTS))]
    values = ground.estimate(record, stack)["vss"]
    assert values["paths"] == 2
    assert values["total"] == pytest.approx(tuple(a * b / (a + b) for a, b in zip(rail, tie)))
    twice = {"device": "two ties", "paths": [paths[1], paths[1]]}
    doubled = dict(record, returns=dict(record["returns"], vss=twice))
    assert ground.estimate(doubled, stack)["vss"]["total"] == pytest.approx(
        tuple(value / 2 for value in tie))


def test_a_record_of_another_gds_is_refused(tmp_path, cases):
    (tmp_path / "core.gds").write_bytes(b"another drawing")
    with pytest.raises(ground.GroundError, match="make gds"):
        ground.read_record(cases / "ground_record.json", tmp_path / "core.gds")


def test_a_record_without_a_return_is_refused(tmp_path, record):
    (tmp_path / "core.gds").write_bytes(b"drawing")
    short = dict(record, gds=ground.hashlib.sha256(b"drawing").hexdigest())
    short["returns"] = {name: value for name, value in record["returns"].items()
                        if name != "vss_shunt3"}
    (tmp_path / "record.json").write_text(json.dumps(short))
    with pytest.raises(ground.GroundError, match="vss_shunt3"):
        ground.read_record(tmp_path / "record.json", tmp_path / "core.gds")


# the cell

def test_the_returns_go_before_the_end_of_the_cell():
    text = ground.write_returns(CELL, found(), "from the layout of commit abc1234")
    lines = text.splitlines()
    end = lines.index(".ends vetal_lna")
    block = lines[end - 8:end]
    assert block[0] == "* ground returns of the core's vss pins, written by scripts/ground.py " \
                       "(make returns)"
    assert block[1] == "* from the layout of commit abc1234"
    assert block[2] == "xreturn_core vss_core vss vetal_return l=5p r=0.5"
    assert block[3] == "xreturn_stage2 vss_stage2 vss vetal_return l=9.19p r=1.43"
    assert [line.split()[1] for line in block[2:]] == list(ground.NETS.values())
    assert lines[end - 9] == ""
    assert lines[:4] == CELL.splitlines()[:4]


def test_the_returns_are_replaced_in_place():
    first = ground.write_returns(CELL, found(), "from the layout of commit abc1234")
    second = ground.write_returns(first, found((12.5e-12, 0.25)), "from the layout of commit def5678")
    assert second.count("xreturn_stage2") == 1
    assert "xreturn_stage2 vss_stage2 vss vetal_return l=12.5p r=0.25" in second.splitlines()
    assert "* from the layout of commit def5678" in second.splitlines()
    assert "abc1234" not in second
    assert ground.write_returns(second, found((12.5e-12, 0.25)), "from the layout of commit "
                                "def5678") == second


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends vetal_lna\n", ""), "ends"),
    (lambda text: text.replace(" vss_shunt3 ", " vss "), "vss_shunt3"),
    (lambda text: text.replace("xcore ", "xmain "), "xcore"),
    (lambda text: text.replace(".ends", "* ground returns of the core's vss pins\n"
                                        "* ground returns of the core's vss pins\n.ends"),
     "two blocks")])
def test_a_cell_that_cannot_take_the_returns_is_refused(change, message):
    with pytest.raises(ground.GroundError, match=message):
        ground.write_returns(change(CELL), found(), "from the layout of commit abc1234")


def test_the_return_cell_in_ngspice_is_its_inductance_and_resistance(tmp_path, root, run_ngspice):
    deck = [
        "ground return",
        f".include {root / 'cells' / 'vetal_return.spice'}",
        "xreturn a 0 vetal_return l=12.5p r=0.75",
        "iin 0 a dc 0 ac 1",
        ".control", "set num_threads=1",
        "ac lin 1 1e6 1e6", "print real(v(a)) > low.txt",
        "ac lin 1 60e9 60e9", "print imag(v(a)) > high.txt",
        ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", tmp_path)

    def printed(name):
        return float((tmp_path / name).read_text().split("=")[1])

    assert printed("low.txt") == pytest.approx(0.75, rel=1e-6)
    assert printed("high.txt") == pytest.approx(2 * math.pi * 60e9 * 12.5e-12, rel=1e-6)
