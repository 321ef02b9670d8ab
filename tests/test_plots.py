import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import plots

ROOT = Path(__file__).resolve().parents[1]
POINTS = ["tt_temp_27.0", "ss_cold_temp_-20.0", "ff_hot_temp_85.0"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def linearity_file(run, point, columns=3):
    vin = np.linspace(-0.2, 0.2, 64)
    data = np.column_stack([vin, vin + 1e-4, 1e-4 * np.sin(40 * vin)])[:, :columns]
    path = run / "spec" / "snr" / point / "snr" / "linearity.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, data, header="vin_v decoded_v deviation_v")
    return path


def noise_log(run, point, skip=None):
    figures = {"ktc_uv2": 240.5, "white_uv2": 289, "flicker_uv2": 2.031, "swap_uv2": 1278, "input_uv": 42.54}
    lines = ["cs_ff = 49.29"] + [f"{name} = {value}" for name, value in figures.items() if name != skip]
    lines.append("note: input_uv is an estimate from .noise plus sampled kTC")
    return write(run / "spec" / "noise" / point / "post.log", "\n".join(lines) + "\n")


def fpn_log(run, sample, mid="-0.0016195"):
    text = (f"residual_low_pct = -0.0024785\nresidual_mid_pct = {mid}\nresidual_high_pct = 0.0010247\n"
            f"raw_mid_pct = {-0.027 + 0.001 * sample}\ntrip_mv = 3.516\n")
    return write(run / "spec" / "fpn" / f"tt_sample_{sample}" / "command.log", text)


def whole_run(run):
    time = np.linspace(0, 20e-9, 400)
    for corner, temp in [("tt", "27"), ("ss_cold", "85"), ("ff_hot", "-20")]:
        path = run / "spec" / "settle" / f"{corner}_temp_{temp}" / "settle_waves.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savetxt(path, np.column_stack([time, 1 - np.exp(-time / 1e-9)]), header="time rise", comments="")
    rows = ["row,where,value,unit,netlist"]
    rows += [f"function,{corner} vin={vin},1.0,% FS,layout" for corner in plots.CORNERS for vin in (-0.15, 0.17)]
    write(run / "spec" / "values.csv", "\n".join(rows) + "\n")
    for point in POINTS:
        linearity_file(run, point)
        noise_log(run, point)
    for sample in range(1, 6):
        fpn_log(run, sample)


# NEW PLOTS
def test_linearity_makes_its_plot(tmp_path):
    for point in POINTS:
        linearity_file(tmp_path, point)
    plots.linearity(tmp_path, tmp_path)
    assert (tmp_path / "linearity.png").stat().st_size > 0


def test_noise_parts_makes_its_plot(tmp_path):
    for point in POINTS:
        noise_log(tmp_path, point)
    plots.noise_parts(tmp_path, tmp_path)
    assert (tmp_path / "noise_parts.png").stat().st_size > 0


def test_fpn_makes_its_plot(tmp_path):
    for sample in range(1, 31):
        fpn_log(tmp_path, sample)
    plots.fpn(tmp_path, tmp_path)
    assert (tmp_path / "fpn.png").stat().st_size > 0


def test_whole_run_makes_every_plot(tmp_path):
    whole_run(tmp_path)
    assert plots.main(tmp_path, tmp_path / "plots") == 0
    names = {path.name for path in (tmp_path / "plots").iterdir()}
    assert names == {"settle_step.png", "function_error.png", "linearity.png", "noise_parts.png", "fpn.png"}


# BAD INPUTS
def test_missing_linearity_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="linearity.txt"):
        plots.linearity(tmp_path, tmp_path)


def test_linearity_with_two_columns_fails(tmp_path):
    linearity_file(tmp_path, "tt_temp_27.0", columns=2)
    with pytest.raises(ValueError, match="deviation_v"):
        plots.linearity(tmp_path, tmp_path)


def test_point_folder_without_temperature_fails(tmp_path):
    linearity_file(tmp_path, "tt_hot")
    with pytest.raises(ValueError, match="point folder"):
        plots.linearity(tmp_path, tmp_path)


def test_corner_folder_alone_is_not_a_linearity_run(tmp_path):
    linearity_file(tmp_path, "tt")
    with pytest.raises(ValueError, match="no linearity file"):
        plots.linearity(tmp_path, tmp_path)


def test_noise_log_without_a_part_fails(tmp_path):
    noise_log(tmp_path, "tt_temp_85", skip="flicker_uv2")
    with pytest.raises(ValueError, match="flicker_uv2"):
        plots.noise_parts(tmp_path, tmp_path)


def test_missing_noise_logs_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="post.log"):
        plots.noise_parts(tmp_path, tmp_path)


def test_garbled_fpn_figure_fails(tmp_path):
    fpn_log(tmp_path, 1)
    fpn_log(tmp_path, 2, mid="nan")
    with pytest.raises(ValueError, match="residual_mid_pct"):
        plots.fpn(tmp_path, tmp_path)


def test_function_rows_missing_a_corner_fail(tmp_path):
    write(tmp_path / "spec" / "values.csv", "row,where,value,unit,netlist\nfunction,tt vin=0.01,0.5,% FS,layout\n")
    with pytest.raises(ValueError, match="ss_cold"):
        plots.function_error(tmp_path, tmp_path)


def test_script_exits_non_zero_without_fpn_logs(tmp_path):
    whole_run(tmp_path)
    for path in (tmp_path / "spec" / "fpn").glob("*/command.log"):
        path.unlink()
    done = subprocess.run([sys.executable, str(ROOT / "python" / "plots.py"), str(tmp_path)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "command.log" in done.stderr
    assert not (tmp_path / "doc" / "plots" / "fpn.png").exists()
