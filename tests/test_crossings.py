import math
import re
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

CROSSING = "ss_cold_1v26"
NAMES = [crossing["name"] for crossing in crossings.CROSSINGS]


@pytest.fixture(scope="module")
def config(root):
    return crossings.load_config("tests/cases/crossings.toml", root=root)


def entries(config, figures, failed=()):
    results = {}
    for bench in ("model", "function"):
        if bench in failed:
            results[(CROSSING, bench)] = {"error": "failed"}
        else:
            results[(CROSSING, bench)] = {"figures": figures.get(bench, {})}
    return crossings.entries_for({"name": CROSSING}, results, ["model", "function"],
                                 config["rows"])


def verdicts(config, figures, failed=()):
    return {(entry["figure"], entry["row"]): entry["verdict"]
            for entry in entries(config, figures, failed)}


def printed(**values):
    return {name: (f"{value:g}", value) for name, value in values.items()}


# met or missed

def test_inside_the_bounds_is_met():
    assert crossings.judge(8.0, 6, 10) == "met"
    assert crossings.judge(-19.9, minimum=-20) == "met"
    assert crossings.judge(0.5, maximum=1) == "met"


def test_above_max_is_missed():
    assert crossings.judge(10.01, 6, 10) == "missed"
    assert crossings.judge(1.01, maximum=1) == "missed"


def test_below_min_is_missed():
    assert crossings.judge(5.99, 6, 10) == "missed"
    assert crossings.judge(-20.1, minimum=-20) == "missed"
    # a swapped sign is far below the limit
    assert crossings.judge(-40.0, minimum=-20) == "missed"


def test_both_bounds_are_met():
    assert crossings.judge(6.0, 6, 10) == "met"
    assert crossings.judge(10.0, 6, 10) == "met"


def test_missing_figure_is_missed():
    assert crossings.judge(None, 6, 10) == "missed"
    assert crossings.judge(math.nan, 6, 10) == "missed"
    assert crossings.judge(math.inf, maximum=10) == "missed"


# rows at a crossing

def test_rows_come_from_every_included_file(config):
    assert [row["name"] for row in config["rows"]] == [
        "gain", "s11_stretch", "power", "gain_mismatch", "model_p1db", "p1db", "held", "band",
        "headroom"]
    assert [bench["name"] for bench in config["benches"]] == ["sparam", "function", "model"]


def test_rows_limited_to_other_corners_do_not_apply(config):
    rows = {row["name"]: row for row in config["rows"]}
    assert crossings.applies(rows["power"], CROSSING) == "only at tt"
    assert crossings.applies(rows["power"], "tt") is None
    assert crossings.applies(rows["held"], CROSSING) == "only at tt, ss_hot"
    assert crossings.applies(rows["gain_mismatch"], CROSSING) == "mismatch samples"
    assert crossings.applies(rows["p1db"], CROSSING) is None


def test_every_row_judged_from_printed_figures(config):
    figures = {"model": printed(transistor_p1db_lg_dbm=-20.5, p1db_lg_dbm=-19.5,
                                band_error_hg_db=0.03, transistor_minutes=1.4),
               "function": printed(power_hg_mw=30.0, pmos_headroom_v=0.156)}
    result = verdicts(config, figures)
    assert result[("transistor_p1db_lg_dbm", "p1db")] == "missed"
    assert result[("p1db_lg_dbm", "model_p1db")] == "met"
    assert result[("p1db_lg_dbm", "held")] == "not applicable (only at tt, ss_hot)"
    assert result[("band_error_hg_db", "band")] == "met"
    assert result[("power_hg_mw", "power")] == "not applicable (only at tt)"
    assert result[("pmos_headroom_v", "headroom")] == "met"
    assert result[("transistor_minutes", "")] == "no row"
    # rows of testbenches that do not run here are left to the range configuration
    assert not any(row == "gain" for _, row in result)


