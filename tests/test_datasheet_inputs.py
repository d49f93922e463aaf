# ----------------------------------------------------------------------------
# test_datasheet_inputs.py    Readers of the model sweep and error logs
# ----------------------------------------------------------------------------

import pytest

from bertemp import plots, sweep_table

SWEEP = "temp_c,code,error_c,ramp_counts\n-40,181,2.500,443.8098\n125,507,1.500,790.1000\n"


def write_run(root, corners=sweep_table.CORNERS, text=SWEEP):
    for corner in corners:
        folder = root / "spec" / "model_mismatch" / corner
        folder.mkdir(parents=True)
        (folder / "model_sweep.csv").write_text(text)


def test_sweep_table_collects_every_corner(tmp_path):
    write_run(tmp_path)
    output = tmp_path / "sweep.csv"
    assert sweep_table.main([str(tmp_path), "--output", str(output)]) == 0
    sweeps = plots.read_sweep(output)
    assert sweeps["ss_cold"] == [(-40.0, 181, 2.5), (125.0, 507, 1.5)]


def test_sweep_table_refuses_a_missing_corner(tmp_path):
    write_run(tmp_path, corners=("tt", "ff_hot"))
    assert sweep_table.main([str(tmp_path), "--output", str(tmp_path / "sweep.csv")]) == 1


@pytest.mark.parametrize("text", [
    "temp_c,code,error_c\n-40,181,2.5\n125,507,1.5\n",
    "temp_c,code,error_c,ramp_counts\n-40,x,2.5,443.8\n125,507,1.5,790.1\n",
    "temp_c,code,error_c,ramp_counts\n-40,181,2.5,443.8\n",
])
def test_sweep_table_refuses_a_garbled_sweep(tmp_path, text):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(sweep_table.SweepError):
        sweep_table.read_sweep(path)


def write_error_log(root, where, lines):
    folder = root / "spec" / "error" / where
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_error_points_keep_their_sign_and_corner(tmp_path):
    write_error_log(tmp_path, "ff_hot_vdd_1.32",
                    ["error_m40_c = 2.000", "error_25_c = 0.500", "error_125_c = -3.000", "abs_error_c = 3.000"])
    points = plots.read_points(tmp_path)
    assert points["ff_hot"] == [(-40.0, 2.0), (25.0, 0.5), (125.0, -3.0)]
    assert points["tt"] == []


def test_error_points_refuse_a_short_log(tmp_path):
    write_error_log(tmp_path, "tt_vdd_1.08", ["error_m40_c = 2.000", "error_25_c = 0.500"])
    with pytest.raises(plots.PlotError):
        plots.read_points(tmp_path)


def test_error_points_refuse_a_run_without_logs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_points(tmp_path)
