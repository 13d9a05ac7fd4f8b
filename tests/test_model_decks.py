import numpy as np
import pytest

from model import bench, decks
from model.varactor import coupling_matrix, whole_matrix

BRANCH_R, BRANCH_C, DIRECT_C, PLANE_R = 20.0, 100e-15, 10e-15, 5.0

# twelve banks that share one resistive return, like the varactors on the VSS plane
ARRAY = "\n".join([".subckt tamps_var " + " ".join(f"n{i}" for i in range(12)) + " vctl vsh vsm vsl vss"]
                  + [f"r{i} n{i} m{i} {BRANCH_R}\nc{i} m{i} plane {BRANCH_C}\ncd{i} n{i} vss {DIRECT_C}"
                     for i in range(12)]
                  + [f"rplane plane vss {PLANE_R}", "rbias vctl vss 1meg", ".ends"])


def expected_matrix(f):
    w = 2 * np.pi * np.asarray(f)[:, None, None]
    branch = 1 / (BRANCH_R + 1 / (1j * w * BRANCH_C))
    shared = branch ** 2 / (12 * branch + 1 / PLANE_R)
    return (branch + 1j * w * DIRECT_C) * np.eye(12) - shared


class Corner:
    def __init__(self, folder):
        self.folder = str(folder)
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "array.spice")
        self.timings = {}
        self.cpu = {}
        (folder / "header.spice").write_text("* test header\n")
        (folder / "array.spice").write_text(ARRAY + "\n")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    corner = Corner(tmp_path_factory.mktemp("decks"))
    levels = np.column_stack([np.linspace(0.3, 0.9, decks.CODES), np.full((decks.CODES, 3), [0.1, 0.2, 0.3])])
    _, in_phase = bench.run_array(corner, levels, None, with_sweeps=False)
    coupling = bench.run_coupling(corner, levels)
    return in_phase, coupling


# the decks run at 1 GHz steps, and the band between them is interpolated
MEASURED = slice(None, None, (decks.BAND_POINTS - 1) // (decks.ARRAY_POINTS - 1))


def test_in_phase_admittance_is_the_row_sum(measured):
    in_phase, _ = measured
    expected = expected_matrix(bench.band_frequencies()).sum(-1)
    assert np.allclose(in_phase[0][MEASURED], expected[MEASURED], rtol=1e-6)
    assert np.allclose(in_phase[0], expected, rtol=1e-5)


def test_whole_matrix_of_a_shared_return(measured):
    in_phase, coupling = measured
    f = bench.band_frequencies()
    expected = expected_matrix(f)
    rebuilt = whole_matrix(in_phase[3], coupling.matrix(0.5))
    assert np.allclose(rebuilt[MEASURED], expected[MEASURED], rtol=1e-6, atol=1e-12)
    assert np.allclose(rebuilt, expected, rtol=1e-5, atol=1e-12)
    assert np.allclose(coupling_matrix(expected).sum(-1), 0, atol=1e-15)
