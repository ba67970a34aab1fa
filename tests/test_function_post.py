import importlib.util
import math

import numpy as np
import pytest

from vetal import MeasurementError


@pytest.fixture(scope="module")
def post(root):
    spec = importlib.util.spec_from_file_location("function_post",
                                                  root / "benches" / "function_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def step(time, edge, before, after, tau):
    return np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))


def test_settle_time_of_an_exponential_step(post):
    time = np.linspace(0, 100e-9, 200001)
    current = step(time, 20e-9, 3e-3, 1.5e-3, 2e-9)
    expected = 2e-9 * math.log(1.5e-3 / (post.SETTLE_BAND * 1.5e-3))
    assert post.settle_time(time, current, 20e-9, 100e-9) == pytest.approx(expected, rel=1e-3)


def test_a_current_still_moving_at_the_end_fails(post):
    time = np.linspace(0, 100e-9, 20001)
    current = step(time, 20e-9, 3e-3, 1.5e-3, 30e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        post.settle_time(time, current, 20e-9, 100e-9)


def test_a_bias_record_with_missing_columns_fails(post, tmp_path):
    path = tmp_path / "function_bias.txt"
    time = np.linspace(0, post.END, 500)
    np.savetxt(path, np.column_stack([time, time, time, time]))
    with pytest.raises(MeasurementError, match="columns"):
        post.read_bias(path)


def test_a_run_cut_short_fails(post, tmp_path):
    path = tmp_path / "function_bias.txt"
    time = np.linspace(0, post.END / 2, 500)
    np.savetxt(path, np.column_stack([time, np.ones_like(time)] * len(post.COLUMNS)))
    with pytest.raises(MeasurementError, match="stops at"):
        post.read_bias(path)


def test_a_missing_bias_record_fails(post, tmp_path):
    with pytest.raises(MeasurementError, match="no bias record"):
        post.read_bias(tmp_path / "function_bias.txt")
