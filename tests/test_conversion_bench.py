import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tsensor.model import decimator

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("conversion_bench", ROOT / "benches" / "conversion.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
PERIOD = 500e-9
START = 3e-6
RESET = 32
CYCLES = 256


def modulator_bits(mu, count):
    """Bits of an ideal second-order loop, as the front end would use them."""
    y1 = y2 = 0.0
    bit = 0
    bits = []
    for _ in range(count):
        bits.append(bit)
        y1 += 0.24 * (mu - bit)
        y2 += 0.5 * y1 - 0.14 * (bit - 0.5)
        bit = int(y2 > 0)
    return np.array(bits)


def record(mu=0.35, vbe1=0.70, vbe2=0.76, supply=250e-6, settle=0.7, margin=0.2,
           reset2=(0.86, 0.84)):
    total = RESET + CYCLES + 4
    step = 2.5e-9
    t = np.arange(0, START + total * PERIOD, step)
    phase = (t - START) % PERIOD
    cycle = np.floor((t - START) / PERIOD)
    running = t >= START
    p1e = np.where(running & (phase > 3e-9) & (phase < 245e-9), VDD, 0.0)
    p2e = np.where(running & (phase > 253e-9) & (phase < 495e-9), VDD, 0.0)
    reset = np.where((cycle >= RESET) & (cycle < RESET + CYCLES), 0.0, VDD)

    bits = modulator_bits(mu, CYCLES)
    bs = np.zeros_like(t)
    for k in range(CYCLES):
        inside = cycle == RESET + k
        bs[inside] = VDD * bits[k]
    code = decimator.dout(decimator.sinc2_weights(bits, decimator.FAST), decimator.FAST)
    t_valid = START + (RESET + CYCLES) * PERIOD + 10e-9
    valid = np.where((t > t_valid) & (t < t_valid + 250e-9), 1.0, 0.0)

    common = 0.55 + 0.4 * settle ** np.maximum(cycle, 0)
    data = {"scale": t, "i_vdda": np.full_like(t, -supply), "p1e": p1e, "p2e": p2e, "bs": bs,
            "vbe1": np.full_like(t, vbe1), "vbe2": np.full_like(t, vbe2),
            "out1_p": common + 0.05, "out1_n": common - 0.05,
            "out2_p": np.where(p1e > 0, reset2[0], 0.6), "out2_n": np.where(p1e > 0, reset2[1], 0.55),
            "int_reset": reset, "valid": valid,
            "cmp_gate_p": np.full_like(t, 0.2), "cmp_gate_n": np.full_like(t, 0.2)}
    for name in ("1_p", "1_n", "2_p", "2_n"):
        data[f"x{name}"] = np.full_like(t, 0.2)
        data[f"b{name}"] = np.full_like(t, 0.2 + margin)
    for k in range(19):
        level = (code >> k) & 1
        data[f"dout{k}"] = np.where(t > t_valid - 5e-9, float(level), 0.0)
    return data, code, mu


def conversion_cycle(k):
    """Start time of the conversion's cycle k."""
    return START + (RESET + k) * PERIOD


def test_figures_of_an_ideal_conversion():
    data, code, mu = record()
    result = bench.figures(data, VDD)
    assert result["code"] == code
    assert result["code_bits_difference"] == 0
    assert result["mu_frontend"] == pytest.approx(bench.ALPHA * 0.06 / (0.76 + bench.ALPHA * 0.06))
    assert result["ratio"] == pytest.approx(code / 2 ** 18)
    assert result["ratio_error"] == pytest.approx(abs(code / 2 ** 18 - result["mu_frontend"]))
    assert result["supply_ua"] == pytest.approx(250, rel=1e-6)
    assert result["plate_margin_v"] == pytest.approx(0.2)


def test_common_mode_settling_counts_from_the_ramp():
    data, _, _ = record(settle=0.7)
    result = bench.figures(data, VDD)
    # 0.4 V decaying by 0.7 a cycle is within 10 mV after 11 cycles of the modulator clock,
    # which starts 1 us (two cycles) after the end of the ramp
    assert result["cm_settle_cycles"] == pytest.approx(2 + 11, abs=1)


def test_ratio_error_follows_the_front_end():
    data, _, _ = record(vbe2=0.80)
    result = bench.figures(data, VDD)
    assert result["mu_frontend"] == pytest.approx(bench.ALPHA * 0.10 / (0.80 + bench.ALPHA * 0.10))
    assert result["ratio_error"] > 0.05


def test_negative_plate_margin_is_reported():
    data, _, _ = record(margin=-0.05)
    assert bench.figures(data, VDD)["plate_margin_v"] == pytest.approx(-0.05)


def test_missing_valid_fails():
    data, _, _ = record()
    data["valid"] = np.zeros_like(data["valid"])
    with pytest.raises(bench.conversion.ConversionError, match="never rose"):
        bench.figures(data, VDD)


def test_second_integrator_reset_level_is_the_highest_at_the_end_of_phase_1():
    data, _, _ = record(reset2=(0.86, 0.84))
    t = data["scale"]
    # one late high reset on each half in turn, and a higher one during int_reset that must not count
    late_n = (t > conversion_cycle(100)) & (t < conversion_cycle(100) + 245e-9) & (data["p1e"] > 0)
    early = (t > conversion_cycle(-5)) & (t < conversion_cycle(-5) + 245e-9) & (data["p1e"] > 0)
    data["out2_n"] = np.where(late_n, 0.93, data["out2_n"])
    data["out2_p"] = np.where(early, 1.15, data["out2_p"])
    result = bench.figures(data, VDD)
    assert result["int2_reset_v"] == pytest.approx(0.93)
    assert result["int2_reset_margin_v"] == pytest.approx(VDD - 0.93)
    assert result["int2_reset_low_v"] == pytest.approx(0.84)

    data, _, _ = record(reset2=(0.84, 0.86))
    late_p = (t > conversion_cycle(200)) & (t < conversion_cycle(200) + 245e-9) & (data["p1e"] > 0)
    data["out2_p"] = np.where(late_p, 0.91, data["out2_p"])
    result = bench.figures(data, VDD)
    assert result["int2_reset_v"] == pytest.approx(0.91)
    assert result["int2_reset_low_v"] == pytest.approx(0.84)


def test_integrated_level_is_not_read_as_the_reset_level():
    data, _, _ = record(reset2=(0.5, 0.5))
    result = bench.figures(data, VDD)
    assert result["int2_reset_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("low, other", [("cmp_gate_p", "cmp_gate_n"), ("cmp_gate_n", "cmp_gate_p")])
def test_comparator_gate_low_is_the_lowest_of_both_gates(low, other):
    data, _, _ = record()
    t = data["scale"]
    inside = (t > conversion_cycle(50) + 300e-9) & (t < conversion_cycle(50) + 400e-9)
    data[low] = np.where(inside, -0.07, data[low])
    data[other] = np.where(inside, -0.03, data[other])
    # a lower dip at power-up, before the conversion, is outside the judged window
    data[other] = np.where(t < 2e-6, -0.3, data[other])
    assert bench.figures(data, VDD)["cmp_gate_low_v"] == pytest.approx(-0.07)


@pytest.mark.parametrize("name", ["cmp_gate_p", "cmp_gate_n", "out2_n"])
def test_missing_node_fails(name):
    data, _, _ = record()
    del data[name]
    with pytest.raises(bench.conversion.ConversionError, match=name):
        bench.figures(data, VDD)


def agreement_stub(monkeypatch, model, ideal):
    figures = {"ratio_model": 0.3 + model, "ratio_ideal": 0.3 + ideal, "ratio_difference": model,
               "ideal_difference": ideal}
    for name in ("y1_rms", "y1_worst", "y2_rms", "y2_worst", "y1_step_rms", "y2_step_rms"):
        figures[f"{name}_model"] = 1e-3
        figures[f"{name}_ideal"] = 2e-3
    monkeypatch.setattr(bench.blocks, "full", lambda *args, **kwargs: ({decimator.FAST: None}, {}))
    monkeypatch.setattr(bench.agreement, "evaluate", lambda *args, **kwargs: figures)


@pytest.mark.parametrize("model, ideal, share", [(-2e-4, -4e-4, 0.5), (4e-4, -2e-4, 2.0), (1e-4, 3e-4, 1 / 3)])
def test_ratio_difference_is_a_magnitude_and_the_share_compares_it(monkeypatch, tmp_path, model, ideal, share):
    agreement_stub(monkeypatch, model, ideal)
    result = bench.model_figures("header", "netlist", tmp_path, VDD, {}, 0.3)
    assert result["ratio_difference"] == pytest.approx(abs(model))
    assert result["model_less_transistors"] == pytest.approx(model)
    assert result["ideal_less_transistors"] == pytest.approx(ideal)
    assert result["model_share"] == pytest.approx(share)
    assert result["replay_y1_rms_ideal_v"] == pytest.approx(2e-3)


def test_an_ideal_balance_on_the_transistors_ratio_gives_a_large_share(monkeypatch, tmp_path):
    agreement_stub(monkeypatch, 1e-4, 0.0)
    result = bench.model_figures("header", "netlist", tmp_path, VDD, {}, 0.3)
    assert result["model_share"] > 1e4


# STEP LIMIT AND SECOND RUN
def test_deck_takes_the_step_limit_asked_for():
    first = [line for line in bench.build_deck("h", "n", VDD).splitlines() if line.startswith("tran")]
    finer = [line for line in bench.build_deck("h", "n", VDD, "10n").splitlines() if line.startswith("tran")]
    assert first == ["tran 1n 152u 0 20n uic"]
    assert finer == ["tran 1n 152u 0 10n uic"]


def fake_runs(monkeypatch, tmp_path, outcomes):
    calls = []

    def run(deck, folder, name, timeout):
        step = [line for line in deck.splitlines() if line.startswith("tran")][0].split()[4]
        calls.append(step)
        text = outcomes[len(calls) - 1]
        (tmp_path / f"{name}.log").write_text(text)
        if "too small" in text or "Error" in text:
            raise bench.spice.SimulationError("ngspice exited with 1")
        return text

    monkeypatch.setattr(bench.spice, "run", run)
    return calls


def test_a_stalled_step_is_run_again_with_the_finer_limit(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["Timestep too small; trouble with q.xq1a", "done"])
    log, step = bench.simulate("h", "n", tmp_path, VDD)
    assert (log, step, calls) == ("done", "10n", ["20n", "10n"])
    assert (tmp_path / "conversion_20ns.log").is_file()


def test_another_error_is_not_run_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["Error: no such vector", "done"])
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("h", "n", tmp_path, VDD)
    assert calls == ["20n"]


def test_a_second_stall_fails(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["Timestep too small"] * 2)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate("h", "n", tmp_path, VDD)
    assert calls == ["20n", "10n"]
