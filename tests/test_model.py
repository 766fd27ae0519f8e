# ==========================================================================
#  test_model.py   model bench measurements and parameter files
# ==========================================================================

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.wave import MeasureError

from conftest import VDD, Builder

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "cmd" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = bench.PERIOD * 1e-9
CLOCK0 = bench.CLOCK0 * 1e-9


# --------------------------------------------------------------------------
#  Latch fit
# --------------------------------------------------------------------------

def latch_times(offset, t0=0.3e-9, tau=0.08e-9):
    inputs = np.array(bench.STROBE_STEPS) * 1e-3
    return inputs, t0 + tau * np.log(VDD / np.abs(inputs - offset))


@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_fit_recovers_time_constant_and_signed_offset(offset):
    inputs, times = latch_times(offset)
    fit = bench.fit_latch(inputs, times, VDD)
    assert fit["t0"] == pytest.approx(0.3e-9, abs=2e-12)
    assert fit["tau"] == pytest.approx(0.08e-9, abs=1e-12)
    assert fit["offset"] == pytest.approx(offset, abs=0.2e-3)


def test_fit_refuses_times_that_fall_as_the_input_shrinks():
    inputs, times = latch_times(0.0)
    with pytest.raises(MeasureError):
        bench.fit_latch(inputs, 1e-9 - times, VDD)


def test_fit_needs_four_strobes():
    inputs, times = latch_times(0.0)
    with pytest.raises(MeasureError):
        bench.fit_latch(inputs[:3], times[:3], VDD)


# --------------------------------------------------------------------------
#  Timing deck
# --------------------------------------------------------------------------

def timing_waves(sae_delays, one_mv, zero_mv, latency=1.8e-9):
    builder = Builder(bench.TIMING_STOP * 1e-9)
    edges = [CLOCK0, CLOCK0 + PERIOD]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    builder.logic("sae", 0, sum(([edge + delay, edge + delay + 2e-9] for edge, delay in zip(edges, sae_delays)), []))
    event = bench.TIMING_EVENT * 1e-9
    builder.logic("evt", 0, [event])
    builder.logic("wwl0", 0, [event + 0.4e-9, event + latency])
    tap = 1.0
    for column in range(8):
        builder.analog(f"tap{column}", tap)
        # word 1 (first read) stores 0, word 0 (second read) stores 1
        level = np.where(builder.time < edges[1], tap + zero_mv[column] * 1e-3, tap - one_mv[column] * 1e-3)
        builder.analog(f"rbl{column}", level)
    return builder.waves()


def case():
    words = [0xFF] * 16
    words[1] = 0x00
    return {"reads": [1, 0], "words": words}