def test_the_other_order_of_the_two_p1db_figures(config):
    figures = {"model": printed(transistor_p1db_lg_dbm=-19.5, p1db_lg_dbm=-20.5,
                                band_error_hg_db=1.5),
               "function": printed(pmos_headroom_v=0.04)}
    result = verdicts(config, figures)
    assert result[("transistor_p1db_lg_dbm", "p1db")] == "met"
    assert result[("p1db_lg_dbm", "model_p1db")] == "missed"
    assert result[("band_error_hg_db", "band")] == "missed"
    assert result[("pmos_headroom_v", "headroom")] == "missed"


def test_row_without_its_figure_is_not_measured(config):
    figures = {"model": printed(p1db_lg_dbm=-19.0, band_error_hg_db=0.03),
               "function": printed(pmos_headroom_v=0.156)}
    result = verdicts(config, figures)
    assert result[("transistor_p1db_lg_dbm", "p1db")] == "not measured (not printed)"
    assert result[("p1db_lg_dbm", "model_p1db")] == "met"


def test_rows_of_a_failed_run_are_not_measured(config):
    figures = {"function": printed(pmos_headroom_v=0.156)}
    found = entries(config, figures, failed=("model",))
    model = [entry for entry in found if entry["bench"] == "model"]
    assert {entry["row"] for entry in model} == {"model_p1db", "p1db", "held", "band"}
    for entry in model:
        assert "met" not in entry["verdict"].split()
        assert entry["printed"] == "not measured"
    result = {(entry["figure"], entry["row"]): entry["verdict"] for entry in found}
    assert result[("transistor_p1db_lg_dbm", "p1db")] == "not measured (run failed)"
    assert result[("pmos_headroom_v", "headroom")] == "met"


def test_rows_that_no_run_judges_at_the_crossings(root, config):
    range_rows = crossings.load_config("tests/cases/crossings_range.toml", root=root)["rows"]
    unjudged = crossings.unjudged_rows(config["rows"], range_rows, ["model", "function"])
    assert [row["name"] for row in unjudged] == ["s11_stretch"]
    # a range row with another limit does not hold the same row
    looser = [dict(range_rows[0], min=13)]
    unjudged = crossings.unjudged_rows(config["rows"], looser, ["model", "function"])
    assert [row["name"] for row in unjudged] == ["gain", "s11_stretch"]


# signoff sim output

def test_figures_are_read_as_printed():
    text = ("model ss_cold_1v26: p1db_lg_dbm=-19.52, transistor_p1db_lg_dbm=-19.5\n"
            "row p1db_lg, met: -19.5 dBm (at least -20) at ss_cold_1v26\n"
            "Not a sign-off. Schematic of vetal_core; runs in build/signoff/x.sim.model/spec\n")
    figures, netlist, folder = crossings.parse_output(text, "model", CROSSING)
    assert figures == {"p1db_lg_dbm": ("-19.52", -19.52),
                       "transistor_p1db_lg_dbm": ("-19.5", -19.5)}
    assert netlist == "schematic"
    assert folder == Path("build/signoff/x.sim.model/spec/model") / CROSSING


def test_extracted_runs_are_read_as_printed():
    text = ("function ss_cold_1v26: pmos_headroom_v=0.2\n"
            "Not a sign-off. Configured netlists; runs in build/signoff/x.sim.function/spec\n")
    figures, netlist, folder = crossings.parse_output(text, "function", CROSSING)
    assert figures == {"pmos_headroom_v": ("0.2", 0.2)}
    assert netlist == "configured netlists"
    assert folder == Path("build/signoff/x.sim.function/spec/function") / CROSSING


