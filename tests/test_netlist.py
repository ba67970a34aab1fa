"""Joining the parallel fingers of an extracted netlist: which fingers join, and that the
joined netlist draws the same currents in the kit's PSP model."""
import os
import re
from pathlib import Path

import pytest

from vetal import MeasurementError
from vetal.netlist import inlined, join_parallel, joined_netlist

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_join_by_nets_shape_and_junction_areas(cases):
    text, before, after = join_parallel((cases / "mirror_fingers.spice").read_text())
    assert (before, after) == (7, 4)
    kept = instances(text)
    assert set(kept) == {"X0", "X1", "X3", "X4", "X7"}
    assert kept["X0"].endswith(" m=1")
    assert kept["X1"].endswith(" m=2")  # X2 is X1 drawn the other way round
    assert kept["X3"].endswith(" m=1")  # other drain and source areas
    assert kept["X4"].endswith(" m=3")  # X6 came over a continuation line
    assert "m=" not in kept["X7"]  # bipolar instances are not touched


def test_a_finger_that_already_has_a_multiplier_is_refused(cases):
    text = (cases / "mirror_fingers.spice").read_text().replace("w=30u l=0.25u\nX1",
                                                                "w=30u l=0.25u m=2\nX1")
    with pytest.raises(MeasurementError, match="X0 already carries m=2"):
        join_parallel(text)


def test_a_garbled_parameter_list_is_refused(cases):
    text = (cases / "mirror_fingers.spice").read_text().replace("ps=30.38u w=30u l=0.25u\nX4",
                                                                "ps=30.38u w=30u 0.25u\nX4")
    with pytest.raises(MeasurementError, match="unexpected token"):
        join_parallel(text)


def test_a_mismatch_header_keeps_every_finger(tmp_path, cases):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt_mismatch\n")
    path, before, after = joined_netlist(header, cases / "mirror_fingers.spice", tmp_path / "j")
    assert path == cases / "mirror_fingers.spice"
    assert before == after == 7
    assert not (tmp_path / "j").exists()


def test_fingers_join_through_an_included_netlist(tmp_path, cases):
    # signoff hands a command bench a netlist that the configuration names as an include
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* The cells of bench model\n.include "{cases / "mirror_fingers.spice"}"\n')
    path, before, after = joined_netlist(header, cells, tmp_path / "j")
    assert (before, after) == (7, 4)
    assert ".include" not in path.read_text()


def test_an_include_that_does_not_resolve_stays(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".include vetal_stage.spice\nX0 a b c d sg13_lv_nmos w=1u l=1u\n")
    assert inlined(cells) == cells.read_text()


def mirror_deck(netlist):
    """The mirror at tt with 100 uA into its diode and its outputs held at 0.6 V; the DC
    currents and the output admittance at 10 GHz."""
    return "\n".join([
        "* mirror fingers, joined or not",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/models/cornerHBT.lib hbt_typ",
        f".include {netlist}",
        "xm iref out1 out2 vdd mirror",
        "vdd vdd 0 dc 1.2",
        "iref iref 0 dc 100u",
        "v1 out1 0 dc 0.6 ac 1",
        "v2 out2 0 dc 0.6",
        ".control",
        f"pre_osdi {KIT}/osdi/psp103.osdi",
        "op",
        "print i(v1) i(v2) v(iref)",
        "ac lin 1 10g 10g",
        "print mag(i(v1)) ph(i(v1))",
        ".endc",
        ".end",
    ]) + "\n"


def printed(log):
    return {name.lower(): float(value) for name, value in
            re.findall(r"^([\w()]+(?:\(i\(v1\)\))?)\s+=\s+(\S+)", log, re.M)}


def test_joined_fingers_draw_the_same_currents(tmp_path, cases, run_ngspice):
    if not (KIT / "osdi" / "psp103.osdi").is_file():
        pytest.fail(f"{KIT}: no ihp-sg13g2 ngspice models under PDK_ROOT")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n")
    joined, _, _ = joined_netlist(header, cases / "mirror_fingers.spice", tmp_path / "joined")
    results = {}
    for name, netlist in (("fingers", cases / "mirror_fingers.spice"), ("joined", joined)):
        folder = run_ngspice(mirror_deck(netlist), tmp_path / name)
        results[name] = printed((folder / "deck.log").read_text())
    fingers, joined = results["fingers"], results["joined"]
    assert {"i(v1)", "i(v2)", "v(iref)", "mag(i(v1))"} <= set(fingers)
    # three fingers on out1 at 100 uA a finger in the diode: about 300 uA
    assert 200e-6 < abs(fingers["i(v1)"]) < 400e-6
    for name, value in fingers.items():
        assert joined[name] == pytest.approx(value, rel=1e-6), name
