import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ground  # noqa: E402

# far above every corner of the coils' R / L, so that the currents divide by inductance, and far
# below it, so that they divide by resistance
HIGH = 1e12
LOW = 1e6


@pytest.fixture(scope="module")
def record(cases):
    return json.loads((cases / "ground_record.json").read_text())


@pytest.fixture(scope="module")
def stack():
    # the kit is part of this machine's setup; without it the estimate cannot run
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return ground.kit_stack()[0]


@pytest.fixture(scope="module")
def estimate(record, stack):
    return ground.network(record, stack)


def edited(cases, estimate):
    coils, couplings, nodes = estimate
    return ground.with_ground((cases / "core_ground.spice").read_text(), coils, couplings, nodes)


def element(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# formulas

def test_bar_inductance_matches_a_hand_value():
    # 100 um of 4 um by 0.49 um: 0.2 nH/mm x 0.1 mm x (ln(200 / 4.49) + 0.5 + 0.2235 x 0.0449)
    assert ground.bar_inductance(100, 4, 0.49) == pytest.approx(86.13e-12, rel=1e-3)


def test_two_bars_in_line_add_up_to_one():
    for first, second, width, thickness in ((20, 30, 4, 0.49), (5, 100, 1.5, 1.41)):
        gmd = 0.2235 * (width + thickness)
        mutual = ground.parallel_mutual((0, first), (first, first + second), gmd)
        parts = (ground.bar_inductance(first, width, thickness)
                 + ground.bar_inductance(second, width, thickness) + 2 * mutual)
        assert parts == pytest.approx(ground.bar_inductance(first + second, width, thickness),
                                      rel=2e-3)


def test_a_bar_of_no_length_is_refused():
    with pytest.raises(ground.GroundError):
        ground.bar_inductance(0, 4, 0.49)


def test_the_kit_stack_gives_thickness_height_and_sheet_resistance(stack):
    assert stack["Metal2"]["thickness"] == pytest.approx(0.49)
    assert stack["TopMetal2"]["thickness"] == pytest.approx(3.0)
    assert stack["Metal1"]["sheet"] == pytest.approx(0.110)
    # four via levels and TopVia1 and TopVia2 between the bottoms of Metal2 and TopMetal2
    assert stack["TopMetal2"]["bottom"] - stack["Metal2"]["bottom"] == pytest.approx(9.23)


def test_a_bar_takes_the_resistance_of_its_metals_side_by_side(stack):
    bar = {"box": [0, 0, 40, 2], "along": "x", "metals": ["M1", "M2"], "distributed": False}
    assert ground.bar_resistance(bar, stack) == pytest.approx(20 / (1 / 0.110 + 1 / 0.088))
    assert ground.bar_resistance(dict(bar, along="z", metals=["M2", "M5"]), stack) == 0
    assert ground.bar_resistance(dict(bar, metals=["GatPoly"]), stack) == 0


def test_a_record_of_another_gds_is_refused(tmp_path, cases):
    (tmp_path / "core.gds").write_bytes(b"another drawing")
    with pytest.raises(ground.GroundError, match="make gds"):
        ground.read_record(cases / "ground_record.json", tmp_path / "core.gds")


# netlist edit

def test_each_return_moves_onto_its_own_node(cases, estimate):
    text = edited(cases, estimate)
    assert element(text, "Xstage1_xq")[1:5] == ["c1", "b1", "ground_q1", "vss"]
    assert element(text, "Xstage2_xq")[1:5] == ["c2", "b2", "ground_q2", "vss"]
    assert element(text, "Xstage3_xq")[1:5] == ["c3", "b3", "ground_q3", "vss"]
    assert element(text, "X56")[1:4] == ["xswitch_s", "ground_switch", "vss"]
    assert element(text, "X139")[1:4] == ["rfout", "ground_rout", "vss"]
    assert element(text, "X110")[1:3] == ["ref1", "ground_cref1"]
    assert element(text, "X129")[1:3] == ["xswitch_g", "ground_cg"]


def test_the_references_return_beside_their_stages(cases, estimate):
    text = edited(cases, estimate)
    assert element(text, "Xbias_xq2")[1:5] == ["ref2", "xbias_b2", "ground_qref2", "vss"]
    assert element(text, "Xbias_xq3")[1:5] == ["ref3", "xbias_b3", "ground_qref3", "vss"]
    assert element(text, "Xbias_xq1")[1:5] == ["ref1", "xbias_b1", "xbias_e1", "vss"]
    assert element(text, "X99")[1:4] == ["ground_qref1", "xbias_e1", "vss"]
    assert element(text, "X44")[1:4] == ["ref1", "ground_rsref1", "vss"]


def test_other_elements_on_vss_stay(cases, estimate):
    text = edited(cases, estimate)
    assert element(text, "X13")[1:5] == ["vss", "xbias_sinkgate", "xbias_sink", "vss"]
    assert element(text, "X68")[1:4] == ["xswitch_s", "xswitch_d", "vss"]
    assert element(text, "X137")[1:4] == ["b2", "ref2", "vss"]
    assert element(text, "Cw6")[1:3] == ["b1", "vss"]


def test_coils_go_inside_the_core(cases, estimate):
    text = edited(cases, estimate)
    lines = text.splitlines()
    end = lines.index(".ends vetal_core")
    coils = [index for index, line in enumerate(lines) if line.startswith("Lground_")]
    couplings = [line.split() for line in lines if line.startswith("Kground_")]
    assert coils and max(coils) < end
    assert len(coils) == len(estimate[0])
    names = {lines[index].split()[0] for index in coils}
    for _, one, other, value in couplings:
        assert one in names and other in names
        assert 0 < float(value) < 1


def test_a_device_drawn_the_other_way_round_is_found(cases, estimate):
    text = (cases / "core_ground.spice").read_text().replace("X139 rfout vss", "X139 vss rfout")
    coils, couplings, nodes = estimate
    assert element(ground.with_ground(text, coils, couplings, nodes), "X139")[1:3] == \
        ["ground_rout", "rfout"]


def test_a_core_without_a_return_is_refused(cases, estimate):
    text = (cases / "core_ground.spice").read_text().replace("X134 ref2 vss", "X134 ref2 c2")
    with pytest.raises(ground.GroundError, match="0 elements .* cref2"):
        ground.with_ground(text, *estimate)


def test_a_return_that_matches_twice_is_refused(cases, estimate):
    text = (cases / "core_ground.spice").read_text().replace(
        "X139 rfout vss vss", "X139 rfout vss vss rppd l=0.89u w=2u b=0\nX140 rfout vss vss")
    with pytest.raises(ground.GroundError, match="2 elements .* rout"):
        ground.with_ground(text, *estimate)


def test_a_core_that_already_has_the_coils_is_refused(cases, estimate):
    with pytest.raises(ground.GroundError, match="already"):
        ground.with_ground(edited(cases, estimate), *estimate)


def test_the_coils_in_ngspice_give_the_estimate(tmp_path, cases, estimate, run_ngspice):
    coils, couplings, nodes = estimate
    text = edited(cases, estimate)
    lines = [line for line in text.splitlines() if re.match(r"^[LKR]ground_", line)]
    deck = ["coils of the ground returns", *lines, "vvss vss 0 0", "ve1 e1 0 0"]
    probes = ["q2", "q3", "switch", "cref2"]
    for name in probes:
        deck.append(f"i{name} 0 {nodes[name]} dc 0 ac 0")
    controls = []
    for name in probes:
        controls += [f"alter i{other} ac = {int(other == name)}" for other in probes]
        for label, frequency, part in (("low", LOW, "real"), ("high", HIGH, "imag")):
            controls += [f"ac lin 1 {frequency:g} {frequency:g}",
                         f"print {part}(v({nodes[name]})) > {name}_{label}.txt"]
    deck += [".control", "set num_threads=1", *controls, ".endc", ".end"]
    run_ngspice("\n".join(deck) + "\n", tmp_path)

    def printed(name, label):
        return float((tmp_path / f"{name}_{label}.txt").read_text().split("=")[1])

    for name in probes:
        inductance = ground.effective_inductance(coils, couplings, nodes[name])
        resistance = ground.effective_inductance(coils, couplings, nodes[name], resistance=True)
        assert printed(name, "high") / (2 * math.pi * HIGH) == pytest.approx(inductance, rel=2e-3)
        assert printed(name, "low") == pytest.approx(resistance, rel=1e-3)
