import numpy as np

from jelwake.plot import main

NS = 1e-9


def wake_vectors():
    time = np.linspace(0, 4 * NS, 2001)
    drive = 0.5 * np.sin(2 * np.pi * 10e9 * time) * (time > 1 * NS)
    return {
        "time": time,
        "v(dp)": 0.9 + drive,
        "v(dn)": 0.9 - drive,
        "v(ckp)": 0.9 + drive / 3,
        "v(ckn)": 0.9 - drive / 3,
        "v(clkdiv)": 1.2 * (np.sin(2 * np.pi * 1.25e9 * time) > 0),
        "v(en)": 1.2 * (time > 0.5 * NS),
        "v(amp_ok)": 1.2 * (time > 2 * NS),
        "v(ready)": 1.2 * (time > 3 * NS),
    }


def test_plot_with_its_run(raw_file, tmp_path):
    png = tmp_path / "wake_tt.png"
    raw = raw_file("wake.raw", wake_vectors())
    assert main([str(raw), str(png), "--corner", "tt", "--run", "signoff sim"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 100_000


def test_missing_or_incomplete_raw(raw_file, tmp_path, capsys):
    png = tmp_path / "wake.png"
    assert main([str(tmp_path / "none.raw"), str(png)]) == 1
    assert "not found" in capsys.readouterr().err
    vectors = wake_vectors()
    del vectors["v(clkdiv)"]
    assert main([str(raw_file("wake.raw", vectors)), str(png)]) == 1
    assert "clkdiv" in capsys.readouterr().err
    assert not png.exists()
