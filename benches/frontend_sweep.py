#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from tsensor.measure import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "frontend.sp"
CELLS = [ROOT / "circuits" / "bias.sp", ROOT / "circuits" / "frontend.sp"]
TEMPERATURES = [-40, -20, 0, 25, 50, 75, 105, 125]
TRIM_POINTS = (25, 105)
ALPHA = 6.8
FIGURES = ["vbe2_v", "dvbe_mv", "mu", "tau_ns", "settle_ppm"]


class SweepError(RuntimeError):
    pass


# DECK
def deck(temp):
    header = spice.header("typ")
    if not re.search(r"^\.temp ", header, re.M):
        raise SweepError("corner header has no .temp line")
    header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
    title, _, body = BENCH.read_text().partition("\n")
    includes = "".join(f".include {path}\n" for path in CELLS)
    return f"{title} at {temp} C\n{header}{includes}.include sg13g2_stdcell.spice\n{body}"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SweepError(f"garbled figure line: {line!r}") from exc
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"the bench printed no {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in FIGURES):
        raise SweepError("the bench printed a figure that is not finite")
    return found


def simulate(temp, outdir):
    folder = outdir / f"t{temp:+d}"
    return temp, figures(spice.run(deck(temp), folder, name="frontend"))


# TRIM ANALYSIS
def ratio(alpha, vbe, dvbe):
    return alpha * dvbe / (vbe + alpha * dvbe)


def trim_error(alpha, temps, vbe, dvbe):
    """Error in C after a straight line of T against mu through the two trim points."""
    mu = ratio(alpha, vbe, dvbe)
    low, high = (temps.tolist().index(t) for t in TRIM_POINTS)
    slope = (temps[high] - temps[low]) / (mu[high] - mu[low])
    estimate = temps[low] + slope * (mu - mu[low])
    return estimate - temps


def peak_error(alpha, temps, vbe, dvbe):
    return float(np.max(np.abs(trim_error(alpha, temps, vbe, dvbe))))


def best_alpha(temps, vbe, dvbe, low=4.0, high=12.0):
    result = minimize_scalar(peak_error, bounds=(low, high), method="bounded",
                             args=(temps, vbe, dvbe), options={"xatol": 1e-4})
    if not result.success:
        raise SweepError(f"alpha search failed: {result.message}")
    return float(result.x)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front-end temperature sweep at typ, 1.2 V, fast-mode timing")
    parser.add_argument("--out", default=str(ROOT / "build" / "frontend_sweep"))
    args = parser.parse_args(argv)
    outdir = Path(args.out)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            rows = dict(pool.map(lambda t: simulate(t, outdir), TEMPERATURES))
    except (spice.SimulationError, SweepError) as exc:
        print(f"frontend_sweep: {exc}", file=sys.stderr)
        return 1

    temps = np.array(TEMPERATURES, dtype=float)
    vbe = np.array([rows[t]["vbe2_v"] for t in TEMPERATURES])
    dvbe = np.array([rows[t]["dvbe_mv"] for t in TEMPERATURES]) / 1000

    print(f"{'temp_c':>7} {'vbe2_v':>9} {'dvbe_mv':>8} {'mu':>8} {'tau_ns':>7} {'settle_ppm':>10} {'error_c':>8}")
    error = trim_error(ALPHA, temps, vbe, dvbe)
    for i, t in enumerate(TEMPERATURES):
        row = rows[t]
        print(f"{t:7d} {row['vbe2_v']:9.5f} {row['dvbe_mv']:8.3f} {row['mu']:8.5f} "
              f"{row['tau_ns']:7.2f} {row['settle_ppm']:10.2f} {error[i]:8.3f}")

    alpha = best_alpha(temps, vbe, dvbe)
    print(f"peak_error_alpha_c = {peak_error(ALPHA, temps, vbe, dvbe):.4f}")
    print(f"best_alpha = {alpha:.3f}")
    print(f"peak_error_best_c = {peak_error(alpha, temps, vbe, dvbe):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
