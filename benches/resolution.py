import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import icarus  # noqa: E402
import temperature  # noqa: E402
from tsensor.measure import accuracy, spice, wrdata  # noqa: E402
from tsensor.model import decimator  # noqa: E402
from tsensor.product import resolution, trim  # noqa: E402

MODES = {"fast": decimator.FAST, "hires": decimator.HIGH_RESOLUTION}
CONVERSIONS = 200
SEEDS = range(1, CONVERSIONS + 1)
CODES = "codes_{mode}.txt"
POINT_NAMES = temperature.DC_NAMES

LOGIC_SOURCES = [ROOT / "rtl" / "tsensor_logic.sv", ROOT / "benches" / "logic" / "tsensor_logic_valid_tb.sv"]
LOGIC_TIMEOUT_S = 120
LINE_VALID = re.compile(r"valid clock (\d+) time_ns (\d+(?:\.\d+)?) mode ([01])")
LINE_FINISHED = re.compile(r"finished strobes (\d+)")

# ngspice goes on from the last iterate when a DC point fails, so these lines fail the bench.
DC_FAILURES = ["stepping failed", "no convergence"]


class BenchError(RuntimeError):
    pass


def point_file(mode):
    return f"point_{mode}.txt"


# FRONT END AT THE CORNER
def build_deck(header, netlist, vdd, temp):
    lines = temperature.capacitor_runs(header, netlist, vdd)

    # OPERATING POINT AND TEMPERATURE SWEEP OF EACH MODE
    temps = temperature.TEMPS
    for mode, level in MODES.items():
        probes = "v(vdda) v(mode_q) v(vbe1) v(vbe2) i(bplate_p) i(bplate_n)"
        lines += [f"alter vdda dc = {vdd:g}",
                  f"alter vmode dc = {level * vdd:g}",
                  f"dc temp {temp:g} {temp:g} 1",
                  f"wrdata {point_file(mode)} {probes}",
                  f"dc temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}",
                  f"wrdata {temperature.sweep_file(mode, 'corner')} {probes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_dc_log(log):
    for line in log.splitlines():
        if any(words in line.lower() for words in DC_FAILURES):
            raise BenchError(f"a DC point of the front end failed: {line.strip()}")


def read_point(folder, mode, vdd, temp):
    """VBE and delta-VBE of one mode at the corner's temperature and supply."""
    path = Path(folder) / point_file(mode)
    data = wrdata.read(path, POINT_NAMES, minimum_rows=1)
    if len(data["scale"]) != 1 or abs(data["scale"][0] - temp) > 1e-6:
        raise BenchError(f"{path.name}: expected one point at {temp:g} C")
    if abs(data["vdda"][0] - vdd) > 1e-6:
        raise BenchError(f"{path.name}: supply is not {vdd} V")
    if (data["mode_q"][0] > vdd / 2) != bool(MODES[mode]):
        raise BenchError(f"{path.name}: mode_q is not at the {mode} mode's level")
    return float(data["vbe2"][0]), float(data["vbe2"][0] - data["vbe1"][0])


def read_front_end(folder, vdd, temp):
    """Capacitor ratio, then each mode's VBE, delta-VBE and sensitivity at the corner."""
    capacitors = temperature.read_ac(folder)
    alpha = accuracy.alpha_eff(capacitors["dvbe_p"], capacitors["dvbe_n"],
                               capacitors["vbe_p"], capacitors["vbe_n"])
    result = {"alpha": alpha}
    for mode in MODES:
        vbe, dvbe = read_point(folder, mode, vdd, temp)
        sweep = temperature.read_sweep(folder, mode, "corner", vdd)
        mu = accuracy.ratio(alpha, sweep["vbe"], sweep["dvbe"])
        result[mode] = {"vbe": vbe, "dvbe": dvbe,
                        "mu": float(accuracy.ratio(alpha, vbe, dvbe)),
                        "sensitivity": resolution.sensitivity(sweep["temps"], mu)}
    return result


# SEEDED CONVERSIONS
def convert(simulate, params, vbe, dvbe, mode, seeds=SEEDS):
    """Code of one conversion a seed, each from the zero states that int_reset leaves."""
    codes = []
    for seed in seeds:
        result = simulate(params, vbe, dvbe, rng=np.random.default_rng(seed), y1=0.0, y2=0.0)
        code = int(result.code)
        if abs(result.ratio - code / decimator.FULL_SCALE) > 0.5 / decimator.FULL_SCALE:
            raise BenchError(f"seed {seed}: ratio {result.ratio} is not code {code} of full scale")
        codes.append(code)
    codes = np.array(codes, dtype=np.int64)
    resolution.ratios_from_codes(codes, mode)
    return codes


def write_codes(path, seeds, codes):
    seeds = list(seeds)
    if len(seeds) != len(codes):
        raise BenchError(f"{len(seeds)} seeds against {len(codes)} codes")
    Path(path).write_text("".join(f"{seed} {int(code)}\n" for seed, code in zip(seeds, codes)))


def mode_figures(mode, codes, sensitivity, noise_mu):
    ratios = resolution.ratios_from_codes(codes, MODES[mode])
    return {f"{mode}_c": resolution.rms_c(ratios, sensitivity),
            f"spread_{mode}_mu": float(np.std(ratios, ddof=1)),
            f"ratio_{mode}": float(np.mean(ratios)),
            f"sensitivity_{mode}_c": sensitivity,
            f"noise_estimate_{mode}_mu": noise_mu,
            f"noise_estimate_decimated_{mode}_c": sensitivity * noise_mu * resolution.noise_gain(MODES[mode])}


# CONVERSION TIME FROM THE RTL
def strobe_interval_us(text):
    """Longest time between successive VALID strobes in the testbench's output."""
    times = []
    finished = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := LINE_VALID.fullmatch(line):
            if int(match[3]) != decimator.FAST:
                raise BenchError(f"a result came in high-resolution mode: {line!r}")
            times.append(float(match[2]))
        elif match := LINE_FINISHED.fullmatch(line):
            finished = int(match[1])
        else:
            raise BenchError(f"unparsed line from the testbench: {line!r}")
    if finished is None:
        raise BenchError("the testbench did not finish")
    if finished != len(times):
        raise BenchError(f"the testbench counted {finished} strobes but reported {len(times)}")
    if len(times) < 2:
        raise BenchError(f"the testbench saw {len(times)} VALID strobes; an interval needs two")
    intervals = np.diff(times)
    if np.any(intervals <= 0):
        raise BenchError("VALID strobes are not in time order")
    return float(np.max(intervals)) / 1000


def conversion_time_us(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = icarus.compile_and_run(folder, LOGIC_SOURCES, "tsensor_logic_valid_tb.vvp", [], LOGIC_TIMEOUT_S)
    return strobe_interval_us(text)


# MODEL
def load_model():
    try:
        from tsensor.model import blocks, loop
    except ImportError as exc:
        raise BenchError(f"the modulator model cannot be imported: {exc}") from exc
    return blocks, loop


def clocked_noise_mu(loop, params, vbe, dvbe, mu):
    """rms a cycle of the noise that the model adds to the first integrator, in mu.

    The model takes it from .noise, so it is an estimate. The first integrator moves by
    a1 (mu - bs) a cycle, so its noise divided by a1 is the same noise at the input.
    """
    variance = (1 - mu) * loop.noise_y1(params, 0) ** 2 + mu * loop.noise_y1(params, 1) ** 2
    value = float(np.sqrt(variance) / loop.a1(params, vbe, dvbe))
    if not (np.isfinite(value) and value > 0):
        raise BenchError(f"the model's clocked noise is {value} of mu, not a positive number")
    return value


def settling_shift_mu(loop, params, vbe, dvbe):
    """Shift of the model's mean density by incomplete settling, at the front end's values.

    The first and second integrators' settling shares and the part of the delta-VBE kick
    left on the diodes are switched off for the reference; gain and plate loss stay in both.
    """
    settled = dataclasses.replace(params, settle1=0.0, settle1_vbe=0.0, settle1_move=0.0, settle2=0.0,
                                  frontend_left=0.0)
    shift = loop.transfer(params, [vbe], [dvbe])[0] - loop.transfer(settled, [vbe], [dvbe])[0]
    value = float(abs(shift))
    if not np.isfinite(value):
        raise BenchError(f"the model's settling shift is {value}, not a finite number")
    return value


def main():
    try:
        header, netlist, folder, vdd = spice.signoff_run()
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (spice.SimulationError, KeyError, ValueError) as exc:
        print(f"resolution: {exc}", file=sys.stderr)
        return 2
    try:
        blocks, loop = load_model()
    except BenchError as exc:
        print(f"resolution: {exc}", file=sys.stderr)
        return 1

    try:
        log = spice.run(build_deck(header, netlist, vdd, temp), folder, name="frontend_points", timeout=600)
        check_dc_log(log)
        front_end = read_front_end(folder, vdd, temp)
        result = {"alpha_eff": front_end["alpha"]}
        # The settling transient is left out to keep the bench under 90 s of CPU. Settling
        # moves the mean ratio, and the spread by far less than the estimate's 10 %.
        parameters, _ = blocks.full(header, netlist, folder / "blocks", vdd, transient_modes=())
        for mode, level in MODES.items():
            params = parameters[level]
            point = front_end[mode]
            codes = convert(loop.simulate, params, point["vbe"], point["dvbe"], level)
            write_codes(folder / CODES.format(mode=mode), SEEDS, codes)
            noise = clocked_noise_mu(loop, params, point["vbe"], point["dvbe"], point["mu"])
            result[f"mu_{mode}"] = point["mu"]
            result.update(mode_figures(mode, codes, point["sensitivity"], noise))
            result[f"settling_shift_{mode}_mu"] = settling_shift_mu(loop, params, point["vbe"], point["dvbe"])
        result["settling_shift_mu"] = max(result[f"settling_shift_{mode}_mu"] for mode in MODES)
        result["conversions"] = CONVERSIONS
        result["fast_conversion_us"] = conversion_time_us(folder / "logic")
    except (spice.SimulationError, wrdata.WrdataError, accuracy.AccuracyError, trim.TrimError,
            temperature.BenchError, resolution.ResolutionError, decimator.BitstreamError,
            icarus.IcarusError, loop.ModelError, blocks.BlockError, BenchError, OSError) as exc:
        print(f"resolution: {exc}", file=sys.stderr)
        return 1

    times = os.times()
    result["runtime_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
