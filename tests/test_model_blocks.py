import math
from pathlib import Path

import numpy as np
import pytest

from tsensor.measure import wrdata
from tsensor.model import blocks, decimator

CASES = Path(__file__).parent / "cases" / "model"
TWO_PI = 2 * math.pi


def write(folder, name, values, frequency):
    """One AC row as wrdata writes it: frequency, real and imaginary part for every vector."""
    row = []
    for value in values:
        row += [frequency, complex(value).real, complex(value).imag]
    Path(folder, name).write_text(" ".join(f"{x:.15e}" for x in row) + "\n")


# CAPACITANCES
# couplings into (x_p, x_n) of each driven port, in F
FIRST = {
    "c_vbe_p": (0.260e-12, 1e-15), "c_vbe_n": (0.5e-15, 0.262e-12),
    "c_dvbe_p": (1.770e-12, 5e-15), "c_dvbe_n": (4e-15, 1.766e-12),
    "c_out_p": (5.0e-12 + 0.5e-12, 0.5e-12), "c_out_n": (0.5e-12, 5.0e-12 + 0.5e-12),
    "c_x_p": (-9.0e-12, 0.07e-12), "c_x_n": (0.07e-12, -9.2e-12),
}
SECOND = {
    "d_in_p": (0.5e-12, 0.0), "d_in_n": (0.0, 0.5e-12),
    "d_out_p": (1.0e-12 + 0.25e-12, 0.25e-12), "d_out_n": (0.25e-12, 1.0e-12 + 0.25e-12),
    "d_x_p": (-2.2e-12, 0.0), "d_x_n": (0.0, -2.2e-12),
}
FEEDBACK = 30e-15
# couplings into the floating plates (B_p, B_n) with the first integrator in reset
FLOATING = {"c_vbe_p": (0.7e-15, 0.6e-15), "c_vbe_n": (0.1e-15, 1.2e-15),
            "c_dvbe_p": (3.5e-15, 4.1e-15), "c_dvbe_n": (4.0e-15, 2.1e-15)}


def write_capacitances(folder, first=FIRST, feedback=FEEDBACK):
    w = TWO_PI * blocks.CAPACITANCE_HZ
    for number, sources in enumerate(blocks.CAPACITANCE_RUNS):
        currents = [0j] * 4 + [0j, 1.0] + [0j] * 2
        for source in sources:
            if source.startswith("c_"):
                currents[0], currents[1] = (1j * w * c for c in first[source])
                currents[6], currents[7] = (1j * w * c for c in FLOATING.get(source, (0.0, 0.0)))
            elif source.startswith("d_"):
                currents[2], currents[3] = (1j * w * c for c in SECOND[source])
            else:
                currents[4] = 1j * w * feedback
        write(folder, f"cap_{number}.txt", currents, blocks.CAPACITANCE_HZ)


def test_capacitances_known_answer(tmp_path):
    write_capacitances(tmp_path)
    c = blocks.capacitances(tmp_path)
    # the other half's coupling and the couplings into the floating plates are taken out
    assert c["vbe"] == pytest.approx((0.259e-12 + 0.2615e-12 - 0.1e-15 - 1.1e-15) / 2, rel=1e-9)
    assert c["dvbe"] == pytest.approx((1.765e-12 + 1.762e-12 + 0.6e-15 + 1.9e-15) / 2, rel=1e-9)
    assert c["alpha"] == pytest.approx(c["dvbe"] / c["vbe"], rel=1e-12)
    assert c["alpha"] == pytest.approx(6.7967, abs=1e-3)
    # the common-mode capacitors seen from both outputs cancel; C2 is left
    assert c["int1"] == pytest.approx(5.0e-12, rel=1e-9)
    assert c["x1"] == pytest.approx(9.1e-12 - 5.0e-12, rel=1e-9)
    assert c["in2"] == pytest.approx(0.5e-12, rel=1e-9)
    assert c["int2"] == pytest.approx(1.0e-12, rel=1e-9)
    assert c["x2"] == pytest.approx(1.2e-12, rel=1e-9)
    assert c["fb2"] == pytest.approx(FEEDBACK, rel=1e-9)


