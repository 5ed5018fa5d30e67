import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tsensor.measure import conversion, spice, waveform, wrdata  # noqa: E402
from tsensor.model import agreement, blocks, decimator, loop  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"
MODULATOR = ROOT / "circuits" / "modulator.sp"
IMAGE = ROOT / "build" / "cosim" / "tsensor_cosim.vvp"
# Drawn ratio of the first integrator's delta-VBE and VBE capacitors, 7 x 12.88^2 / 13.07^2
ALPHA = 6.798
INT1_C2 = 2.5e-12
PERIOD = 500e-9
RAMP_END = 2e-6

NAMES = ["i_vdda", "p1e", "p2e", "bs", "vbe1", "vbe2", "out1_p", "out1_n", "out2_p", "out2_n",
         "x1_p", "x1_n", "x2_p", "x2_n", "b1_p", "b1_n", "b2_p", "b2_n", "int_reset", "valid"]
NAMES += [f"dout{k}" for k in range(18, -1, -1)]
NAMES += ["cmp_gate_p", "cmp_gate_n"]

# Largest time step of the transient, then the one taken for a second run. The diodes'
# VBIC instances now and then stop the solver with a time step too small at a phase edge,
# at every tolerance tried, and a finer limit moves the solver's steps off that point.
STEP_LIMITS = ["20n", "10n"]
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+uic)\s*$", re.I)

# The co-simulation runs on with the logic's outputs at zero when it cannot load
# its image, so these lines must fail the bench.
COSIM_FAILURES = ["mismatched", "unable to open", "cannot open"]


