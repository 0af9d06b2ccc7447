import pytest


@pytest.fixture
def home(tmp_path, monkeypatch):
    """An empty HOME of the test's own, as CI gives one."""
    path = tmp_path / "home"
    path.mkdir()
    monkeypatch.setenv("HOME", str(path))
    return path
