import math
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

RANGE = "signoff/vetal_range.toml"

# the specification's limits and the project's own rows, held at every crossing
ROWS = {
    "gain_hg": ("sparam.gain_hg_db", 14, None),
    "nf_hg": ("noise.nf_hg_db", None, 6),
    "s11_hg": ("sparam.s11_hg_db", None, -8),
    "s11_lg": ("sparam.s11_lg_db", None, -8),
    "gain_step": ("sparam.gain_step_db", 6, 10),
    "mu_hg": ("sparam.mu_hg", 1.001, None),
    "mu_lg": ("sparam.mu_lg", 1.001, None),
    "kick_hg": ("sparam.ring_decay_hg", None, 0.01),
    "kick_lg": ("sparam.ring_decay_lg", None, 0.01),
    "s11_below_hg": ("sparam.s11_max_below_hg", None, 0.98),
    "s11_below_lg": ("sparam.s11_max_below_lg", None, 0.98),
}


def read(root, path):
    with open(root / path, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def configs(root):
    signoff = read(root, crossings.CONFIG)
    included = read(root, signoff["include"])
    return read(root, RANGE), signoff, included


def test_corners_are_the_crossings(configs):
    corners = {corner["name"]: corner for corner in configs[0]["corner"]}
    assert list(corners) == [crossing["name"] for crossing in crossings.CROSSINGS]
    for crossing in crossings.CROSSINGS:
        corner = corners[crossing["name"]]
        assert corner["process"] == crossing["process"]
        assert corner["hbt"] == crossing["hbt"]
        assert corner["res"] == corner["cap"] == crossing["passives"]
        assert math.isclose(corner["vdd"], crossing["vdd"])
        assert math.isclose(corner["temp"], crossing["temp"])
        assert corner["params"]["iref"] == pytest.approx(
            crossings.reference_current(crossing["temp"]), rel=1e-5)


def test_reference_current_is_ptat():
    assert crossings.reference_current(27) == pytest.approx(1.0e-4, rel=1e-9)
    assert crossings.reference_current(105) == pytest.approx(1.25987e-4, rel=1e-5)
    assert crossings.reference_current(-40) == pytest.approx(7.76778e-5, rel=1e-5)


def test_no_crossing_repeats_a_signoff_corner(configs):
    crossings.check_corners(configs[2]["corner"])


def test_rows_at_every_crossing(configs):
    rows = {row["name"]: row for row in configs[0]["spec"]}
    assert set(rows) == set(ROWS)
    for name, (figure, minimum, maximum) in ROWS.items():
        row = rows[name]
        assert (row["figure"], row.get("min"), row.get("max")) == (figure, minimum, maximum), name
        assert "corners" not in row and "samples" not in row and not row.get("stretch"), name


def test_rows_as_the_signoff_configurations_write_them(configs):
    _, signoff, included = configs
    elsewhere = {row["name"]: row for row in signoff["spec"] + included["spec"]}
    for row in configs[0]["spec"]:
        other = elsewhere[row["name"]]
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == other.get(key), (row["name"], key)


def test_same_netlist_and_benches_as_signoff(configs):
    crossing, signoff, included = configs
    assert crossing["library"] == signoff["library"]
    assert (crossing["kind"], crossing["kit"]) == (included["kind"], included["kit"])
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    assert [bench["name"] for bench in crossing["bench"]] == ["sparam", "noise"]
    for bench in crossing["bench"]:
        assert bench == benches[bench["name"]]


def test_includes_no_limits_file(configs):
    assert "include" not in configs[0]
