# ==========================================================================
#  test_plots.py   datasheet plots from recorded runs
# ==========================================================================

import pytest

from measure import plots


def offset_folder(tmp_path, samples=2, drop=None):
    for sample in range(samples):
        folder = tmp_path / f"tt_sample_{sample + 1}"
        folder.mkdir()
        lines = []
        for column in range(8):
            if column != drop:
                lines.append(f"raw{column}_mv = {-20 + column:.2f}")
            lines.append(f"residual{column}_mv = {column * 0.5:.2f}")
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_offset_plot_is_written(tmp_path):
    path = tmp_path / "offset.png"
    plots.offsets(offset_folder(tmp_path), path)
    assert path.stat().st_size > 1000


def test_offset_plot_fails_without_a_column(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(offset_folder(tmp_path, drop=5), tmp_path / "offset.png")


def test_offset_plot_fails_without_runs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offsets(tmp_path, tmp_path / "offset.png")


def test_capture_plot_fails_on_a_table_of_failed_runs(tmp_path):
    table = tmp_path / "sweep.csv"
    table.write_text("# test\nbench,corner,word,event_ns,phase_ns,count,stored,error,read_errors,result\n"
                     "sweep_burst,ss,,,,,,,,failed: timestep too small\n")
    with pytest.raises(plots.PlotError):
        plots.capture_error(table, tmp_path / "capture.png")


def access_folder(tmp_path, drop_reference=False):
    for corner, model, reference in (("tt", 1.9, 1.8), ("ss", 3.1, 3.0)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"access_ns = {model}"] + ([] if drop_reference else [f"reference_access_ns = {reference}"])
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    folder = tmp_path / "spec" / "read" / "ss_temp_85"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("access_ns = 3.03\n")
    return tmp_path


def test_access_points_name_corner_temperature_and_source(tmp_path):
    points = plots.access_points(access_folder(tmp_path), {"tt": 27, "ss": -20})
    assert ("ss", -20, 3.0, "extracted, model bench") in points
    assert ("tt", 27, 1.9, "model") in points
    assert ("ss", 85.0, 3.03, "extracted, read bench") in points
    assert len(points) == 5


def test_access_points_fail_without_the_reference(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.access_points(access_folder(tmp_path, drop_reference=True), {"tt": 27, "ss": -20})