@pytest.mark.parametrize("line", [
    "model ss_cold_1v26: model: ngspice stopped, timestep too small",
    "model ss_cold_1v26: p1db_lg_dbm=-19.5, transistor_p1db_lg_dbm=-19.5.3",
    "model ss_cold_1v26: p1db_lg_dbm=-19.5, transistor_p1db_lg_dbm -19.5",
    "model ss_cold_1v26: p1db_lg_dbm=nan",
    "model ss_cold_1v26: p1db_lg_dbm=",
])
def test_garbled_line_cannot_be_read(line):
    text = line + "\nNot a sign-off. Configured netlists; runs in build/x/spec\n"
    with pytest.raises(crossings.CrossingError, match="model at ss_cold_1v26"):
        crossings.parse_output(text, "model", CROSSING)


def test_figure_printed_twice_cannot_be_read():
    text = ("model ss_cold_1v26: p1db_lg_dbm=-19.5, p1db_lg_dbm=-25\n"
            "Not a sign-off. Configured netlists; runs in build/x/spec\n")
    with pytest.raises(crossings.CrossingError, match="p1db_lg_dbm twice"):
        crossings.parse_output(text, "model", CROSSING)


def test_no_figures_cannot_be_read():
    text = "Not a sign-off. Configured netlists; runs in build/x/spec\n"
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.parse_output(text, "model", CROSSING)


def test_output_without_its_netlist_cannot_be_read():
    with pytest.raises(crossings.CrossingError, match="which netlist"):
        crossings.parse_output("model ss_cold_1v26: p1db_lg_dbm=-19.5\n", "model", CROSSING)


# a whole run against a stand-in for signoff

LOW_P1DB = {"ss_cold_1v26": -20.3}
LOW_GAIN = {"ss_rcbcs_cold": 13.9}
FAILED = "ff_rcwcs_hot"
GARBLED = "ff_hot_1v14"


class StandIn:
    """Answers signoff validate and signoff sim from the cases, and counts the ngspice
    processes that would be running."""

    def __init__(self, cases):
        self.cases = cases
        self.lock = threading.Lock()
        self.busy = 0
        self.most = 0
        self.commands = []

    def __call__(self, command, timeout):
        if command[1] == "validate":
            return "", "", 0
        bench, corner, out = command[3], command[5], Path(command[9])
        weight = crossings.BENCH_PROCESSES.get(bench, 1)
        with self.lock:
            self.commands.append(command)
            self.busy += weight
            self.most = max(self.most, self.busy)
        try:
            return self.answer(bench, corner, out)
        finally:
            with self.lock:
                self.busy -= weight

    def answer(self, bench, corner, out):
        if bench == "model" and corner == FAILED:
            return "", "signoff: model at ff_rcwcs_hot: the command was killed\n", 2
        (out / "spec" / bench / corner).mkdir(parents=True)
        folder = out / "spec"
        if bench == "model" and corner == GARBLED:
            text = (self.cases / "crossings_failed.out").read_text()
            return text.format(corner=corner, folder=folder), "", 1
        if bench == "model":
            p1db = LOW_P1DB.get(corner, -19.4)
            text = (self.cases / "crossings_model.out").read_text().format(
                corner=corner, folder=folder, p1db=p1db, model_p1db=round(p1db + 0.01, 2),
                margin=round(p1db + 21.5, 2))
        else:
            text = (self.cases / "crossings_function.out").read_text().format(
                corner=corner, folder=folder, gain=LOW_GAIN.get(corner, 17.0))
        return text, "", 0


@pytest.fixture(scope="module")
def whole(tmp_path_factory, cases):
    folder = tmp_path_factory.mktemp("crossings")
    stand_in = StandIn(cases)
    outcome = crossings.run(folder / "build", folder / "crossings.rst", processes=3,
                            runner=stand_in)
    return outcome, (folder / "crossings.rst").read_text(), stand_in


def section(page, name):
    match = re.search(rf"(?ms)^{name}, .*?\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", page)
    assert match, f"no section for {name}"
    return match[1]


