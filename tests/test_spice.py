import pytest

from jerboa import DesignError, spice


def fake_ngspice(tmp_path, monkeypatch, *lines):
    """An ngspice that prints lines on its error stream and a result on its output."""
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}' >&2\n" for line in lines) + "echo 'v(n) = 1'\n")
    script.chmod(0o755)
    monkeypatch.setattr(spice, "executable", lambda: str(script))


def test_error_stream_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: kit note")
    with pytest.raises(DesignError, match="ngspice complained about a deck: Warning: kit note"):
        spice.run("* deck\n.end\n", tmp_path / "run", "a deck")


def test_allowed_line_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: kit note")
    assert "v(n) = 1" in spice.run("* deck\n.end\n", tmp_path / "run", "a deck", allowed=[r"^Warning: kit note$"])


def test_allowed_line_does_not_cover_another(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: kit note", "Warning: dropped line 7")
    with pytest.raises(DesignError, match="Warning: dropped line 7"):
        spice.run("* deck\n.end\n", tmp_path / "run", "a deck", allowed=[r"^Warning: kit note$"])
