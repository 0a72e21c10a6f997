from pathlib import Path

import pytest

from loaded import view

CASES = Path(__file__).resolve().parent / "cases"
NETS = {"vdd", "vss", "inp", "inn", "vout", "mirror", "stage1", "tail", "slow"}


def test_couplings_on_watched_nets():
    pairs = view.couplings("hs_ota", CASES / "extraction_ota.spice")
    chosen = view.loads("hs_ota", pairs, NETS)
    assert [(a, b) for a, b, _ in chosen] == [("inn", "vss"), ("inn", "mirror"), ("vout", "slow"), ("vout", "stage1")]
    assert [round(farads * 1e15, 4) for _, _, farads in chosen] == [9.6626, 2.7, 265.0, 71.4]


def test_loads_are_written_before_the_end():
    text = ".subckt hs_ota inn vout\n.ends hs_ota\n"
    written = view.loaded("hs_ota", text, [("vout", "slow", 265e-15)])
    assert written.splitlines()[-3:] == ["Cwire_vout_slow vout slow 265f", "", ".ends hs_ota"]


def test_missing_extraction_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(view.ExtractionError, match="missing"):
        view.couplings("hs_ota", tmp_path / "hs_ota.spice")
    monkeypatch.setattr(view, "extraction", lambda cell: tmp_path / f"{cell}.spice")
    assert view.main([str(tmp_path / "out")]) == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_line_fails():
    with pytest.raises(view.ExtractionError, match=r"extraction_garbled.spice:4: unreadable capacitor"):
        view.couplings("hs_ota", CASES / "extraction_garbled.spice")


def test_other_subcircuit_fails():
    with pytest.raises(view.ExtractionError, match="no single"):
        view.couplings("hs_switches", CASES / "extraction_ota.spice")


def test_net_missing_from_the_schematic_fails():
    pairs = view.couplings("hs_ota", CASES / "extraction_ota.spice")
    with pytest.raises(view.ExtractionError, match="stage1, which the schematic lacks"):
        view.loads("hs_ota", pairs, NETS - {"stage1"})
