import pytest

from enkjit import window


def test_window_needs_the_block_logs(tmp_path):
    with pytest.raises(OSError):
        window.timing_of(tmp_path)
