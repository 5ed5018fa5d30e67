import argparse
import importlib.util
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from tsensor.measure import conversion, loopgain, waveform, wrdata  # noqa: E402
from tsensor.model import decimator  # noqa: E402

OUT = ROOT / "doc" / "datasheet"
CORNER_ORDER = ["typ", "slow_cold", "fast_hot"]
CORNER_COLOURS = {"typ": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
MODE_TITLES = {"fast": "fast mode", "hires": "high-resolution mode"}
CURVE_COLUMNS = ["temp_c", "mu_fast", "error_fast_c", "mu_hires", "error_hires_c"]
LIMITS = ROOT / "signoff" / "tsensor.limits.toml"
EXTRACTED_MARK = "extracted by Magic"
DPI = 90
ZOOM_START = 100  # first conversion cycle of the zoomed waveforms
ZOOM_CYCLES = 20


class DatasheetError(RuntimeError):
    pass


def load_conversion_bench():
    path = ROOT / "benches" / "conversion.py"
    spec = importlib.util.spec_from_file_location("conversion_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_key(corner):
    if corner in CORNER_ORDER:
        return (0, CORNER_ORDER.index(corner), corner)
    return (1, 0, corner)


def corner_colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def limit(row, path=LIMITS):
    """The specification's upper limit of one row."""
    try:
        with open(path, "rb") as handle:
            rows = {entry["name"]: entry for entry in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: rows not readable ({exc})") from exc
    if row not in rows or "max" not in rows[row]:
        raise DatasheetError(f"{path}: no upper limit for row {row}")
    return float(rows[row]["max"])


def report(plot, path):
    print(f"{plot}: read {path}")


def bench_folder(runs, bench):
    """A bench's folder inside a signoff run folder (whole run or signoff sim)."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder; the run holds no {bench} bench")
    return folder


def folder_label(folder):
    """The folder as written on a plot, relative to the project when it lies inside it."""
    folder = Path(folder).resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


# READING

def read_curves(path):
    """Temperature, mu and error of both modes from a temperature sample's curves.txt."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found (runs of the temperature bench older "
                             "than its curves do not write it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: no header line")
    names = lines[0].lstrip("#").split()
    if names != CURVE_COLUMNS:
        raise DatasheetError(f"{path}: columns are {' '.join(names)}, expected {' '.join(CURVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(CURVE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: expected {len(CURVE_COLUMNS)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise DatasheetError(f"{path}:{number}: {exc}") from exc
        if not all(np.isfinite(values)):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: temperatures must rise")
    return {name: data[:, k] for k, name in enumerate(CURVE_COLUMNS)}


def find_samples(folder):
    """Sample folders of a temperature run, {corner: [folder, ...]} in seed order."""
    folder = Path(folder)
    found = {}
    for child in folder.iterdir():
        match = re.fullmatch(r"(.+)_sample_(\d+)", child.name)
        if match and child.is_dir():
            found.setdefault(match.group(1), []).append((int(match.group(2)), child))
    if not found:
        raise DatasheetError(f"{folder}: no sample folders (CORNER_sample_N); run with --samples")
    return {corner: [child for _, child in sorted(found[corner])]
            for corner in sorted(found, key=corner_key)}


def read_temperature(folder, plot):
    """Every sample's curves, {corner: [curves, ...]}, and the netlist of integrator1 in them."""
    curves = {}
    netlists = set()
    for corner, samples in find_samples(folder).items():
        curves[corner] = []
        for sample in samples:
            path = sample / "curves.txt"
            curves[corner].append(read_curves(path))
            report(plot, path)
            netlists.add(netlist_of(sample))
    return curves, " and ".join(sorted(netlists))


def netlist_of(folder):
    """Whether a bench's deck held the first integrator as its schematic or extracted."""
    return netlist_of_file(Path(folder) / "cells.spice")


def netlist_of_file(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found, so the netlist cannot be named")
    head = path.read_text()[:4000]
    return "extracted" if EXTRACTED_MARK in head else "schematic"


def read_loop(folder):
    """Frequency and loop gain of one opamp_loop run, and its netlist."""
    path = Path(folder) / "loop.txt"
    try:
        probe = loopgain.read_probe(path)
    except loopgain.ProbeError as exc:
        raise DatasheetError(str(exc)) from exc
    loop = loopgain.loop_gain(probe["v1"], probe["i1"], probe["v2"], probe["i2"])
    return probe["freq"], loop, netlist_of(folder)


def read_codes(path):
    """Seeds and codes of the resolution bench, one conversion a line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found (the resolution bench writes it)")
    seeds, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: expected seed and code, found {len(fields)} fields")
        try:
            seed, code = int(fields[0]), float(fields[1])
        except ValueError as exc:
            raise DatasheetError(f"{path}:{number}: {exc}") from exc
        if not np.isfinite(code):
            raise DatasheetError(f"{path}:{number}: code is not finite")
        seeds.append(seed)
        codes.append(code)
    if len(codes) < 2:
        raise DatasheetError(f"{path}: {len(codes)} conversions, too few for a spread")
    if len(set(seeds)) != len(seeds):
        raise DatasheetError(f"{path}: a seed appears twice")
    return np.array(seeds), np.array(codes)


def read_figures(path):
    """Figures that a bench printed as "name = number", one a line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DatasheetError(f"{path}:{number}: not a figure: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as exc:
            raise DatasheetError(f"{path}:{number}: {exc}") from exc
        if not np.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def printed_figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: the bench printed no {name}")
    return figures[name]


def code_spread(codes, slope):
    """Codes about their mean in C, and their rms, for codes in dout units (mu x 2^18)."""
    codes = np.asarray(codes, float)
    spread = (codes - codes.mean()) * slope / decimator.FULL_SCALE
    return spread, float(np.std(spread, ddof=1))


def code_bins(codes, slope, most=30):
    """Histogram edges in C that hold whole code steps, so that no bin sits empty between codes."""
    codes = np.asarray(codes, float)
    levels = np.unique(codes)
    step = float(np.min(np.diff(levels))) if len(levels) > 1 else 1.0
    width = step * max(1, int(np.ceil((levels[-1] - levels[0]) / step / most)))
    edges = np.arange(levels[0] - step / 2, levels[-1] + width, width)
    return (edges - codes.mean()) * slope / decimator.FULL_SCALE


def read_record(path, names):
    try:
        return wrdata.read(path, names)
    except wrdata.WrdataError as exc:
        raise DatasheetError(str(exc)) from exc


# PLOTS

def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.4", ha="left", va="bottom")


def save(figure, name, out):
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    # A palette of 256 colours keeps every curve and cuts the file to about a third.
    image = Image.open(buffer).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    image.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def sample_grid(curves, quantity, ylabel):
    """One panel for each mode (rows) and corner (columns), one line for each sample."""
    corners = list(curves)
    figure, axes = plt.subplots(2, len(corners), figsize=(2.9 * len(corners) + 0.6, 5), sharex=True,
                                sharey=True, squeeze=False)
    for row, mode in enumerate(MODE_TITLES):
        for column, corner in enumerate(corners):
            panel = axes[row][column]
            for curve in curves[corner]:
                panel.plot(curve["temp_c"], curve[quantity.format(mode=mode)], color=corner_colour(corner), lw=0.7)
            panel.set_title(f"{corner}, {MODE_TITLES[mode]} ({len(curves[corner])} samples)", fontsize=8)
            panel.grid(alpha=0.3)
        axes[row][0].set_ylabel(ylabel, fontsize=8)
    for panel in axes[-1]:
        panel.set_xlabel("temperature (C)", fontsize=8)
    return figure, axes


def plot_temperature_error(folder, out):
    curves, netlist = read_temperature(folder, "temperature_error")
    figure, axes = sample_grid(curves, "error_{mode}_c", "error after trim (C)")
    for panel in axes.flat:
        for level, style in ((limit("temp_error"), "--"), (limit("temp_error_stretch"), ":")):
            panel.axhline(level, color="k", ls=style, lw=0.8)
            panel.axhline(-level, color="k", ls=style, lw=0.8)
    footer(figure, f"temperature bench, DC points of the front end with mismatch, integrator1 {netlist}; "
                   f"run {folder_label(folder)}; dashed: limit, dotted: stretch")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "temperature_error.png", out)


def plot_mu(folder, out):
    curves, netlist = read_temperature(folder, "mu")
    figure, _ = sample_grid(curves, "mu_{mode}", "mu")
    footer(figure, f"temperature bench, DC points of the front end with mismatch at the corner's supply, "
                   f"integrator1 {netlist}; run {folder_label(folder)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "mu_temperature.png", out)


def plot_opamp_loop(folder, out):
    runs = {}
    for child in sorted(Path(folder).iterdir()):
        match = re.fullmatch(r"(.+)_mode_([01])", child.name)
        if match and child.is_dir():
            runs[(match.group(1), int(match.group(2)))] = child
    if not runs:
        raise DatasheetError(f"{folder}: no run folders (CORNER_mode_M)")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    netlists = set()
    for corner, mode in sorted(runs, key=lambda key: (corner_key(key[0]), key[1])):
        child = runs[(corner, mode)]
        freq, loop, netlist = read_loop(child)
        report("opamp_loop", child / "loop.txt")
        report("opamp_loop", child / "cells.spice")
        netlists.add(netlist)
        try:
            margin = loopgain.margins(freq, loop)
        except loopgain.ProbeError as exc:
            raise DatasheetError(f"{child}: {exc}") from exc
        phase = np.degrees(np.unwrap(np.angle(loop)))
        style = "-" if mode == 0 else "--"
        label = (f"{corner}, {'fast' if mode == 0 else 'high-res'}: "
                 f"{margin['unity_hz'] / 1e6:.1f} MHz, {margin['pm_deg']:.1f} deg")
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(loop)), style, color=corner_colour(corner), lw=1,
                           label=label)
        phase_axes.semilogx(freq, phase, style, color=corner_colour(corner), lw=1)
    gain_axes.axhline(0, color="k", lw=0.6)
    phase_axes.axhline(-180, color="k", lw=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=6.5, loc="lower left", title="unity gain, phase margin", title_fontsize=6.5)
    for panel in (gain_axes, phase_axes):
        panel.grid(alpha=0.3, which="both")
    footer(figure, f"opamp_loop bench, first integrator in unity-gain reset, {' and '.join(sorted(netlists))} "
                   f"netlist; run {folder_label(folder)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "opamp_loop.png", out)


def plot_resolution(folder, out, corner="typ"):
    run = Path(folder) / corner
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such folder; the resolution bench has not run at {corner}")
    log = run / "command.log"
    printed = read_figures(log)
    report("resolution", log)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for panel, mode in zip(axes, MODE_TITLES):
        path = run / f"codes_{mode}.txt"
        _, codes = read_codes(path)
        report("resolution", path)
        slope = printed_figure(printed, f"sensitivity_{mode}_c", log)
        spread, rms = code_spread(codes, slope)
        panel.hist(spread, bins=code_bins(codes, slope), color="tab:gray")
        panel.set_title(f"{MODE_TITLES[mode]}: {rms:.3f} C rms of {len(codes)} conversions\n"
                        f"(limit {limit('resolution_' + mode):g} C rms)", fontsize=8)
        panel.set_xlabel("code about its mean (C)")
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("conversions")
    footer(figure, f"resolution bench at {corner}, model; run {folder_label(run)}; "
                    "C per unit of mu as the bench printed it")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, "resolution.png", out)


def plot_conversion(folder, out, corner="typ"):
    run = Path(folder) / corner
    path = run / "conversion.txt"
    bench = load_conversion_bench()
    data = read_record(path, bench.NAMES)
    report("conversion", path)
    netlist = netlist_of(run)
    report("conversion", run / "cells.spice")

    t = data["scale"]
    level = float(np.max(data["p1e"])) / 2
    try:
        ends1, ends2 = conversion.cycle_ends(t, data["p1e"], data["p2e"], level)
        reset_fall = waveform.crossings(t, data["int_reset"], level, -1)
        valid_rise = waveform.crossings(t, data["valid"], 0.5, 1)
    except (conversion.ConversionError, waveform.WaveformError) as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    if len(reset_fall) == 0 or len(valid_rise) == 0:
        raise DatasheetError(f"{path}: the record holds no whole conversion (int_reset fall and valid)")
    running = ends1[ends1 > reset_fall[0]]
    if len(running) < ZOOM_START + ZOOM_CYCLES + 1:
        raise DatasheetError(f"{path}: only {len(running)} cycles after int_reset fell")
    period = float(np.median(np.diff(running)))
    zoom = (t >= running[ZOOM_START] - period) & (t <= running[ZOOM_START + ZOOM_CYCLES])

    # Each output is sampled 2 ns before its integrating phase ends, as the bench does.
    states = {"out1_p": ends1, "out1_n": ends1, "out2_p": ends2, "out2_n": ends2}
    traces = [("out1_p", "tab:blue", "-"), ("out1_n", "tab:blue", ":"),
              ("out2_p", "tab:orange", "-"), ("out2_n", "tab:orange", ":")]

    figure, axes = plt.subplots(3, 1, figsize=(8, 6.4), gridspec_kw={"height_ratios": [3, 3, 1]})
    whole, detail, bits = axes
    for name, colour, style in traces:
        when = states[name] - 2e-9
        whole.plot(when * 1e6, waveform.sample(t, data[name], when), style, color=colour, lw=0.8, label=name)
        detail.plot(t[zoom] * 1e6, data[name][zoom], style, color=colour, lw=0.9, label=name)
    for edge, text, align in ((reset_fall[0], " int_reset falls", "left"), (valid_rise[0], "valid ", "right")):
        whole.axvline(edge * 1e6, color="k", lw=0.6)
        whole.text(edge * 1e6, 0.03, text, fontsize=7, ha=align, transform=whole.get_xaxis_transform())
    whole.axvspan(t[zoom][0] * 1e6, t[zoom][-1] * 1e6, color="0.85")
    whole.set_title(f"one fast conversion at {corner}, {netlist} first integrator: "
                    "outputs at the end of each integrating phase", fontsize=9)
    whole.legend(fontsize=7, ncol=4, loc="lower center")
    detail.set_title(f"waveforms of conversion cycles {ZOOM_START} to {ZOOM_START + ZOOM_CYCLES}", fontsize=8)
    bits.plot(t[zoom] * 1e6, data["bs"][zoom], color="k", lw=0.9)
    bits.set_ylabel("bs (V)")
    bits.set_xlabel("time (us)")
    for panel in (whole, detail):
        panel.set_ylabel("V")
    for panel in axes:
        panel.grid(alpha=0.3)
    footer(figure, f"conversion bench, transistors; run {folder_label(run)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "conversion.png", out)


# COMMAND LINE

PLOTS = ["temperature_error", "mu", "opamp_loop", "resolution", "conversion"]


def draw(name, folders, out):
    if name == "temperature_error":
        return plot_temperature_error(bench_folder(folders["temperature"], "temperature"), out)
    if name == "mu":
        return plot_mu(bench_folder(folders["temperature"], "temperature"), out)
    if name == "opamp_loop":
        return plot_opamp_loop(bench_folder(folders["opamp_loop"], "opamp_loop"), out)
    if name == "resolution":
        return plot_resolution(bench_folder(folders["resolution"], "resolution"), out)
    return plot_conversion(bench_folder(folders["conversion"], "conversion"), out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from signoff run folders.")
    parser.add_argument("--runs", default="build/signoff/tsensor",
                        help="signoff run folder that every plot reads unless told otherwise")
    for bench in ("temperature", "opamp_loop", "resolution", "conversion"):
        parser.add_argument(f"--{bench.replace('_', '-')}", dest=bench, default="",
                            help=f"run folder for the {bench} bench's plots")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("plots", nargs="*", help=f"plots to draw, of {' '.join(PLOTS)} (default: all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {' '.join(unknown)}; choose from {' '.join(PLOTS)}")

    folders = {bench: Path(getattr(args, bench) or args.runs)
               for bench in ("temperature", "opamp_loop", "resolution", "conversion")}
    failed = []
    for name in args.plots or PLOTS:
        try:
            draw(name, folders, Path(args.out))
        except (DatasheetError, OSError) as exc:
            print(f"{name}: FAILED: {exc}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet: {len(failed)} plot(s) not drawn: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