def test_capacitances_refuse_garbled_runs(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="file not found"):
        blocks.capacitances(tmp_path)
    write_capacitances(tmp_path, feedback=-FEEDBACK)
    with pytest.raises(blocks.BlockError, match="fb2"):
        blocks.capacitances(tmp_path)
    write_capacitances(tmp_path)
    write(tmp_path, "cap_0.txt", [1j, 1j, 1j, 1j, 0j, 1.0, 0j, 0j], 2 * blocks.CAPACITANCE_HZ)
    with pytest.raises(blocks.BlockError, match="expected"):
        blocks.capacitances(tmp_path)
    Path(tmp_path, "cap_0.txt").write_text("1e4 0 nan " * 8 + "\n")
    with pytest.raises(wrdata.WrdataError, match="not finite"):
        blocks.capacitances(tmp_path)


# LOOPS
GAIN = {"reset1": 990.0, "reset2": 1080.0, "integrating1": 940.0, "integrating2": 930.0}
UNITY = (19e6, 20e6)
LEVEL = (0.086, 0.143)
TAU, RESISTANCE = 10e-9, 5200.0
BETA_RESET = 0.57


def write_loops(folder, mode, gain=GAIN, tau=TAU):
    tag = f"m{mode}"
    x = 1e-3
    write(folder, f"{tag}_reset_a.txt", [-GAIN["reset1"] * x, x, -LEVEL[1] * 0.5, 0.5], blocks.LOW_HZ)
    write(folder, f"{tag}_reset_b.txt",
          [-gain["reset2"] * x, x, -LEVEL[0] * 0.9, 0.9, blocks.PROBE_A * RESISTANCE], blocks.LOW_HZ)
    # a one-pole opamp on its -20 dB/decade slope, the first one in its reset loop
    opamp = -1j * UNITY[0] / blocks.UNITY_HZ
    x1 = -BETA_RESET / (1 + opamp * BETA_RESET)
    write(folder, f"{tag}_unity.txt", [-opamp * x1, x1, -1j * UNITY[1] / blocks.UNITY_HZ * x, x],
          blocks.UNITY_HZ)
    impedance = RESISTANCE / (1 + 1j * TWO_PI * blocks.UNITY_HZ * tau)
    write(folder, f"{tag}_frontend.txt", [blocks.PROBE_A * impedance], blocks.UNITY_HZ)
    write(folder, f"{tag}_integrating.txt", [-gain["integrating1"] * x, x, -gain["integrating2"] * x, x],
          blocks.LOW_HZ)


def test_mode_figures_known_answer(tmp_path):
    write_loops(tmp_path, 1)
    figures = blocks.mode_figures(tmp_path, 1)
    assert figures["gain1_reset"] == pytest.approx(990.0, rel=1e-9)
    assert figures["gain2_reset"] == pytest.approx(1080.0, rel=1e-9)
    assert figures["gain1"] == pytest.approx(940.0, rel=1e-9)
    assert figures["gain2"] == pytest.approx(930.0, rel=1e-9)
    assert figures["unity1_hz"] == pytest.approx(19e6, rel=1e-9)
    assert figures["unity2_hz"] == pytest.approx(20e6, rel=1e-9)
    assert figures["beta1_reset"] == pytest.approx(BETA_RESET, rel=1e-9)
    assert figures["level1"] == pytest.approx(0.086, rel=1e-9)
    assert figures["level2"] == pytest.approx(0.143, rel=1e-9)
    assert figures["frontend_tau_s"] == pytest.approx(TAU, rel=1e-9)
    assert figures["frontend_r_ohm"] == pytest.approx(RESISTANCE, rel=1e-9)


def test_mode_figures_refuse_garbled_runs(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="file not found"):
        blocks.mode_figures(tmp_path, 0)
    write_loops(tmp_path, 0, tau=-TAU)
    with pytest.raises(blocks.BlockError, match="frontend_tau_s"):
        blocks.mode_figures(tmp_path, 0)
    write_loops(tmp_path, 0, gain={**GAIN, "reset2": 0.0})
    with pytest.raises(blocks.BlockError, match="gain2_reset"):
        blocks.mode_figures(tmp_path, 0)


