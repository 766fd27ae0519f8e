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
