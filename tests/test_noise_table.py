"""The noise bench's total and table by contributor (benches/noise_table.py) on small raw files."""

import importlib.util
import math
import pathlib
import struct

import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("noise_table", HERE.parent / "benches" / "noise_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

MOS = ".m.x1.{}.msky130_fd_pr__nfet_g5v0d10v5"


def raw(path, vectors):
    """An ngspice binary raw file of real vectors, as `write` makes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: test", "Plotname: noise", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
            "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)] + ["Binary:"]
    body = b"".join(struct.pack("<d", vectors[name][p]) for p in range(points) for name in names)
    path.write_bytes(("\n".join(head) + "\n").encode() + body)


def run_folder(tmp_path, totals, densities, held=True):
    """A bench run folder: run.log, noise_totals.raw (one point) and noise_spectra.raw (1 Hz to 100 MHz)."""
    (tmp_path / "run.log").write_text("noise_operating_point_held\n" if held else "noise: OUT differs\n")
    raw(tmp_path / "noise_totals.raw", {"onoise_total" + MOS.format(d): [v] for d, v in totals.items()})
    freq = [10.0 ** k for k in range(9)]
    spectra = {"frequency": freq}
    spectra.update({"onoise" + MOS.format(d): [v] * len(freq) for d, v in densities.items()})
    raw(tmp_path / "noise_spectra.raw", spectra)
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_total_and_groups_known_answer(tmp_path, monkeypatch, capsys):
    # a pair device 3 uV, a mirror device 4 uV: 5 uV in all; a logic switch's nan left out
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 3e-6, "xcore.xin.xmtl1": 4e-6, "xbias.xmen1": float("nan")},
                        {"xcore.xin.xmn1": 30e-9, "xcore.xin.xmtl1": 40e-9, "xbias.xmen1": float("nan")})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("table") == 0
    got = figures(capsys.readouterr().out)
    assert got["noise_uv"] == pytest.approx(5.0, rel=1e-5)
    assert got["noise_excluded_count"] == 1
    assert got["noise_pairs_uv"] == pytest.approx(3.0, rel=1e-5)
    assert got["noise_mirrors_uv"] == pytest.approx(4.0, rel=1e-5)
    assert got["noise_pairs_pct"] == pytest.approx(36.0, rel=1e-3)
    assert got["noise_mirrors_pct"] == pytest.approx(64.0, rel=1e-3)
    assert got["noise_nv_1k"] == pytest.approx(50.0, rel=1e-5)
    assert got["noise_nv_5m"] == pytest.approx(50.0, rel=1e-5)


def test_groups_in_both_orders_and_total_mode(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 4e-6, "xcore.xin.xmtl1": 3e-6},
                        {"xcore.xin.xmn1": 1e-9, "xcore.xin.xmtl1": 1e-9})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("table") == 0
    got = figures(capsys.readouterr().out)
    assert (got["noise_pairs_uv"], got["noise_mirrors_uv"]) == pytest.approx((4.0, 3.0), rel=1e-5)
    assert table.main("total") == 0
    got = figures(capsys.readouterr().out)
    assert got["noise_uv"] == pytest.approx(5.0, rel=1e-5)
    assert "noise_pairs_uv" not in got


def test_density_interpolates_in_log_frequency(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 1e-6}, {"xcore.xin.xmn1": 0.0})
    freq = [1e3, 1e4, 1e5, 1e6, 1e7]
    # density^2 grows tenfold a decade: 10 nV at 1 kHz, sqrt(10) times more each decade
    raw(folder / "noise_spectra.raw", {"frequency": freq, "onoise" + MOS.format("xcore.xin.xmn1"):
                                       [10e-9 * math.sqrt(10) ** k for k in range(5)]})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("total") == 0
    got = figures(capsys.readouterr().out)
    assert got["noise_nv_1k"] == pytest.approx(10.0, rel=1e-5)
    assert got["noise_nv_1m"] == pytest.approx(10.0 * math.sqrt(1000), rel=1e-5)
    assert got["noise_nv_5m"] == pytest.approx(10.0 * math.sqrt(5000), rel=1e-5)


def test_a_negative_device_that_is_not_logic_voids_the_figure(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 3e-6, "xcore.xin.xmtl1": -4e-6}, {"xcore.xin.xmn1": 1e-9})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("table") == 1
    assert "noise_uv" not in capsys.readouterr().out


def test_an_unconfirmed_operating_point_voids_the_figure(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 3e-6}, {"xcore.xin.xmn1": 1e-9}, held=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("total") == 1
    assert "noise_uv" not in capsys.readouterr().out


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, {"xcore.xin.xmn1": 3e-6}, {"xcore.xin.xmn1": 1e-9})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert table.main("sum") == 2
    (folder / "noise_totals.raw").write_bytes(b"Title: x\nNo. Points: 1\nBinary:\n" + struct.pack("<d", 1.0))
    with pytest.raises(ValueError):
        table.main("total")
    (folder / "noise_totals.raw").unlink()
    with pytest.raises(FileNotFoundError):
        table.main("total")