def test_only_the_model_and_function_testbenches_run(whole):
    _, _, stand_in = whole
    runs = sorted((command[3], command[5]) for command in stand_in.commands)
    assert runs == sorted((bench, name) for name in NAMES for bench in ("model", "function"))
    for command in stand_in.commands:
        assert command[6:8] == ["--samples", "0"]


def test_no_more_ngspice_processes_than_asked(whole):
    _, _, stand_in = whole
    assert 2 <= stand_in.most <= 3


def test_one_processor_is_too_few_for_the_model_testbench(tmp_path):
    with pytest.raises(crossings.CrossingError, match="at least 2"):
        crossings.run(tmp_path / "build", tmp_path / "page.rst", processes=1,
                      runner=StandIn(None))


def test_page_is_generated_and_names_its_commit(whole):
    _, page, _ = whole
    assert page.startswith(".. generated by scripts/crossings.py")
    assert re.search(r"cells and layout script of commit [0-9a-f]{7}", page)
    assert "sparam and noise testbenches at these crossings through signoff/vetal_range.toml" \
        in page


def test_missed_rows_are_listed(whole):
    outcome, page, _ = whole
    missed = {(name, entry["row"]) for name, entry in outcome["missed"]}
    assert missed == {("ss_cold_1v26", "p1db_lg"), ("ss_cold_1v26", "model_p1db_lg"),
                      ("ss_rcbcs_cold", "function")}
    summary = page.split("Summary\n-------")[1].split("Method\n------")[0]
    assert re.search(r"(?m)^ss_cold_1v26 +p1db_lg +model\.transistor_p1db_lg_dbm +-20\.3 dBm "
                     r"+at least -20$", summary)
    assert re.search(r"(?m)^ss_rcbcs_cold +function +function\.gain_hg_db +13\.9 dB", summary)


def test_failed_and_garbled_runs_are_not_measured(whole):
    outcome, page, _ = whole
    unmeasured = {(name, entry["row"]) for name, entry in outcome["unmeasured"]}
    for name in (FAILED, GARBLED):
        assert (name, "p1db_lg") in unmeasured
        assert (name, "model_p1db_lg") in unmeasured
        text = section(page, name)
        assert re.search(r"(?m)^model +failed, see ", text)
        for line in text.splitlines():
            if line.startswith("model "):
                assert not line.rstrip().endswith(" met")
        assert re.search(r"(?m)^model +transistor_p1db_lg_dbm +not measured .* not measured "
                         r"\(run failed\)$", text)
    assert len(outcome["errors"]) == 2
    assert any("exit code 2" in error for error in outcome["errors"])
    assert any("timestep too small" in error for error in outcome["errors"])
    summary = page.split("Summary\n-------")[1].split("Method\n------")[0]
    assert re.search(rf"(?m)^{FAILED} +p1db_lg +model\.transistor_p1db_lg_dbm +run failed$",
                     summary)
    assert "These runs failed" in summary
    overview = re.search(rf"(?m)^{FAILED} .*$", summary)[0]
    assert overview.split()[1:3] == ["not", "measured"]


def test_measured_crossings_are_met(whole):
    _, page, _ = whole
    text = section(page, "ff_rcwcs")
    assert re.search(r"(?m)^model +transistor_p1db_lg_dbm +-19\.4 +dBm +p1db_lg +at least -20 "
                     r"+met$", text)
    assert re.search(r"(?m)^model +p1db_lg_dbm +-19\.39 +dBm +model_p1db_lg_held .*"
                     r"not applicable \(only at tt, ss_hot, ss_cold\)$", text)
    assert re.search(r"(?m)^function +pmos_headroom_v +0\.156 +V +pmos_headroom .* met$", text)


def test_rows_left_to_no_run_are_named(whole):
    outcome, page, _ = whole
    names = {row["name"] for row in outcome["unjudged"]}
    assert names == {"s11_hg_stretch", "s11_lg_stretch"}
    assert "No run at the crossings judges these rows of signoff/vetal.toml" in page
