import numpy as np
import pytest

GHZ = 1e9
INDUCTANCES = ["60p", "120p", "250p"]


@pytest.fixture(scope="module")
def impedances(tmp_path_factory, root, run_ngspice):
    lines = ["coil impedance", f".include {root / 'cells' / 'vetal_coil.spice'}"]
    for index, inductance in enumerate(INDUCTANCES):
        lines += [
            f"i{index} 0 a{index} dc 0 ac 1",
            f"x{index} a{index} 0 vetal_coil l={inductance}",
        ]
    nodes = " ".join(f"v(a{index})" for index in range(len(INDUCTANCES)))
    lines += [
        ".control",
        "set num_threads=1",
        "ac lin 400 1e9 400e9",
        f"wrdata z.txt {nodes}",
        ".endc",
        ".end",
    ]
    folder = run_ngspice("\n".join(lines) + "\n", tmp_path_factory.mktemp("coil"))

    # wrdata repeats the frequency ahead of the real and imaginary part of each vector
    table = np.loadtxt(folder / "z.txt")
    assert table.shape == (400, 3 * len(INDUCTANCES))
    frequency = table[:, 0]
    result = {}
    for index, inductance in enumerate(INDUCTANCES):
        columns = table[:, 3 * index : 3 * index + 3]
        assert np.array_equal(columns[:, 0], frequency)
        result[inductance] = (frequency, columns[:, 1] + 1j * columns[:, 2])
    return result


@pytest.mark.parametrize("inductance", INDUCTANCES)
def test_quality_factor_at_60_ghz(impedances, inductance):
    frequency, impedance = impedances[inductance]
    point = np.flatnonzero(frequency == 60 * GHZ)
    assert point.size == 1
    z = impedance[point[0]]
    assert z.imag > 0
    assert z.imag / z.real == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("inductance", INDUCTANCES)
def test_self_resonance_above_150_ghz(impedances, inductance):
    frequency, impedance = impedances[inductance]
    reactance = impedance.imag
    crossings = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    assert crossings.size >= 1, "no self-resonance below 400 GHz"
    first = crossings[0]
    resonance = np.interp(0.0, [reactance[first + 1], reactance[first]], [frequency[first + 1], frequency[first]])
    assert np.all(reactance[:first + 1] > 0)
    assert resonance > 150 * GHZ
