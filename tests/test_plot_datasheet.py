from pathlib import Path

import pytest

from plot_datasheet import PlotError, main, plot_reg_load_step, plot_reg_supply


def test_no_input_is_an_error(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["--to", str(tmp_path)])
    assert stop.value.code != 0


def test_missing_regulate_run_is_not_drawn(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plot_reg_load_step(tmp_path, tmp_path / "step.png")
    assert main(["--regulate", str(tmp_path), "--to", str(tmp_path)]) == 1
    assert not (tmp_path / "regulated_load_step_tt.png").exists()


def test_garbled_regulate_raw_is_not_drawn(tmp_path):
    raw = tmp_path / "spec" / "regulate" / "tt_temp_27_vdd_1.2" / "regulate.raw"
    raw.parent.mkdir(parents=True)
    raw.write_text("not a raw file\n")
    with pytest.raises(PlotError):
        plot_reg_load_step(tmp_path, tmp_path / "step.png")


def test_regulated_sweep_needs_both_modes(tmp_path):
    corner = tmp_path / "tt"
    corner.mkdir()
    (corner / "source.json").write_text('{"parameter_file": "tt.json", "vdd": 1.2}')
    (corner / "supply.csv").write_text("vdd_v,rise_us,vout_v,vout_over_vdd_v\n" + "".join(
        f"{1.08 + 0.02 * point:.4f},0.3,{3.09 + 0.058 * point:.6g},{2.01 + 0.038 * point:.6g}\n" for point in range(13)))
    with pytest.raises(PlotError, match="regulated"):
        plot_reg_supply(tmp_path, ["tt"], tmp_path / "supply.png")
    assert not (tmp_path / "supply.png").exists()
