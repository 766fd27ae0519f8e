# ==========================================================================
#  test_wave.py   crossings, buses, file loading and Gray codes
# ==========================================================================

import json

import numpy as np
import pytest

from measure.gray import signed_error, to_binary, to_gray
from measure.wave import MeasureError, load, measure_case, ready_time, report

from conftest import VDD, Builder


def test_rising_and_falling_crossings_are_told_apart():
    waves = Builder(100e-9).logic("x", 0, [20e-9, 50e-9]).waves()
    assert waves.crossings("x", VDD / 2, "rise") == pytest.approx([20e-9], abs=1e-12)
    assert waves.crossings("x", VDD / 2, "fall") == pytest.approx([50e-9], abs=1e-12)
    assert len(waves.crossings("x", VDD / 2, "both")) == 2


def test_crossing_interpolates_between_points():
    waves = Builder(10e-9, step=1e-9).analog("x", np.arange(11) * 0.1).waves()
    assert waves.crossings("x", 0.45, "rise")[0] == pytest.approx(4.5e-9)


def test_time_average_uses_the_window():
    builder = Builder(100e-9)
    builder.analog("x", np.where(builder.time < 50e-9, 1.0, 3.0))
    waves = builder.waves()
    assert waves.mean(waves["x"], 0, 50e-9) == pytest.approx(1.0, rel=1e-3)
    assert waves.mean(waves["x"], 25e-9, 75e-9) == pytest.approx(2.0, rel=1e-3)


def test_gray_round_trip_and_known_codes():
    assert [to_gray(value) for value in (127, 128, 255)] == [0x40, 0xC0, 0x80]
    assert all(to_binary(to_gray(value)) == value for value in range(256))


def test_signed_error_wraps_and_keeps_its_sign():
    assert signed_error(129, 128) == 1
    assert signed_error(127, 128) == -1
    assert signed_error(0, 255) == 1
    assert signed_error(255, 0) == -1


def write(path, text):
    path.write_text(text)
    return str(path)


def test_load_reads_a_wrdata_file(tmp_path):
    waves = load(write(tmp_path / "ok.dat", " time v(a) xdut.b\n 0 0 1\n 1e-9 1.2 0.5\n"))
    assert waves["a"][1] == 1.2 and waves["xdut.b"][0] == 1


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 0\n 1 1\n",
    " time v(a)\n 0 0\n 1e-9 oops\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 nan\n 1e-9 1\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
])
def test_load_refuses_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        load(write(tmp_path / "bad.dat", text))


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load(str(tmp_path / "none.dat"))


def test_missing_vector_is_an_error():
    with pytest.raises(MeasureError):
        Builder(10e-9).waves()["nothing"]


def peak(waves, case):
    return {"peak": float(waves["a"].max()) * case["scale"]}


def test_measure_case_reads_the_case_and_its_data(tmp_path, capsys):
    write(tmp_path / "run.dat", " time v(a)\n 0 0.25\n 1e-9 1.5\n")
    case = write(tmp_path / "case.json", json.dumps({"data": "run.dat", "scale": 2}))
    measure_case("peak.py", peak, [case, str(tmp_path)])
    assert capsys.readouterr().out == "peak = 3\n"


@pytest.mark.parametrize("arguments", [[], ["a.json", "folder", "extra"]])
def test_measure_case_refuses_wrong_arguments(arguments):
    with pytest.raises(MeasureError, match="usage"):
        measure_case("peak.py", peak, arguments)


def test_measure_case_fails_without_its_data(tmp_path):
    case = write(tmp_path / "case.json", json.dumps({"data": "run.dat", "scale": 2}))
    with pytest.raises(MeasureError):
        measure_case("peak.py", peak, [case, str(tmp_path)])


def test_report_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError):
        report({"peak": float("nan")})


def test_ready_time_is_the_first_rise_and_fails_late_or_never():
    waves = Builder(100e-9).logic("ready", 0, [40e-9, 70e-9, 80e-9]).waves()
    assert ready_time(waves, VDD / 2) == pytest.approx(40e-9, abs=1e-12)
    assert ready_time(waves, VDD / 2, by=50e-9) == pytest.approx(40e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="the first read"):
        ready_time(waves, VDD / 2, by=30e-9, before="the first read")
    with pytest.raises(MeasureError):
        ready_time(Builder(100e-9).logic("ready", 0, []).waves(), VDD / 2)
