import dataclasses
import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from tsensor.measure import wrdata
from tsensor.model import decimator as dec
from tsensor.model.decimator import FAST, HIGH_RESOLUTION
from tsensor.product import resolution

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("resolution_bench", ROOT / "benches" / "resolution.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SENSITIVITY = 915.0
VBE, DVBE, ALPHA = 0.73, 0.06, 7.0
MU = ALPHA * DVBE / (VBE + ALPHA * DVBE)


# STAND-IN FOR THE MODEL
@dataclass(frozen=True)
class Parameters:
    mode: int
    alpha: float  # delta-VBE to VBE capacitor ratio
    noise_mu: float  # rms a cycle, in mu


@dataclass
class Conversion:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray
    code: int
    ratio: float


class StandIn:
    """An ideal decimator fed the front end's mu plus white noise, rounded to DOUT."""

    def __init__(self, ratio_error=0.0):
        self.starts = []
        self.ratio_error = ratio_error

    def simulate(self, params, vbe, dvbe, cycles=None, rng=None, y1=0.0, y2=0.0):
        self.starts.append((y1, y2))
        weights = dec.weights(cycles or dec.CYCLES[params.mode])
        mu = params.alpha * dvbe / (vbe + params.alpha * dvbe)
        inputs = np.full(weights.size, mu)
        if rng is not None:
            inputs = inputs + params.noise_mu * rng.standard_normal(weights.size)
        step = 1 << dec.SHIFT[params.mode]
        code = int(round(inputs @ weights / weights.sum() * dec.FULL_SCALE / step)) * step
        return Conversion(np.zeros(weights.size, dtype=int), np.zeros(1), np.zeros(1), code,
                          code / dec.FULL_SCALE + self.ratio_error)


def gain(mode):
    weights = dec.weights(dec.CYCLES[mode])
    return math.sqrt(weights @ weights) / weights.sum()


# SEEDED CONVERSIONS
@pytest.mark.parametrize("mode, target_c", [("fast", 0.25), ("hires", 0.04)])
def test_spread_of_the_seeded_conversions(mode, target_c):
    level = bench.MODES[mode]
    params = Parameters(level, ALPHA, target_c / SENSITIVITY / gain(level))
    model = StandIn()
    codes = bench.convert(model.simulate, params, VBE, DVBE, level)
    result = bench.mode_figures(mode, codes, SENSITIVITY, params.noise_mu)
    assert result[f"{mode}_c"] == pytest.approx(target_c, rel=0.1)
    assert result[f"ratio_{mode}"] == pytest.approx(MU, abs=3 * target_c / SENSITIVITY / math.sqrt(bench.CONVERSIONS))
    assert result[f"noise_estimate_{mode}_mu"] == params.noise_mu
    assert result[f"noise_estimate_decimated_{mode}_c"] == pytest.approx(target_c, rel=1e-9)
    assert len(codes) == bench.CONVERSIONS >= resolution.MINIMUM_CONVERSIONS


def test_every_conversion_starts_from_zero_states():
    model = StandIn()
    bench.convert(model.simulate, Parameters(FAST, ALPHA, 1e-3), VBE, DVBE, FAST)
    assert model.starts == [(0.0, 0.0)] * bench.CONVERSIONS


def test_seeds_repeat_and_differ():
    params = Parameters(HIGH_RESOLUTION, ALPHA, 1e-3)
    first = bench.convert(StandIn().simulate, params, VBE, DVBE, HIGH_RESOLUTION)
    second = bench.convert(StandIn().simulate, params, VBE, DVBE, HIGH_RESOLUTION)
    assert np.array_equal(first, second)
    assert len(set(first.tolist())) > 20


def test_conversions_without_noise_fail():
    codes = bench.convert(StandIn().simulate, Parameters(FAST, ALPHA, 0.0), VBE, DVBE, FAST)
    with pytest.raises(resolution.ResolutionError, match="no noise"):
        bench.mode_figures("fast", codes, SENSITIVITY, 0.0)


def test_ratio_that_disagrees_with_its_code_fails():
    model = StandIn(ratio_error=1e-4)
    with pytest.raises(bench.BenchError, match="is not code"):
        bench.convert(model.simulate, Parameters(FAST, ALPHA, 1e-3), VBE, DVBE, FAST)


def test_codes_file_has_a_seed_and_a_code_a_line(tmp_path):
    codes = bench.convert(StandIn().simulate, Parameters(FAST, ALPHA, 1e-3), VBE, DVBE, FAST)
    path = tmp_path / "codes_fast.txt"
    bench.write_codes(path, bench.SEEDS, codes)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert len(rows) == bench.CONVERSIONS
    assert [int(row[0]) for row in rows] == list(bench.SEEDS)
    assert [int(row[1]) for row in rows] == codes.tolist()
    with pytest.raises(bench.BenchError, match="seeds against"):
        bench.write_codes(path, range(3), codes)


class NoiseStandIn:
    """First-integrator noise of 1 mV in bs = 0 cycles and 2 mV in bs = 1 cycles, 0.5 V a unit of mu."""

    def __init__(self, low=1e-3, high=2e-3):
        self.low, self.high = low, high

    def noise_y1(self, params, bit):
        return self.high if bit else self.low

    def a1(self, params, vbe, dvbe):
        return 0.5


def test_clocked_noise_in_mu():
    # sqrt(0.75 * 1e-6 + 0.25 * 4e-6) / 0.5
    params = Parameters(FAST, ALPHA, 0.0)
    value = bench.clocked_noise_mu(NoiseStandIn(), params, VBE, DVBE, 0.25)
    assert value == pytest.approx(math.sqrt(1.75e-6) / 0.5, rel=1e-12)
    swapped = bench.clocked_noise_mu(NoiseStandIn(2e-3, 1e-3), params, VBE, DVBE, 0.25)
    assert swapped == pytest.approx(math.sqrt(3.25e-6) / 0.5, rel=1e-12)


def test_missing_clocked_noise_fails():
    with pytest.raises(bench.BenchError, match="not a positive"):
        bench.clocked_noise_mu(NoiseStandIn(0.0, 0.0), Parameters(FAST, ALPHA, 0.0), VBE, DVBE, 0.3)
    with pytest.raises(bench.BenchError, match="not a positive"):
        bench.clocked_noise_mu(NoiseStandIn(math.nan, 1e-3), Parameters(FAST, ALPHA, 0.0), VBE, DVBE, 0.3)


# FRONT-END RECORDS
def write_point(folder, mode, vdd, temp, vbe=VBE, dvbe=DVBE):
    level = vdd if bench.MODES[mode] else 0.0
    values = [vdd, level, vbe - dvbe, vbe, 0.0, 0.0]
    line = " ".join(f"{temp:.6e} {value:.12e}" for value in values)
    (Path(folder) / bench.point_file(mode)).write_text(line + "\n")


def write_sweep(folder, mode, vdd, slope=SENSITIVITY):
    temps = bench.temperature.TEMPS
    # VBE + 7 dVBE held at 1.2 V, so that mu = 7 dVBE / 1.2 rises by 1 / slope a kelvin
    mu = 0.26 + (temps + 40) / slope
    dvbe = mu * 1.2 / ALPHA
    vbe = 1.2 - ALPHA * dvbe
    level = vdd if bench.MODES[mode] else 0.0
    rows = []
    for k, temp in enumerate(temps):
        values = [vdd, level, vbe[k] - dvbe[k], vbe[k], 0.0, 0.0]
        rows.append(" ".join(f"{temp:.6e} {value:.12e}" for value in values))
    (Path(folder) / bench.temperature.sweep_file(mode, "corner")).write_text("\n".join(rows) + "\n")


def write_ac(folder, units=(1.0, 1.0, ALPHA, ALPHA)):
    frequency = bench.temperature.FREQUENCY
    omega = 2 * math.pi * frequency
    unit = dict(zip(bench.temperature.PLATES, units))
    for pair in ("vbe", "dvbe"):
        current = [1j * omega * 0.25e-12 * unit[f"{pair}_{half}"] for half in ("p", "n")]
        values = [0j, 0j, *current, 1 + 0j, 1 + 0j]
        line = " ".join(f"{frequency:.6e} {v.real:.12e} {v.imag:.12e}" for v in values)
        (Path(folder) / f"ac_{pair}.txt").write_text(line + "\n")


def write_front_end(folder, vdd=1.08, temp=-40.0, slope=SENSITIVITY):
    write_ac(folder)
    for mode in bench.MODES:
        write_point(folder, mode, vdd, temp)
        write_sweep(folder, mode, vdd, slope)


def test_front_end_at_the_corner(tmp_path):
    write_front_end(tmp_path)
    result = bench.read_front_end(tmp_path, 1.08, -40.0)
    assert result["alpha"] == pytest.approx(ALPHA, rel=1e-9)
    for mode in bench.MODES:
        assert result[mode]["vbe"] == pytest.approx(VBE, rel=1e-9)
        assert result[mode]["dvbe"] == pytest.approx(DVBE, rel=1e-9)
        assert result[mode]["mu"] == pytest.approx(MU, rel=1e-9)
        assert result[mode]["sensitivity"] == pytest.approx(SENSITIVITY, rel=1e-9)


def test_front_end_with_half_the_slope(tmp_path):
    write_front_end(tmp_path, slope=2 * SENSITIVITY)
    result = bench.read_front_end(tmp_path, 1.08, -40.0)
    assert result["fast"]["sensitivity"] == pytest.approx(2 * SENSITIVITY, rel=1e-9)


def test_point_at_another_temperature_fails(tmp_path):
    write_front_end(tmp_path)
    write_point(tmp_path, "hires", 1.08, 27.0)
    with pytest.raises(bench.BenchError, match="one point at -40 C"):
        bench.read_front_end(tmp_path, 1.08, -40.0)


def test_point_at_another_supply_fails(tmp_path):
    write_front_end(tmp_path)
    write_point(tmp_path, "fast", 1.2, -40.0)
    with pytest.raises(bench.BenchError, match="supply"):
        bench.read_front_end(tmp_path, 1.08, -40.0)


def test_missing_point_fails(tmp_path):
    write_front_end(tmp_path)
    (tmp_path / bench.point_file("fast")).unlink()
    with pytest.raises(wrdata.WrdataError, match="not found"):
        bench.read_front_end(tmp_path, 1.08, -40.0)


def test_falling_mu_fails(tmp_path):
    write_front_end(tmp_path, slope=-SENSITIVITY)
    with pytest.raises(resolution.ResolutionError, match="not positive"):
        bench.read_front_end(tmp_path, 1.08, -40.0)


# CONVERSION TIME
def strobes(*times_ns, mode=0, finished=None):
    lines = [f"valid clock {int(t / 250)} time_ns {t:.3f} mode {mode}" for t in times_ns]
    lines.append(f"finished strobes {len(times_ns) if finished is None else finished}")
    return "\n".join(lines) + "\n"


def test_interval_of_the_strobes():
    assert bench.strobe_interval_us(strobes(145126.0, 289126.0, 433126.0)) == pytest.approx(144.0)


def test_longest_interval_in_either_order():
    assert bench.strobe_interval_us(strobes(1000.0, 145000.0, 290000.0)) == pytest.approx(145.0)
    assert bench.strobe_interval_us(strobes(1000.0, 146000.0, 290000.0)) == pytest.approx(145.0)


@pytest.mark.parametrize("text, words", [
    (strobes(145126.0), "saw 1 VALID strobes"),
    (strobes(), "saw 0 VALID strobes"),
    (strobes(145126.0, 289126.0, finished=3), "counted 3"),
    (strobes(145126.0, 289126.0, mode=1), "high-resolution"),
    (strobes(289126.0, 145126.0), "time order"),
    ("valid clock 577 time_ns 145126.000 mode 0\n", "did not finish"),
    (strobes(145126.0, 289126.0) + "ERROR: something\n", "unparsed"),
])
def test_garbled_testbench_output_fails(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.strobe_interval_us(text)


def test_rtl_conversion_time(tmp_path):
    # 32 reset and 256 counted cycles of two 4 MHz clocks each
    assert bench.conversion_time_us(tmp_path) == pytest.approx(288 * 2 * 0.25, abs=1e-6)


def test_failed_dc_point_fails():
    bench.check_dc_log("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n")
    with pytest.raises(bench.BenchError, match="gmin stepping failed"):
        bench.check_dc_log("Warning: gmin stepping failed\nsource stepping failed\n")


def loop_parameters(**changes):
    from tsensor.model import loop
    base = loop.Parameters(mode=FAST, vdd=1.2, temperature=300.0, c_vbe=0.25e-12, alpha=7.0, c_int1=5e-12,
                           c_x1=4e-12, c_level1=3e-12, gain1=1000.0, settle1=0.0, c_in2=0.5e-12, c_int2=1e-12,
                           c_fb2=30e-15, c_x2=1e-12, c_level2=3.5e-12, gain2=1000.0, settle2=0.0)
    return dataclasses.replace(base, **changes)


def test_settling_shift_is_the_delta_vbe_share_left_on_the_diodes():
    # mu = a d (1 - f) / (v + a d (1 - f)) moves by about mu (1 - mu) f
    from tsensor.model import loop
    vbe, dvbe = 0.66, 0.055
    mu = 7 * dvbe / (vbe + 7 * dvbe)
    shift = bench.settling_shift_mu(loop, loop_parameters(frontend_left=1e-3), vbe, dvbe)
    assert shift == pytest.approx(mu * (1 - mu) * 1e-3, rel=2e-3)
    assert bench.settling_shift_mu(loop, loop_parameters(), vbe, dvbe) == pytest.approx(0.0, abs=1e-12)


def test_settling_shift_counts_either_integrator_step():
    from tsensor.model import loop
    vbe, dvbe = 0.66, 0.055
    first = bench.settling_shift_mu(loop, loop_parameters(settle1=2e-4), vbe, dvbe)
    second = bench.settling_shift_mu(loop, loop_parameters(settle1_vbe=2e-4), vbe, dvbe)
    assert first > 1e-5
    assert second == pytest.approx(first, rel=1e-2)


def test_settling_shift_counts_the_share_of_the_move():
    from tsensor.model import loop
    vbe, dvbe = 0.66, 0.055
    unsettled = bench.settling_shift_mu(loop, loop_parameters(settle1_move=1e-3), vbe, dvbe)
    overshoot = bench.settling_shift_mu(loop, loop_parameters(settle1_move=-1e-3), vbe, dvbe)
    assert unsettled > 1e-6
    assert overshoot == pytest.approx(unsettled, rel=0.05)
