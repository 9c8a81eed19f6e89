import pytest


@pytest.fixture
def folder(tmp_path, monkeypatch, request):
    """A run folder for a post script, with the corner's supply where the test module names VDD."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    vdd = getattr(request.module, "VDD", None)
    if vdd is not None:
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return tmp_path