def test_timing_known_answer():
    one = [80, 70, 90, 75, 85, 95, 60, 88]
    zero = [150, 140, 130, 170, 160, 155, 145, 135]
    figures = bench.analyse_timing(timing_waves([1.1e-9, 1.3e-9], one, zero), case())
    assert figures["t_rclk_sae_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["dv_one_mv"] == pytest.approx(60, abs=0.5)
    assert figures["dv_zero_mv"] == pytest.approx(130, abs=0.5)
    assert figures["write_latency_ns"] == pytest.approx(1.8, abs=0.01)


def test_timing_takes_the_slowest_edge_in_either_order():
    one, zero = [80] * 8, [150] * 8
    early = bench.analyse_timing(timing_waves([1.4e-9, 1.0e-9], one, zero), case())
    late = bench.analyse_timing(timing_waves([1.0e-9, 1.4e-9], one, zero), case())
    assert early["t_rclk_sae_ns"] == pytest.approx(1.4, abs=0.01)
    assert late["t_rclk_sae_ns"] == pytest.approx(1.4, abs=0.01)


def test_timing_refuses_a_bitline_on_the_wrong_side():
    one = [80] * 7 + [-5]
    with pytest.raises(MeasureError):
        bench.analyse_timing(timing_waves([1.1e-9, 1.1e-9], one, [150] * 8), case())


# --------------------------------------------------------------------------
#  Reference deck
# --------------------------------------------------------------------------

def reference_waves(settles, values=None):
    values = values or bench.READ_VALUES
    builder = Builder(bench.REFERENCE_STOP * 1e-9)
    edges = [CLOCK0 + PERIOD * index for index in range(len(bench.READ_ORDER))]
    builder.logic("rclk", 0, sum(([edge, edge + PERIOD / 2] for edge in edges), []))
    previous = 0x5A
    changes = [(0.0, previous)]
    for edge, word, settle in zip(edges, bench.READ_ORDER, settles):
        changes.append((edge + settle, values[word]))
    builder.bus("q", 8, changes[1:], previous)
    return builder.waves()


def test_reference_skips_the_first_read_and_takes_the_slowest():
    figures = bench.analyse_reference(reference_waves([3.9e-9, 2.6e-9, 2.2e-9, 2.8e-9]))
    assert figures["access_ns"] == pytest.approx(2.8, abs=0.01)
    assert figures["read_errors"] == 0
    figures = bench.analyse_reference(reference_waves([1.0e-9, 2.9e-9, 2.2e-9, 2.0e-9]))
    assert figures["access_ns"] == pytest.approx(2.9, abs=0.01)


def test_reference_counts_wrong_data():
    values = dict(bench.READ_VALUES)
    values[0] = 0x10
    figures = bench.analyse_reference(reference_waves([2e-9] * 4, values))
    assert figures["read_errors"] == 1
    assert figures["access_ns"] == pytest.approx(bench.PERIOD)


def test_reference_without_data_vector_fails():
    waves = reference_waves([2e-9] * 4)
    del waves.columns["q7"]
    with pytest.raises(MeasureError):
        bench.analyse_reference(waves)


# --------------------------------------------------------------------------
#  Figures, parameters and noise
# --------------------------------------------------------------------------

def test_error_is_absolute_either_side():
    assert bench.error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert bench.error_pct(3.3, 3.0) == pytest.approx(10.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(3.0, 0.0)


def test_figures_parse_and_refuse_missing_garbled_and_doubled():
    assert bench.parse_figures("access_ns = 2.95\nother = x\n", ["access_ns"]) == {"access_ns": 2.95}
    with pytest.raises(bench.BenchError):
        bench.parse_figures("ready_ns = 200\n", ["access_ns"])
    with pytest.raises(bench.BenchError):
        bench.parse_figures("access_ns = 2.9x\n", ["access_ns"])
    with pytest.raises(bench.BenchError):
        bench.parse_figures("access_ns = 2.9\naccess_ns = 3.0\n", ["access_ns"])
    with pytest.raises(bench.BenchError):
        bench.parse_figures("access_ns = nan\n", ["access_ns"])


def test_parameter_file_needs_every_parameter():
    values = {name: 1.0 for name in bench.PARAMETERS}
    text = bench.parameter_text(values, "tt")
    assert [line.split()[0] for line in text.splitlines()[1:]] == bench.PARAMETERS
    del values["tau_ns"]
    with pytest.raises(bench.BenchError):
        bench.parameter_text(values, "tt")


def noise_log(density, ohm=2000.0):
    return f"ladder_ohm = {ohm}\nladder_density = {density}\ntap_noise_v = 3e-4\nrbl_noise_v = 4e-4\n"


def test_noise_reads_both_inputs_and_checks_the_resistors():
    thermal = math.sqrt(4 * bench.BOLTZMANN * 300.15 * 2000.0)
    figures = bench.analyse_noise(noise_log(thermal), 27.0)
    assert figures["tap_noise_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["rbl_noise_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["ladder_noise_ratio"] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        bench.analyse_noise(noise_log(0.0), 27.0)
    with pytest.raises(MeasureError):
        bench.analyse_noise(noise_log(thermal * 3), 27.0)
    with pytest.raises(bench.BenchError):
        bench.analyse_noise(noise_log(thermal).replace("rbl_noise_v = 4e-4\n", ""), 27.0)


def test_latch_noise_of_a_white_density_is_density_over_root_two_windows():
    frequency = np.logspace(7, 11, 81)
    density = np.full_like(frequency, 10e-9)
    figures = bench.analyse_latch_noise(frequency, density, 0.25)
    # S / sqrt(2T), less the sinc^2 tail above 100 GHz
    assert figures["latch_noise_mv"] == pytest.approx(10e-9 / math.sqrt(0.5e-9) * 1e3, rel=0.03)
    assert figures["latch_density_nv"] == pytest.approx(10.0)
    longer = bench.analyse_latch_noise(frequency, density, 1.0)
    assert longer["latch_noise_mv"] < figures["latch_noise_mv"]


def test_latch_noise_fails_on_a_silent_or_unordered_spectrum(tmp_path):
    frequency = np.logspace(7, 11, 81)
    with pytest.raises(MeasureError):
        bench.analyse_latch_noise(frequency, np.zeros_like(frequency), 0.25)
    with pytest.raises(MeasureError):
        bench.analyse_latch_noise(frequency[::-1], np.full_like(frequency, 1e-8), 0.25)
    with pytest.raises(MeasureError):
        bench.analyse_latch_noise(frequency, np.full_like(frequency, 1e-8), 0.0)
    data = tmp_path / "latch_noise.dat"
    data.write_text(" frequency onoise_spectrum\n1e7 1e-8\n1e8 1e-8\n")
    with pytest.raises(MeasureError):
        bench.load_spectrum(data)
    with pytest.raises(MeasureError):
        bench.load_spectrum(tmp_path / "missing.dat")


def test_latch_noise_deck_holds_the_integration_bias():
    nodes = bench.latch_nodes(".subckt dg_column A\nX1 xsa_st xsa_ot VSS VSS sg13_lv_nmos\n.ends\n", "xcol")
    deck = bench.latch_noise_deck("header.spice", "cells.spice", nodes)
    assert "Vsae SAE 0 {vdd}" in deck
    assert "Vor xcol.xsa_or VDDP" in deck and "Vxt xcol.xsa_xt XDRAIN" in deck
    assert "klu" not in deck


def test_latch_nets_follow_the_netlist():
    extracted = ".subckt dg_column A B\nX1 xsa_st xsa_ot VSS VSS sg13_lv_nmos\n.ends\n"
    drawn = ".subckt dg_column A B\nXsa RBL TAP dg_sa\n.ends\n"
    assert bench.latch_nodes(extracted, "xcol")["st"] == "xcol.xsa_st"
    assert bench.latch_nodes(drawn, "xcol")["sr"] == "xcol.xsa.sr"
    with pytest.raises(bench.BenchError):
        bench.latch_nodes(".subckt dg_other A\n.ends\n", "xcol")


# --------------------------------------------------------------------------
#  Model in Icarus
# --------------------------------------------------------------------------

# Ladder and latch as their interface defines them, so that these tests need only this tree.
STUBS = """`timescale 1ns / 1ps
module dg_ladder_model (input real vddp, output real tap [0:15]);
  always @* for (int k = 0; k < 16; k++) tap[k] = vddp * (92.5 + k) / 120.0;
endmodule
module dg_latch_model #(parameter int SEED = 1) (input logic sae, input real rbl, input real tap,
    input real offset_v, input real noise_v, output logic d);
  initial d = 1'b0;
  always @(posedge sae) d = rbl < tap + offset_v;
endmodule
"""

PARAMETERS = {"t_rclk_sae_ns": 1.0, "t0_ns": 0.2, "tau_ns": 0.1, "dv_one_mv": 60.0, "dv_zero_mv": 150.0,
              "t_sr_ns": 0.1, "t_g2b_ns": 0.5, "t_out_ns": 0.2, "vdd_v": 1.2, "offset_mv": 0.0,
              "offset_budget_mv": 12.0, "write_latency_ns": 1.6, "release_ns": 60.0, "noise_mv": 0.0}


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    (folder / "stubs.sv").write_text(STUBS)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), str(ROOT / "model" / "tb_model.sv"),
                    str(ROOT / "model" / "dongram_model.sv"), str(ROOT / "rtl" / "dg_trim.sv"),
                    str(folder / "stubs.sv")], check=True)
    (folder / "preload.hex").write_text("".join(f"{code:02x}\n" for code in bench.PRELOAD))
    (folder / "reads.hex").write_text("".join(f"{word:02x}\n" for word in bench.READ_ORDER) + "xx\n" * 60)

    def simulate(text):
        (folder / "parameters.txt").write_text(text)
        return subprocess.run(["vvp", "-n", "model.vvp", "+params=parameters.txt", "+preload=preload.hex",
                               "+reads=reads.hex"], cwd=folder, capture_output=True, text=True, timeout=60)
    return simulate


