import json
import subprocess
import sys
import tomllib

import pytest

from vetal import MeasurementError

EXTRACTED = "* The cells of bench p1db_lg\n* vetal_core, extracted by Magic\n.subckt vetal_core a\n"


@pytest.fixture(scope="module")
def samples(root):
    sys.path.insert(0, str(root / "scripts"))
    import p1db_samples
    return p1db_samples


def write_run(out, sample, p1db, seconds=660.0, corner="tt", digest="bc4feacbaf54", **changes):
    folder = out / "spec" / "p1db_lg" / ("tt" if sample == 0 else f"tt_sample_{sample}")
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "command.log").write_text("p1db_lg: 173 MOS instances of the netlist run as 173\n")
    record = {
        "corner": corner, "seed": sample or None, "mismatch": sample > 0, "netlist": digest,
        "mos_instances": 173, "mos_instances_simulated": 173 if sample else 10,
        "p1db": p1db, "small_signal": 12.9, "drift": 0.02, "seconds": seconds,
        "clip": {"q1": 0.4, "q2": 1.0, "q3": 0.9, "c3_low": 0.7, "c3_high": 1.7, "first": "q2"},
    }
    record.update(changes)
    (folder / "p1db_lg.json").write_text(json.dumps(record))
    return folder


def fail_run(out, sample, said=None):
    folder = out / "spec" / "p1db_lg" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    lines = ["p1db_lg: 173 MOS instances of the netlist run as 173"]
    if said:
        lines.append(said)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_record_of_the_typical_run_and_two_samples(samples, tmp_path):
    write_run(tmp_path, 0, -19.45, seconds=90.0)
    write_run(tmp_path, 1, -19.2)
    write_run(tmp_path, 2, -20.3)
    record = samples.record(tmp_path, 2, -20.0, "signoff sim ...", "abc1234")
    assert record["generated_by"].startswith("scripts/p1db_samples.py")
    assert record["netlist"] == "extracted core"
    assert record["core"] == "bc4feacbaf54"
    assert record["typical"]["p1db_dbm"] == -19.45
    assert [entry["sample"] for entry in record["samples"]] == [1, 2]
    assert [entry["seed"] for entry in record["samples"]] == [1, 2]
    assert record["samples"][0]["minutes"] == pytest.approx(11.0)
    assert record["failures"] == []
    summary = record["summary"]
    assert summary["measured"] == 2
    assert (summary["least_dbm"], summary["largest_dbm"]) == (-20.3, -19.2)
    assert summary["mean_dbm"] == pytest.approx(-19.75)
    assert summary["sigma_db"] == pytest.approx(0.7778, abs=1e-4)
    assert summary["below_limit"] == 1


def test_a_failed_sample_is_recorded_with_the_bench_reason(samples, tmp_path):
    write_run(tmp_path, 0, -19.45)
    write_run(tmp_path, 1, -19.2)
    fail_run(tmp_path, 2, "p1db_lg failed: low gain sweep: gain moves +0.080 dB between -45 and -40 dBm")
    record = samples.record(tmp_path, 3, -20.0, "signoff sim ...", "abc1234")
    assert [entry["sample"] for entry in record["samples"]] == [1]
    reasons = {failure["sample"]: failure["reason"] for failure in record["failures"]}
    assert reasons[2].startswith("p1db_lg failed: low gain sweep: gain moves")
    assert reasons[3] == "no command.log, signoff did not start the run"
    assert record["summary"]["measured"] == 1
    assert record["summary"]["sigma_db"] is None


def test_a_silent_failure_still_counts(samples, tmp_path):
    write_run(tmp_path, 0, -19.45)
    write_run(tmp_path, 1, -19.2)
    fail_run(tmp_path, 2)
    record = samples.record(tmp_path, 2, -20.0, "", "")
    assert record["failures"] == [{
        "sample": 2, "reason": "the bench left no record and gave no reason, its last word was "
                               "'p1db_lg: 173 MOS instances of the netlist run as 173'"}]


@pytest.mark.parametrize("change, message", [
    ({"corner": "ff_cold"}, "record of corner 'ff_cold', not tt"),
    ({"mismatch": False}, "does not sample mismatch"),
    ({"small_signal": float("nan")}, "a figure is not a number"),
    ({"clip": {"first": "q9"}}, "names no transistor as the first to clip"),
])
def test_a_broken_record_is_a_failure(samples, tmp_path, change, message):
    write_run(tmp_path, 0, -19.45)
    write_run(tmp_path, 1, -19.2)
    write_run(tmp_path, 2, -19.6, **change)
    record = samples.record(tmp_path, 2, -20.0, "", "")
    assert [failure["sample"] for failure in record["failures"]] == [2]
    assert message in record["failures"][0]["reason"]


def test_a_record_without_a_figure_is_a_failure(samples, tmp_path):
    folder = write_run(tmp_path, 1, -19.2)
    (folder / "p1db_lg.json").write_text('{"corner": "tt"}')
    with pytest.raises(MeasurementError, match="not a record of the p1db_lg bench"):
        samples.read_run(folder, 1)


def test_the_typical_run_must_not_sample_mismatch(samples, tmp_path):
    write_run(tmp_path, 0, -19.45, mismatch=True)
    write_run(tmp_path, 1, -19.2)
    write_run(tmp_path, 2, -19.6)
    record = samples.record(tmp_path, 2, -20.0, "", "")
    assert record["typical"] is None
    assert record["failures"][0]["sample"] == 0


def test_runs_on_different_netlists_are_refused(samples, tmp_path):
    write_run(tmp_path, 0, -19.45)
    write_run(tmp_path, 1, -19.2)
    write_run(tmp_path, 2, -19.6, digest="000000000000")
    with pytest.raises(MeasurementError, match="different netlists"):
        samples.record(tmp_path, 2, -20.0, "", "")


def test_configuration_adds_the_bench_and_its_rows(samples):
    config = tomllib.loads(samples.config_text(-20.0, 10))
    assert config["include"] == "signoff/vetal.toml"
    assert config["bench"] == [samples.BENCH_ENTRY]
    typical, sampled = config["spec"]
    assert typical["figure"] == sampled["figure"] == "p1db_lg.p1db_dbm"
    assert typical["min"] == sampled["min"] == -20.0
    assert "samples" not in typical
    assert sampled["samples"] == 10
    assert typical["corners"] == sampled["corners"] == ["tt"]


def test_limit_comes_from_the_transistor_row(samples):
    assert samples.read_limit() == -20.0


def test_script_exits_non_zero_and_keeps_the_failure(samples, root, tmp_path):
    out = tmp_path / "build" / "run"
    write_run(out, 0, -19.45)
    write_run(out, 1, -19.2)
    fail_run(out, 2, "p1db_lg failed: ngspice exited with 1")
    page = tmp_path / "p1db_samples.json"
    result = subprocess.run(
        [sys.executable, str(root / "scripts" / "p1db_samples.py"), "--records-only",
         "--samples", "2", "--build", str(tmp_path / "build"), "--out", str(page)],
        cwd=root, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "1 of 3 runs failed" in result.stderr
    assert "tt_sample_2: FAILED, p1db_lg failed: ngspice exited with 1" in result.stdout
    record = json.loads(page.read_text())
    assert record["failures"] == [{"sample": 2, "reason": "p1db_lg failed: ngspice exited with 1"}]
    assert "--samples 2" in record["command"]
