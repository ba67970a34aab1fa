import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

CROSSING = "ss_cold_1v26"


@pytest.fixture(scope="module")
def config(root):
    return crossings.load_config("tests/cases/crossings.toml", root=root)


def verdicts(config, figures):
    results = {(CROSSING, bench): {"figures": figures.get(bench, {})}
               for bench in ("sparam", "function")}
    entries = crossings.entries_for({"name": CROSSING}, results, ["sparam", "function"],
                                    config["rows"])
    return {(entry["figure"], entry["row"]): entry["verdict"] for entry in entries}


def printed(**values):
    return {name: (f"{value:g}", value) for name, value in values.items()}


# met or missed

def test_inside_the_bounds_is_met():
    assert crossings.judge(8.0, 6, 10) == "met"
    assert crossings.judge(15.0, minimum=14) == "met"
    assert crossings.judge(-9.0, maximum=-8) == "met"


def test_above_max_is_missed():
    assert crossings.judge(10.01, 6, 10) == "missed"
    assert crossings.judge(-7.99, maximum=-8) == "missed"


def test_below_min_is_missed():
    assert crossings.judge(5.99, 6, 10) == "missed"
    assert crossings.judge(13.9, minimum=14) == "missed"


def test_both_bounds_are_met():
    assert crossings.judge(6.0, 6, 10) == "met"
    assert crossings.judge(10.0, 6, 10) == "met"


def test_missing_figure_is_missed():
    assert crossings.judge(None, 6, 10) == "missed"
    assert crossings.judge(math.nan, 6, 10) == "missed"
    assert crossings.judge(math.inf, maximum=10) == "missed"


# rows at a crossing

def test_rows_come_from_every_included_file(config):
    assert [row["name"] for row in config["rows"]] == ["gain", "step", "power", "gain_mismatch",
                                                       "kick"]
    assert [bench["name"] for bench in config["benches"]] == ["sparam", "function"]


def test_typical_and_mismatch_rows_do_not_apply(config):
    rows = {row["name"]: row for row in config["rows"]}
    assert crossings.applies(rows["power"], CROSSING) == "only at tt"
    assert crossings.applies(rows["power"], "tt") is None
    assert crossings.applies(rows["gain_mismatch"], CROSSING) == "mismatch samples"
    assert crossings.applies(rows["gain"], CROSSING) is None


def test_every_row_judged_from_printed_figures(config):
    figures = {"sparam": printed(gain_hg_db=13.5, gain_step_db=7.0, ring_decay_hg=0.002),
               "function": printed(power_hg_mw=30.0, q1_ma=3.2)}
    result = verdicts(config, figures)
    assert result[("gain_hg_db", "gain")] == "missed"
    assert result[("gain_step_db", "step")] == "met"
    assert result[("ring_decay_hg", "kick")] == "met"
    assert result[("power_hg_mw", "power")] == "not applicable (only at tt)"
    assert result[("q1_ma", "")] == "no row"


def test_row_without_its_figure_is_missed(config):
    figures = {"sparam": printed(gain_hg_db=20.0, ring_decay_hg=0.002)}
    result = verdicts(config, figures)
    assert result[("gain_step_db", "step")] == "missed"
    assert result[("gain_hg_db", "gain")] == "met"


# signoff sim output

def test_figures_are_read_as_printed():
    text = ("noise ss_cold_1v26: nf_hg_db=3.9046\n"
            "row nf_hg, met on the schematic: 3.904577 dB (at most 6) at ss_cold_1v26\n"
            "Not a sign-off. Schematic of vetal_core; runs in build/signoff/x.sim.noise/spec\n")
    figures, netlist, folder = crossings.parse_output(text, "noise", CROSSING)
    assert figures == {"nf_hg_db": ("3.9046", 3.9046)}
    assert netlist == "schematic"
    assert folder == Path("build/signoff/x.sim.noise/spec/noise") / CROSSING


def test_extracted_runs_are_read_as_printed():
    text = ("noise ss_cold_1v26: nf_hg_db=4.1\n"
            "Not a sign-off. Configured netlists; runs in build/signoff/x.sim.noise/spec\n")
    figures, netlist, folder = crossings.parse_output(text, "noise", CROSSING)
    assert figures == {"nf_hg_db": ("4.1", 4.1)}
    assert netlist == "configured netlists"
    assert folder == Path("build/signoff/x.sim.noise/spec/noise") / CROSSING


def test_failed_run_cannot_be_read():
    text = ("noise ss_cold_1v26: ngspice: Error: RHS \"v(x)\" invalid; see run.log\n"
            "Not a sign-off. Schematic of vetal_core; runs in build/signoff/x.sim.noise/spec\n")
    with pytest.raises(crossings.CrossingError, match="ngspice: Error"):
        crossings.parse_output(text, "noise", CROSSING)


def test_no_figures_cannot_be_read():
    text = "Not a sign-off. Schematic of vetal_core; runs in build/signoff/x.sim.noise/spec\n"
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse_output(text, "noise", CROSSING)