def parameter_lines(values):
    return "# test\n" + "".join(f"{name} {value}\n" for name, value in values.items())


@pytest.mark.parametrize("tau", [0.1, 0.2])
def test_model_access_is_the_read_equation(simulator, tau):
    done = simulator(parameter_lines({**PARAMETERS, "tau_ns": tau}))
    assert done.returncode == 0, done.stdout
    figures = bench.parse_figures(done.stdout, ["access_ns", "read_errors", "capture_errors", "window_misses"])
    expected = 1.0 + 0.2 + tau * math.log(1.2 / 0.060) + 0.1 + 0.5 + 0.2
    assert figures["access_ns"] == pytest.approx(expected, abs=0.002)
    assert figures["read_errors"] == figures["capture_errors"] == figures["window_misses"] == 0


def test_model_reads_x_below_the_offset_budget(simulator):
    done = simulator(parameter_lines({**PARAMETERS, "dv_one_mv": 8.0}))
    figures = bench.parse_figures(done.stdout, ["read_errors"])
    assert figures["read_errors"] > 0


@pytest.mark.parametrize("text", [
    parameter_lines(PARAMETERS).replace("tau_ns 0.1", "tau_ns 0.1 ns"),
    parameter_lines(PARAMETERS).replace("tau_ns 0.1", "tau_ns fast"),
    parameter_lines({name: value for name, value in PARAMETERS.items() if name != "noise_mv"}),
    parameter_lines(PARAMETERS) + "tau_ns 0.2\n",
    parameter_lines(PARAMETERS) + "tau_s 1e-10\n",
])
def test_model_stops_on_a_bad_parameter_file(simulator, text):
    done = simulator(text)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
