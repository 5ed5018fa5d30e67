import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tsensor.measure import accuracy, spice, wrdata  # noqa: E402
from tsensor.model import blocks, decimator, loop  # noqa: E402
from tsensor.product import trim  # noqa: E402

DECK = ROOT / "benches" / "temperature.sp"
TRIM_VDD = 1.2
FREQUENCY = 1e6
TEMPS = np.arange(-40.0, 125.1, 5.0)
MODES = {"fast": decimator.FAST, "hires": decimator.HIGH_RESOLUTION}
PLATES = ["vbe_p", "vbe_n", "dvbe_p", "dvbe_n"]
AC_NAMES = ["v_x_p", "v_x_n", "i_x_p", "i_x_n", "v_plate_p", "v_plate_n"]
DC_NAMES = ["vdda", "mode_q", "vbe1", "vbe2", "i_plate_p", "i_plate_n"]
CURVES = "curves.txt"


class BenchError(RuntimeError):
    pass


def sweep_file(mode, supply):
    return f"{mode}_{supply}.txt"


def capacitor_runs(header, netlist, vdd):
    """The deck up to its control block's AC runs, which read the capacitor ratio at the corner."""
    body = DECK.read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += [f".param vdd={vdd}", ".control"]

    # One pair of plates driven at a time; the current into each summing node is read.
    for pair in ("vbe", "dvbe"):
        other = "dvbe" if pair == "vbe" else "vbe"
        lines += [f"alter v{pair}_p acmag = 1", f"alter v{pair}_n acmag = 1",
                  f"alter v{other}_p acmag = 0", f"alter v{other}_n acmag = 0",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"wrdata ac_{pair}.txt v(xs_p) v(xs_n) i(vx_p) i(vx_n) v(pl_{pair}_p) v(pl_{pair}_n)"]
    return lines


def build_deck(header, netlist, vdd):
    lines = capacitor_runs(header, netlist, vdd)

    # TEMPERATURE SWEEPS
    # One run for every sweep, so every sweep sees the sample's own mismatch draw.
    for mode, level in MODES.items():
        for supply, volts in (("trim", TRIM_VDD), ("corner", vdd)):
            lines += [f"alter vdda dc = {volts:g}",
                      f"alter vmode dc = {level * volts:g}",
                      f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}",
                      f"wrdata {sweep_file(mode, supply)} v(vdda) v(mode_q) v(vbe1) v(vbe2)"
                      " i(bplate_p) i(bplate_n)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(folder):
    values = {}
    for pair in ("vbe", "dvbe"):
        data = wrdata.read(Path(folder) / f"ac_{pair}.txt", AC_NAMES, minimum_rows=1, complex_values=True)
        frequency = float(data["scale"][0].real)
        if abs(frequency - FREQUENCY) > 1e-6 * FREQUENCY:
            raise BenchError(f"AC run at {frequency:g} Hz, expected {FREQUENCY:g} Hz")
        for half in ("p", "n"):
            values[f"{pair}_{half}"] = accuracy.capacitance(
                data[f"i_x_{half}"][0], data[f"v_plate_{half}"][0], data[f"v_x_{half}"][0], frequency)
    return values


def read_sweep(folder, mode, supply, volts):
    """One temperature sweep, checked for its supply, mode and temperatures."""
    path = Path(folder) / sweep_file(mode, supply)
    data = wrdata.read(path, DC_NAMES)
    if len(data["scale"]) != len(TEMPS) or np.max(np.abs(data["scale"] - TEMPS)) > 1e-6:
        raise BenchError(f"{path.name}: temperatures are not {TEMPS[0]:g} C to {TEMPS[-1]:g} C in 5 C steps")
    if np.max(np.abs(data["vdda"] - volts)) > 1e-6:
        raise BenchError(f"{path.name}: supply is not {volts} V")
    high = data["mode_q"] > volts / 2
    if np.any(high != bool(MODES[mode])):
        raise BenchError(f"{path.name}: mode_q is not at the {mode} mode's level")
    # ngspice counts a source's current positive into its positive terminal, so the current
    # leaving each plate is the negative of its source's.
    return {"temps": data["scale"], "vbe": data["vbe2"], "dvbe": data["vbe2"] - data["vbe1"],
            "leak_p": -data["i_plate_p"], "leak_n": -data["i_plate_n"]}