def test_parameters_from_the_figures(tmp_path):
    write_capacitances(tmp_path)
    write_loops(tmp_path, 0)
    c = blocks.capacitances(tmp_path)
    figures = blocks.mode_figures(tmp_path, 0)
    params = blocks.parameters(c, figures, 0, 1.2, 300.0, (2e-11, 1e-11))
    assert params.mode == decimator.FAST
    assert params.gain1 == pytest.approx(940.0) and params.gain2 == pytest.approx(930.0)
    assert params.c_level1 == pytest.approx(c["vbe"] / 0.086, rel=1e-9)
    assert params.c_level2 == pytest.approx(c["in2"] / 0.143, rel=1e-9)
    beta = c["int1"] / (c["int1"] + c["x1"])
    assert params.settle1 == pytest.approx(math.exp(-(250e-9 - blocks.PHASE_LOST_S) * TWO_PI * 19e6 * beta), rel=1e-9)
    # charge a cycle is the plate current over the reset phase, 250 ns in fast mode
    assert params.charge_p == pytest.approx(5e-18) and params.charge_n == pytest.approx(2.5e-18)
    slow = blocks.parameters(c, figures, 1, 1.2, 300.0, (2e-11, 1e-11))
    assert slow.charge_p == pytest.approx(2e-17)
    assert slow.settle1 < params.settle1
    assert params.settle1_vbe == params.settle1
    assert params.settle1_move == 0
    kick = min(1.0, c["dvbe"] / (TAU / RESISTANCE))
    assert params.frontend_left == pytest.approx(kick * math.exp(-(250e-9 - blocks.PHASE_LOST_S) / TAU), rel=1e-9)


def test_noise_bands():
    c = {"int1": 5e-12, "x1": 5e-12, "int2": 1e-12, "x2": 3e-12}
    figures = {"unity1_hz": 20e6, "unity2_hz": 16e6, "beta1_reset": 0.6, "frontend_tau_s": 10e-9}
    bands = blocks.noise_bands(c, figures, decimator.FAST)
    assert bands["x1"] == pytest.approx((blocks.SPECTRUM_START_HZ, math.pi / 2 * 10e6))
    assert bands["x1_reset"] == pytest.approx((blocks.SPECTRUM_START_HZ, math.pi / 2 * 12e6))
    assert bands["x2"] == pytest.approx((2e5, math.pi / 2 * 4e6))
    assert bands["vbe1"] == pytest.approx((2e5, 25e6))
    assert blocks.noise_bands(c, figures, decimator.HIGH_RESOLUTION)["x2"][0] == pytest.approx(5e4)



def test_noise_deck_takes_each_loop_at_its_own_levels():
    bands = {decimator.FAST: {"x1_reset": (1e3, 30e6), "x1": (1e3, 16e6), "x2": (2e5, 14e6),
                              "vbe1": (2e5, 25e6), "vbe2": (2e5, 25e6)}}
    lines = blocks.noise_deck(CASES / "header.spice", CASES / "integrator2_netlist.sp", 1.2, bands).splitlines()
    reset = lines.index(next(line for line in lines if line.startswith("noise v(r_x_p, r_x_n)")))
    integrating = lines.index(next(line for line in lines if line.startswith("noise v(s1_x_p, s1_x_n)")))
    assert "alter vr_level dc = 0.9" in lines[reset - 4:reset]
    assert "alter vr_level dc = 0.504" in lines[integrating - 4:integrating]
    assert lines[reset].endswith(f"dec {blocks.SPECTRUM_POINTS} 1000 3.15e+07")
    assert lines[reset + 1:reset + 3] == ["setplot noise1", "wrdata spectrum_reset_m0.txt onoise_spectrum"]
    assert lines[integrating + 1:integrating + 3] == ["setplot noise3",
                                                      "wrdata spectrum_integrating_m0.txt onoise_spectrum"]


# SAMPLED DIFFERENCE
HALF = 1e-6


def test_white_noise_difference_is_twice_one_sample():
    frequency = np.linspace(0, 50e6, 11)
    variance = blocks.sampled_difference(frequency, np.full(11, 4e-16), HALF, 50e6)
    # integral of 4 sin^2(pi f h) from 0 to F is 2 F - sin(2 pi F h) / (pi h), and 2 pi F h is whole here
    assert variance == pytest.approx(2 * 4e-16 * 50e6, rel=1e-12)


