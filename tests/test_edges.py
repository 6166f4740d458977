# ----------------------------------------------------------------------
# test_edges.py   crossing match of the model against the transistors
# ----------------------------------------------------------------------

import numpy as np
import pytest

from stepfir import edges
from stepfir.measure import MeasureError

PERIOD = 1 / 1.2e9
SHIFT = 3.7e-9


def crossings(seed=1, count=200):
    """Crossings of three paths, each edge a few ps about its clock."""
    generator = np.random.default_rng(seed)
    found = {}
    for path in range(3):
        samples = np.sort(generator.choice(count, size=count // 2, replace=False))
        times = samples * PERIOD + 0.6e-9 + generator.normal(0, 3e-12, len(samples))
        found[(path, "rise")] = times[0::2]
        found[(path, "fall")] = times[1::2]
    return found


def chain_of(model, offsets=None, jitter=0.0, seed=2):
    generator = np.random.default_rng(seed)
    chain = {}
    for key, times in model.items():
        moved = times + SHIFT + (offsets or {}).get(key, 0.0)
        chain[key] = moved + generator.normal(0, jitter, len(times))
    return chain


def test_identical_crossings_agree():
    model = crossings()
    differences = edges.match(model, chain_of(model), SHIFT, PERIOD, 0, 200 * PERIOD)
    offsets, rms = edges.agreement(differences)
    assert rms == pytest.approx(0, abs=1e-15)
    assert all(offset == pytest.approx(0, abs=1e-15) for offset in offsets.values())


@pytest.mark.parametrize("path", [0, 2])
def test_offset_on_one_path_is_found(path):
    model = crossings()
    differences = edges.match(model, chain_of(model, {(path, "rise"): 4e-12}), SHIFT, PERIOD, 0, 200 * PERIOD)
    offsets, rms = edges.agreement(differences)
    assert offsets[(path, "rise")] == pytest.approx(4e-12, abs=1e-15)
    assert max(offsets, key=offsets.get) == (path, "rise")
    assert rms == pytest.approx(0, abs=1e-15)


def test_rms_about_the_means():
    model = crossings()
    differences = edges.match(model, chain_of(model, jitter=1e-12), SHIFT, PERIOD, 0, 200 * PERIOD)
    _, rms = edges.agreement(differences)
    assert rms == pytest.approx(1e-12, rel=0.2)


def test_missing_model_crossing_fails():
    model = crossings()
    chain = chain_of(model)
    model[(1, "fall")] = np.delete(model[(1, "fall")], 10)
    with pytest.raises(MeasureError):
        edges.match(model, chain, SHIFT, PERIOD, 0, 200 * PERIOD)


def test_missing_transistor_crossing_fails():
    model = crossings()
    chain = chain_of(model)
    chain[(2, "rise")] = np.delete(chain[(2, "rise")], 20)
    with pytest.raises(MeasureError):
        edges.match(model, chain, SHIFT, PERIOD, 0, 200 * PERIOD)


def test_wrong_shift_fails():
    model = crossings()
    with pytest.raises(MeasureError):
        edges.match(model, chain_of(model), SHIFT + 0.5 * PERIOD, PERIOD, 0, 200 * PERIOD)


def test_garbled_model_file_fails(tmp_path):
    (tmp_path / "bad.crossings").write_text("0 1 abc\n")
    with pytest.raises(MeasureError):
        edges.read_model(tmp_path / "bad.crossings")
