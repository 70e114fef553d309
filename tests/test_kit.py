import pytest

from kusxo import kit


def test_error_in_title_passes(simulate):
    assert "v(a) = 1" in (simulate("error_in_title") / "run.log").read_text()


def test_failed_command_fails(simulate):
    with pytest.raises(kit.SimulationError, match="no writable vector"):
        simulate("missing_vector")