def test_slow_noise_cancels_and_a_tone_at_half_the_rate_doubles():
    frequency = np.linspace(0, 1e3, 5)
    assert blocks.sampled_difference(frequency, np.full(5, 1e-12), HALF, 1e3) < 1e-4 * 1e-12 * 1e3
    # a narrow band at 1 / (2 h), where the two samples are in opposite phase
    peak = np.array([0.499e6, 0.5e6, 0.501e6])
    narrow = blocks.sampled_difference(peak, np.array([0.0, 1e-14, 0.0]), HALF, 0.501e6)
    assert narrow == pytest.approx(4 * 1e-14 * 1e3, rel=1e-4)
    # at 1 / h the two samples are equal
    null = blocks.sampled_difference(peak * 2, np.array([0.0, 1e-14, 0.0]), HALF, 1.002e6)
    assert null < 1e-3 * narrow


def test_band_stops_at_its_top():
    frequency = np.linspace(0, 100e6, 101)
    density = np.where(frequency > 20e6, 1e-14, 1e-16)
    low = blocks.sampled_difference(frequency, density, HALF, 20e6)
    assert low == pytest.approx(2 * 1e-16 * 20e6, rel=1e-3)
    assert blocks.sampled_difference(frequency, density[::-1], HALF, 20e6) > 50 * low