def build_deck(header, netlist, vdd, step=STEP_LIMITS[0]):
    body = DECK.read_text().splitlines()
    if sum(bool(TRAN.match(line.strip())) for line in body) != 1:
        raise spice.SimulationError(f"{DECK} must hold exactly one tran line with uic")
    body = [TRAN.sub(lambda m: m.group(1) + step + m.group(3), line.strip()) if TRAN.match(line.strip())
            else line for line in body]
    lines = [body[0], f".include {header}", f".include {netlist}", f".include {MODULATOR}"]
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += [f".param vdd={vdd}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder, vdd):
    """Log of the first step limit whose run finishes, and that limit."""
    for step in STEP_LIMITS:
        try:
            return spice.run(build_deck(header, netlist, vdd, step), folder, name="conversion",
                             timeout=5400), step
        except spice.SimulationError as exc:
            log = Path(folder) / "conversion.log"
            stalled = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stalled or step == STEP_LIMITS[-1]:
                raise
            print(f"conversion: {exc}; run again with a {STEP_LIMITS[-1]}s step limit", file=sys.stderr)
            log.rename(Path(folder) / f"conversion_{step}s.log")


def figures(data, vdd):
    missing = [name for name in ["scale"] + NAMES if name not in data]
    if missing:
        raise conversion.ConversionError("the record has no " + ", ".join(missing))
    t = data["scale"]
    level = vdd / 2

    # CYCLES OF THE CONVERSION
    ends1, ends2 = conversion.cycle_ends(t, data["p1e"], data["p2e"], level)
    reset_fall = waveform.crossings(t, data["int_reset"], level, -1)
    if len(reset_fall) == 0:
        raise conversion.ConversionError("int_reset never fell")
    start = reset_fall[0]
    running = ends1 > start
    cycles = decimator.CYCLES[decimator.FAST]
    if running.sum() < cycles:
        raise conversion.ConversionError(f"only {running.sum()} cycles after int_reset fell")
    index = np.nonzero(running)[0][:cycles]
    # Samples are taken 2 ns before each phase ends, clear of the edge's own glitch.
    t1, t2 = ends1[index] - 2e-9, ends2[index] - 2e-9

    # CODE FROM THE LOGIC
    bits = [data[f"dout{k}"] for k in range(18, -1, -1)]
    t_valid, code = conversion.decode(t, data["valid"], bits)
    ratio = code / conversion.FULL_SCALE

    # BITSTREAM AND FRONT END
    bs = waveform.sample(t, data["bs"], t1) > level
    code_bits = decimator.dout(decimator.sinc2_weights(bs.astype(int), decimator.FAST), decimator.FAST)
    sample = {name: waveform.sample(t, data[node], when) for name, node, when in
              (("vbe1_1", "vbe1", t1), ("vbe2_1", "vbe2", t1), ("vbe1_2", "vbe1", t2), ("vbe2_2", "vbe2", t2))}
    mu = conversion.frontend_ratio(sample["vbe1_1"], sample["vbe2_1"], sample["vbe1_2"],
                                   sample["vbe2_2"], bs, ALPHA)

    # SUPPLY
    window = (t >= start) & (t <= t_valid)
    supply = -np.trapezoid(data["i_vdda"][window], t[window]) / (t[window][-1] - t[window][0])

    # COMMON MODE OF THE FIRST INTEGRATOR
    # The record ends in the next conversion's reset, which is left out.
    judged = ends1[ends1 < t_valid]
    common = waveform.sample(t, (data["out1_p"] + data["out1_n"]) / 2, judged - 2e-9)
    settle = conversion.settle_cycles(judged, common, RAMP_END, PERIOD, 0.010, 16)

    # FLOATING PLATES
    # Judged in the conversion's own reset phases. At power-up the plates sit below their
    # summing nodes while the common mode rises from ground, which int_reset clears.
    rise1, fall1 = waveform.phases(t, data["p1e"], level)
    rise2, fall2 = waveform.phases(t, data["p2e"], level)
    inside1 = (rise1 > start) & (fall1 < t_valid)
    inside2 = (rise2 > start) & (fall2 < t_valid)
    margins = [
        conversion.plate_margin(t, data["b1_p"], data["x1_p"], rise2[inside2], fall2[inside2]),
        conversion.plate_margin(t, data["b1_n"], data["x1_n"], rise2[inside2], fall2[inside2]),
        conversion.plate_margin(t, data["b2_p"], data["x2_p"], rise1[inside1], fall1[inside1]),
        conversion.plate_margin(t, data["b2_n"], data["x2_n"], rise1[inside1], fall1[inside1]),
    ]
    margin = min(float(np.min(m)) for m in margins)
    during = (t >= start) & (t <= t_valid)
    summing_low = min(float(data[name][during].min()) for name in ("x1_p", "x1_n", "x2_p", "x2_n"))

    # SECOND INTEGRATOR'S RESET LEVEL
    # Read at the end of phase 1, after the first integrator's step has lifted it.
    reset2 = [waveform.sample(t, data[name], t1) for name in ("out2_p", "out2_n")]
    reset2_high = float(max(r.max() for r in reset2))
    reset2_low = float(min(r.min() for r in reset2))

    # COMPARATOR GATES
    gate_low = min(float(data[name][during].min()) for name in ("cmp_gate_p", "cmp_gate_n"))

    out1 = [waveform.sample(t, data[name], t1) for name in ("out1_p", "out1_n")]
    out2 = [waveform.sample(t, data[name], t2) for name in ("out2_p", "out2_n")]
    return {
        "ratio": ratio,
        "code": code,
        "code_bits_difference": abs(code - code_bits),
        "mu_frontend": mu,
        "ratio_error": abs(ratio - mu),
        "supply_ua": supply * 1e6,
        "cm_settle_cycles": settle,
        "plate_margin_v": margin,
        "summing_low_v": summing_low,
        "int1_swing_v": float(max(np.ptp(out1[0]), np.ptp(out1[1]))),
        "int2_swing_v": float(max(np.ptp(out2[0]), np.ptp(out2[1]))),
        "int2_reset_v": reset2_high,
        "int2_reset_margin_v": vdd - reset2_high,
        "int2_reset_low_v": reset2_low,
        "cmp_gate_low_v": gate_low,
        "ones": int(bs.sum()),
    }


def model_figures(header, netlist, folder, vdd, data, ratio):
    """The model against this conversion: block runs at the corner, then its ratio and replay.

    The specification's agreement rows bound the distance between the two ratios, so
    ratio_difference is printed as its magnitude and the signed values beside it.
    """
    params, _ = blocks.full(header, netlist, folder / "model", vdd, mode=decimator.FAST)
    agree = agreement.evaluate(params[decimator.FAST], data, vdd, transistors=ratio)
    model, ideal = agree["ratio_difference"], agree["ideal_difference"]
    result = {
        "ratio_model": agree["ratio_model"],
        "ratio_ideal": agree["ratio_ideal"],
        "ratio_difference": abs(model),
        "model_less_transistors": model,
        "ideal_less_transistors": ideal,
        # An ideal balance that lands on the transistors' ratio leaves the model nothing to
        # show, so the share is then as large as the model's own difference makes it.
        "model_share": abs(model) / max(abs(ideal), 1e-9),
    }
    for name in ("y1_rms", "y1_worst", "y2_rms", "y2_worst", "y1_step_rms", "y2_step_rms"):
        for used in ("model", "ideal"):
            result[f"replay_{name}_{used}_v"] = agree[f"{name}_{used}"]
    return result


def main():
    try:
        header, netlist, folder, vdd = spice.signoff_run()
    except spice.SimulationError as exc:
        print(f"conversion: {exc}", file=sys.stderr)
        return 2
    if not IMAGE.is_file():
        print(f"conversion: {IMAGE} is missing; run make cosim", file=sys.stderr)
        return 1
    link = folder / "tsensor_cosim.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(IMAGE)

    try:
        log, step = simulate(header, netlist, folder, vdd)
        for line in log.splitlines():
            if any(word in line.lower() for word in COSIM_FAILURES):
                raise spice.SimulationError(f"co-simulation: {line.strip()}")
        data = wrdata.read(folder / "conversion.txt", NAMES)
        result = figures(data, vdd)
        result.update(model_figures(header, netlist, Path(folder), vdd, data, result["ratio"]))
    except (spice.SimulationError, wrdata.WrdataError, waveform.WaveformError,
            conversion.ConversionError, decimator.BitstreamError, blocks.BlockError, loop.ModelError,
            agreement.AgreementError) as exc:
        print(f"conversion: {exc}", file=sys.stderr)
        return 1
    children = os.times()
    result["runtime_s"] = children.children_user + children.children_system
    result["step_limit_ns"] = float(step[:-1])
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
