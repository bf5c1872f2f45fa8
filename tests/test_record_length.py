import numpy as np
import pytest

from model import record_length
from model.sampling import Tracking
from test_converter import parameters


def test_long_record_ignores_the_sampling_instant():
    values = record_length.delay_sweep(parameters(tracking=Tracking.constant(2e-9)), 4096, 409)
    assert values.max() - values.min() < 0.1
    # a quiet ideal quantiser at -1 dBFS: 6.02 * 10 + 1.76 - 1
    assert values.mean() == pytest.approx(60.96, abs=0.15)


def test_short_record_moves_with_the_sampling_instant():
    values = record_length.delay_sweep(parameters(tracking=Tracking.constant(2e-9)), 64, 7)
    assert values.max() - values.min() > 0.3


def test_sweep_leaves_the_tracking_as_it_was():
    quiet = parameters(tracking=Tracking.constant(2e-9))
    record_length.delay_sweep(quiet, 64, 7, shifts=np.array([1e-9]))
    assert np.allclose(quiet.tracking.taus, 2e-9)


def test_missing_folder_fails(tmp_path, capsys):
    assert record_length.main([str(tmp_path / "none"), "--temperature", "27"]) == 1
    assert "model.record_length" in capsys.readouterr().err