@pytest.mark.parametrize("frequency, density, high, message", [
    ([1e3], [1e-16], 1e3, "two or more"),
    ([1e3, 2e3], [1e-16], 2e3, "two or more"),
    ([2e3, 1e3], [1e-16, 1e-16], 1.5e3, "must rise"),
    ([1e3, 2e3], [1e-16, math.nan], 2e3, "not finite"),
    ([1e3, 2e3], [1e-16, -1e-16], 2e3, "negative"),
    ([1e3, 2e3], [1e-16, 1e-16], 3e3, "outside the spectrum"),
    ([1e3, 2e3], [1e-16, 1e-16], 5e2, "outside the spectrum"),
])
def test_sampled_difference_refuses_bad_spectra(frequency, density, high, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.sampled_difference(frequency, density, HALF, high)


def test_x1_noise_from_both_phases(tmp_path):
    bands = {"x1_reset": (1e3, 40e6), "x1": (1e3, 20e6)}
    frequency = np.linspace(1e3, 50e6, 201)
    half = blocks.half_period(decimator.FAST)
    for phase, level in (("reset", 40e-9), ("integrating", 20e-9)):
        rows = [f"{f:.10e} {level:.10e}" for f in frequency]
        Path(tmp_path, blocks._spectrum_file(phase, decimator.FAST)).write_text("\n".join(rows) + "\n")
    expected = sum(blocks.sampled_difference(frequency, np.full(frequency.size, level ** 2), half, bands[name][1])
                   for name, level in (("x1_reset", 40e-9), ("x1", 20e-9))) / 2
    one_sample = blocks.x1_noise(tmp_path, decimator.FAST, bands)
    assert one_sample ** 2 == pytest.approx(expected / 2, rel=1e-12)
    # white noise far above the clock: the change holds the mean of both phases' variances
    assert one_sample ** 2 == pytest.approx((40e-9 ** 2 * 40e6 + 20e-9 ** 2 * 20e6) / 2, rel=0.02)
    swapped = {"x1_reset": (1e3, 20e6), "x1": (1e3, 40e6)}
    assert blocks.x1_noise(tmp_path, decimator.FAST, swapped) == pytest.approx(math.sqrt(48 / 72) * one_sample, rel=0.02)


def test_x1_noise_fails_without_its_spectra(tmp_path):
    bands = {"x1_reset": (1e3, 40e6), "x1": (1e3, 20e6)}
    with pytest.raises(wrdata.WrdataError, match="not found"):
        blocks.x1_noise(tmp_path, decimator.FAST, bands)
    Path(tmp_path, blocks._spectrum_file("reset", decimator.FAST)).write_text("1e3 1e-8\n2e3 garbled\n3e3 1e-8\n")
    Path(tmp_path, blocks._spectrum_file("integrating", decimator.FAST)).write_text("1e3 1e-8\n2e3 1e-8\n3e3 1e-8\n")
    with pytest.raises(wrdata.WrdataError):
        blocks.x1_noise(tmp_path, decimator.FAST, bands)
    Path(tmp_path, blocks._spectrum_file("reset", decimator.FAST)).write_text("2e3 1e-8\n3e3 1e-8\n4e3 1e-8\n")
    with pytest.raises(blocks.BlockError, match="starts at 2000 Hz"):
        blocks.x1_noise(tmp_path, decimator.FAST, bands)


# DECKS AND LOGS
def test_feedback_size_from_the_second_integrator():
    assert blocks.feedback_size(CASES / "integrator2_netlist.sp") == ("4.45u", "4.45u")


def test_feedback_size_refuses_a_netlist_without_it(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt integrator1 x_p fb_p\nXCFP x_p fb_p cap_cmim w=9u l=9u\n.ends integrator1\n")
    with pytest.raises(blocks.BlockError, match="no integrator2"):
        blocks.feedback_size(path)
    path.write_text(".subckt integrator2 x_p fb_p\nXCSP1 x_p in_p cap_cmim w=1u l=1u\n.ends integrator2\n")
    with pytest.raises(blocks.BlockError, match="no cap_cmim from x_p to fb_p"):
        blocks.feedback_size(path)


def test_temperature_from_the_header(tmp_path):
    assert blocks.temperature(CASES / "header.spice") == pytest.approx(300.15)
    path = tmp_path / "header.spice"
    path.write_text("* typ\n.param vdd=1.2\n")
    with pytest.raises(blocks.BlockError, match="no .temp"):
        blocks.temperature(path)


def test_printed_values_from_a_log():
    log = "Note: x\nplate_p_m0 = -1.29e-11\nplate_n_m0 = 2e-12\nv(x) = 1.0, 2.0\nnoise_x1_m1 = nan\n"
    values = blocks.printed(log)
    assert values["plate_p_m0"] == pytest.approx(-1.29e-11)
    assert values["plate_n_m0"] == pytest.approx(2e-12)
    with pytest.raises(blocks.BlockError, match="does not print plate_p_m1"):
        blocks._value(values, "plate_p_m1")
    with pytest.raises(blocks.BlockError, match="noise_x1_m1 is nan"):
        blocks._value(values, "noise_x1_m1")


def test_decks_carry_the_corner_and_both_modes():
    header, netlist = CASES / "header.spice", CASES / "integrator2_netlist.sp"
    deck = blocks.capacitors_deck(header, netlist, 1.08)
    assert f".include {header}" in deck and f".include {netlist}" in deck
    assert ".param vdd=1.08" in deck and "feedback_w=4.45u feedback_l=4.45u" in deck
    assert deck.count("wrdata cap_") == len(blocks.CAPACITANCE_RUNS)
    loops = blocks.loops_deck(header, netlist, 1.08, [0, 1])
    assert "alter vmode dc = 0" in loops and "alter vmode dc = 1.08" in loops
    assert loops.rstrip().endswith(".end")
    np.testing.assert_equal(loops.count("print plate_p_m"), 2)


# SETTLING TRANSIENT
def settling_record(lefts, bits, vdd=1.2):
    """p1e, bs and the outputs of a run whose long phases settle with known shares left.

    Each normal phase 1 lasts 240 ns. In a long phase y1 moves by the step less its share
    at 240 ns and reaches the whole step at the end.
    """
    t, p1e, bs, y = [], [], [], []
    level = 0.0

    def hold(start, end, high, value, bit):
        t.extend([start + 1e-9, end - 1e-9])
        p1e.extend([vdd if high else 0.0] * 2)
        bs.extend([vdd * bit] * 2)
        y.extend([value, value])

    now = 0.0
    for _ in range(3):
        hold(now, now + 240e-9, True, level, 0)
        hold(now + 240e-9, now + 500e-9, False, level, 0)
        now += 500e-9
    for left, bit in zip(lefts, bits):
        step = 0.04 if bit == 0 else -0.07
        t.extend([now + 1e-9, now + 200e-9, now + 238e-9, now + 239e-9, now + 400e-9, now + 599e-9])
        p1e.extend([vdd] * 6)
        bs.extend([vdd * bit] * 6)
        target = level + step
        y.extend([level, target - left * step, target - left * step, target - left * step, target, target])
        level = target
        hold(now + 600e-9, now + 850e-9, False, level, bit)
        now += 850e-9
    return {"scale": np.array(t), "p1e": np.array(p1e), "bs": np.array(bs),
            "out_p": 0.5 + np.array(y) / 2, "out_n": 0.5 - np.array(y) / 2}


def test_settling_shares_known_answer():
    data = settling_record([5e-4, -2e-4, 3e-4], [0, 1, 0])
    shares = blocks.settling_share(data, 1.2, long_phases=3)
    assert shares[0] == pytest.approx([5e-4, 3e-4], abs=2e-6)
    assert shares[1] == pytest.approx([-2e-4], abs=2e-6)


def test_settling_refuses_a_run_without_its_steps():
    data = settling_record([5e-4, 1e-4], [0, 1])
    flat = dict(data, out_p=np.full_like(data["out_p"], 0.5), out_n=np.full_like(data["out_n"], 0.5))
    with pytest.raises(blocks.BlockError, match="moved y1 by only"):
        blocks.settling_share(flat, 1.2, long_phases=2)
    with pytest.raises(blocks.BlockError, match="no long phase 1 of the settling run has bs = 1"):
        blocks.settling_share(settling_record([5e-4, 1e-4], [0, 0]), 1.2, long_phases=2)
    with pytest.raises(blocks.BlockError, match="is not a long one"):
        blocks.settling_share(data, 1.2, long_phases=3)
    with pytest.raises(blocks.BlockError, match="has no bs"):
        blocks.settling_share({name: v for name, v in data.items() if name != "bs"}, 1.2, long_phases=2)


def clock_highs(deck):
    clock = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    values = [float(x) for x in clock[clock.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
    falls = times[1:][(levels[:-1] > 0) & (levels[1:] == 0)]
    return rises, falls


def test_settling_deck_from_an_operating_point():
    deck = blocks.settling_deck(CASES / "header.spice", CASES / "integrator2_netlist.sp", 1.2, decimator.FAST,
                                "op", vcmi=0.19)
    rises, falls = clock_highs(deck)
    # the first phase 1 is high from the operating point on
    assert len(falls) == blocks.SETTLING_WARM_CYCLES + blocks.SETTLING_LONG_PHASES
    highs = falls[1:] - rises
    assert highs[:blocks.SETTLING_WARM_CYCLES - 1] == pytest.approx(250e-9, abs=1e-9)
    assert highs[-blocks.SETTLING_LONG_PHASES:] == pytest.approx(blocks.SETTLING_LONG_S, abs=1e-9)
    assert ".param ramp=0" in deck and "v(x_p)=0.19" in deck and "uic" not in deck
    assert " 0 2e-09" in next(line for line in deck.splitlines() if line.startswith(".tran"))


def test_settling_deck_from_the_supply_ramp():
    deck = blocks.settling_deck(CASES / "header.spice", CASES / "integrator2_netlist.sp", 1.2, decimator.FAST,
                                "reset")
    rises, falls = clock_highs(deck)
    normal = blocks.SETTLING_RESET_CYCLES + blocks.SETTLING_ZERO_CYCLES + blocks.SETTLING_WARM_CYCLES
    assert len(rises) == normal + blocks.SETTLING_LONG_PHASES
    assert (falls - rises)[-blocks.SETTLING_LONG_PHASES:] == pytest.approx(blocks.SETTLING_LONG_S, abs=1e-9)
    assert ".ic" not in deck and "uic" in deck
    with pytest.raises(blocks.BlockError, match="needs vcmi"):
        blocks.settling_deck(CASES / "header.spice", CASES / "integrator2_netlist.sp", 1.2, decimator.FAST, "op")


# SETTLING IN THE RUNNING LOOP
LOOP_PERIOD = 500e-9
LOOP_VBE1, LOOP_VBE2 = 0.67, 0.733


def loop_circuit(**changes):
    from tsensor.model import loop
    values = dict(mode=decimator.FAST, vdd=1.2, temperature=300.0, c_vbe=0.26e-12, alpha=6.8, c_int1=5e-12,
                  c_x1=4e-12, c_level1=3e-12, gain1=900.0, settle1=0.0, c_in2=0.5e-12, c_int2=1e-12,
                  c_fb2=30e-15, c_x2=1.2e-12, c_level2=3.5e-12, gain2=900.0, settle2=0.0)
    values.update(changes)
    return loop.Parameters(**values)


def loop_run(params, cycles=40, vdd=1.2):
    """A run of the loop shaped like the deck's record: y1 at each phase-1 end, R1 through phase 2."""
    from tsensor.model import loop
    dvbe = LOOP_VBE2 - LOOP_VBE1
    result = loop.simulate(params, LOOP_VBE2, dvbe, cycles=cycles, y1=0.01, y2=-0.02, first_bit=0)
    k = loop.coefficients(params)
    reset = [-k["r"] * loop.input_step(params, LOOP_VBE2, dvbe, bit) * k["g1"][bit] for bit in result.bits]
    names = {name: [] for name in ["scale"] + blocks.LOOP_SETTLING_NAMES}

    def point(time, p1e, p2e, bit, y1):
        values = {"scale": time, "p1e": p1e * vdd, "p2e": p2e * vdd, "bs": bit * vdd, "vbe1": LOOP_VBE1,
                  "vbe2": LOOP_VBE2, "out_p": 0.5 + y1 / 2, "out_n": 0.5 - y1 / 2}
        for name, value in values.items():
            names[name].append(value)

    # each phase ends 1 ns before the next point, so the samples 2 ns before it see its own level
    for n, bit in enumerate(result.bits):
        begin = n * LOOP_PERIOD
        point(begin + 1e-9, 1, 0, bit, result.y1[n])
        point(begin + 249e-9, 1, 0, bit, result.y1[n])
        point(begin + 251e-9, 0, 1, bit, reset[n])
        point(begin + 499e-9, 0, 1, bit, reset[n])
    return {name: np.array(values) for name, values in names.items()}


@pytest.mark.parametrize("move, delta, base", [(-1.5e-3, 3e-3, 2e-4), (6e-4, 2e-4, 3e-3)])
def test_loop_settling_shares_known_answer(move, delta, base):
    params = loop_circuit(settle1_move=move, settle1=delta, settle1_vbe=base)
    data = loop_run(params)
    shares = blocks.loop_settling_shares(data, 1.2, params, start=3 * LOOP_PERIOD)
    # the fit leaves out the product of the move share and a step share
    assert shares == pytest.approx((move, delta, base), abs=2e-5)


def test_loop_settling_shares_set_aside_the_parameters_own_shares():
    params = loop_circuit(settle1_move=1e-3)
    data = loop_run(params)
    guess = loop_circuit(settle1_move=-4e-3, settle1=5e-3, settle1_vbe=-5e-3)
    shares = blocks.loop_settling_shares(data, 1.2, guess, start=3 * LOOP_PERIOD)
    assert shares == pytest.approx((1e-3, 0.0, 0.0), abs=2e-5)


def test_loop_settling_refuses_garbled_runs():
    params = loop_circuit()
    data = loop_run(params)
    with pytest.raises(blocks.BlockError, match="has no bs"):
        blocks.loop_settling_shares({name: v for name, v in data.items() if name != "bs"}, 1.2, params, 0.0)
    broken = dict(data, out_p=np.where(np.arange(data["out_p"].size) == 50, np.nan, data["out_p"]))
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.loop_settling_shares(broken, 1.2, params, 0.0)
    with pytest.raises(blocks.BlockError, match="cycles to fit"):
        blocks.loop_settling_shares(data, 1.2, params, start=35 * LOOP_PERIOD)
    ones = dict(data, bs=np.full_like(data["bs"], 1.2))
    with pytest.raises(blocks.BlockError, match="three cycles of each bit"):
        blocks.loop_settling_shares(ones, 1.2, params, 0.0)
    with pytest.raises(blocks.BlockError, match="params must be Parameters"):
        blocks.loop_settling_shares(data, 1.2, {"mode": 0}, 0.0)


def test_loop_settling_deck_runs_the_loop_after_int_reset():
    deck = blocks.loop_settling_deck(CASES / "header.spice", CASES / "integrator2_netlist.sp", 1.2, decimator.FAST)
    clock = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    values = [float(x) for x in clock[clock.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
    assert len(rises) == blocks.SETTLING_RESET_CYCLES + blocks.SETTLING_ZERO_CYCLES + blocks.LOOP_SETTLING_CYCLES + 1
    assert np.diff(rises) == pytest.approx(500e-9, abs=1e-12)
    assert "Xlatch q lat_en bs" in deck and "Xfe " in deck and "Vbs" not in deck
    assert ".tran 1n" in deck and " 2e-08 uic" in deck
    assert deck.rstrip().endswith(".end")
