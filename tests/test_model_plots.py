import pytest

from jelwake import model_plots


def test_trim_codes_read_from_the_bench_log(tmp_path):
    folder = tmp_path / "spec/trim/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code  8: 9.9274 GHz, swing 2.117 V, 75 s\n"
                                        "code 15: 9.5458 GHz, swing 1.904 V, 68 s\nerror_pct = 0.03\n")
    assert model_plots.trim_codes(tmp_path, "tt") == {8: 9.9274, 15: 9.5458}
    (folder / "command.log").write_text("trim: code 8 did not oscillate\n")
    with pytest.raises(model_plots.PlotError):
        model_plots.trim_codes(tmp_path, "tt")
    with pytest.raises(model_plots.PlotError):
        model_plots.trim_codes(tmp_path, "ss_cold")


def test_curves_missing_or_garbled(tmp_path):
    with pytest.raises(model_plots.PlotError):
        model_plots.curves(tmp_path, "tt")
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "curves.json").write_text('{"codes_ghz": [10.4, 10.3')
    with pytest.raises(model_plots.PlotError):
        model_plots.curves(tmp_path, "tt")