def density(sweep, alpha, mode, params):
    """mu of the model's transfer over a sweep, and the ideal charge balance's.

    The block runs give the corner's gain, settling and capacitors. The sample's own
    capacitor ratio replaces the nominal one, and each temperature's plate currents
    give that point's charge lost in a reset phase.
    """
    sample = dataclasses.replace(params, alpha=alpha)
    ideal = loop.transfer(loop.ideal(sample), sweep["vbe"], sweep["dvbe"])
    reset = accuracy.RESET_S[mode]
    mu = np.empty_like(ideal)
    for k in range(mu.size):
        point = dataclasses.replace(sample, charge_p=sweep["leak_p"][k] * reset, charge_n=sweep["leak_n"][k] * reset)
        mu[k] = loop.transfer(point, sweep["vbe"][k:k + 1], sweep["dvbe"][k:k + 1])[0]
    return ideal, mu - ideal


def figures(capacitors, sweeps, params, curves=None):
    """Figures of one sample from its capacitors, its sweeps[(mode, supply)] and the model's params[mode].

    When curves is a dict, it receives each mode's temperatures, mu and error at the corner's supply.
    """
    alpha = accuracy.alpha_eff(capacitors["dvbe_p"], capacitors["dvbe_n"],
                               capacitors["vbe_p"], capacitors["vbe_n"])
    result = {"alpha_eff": alpha}
    worst = {}
    for mode in MODES:
        trimmed = sweeps[(mode, "trim")]
        judged = sweeps[(mode, "corner")]
        ideal_trim, shift_trim = density(trimmed, alpha, mode, params[mode])
        ideal, shift = density(judged, alpha, mode, params[mode])
        error = accuracy.mode_errors(trimmed["temps"], ideal_trim + shift_trim, judged["temps"], ideal + shift)
        worst[mode] = float(np.max(np.abs(error)))
        if curves is not None:
            curves[mode] = (judged["temps"], ideal + shift, error)
        result[f"error_{mode}_c"] = worst[mode]
        hot = np.argmax(judged["temps"])
        result[f"model_shift_hot_{mode}"] = float(shift[hot])
        if mode == "fast":
            # curvature of the sample's own front end, trimmed and judged at 1.2 V without leakage
            result["curvature_c"] = float(np.max(np.abs(
                accuracy.mode_errors(trimmed["temps"], ideal_trim, trimmed["temps"], ideal_trim))))
            cold = np.argmin(judged["temps"])
            result["mu_cold"] = float(ideal[cold] + shift[cold])
            result["mu_hot"] = float(ideal[hot] + shift[hot])
            result["leak_p_hot_pa"] = float(judged["leak_p"][hot] * 1e12)
            result["leak_n_hot_pa"] = float(judged["leak_n"][hot] * 1e12)
    result["error_c"] = max(worst.values())
    return result


def write_curves(path, curves):
    """Temperature, then mu and error of each mode, one row a temperature; read by the datasheet."""
    temps = curves["fast"][0]
    columns = [temps]
    for mode in MODES:
        columns += [curves[mode][1], curves[mode][2]]
    header = "temp_c " + " ".join(f"mu_{mode} error_{mode}_c" for mode in MODES)
    np.savetxt(path, np.column_stack(columns), fmt="%.9g", header=header)


def main():
    try:
        header, netlist, folder, vdd = spice.signoff_run()
    except spice.SimulationError as exc:
        print(f"temperature: {exc}", file=sys.stderr)
        return 2

    try:
        spice.run(build_deck(header, netlist, vdd), folder, name="temperature", timeout=600)
        capacitors = read_ac(folder)
        models, _ = blocks.static(header, netlist, Path(folder) / "model", vdd)
        params = {mode: models[index] for mode, index in MODES.items()}
        sweeps = {}
        for mode in MODES:
            for supply, volts in (("trim", TRIM_VDD), ("corner", vdd)):
                sweeps[(mode, supply)] = read_sweep(folder, mode, supply, volts)
        curves = {}
        result = figures(capacitors, sweeps, params, curves)
        write_curves(folder / CURVES, curves)
    except (spice.SimulationError, wrdata.WrdataError, accuracy.AccuracyError, trim.TrimError,
            BenchError, blocks.BlockError, loop.ModelError) as exc:
        print(f"temperature: {exc}", file=sys.stderr)
        return 1
    children = os.times()
    result["runtime_s"] = children.children_user + children.children_system
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
