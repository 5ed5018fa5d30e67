"""Block runs at a corner that give the modulator model its parameters."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from ..measure import spice, waveform, wrdata
from . import decimator, loop

ROOT = Path(__file__).resolve().parents[3]
LOOPS = ROOT / "benches" / "model_loops.sp"
CAPACITORS = ROOT / "benches" / "model_capacitors.sp"
LOOP_SETTLING = ROOT / "benches" / "model_loop_settling.sp"
CELSIUS = 273.15

# FREQUENCIES OF THE AC RUNS
LOW_HZ = 1e3               # below the opamps' dominant poles
UNITY_HZ = 2e6             # on the -20 dB/decade slope of both opamps, and near the front end's pole
CAPACITANCE_HZ = 1e4          # the T switch in series with C2 reads 0.4 % low at 1 MHz

# Time that each phase leaves for linear settling: half a period less the non-overlap,
# the delayed phases and the edges.
PHASE_LOST_S = 10e-9

# levels of the loop fixtures: reset levels below vdd, integrating levels as fractions of vdd
RESET1_DROP = 0.3
RESET2_DROP = 0.35
LEVEL1 = 0.42
LEVEL2 = 0.39

# Pairs of ports driven together, one in each fixture; cap_f is the feedback capacitor alone.
CAPACITANCE_RUNS = [
    ("c_vbe_p", "d_in_p"), ("c_vbe_n", "d_in_n"), ("c_dvbe_p", "d_out_p"), ("c_dvbe_n", "d_out_n"),
    ("c_out_p", "d_x_p"), ("c_out_n", "d_x_n"), ("c_x_p", "f_drive"), ("c_x_n",),
]
CAPACITANCE_COLUMNS = ["c_i_p", "c_i_n", "d_i_p", "d_i_n", "f_i", "f_v", "e_i_p", "e_i_n"]

# Loop runs of each mode: name, frequency, sources driven, vectors written.
# The current into Q1's node is small, so that it moves nothing that the other drive reads.
LOOP_RUNS = [
    ("reset_a", LOW_HZ, ["vr_i", "vs_in_p"],
     ["v(r_opout_p)", "v(r_x_p)", "v(s_out_p)", "v(s_in_p)"]),
    ("reset_b", LOW_HZ, ["vs_i", "vr_vbe_p", "ir_vbe1"],
     ["v(s_opout_p)", "v(s_x_p)", "v(r_out_p)", "v(r_vbe_p)", "v(vbe1)"]),
    ("unity", UNITY_HZ, ["vr_i", "vs_i"], ["v(r_opout_p)", "v(r_x_p)", "v(s_opout_p)", "v(s_x_p)"]),
    ("frontend", UNITY_HZ, ["ir_vbe1"], ["v(vbe1)"]),
]
PROBE_A = 1e-9
LOOP_COLUMNS = {
    "reset_a": ["out1", "x1", "out2", "in2"],
    "reset_b": ["out2", "x2", "out1", "plate", "vbe1"],
    "unity": ["out1", "x1", "out2", "x2"],
    "frontend": ["vbe1"],
    "integrating": ["out1", "x1", "out2", "x2"],
}


class BlockError(RuntimeError):
    pass


def half_period(mode):
    return decimator.CLOCKS_PER_CYCLE[decimator.check_mode(mode)] / decimator.CLOCK_HZ / 2


# DECK
def feedback_size(netlist):
    """Width and length of the second integrator's feedback capacitor in the netlist."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+integrator2\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"{netlist}: no integrator2 subcircuit")
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[1].lower() == "x_p" and fields[2].lower() == "fb_p" \
                and fields[3].lower() == "cap_cmim":
            size = dict(re.findall(r"(\w+)=(\S+)", line))
            if "w" in size and "l" in size:
                return size["w"], size["l"]
    raise BlockError(f"{netlist}: integrator2 has no cap_cmim from x_p to fb_p")


def temperature(header):
    """Corner temperature in kelvin from the header's .temp line."""
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise BlockError(f"{header}: no .temp line")
    return float(match.group(1)) + CELSIUS


def _deck(path, header, netlist, vdd):
    body = Path(path).read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [line for line in body[1:] if line.strip().lower() != ".end"]
    lines += [f".param vdd={vdd}", f".param level1={LEVEL1} level2={LEVEL2}"]
    return lines


def _ac(frequency):
    return f"ac lin 1 {frequency:g} {frequency:g}"


def _levels(vdd, reset):
    if reset:
        return [f"alter vr_level dc = {vdd - RESET1_DROP:g}", f"alter vs_level dc = {vdd - RESET2_DROP:g}"]
    return [f"alter vr_level dc = {LEVEL1 * vdd:g}", f"alter vs_level dc = {LEVEL2 * vdd:g}"]


def loops_deck(header, netlist, vdd, modes):
    lines = _deck(LOOPS, header, netlist, vdd) + [".control"]
    for mode in modes:
        tag = f"m{mode}"
        lines += [f"alter vmode dc = {mode * vdd:g}"] + _levels(vdd, True)
        lines += ["op", f"let plate_p_{tag} = i(br_plate_p)", f"let plate_n_{tag} = i(br_plate_n)",
                  f"print plate_p_{tag} plate_n_{tag}"]
        for name, frequency, sources, vectors in LOOP_RUNS:
            lines += [f"alter {source} acmag = {PROBE_A if source.startswith('i') else 1:g}"
                      for source in sources]
            lines += [_ac(frequency), f"wrdata {tag}_{name}.txt " + " ".join(vectors)]
            lines += [f"alter {source} acmag = 0" for source in sources]
        lines += _levels(vdd, False)
        lines += ["alter vr_i acmag = 1", "alter vs_i acmag = 1", _ac(LOW_HZ),
                  f"wrdata {tag}_integrating.txt v(r_opout_p) v(r_x_p) v(s_opout_p) v(s_x_p)",
                  "alter vr_i acmag = 0", "alter vs_i acmag = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitors_deck(header, netlist, vdd):
    width, length = feedback_size(netlist)
    lines = _deck(CAPACITORS, header, netlist, vdd) + [f".param feedback_w={width} feedback_l={length}",
                                                      ".control"]
    for number, sources in enumerate(CAPACITANCE_RUNS):
        lines += [f"alter v{source} acmag = 1" for source in sources]
        lines += [_ac(CAPACITANCE_HZ), f"wrdata cap_{number}.txt i(vc_x_p) i(vc_x_n) i(vd_x_p) i(vd_x_n)"
                                       " i(vf_probe) v(f_drive) i(ve_b_p) i(ve_b_n)"]
        lines += [f"alter v{source} acmag = 0" for source in sources]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISE_OUTPUTS = {"x2": "v(s_x_p, s_x_n)", "vbe1": "v(vbe1)", "vbe2": "v(vbe2)"}

# The first summing node in each phase's own loop: fixture R1 at its reset levels, and the
# first integrator of fixture R2, which integrates at its own output level. Held at the
# integrating levels, the reset loop's PMOS switch has only about 0.5 V of gate drive and
# the loop peaks near 6 MHz (0.5 MHz at slow_cold), a state that the circuit never reaches.
X1_SPECTRA = {"reset": "v(r_x_p, r_x_n)", "integrating": "v(s1_x_p, s1_x_n)"}
SPECTRUM_START_HZ = 1e3
SPECTRUM_POINTS = 100          # a decade; the weight 4 sin^2 is integrated exactly between points
X1_SPECTRUM_NAMES = ["density"]
SPECTRUM_MARGIN = 1.05         # the last point of a decade sweep falls short of its stop


def noise_bands(c, figures, mode):
    """Band of each noise that the model samples, in Hz.

    x1_reset and x1 are the first summing node's spectra in the reset loop, which feeds back
    through the level-shift capacitor (beta1_reset, near 0.57 at 2 MHz), and in the
    integrating loop (C2 / (C2 + C_X1)). Both are taken from SPECTRUM_START_HZ
    and weighted by the difference of the two samples (sampled_difference). The others keep
    a brick-wall lower limit at a tenth of the modulator clock. Every band stops at the
    block's noise bandwidth: pi/2 of the closed loop's bandwidth for the opamps, 1 / (4 tau)
    for the diodes' nodes. Above it the summing node's .noise is the switches' noise across
    the sampling capacitors, which moves both plates together, so it is left to kT/C.
    """
    low = 1 / (2 * half_period(mode)) / 10
    loop1 = figures["unity1_hz"] * c["int1"] / (c["int1"] + c["x1"])
    loop2 = figures["unity2_hz"] * c["int2"] / (c["int2"] + c["x2"])
    fe = 1 / (4 * figures["frontend_tau_s"])
    return {"x1_reset": (SPECTRUM_START_HZ, math.pi / 2 * figures["unity1_hz"] * figures["beta1_reset"]),
            "x1": (SPECTRUM_START_HZ, math.pi / 2 * loop1),
            "x2": (low, math.pi / 2 * loop2), "vbe1": (low, fe), "vbe2": (low, fe)}


def sampled_difference(frequency, density, half, high):
    """Variance of the difference of two samples half apart, in V^2.

    density is a one-sided power spectral density in V^2/Hz at increasing frequencies,
    taken as linear between them. The difference of two samples weights it by
    2 - 2 cos(2 pi f half) = 4 sin^2(pi f half), integrated exactly up to high.
    """
    f = np.asarray(frequency, float)
    s = np.asarray(density, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise BlockError(f"a spectrum needs two or more frequencies with one density each, got shapes "
                         f"{f.shape} and {s.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise BlockError("a spectrum holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise BlockError("a spectrum's frequencies must rise from zero or above")
    if np.any(s < 0):
        raise BlockError("a spectrum holds a negative density")
    if not (math.isfinite(half) and half > 0):
        raise BlockError(f"the time between samples must be positive, got {half}")
    if not f[0] < high <= f[-1] * (1 + 1e-9):
        raise BlockError(f"the band's top {high:.4g} Hz is outside the spectrum's "
                         f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    top = np.interp(high, f, s)
    keep = f < high
    f = np.r_[f[keep], high]
    s = np.r_[s[keep], top]

    # each segment s = s0 + k (f - a), times 2 (1 - cos(w f))
    w = 2 * math.pi * half
    a, b, sa, sb = f[:-1], f[1:], s[:-1], s[1:]
    slope = (sb - sa) / (b - a)
    plain = (sa + sb) / 2 * (b - a)
    cosine = (sb * np.sin(w * b) - sa * np.sin(w * a)) / w + slope * (np.cos(w * b) - np.cos(w * a)) / w ** 2
    return float(2 * np.sum(plain - cosine))


def _spectrum_file(name, mode):
    return f"spectrum_{name}_m{mode}.txt"


def noise_deck(header, netlist, vdd, bands):
    """.noise of each mode; bands[mode][name] is each output's (low, high) in Hz.

    The first summing node's spectra are written to files, the other outputs printed as totals.
    """
    lines = _deck(LOOPS, header, netlist, vdd) + [".control"]
    plots = 0
    for mode, limits in bands.items():
        lines += [f"alter vmode dc = {mode * vdd:g}"]
        for phase, output in X1_SPECTRA.items():
            name = "x1_reset" if phase == "reset" else "x1"
            low, high = limits[name]
            lines += _levels(vdd, phase == "reset") + ["op",
                      f"noise {output} vr_vbe_p dec {SPECTRUM_POINTS} {low:.6g} {high * SPECTRUM_MARGIN:.6g}"]
            plots += 2
            lines += [f"setplot noise{plots - 1}", f"wrdata {_spectrum_file(phase, mode)} onoise_spectrum",
                      f"setplot noise{plots}"]
        lines += _levels(vdd, False) + ["op"]
        for name, output in NOISE_OUTPUTS.items():
            low, high = limits[name]
            lines += [f"noise {output} vr_vbe_p dec 20 {low:.6g} {high:.6g}",
                      f"let noise_{name}_m{mode} = onoise_total", f"print noise_{name}_m{mode}"]
            plots += 2
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def x1_noise(folder, mode, bands):
    """Differential rms of the first summing node for one sample, from both phases' spectra.

    Each half's charge error in a cycle is C_X1 times the node's change between the end of
    the reset phase and the end of the integrating phase. Each instant belongs to its own
    loop, so the variance of the change is the weighted integral of the mean of both
    spectra. The model samples twice a cycle, so the variance of one sample is half of it.
    """
    total = 0.0
    for phase, name in (("reset", "x1_reset"), ("integrating", "x1")):
        path = Path(folder) / _spectrum_file(phase, mode)
        data = wrdata.read(path, X1_SPECTRUM_NAMES)
        low, high = bands[name]
        if abs(data["scale"][0] - low) > 1e-6 * low:
            raise BlockError(f"{path.name}: starts at {data['scale'][0]:g} Hz, expected {low:g} Hz")
        total += sampled_difference(data["scale"], data["density"] ** 2, half_period(mode), high) / 2
    return math.sqrt(total / 2)


# SETTLING TRANSIENT
# The first integrator's shares come from the modulator's own loop (front end, both
# integrators, comparator, latch, clock generator and bias), a few cycles long, with a
# number of phases 1 held long. Each share is read 2 ns before the normal end of phase 1
# against the end of the long phase.
SETTLING_START_S = 2e-6
# The common mode settles within 26 to 30 cycles in the conversion. After 8 cycles of
# int_reset the outputs sat 0.1 V below their level and fast_hot's share changed sign.
SETTLING_RESET_CYCLES = 28
SETTLING_ZERO_CYCLES = 2
SETTLING_WARM_CYCLES = 3
SETTLING_LONG_PHASES = 5
SETTLING_LONG_S = 0.6e-6
SETTLING_MAX_STEP_S = 2e-9
SAMPLE_BEFORE_S = 2e-9
BIT_AFTER_S = 20e-9
SETTLING_NAMES = ["p1e", "bs", "out_p", "out_n"]
SETTLING_STARTS = ("op", "reset")


def bias_levels(header, netlist, folder, vdd, mode):
    """vcmi and vrref of the bias cell at the corner, from an operating point."""
    lines = ["Bias cell levels for the settling run's initial conditions", f".include {header}",
             f".include {netlist}", f".param vdd={vdd}",
             "Vdda vdda 0 {vdd}", "Ibias vdda ibias 5u", "Rbias vdda ibias 10Meg",
             f"Vmode mode_q 0 {mode * vdd:g}",
             "Xbias ibias mode_q vbp_fe vbp_op vcmi vrref vdda 0 bias",
             ".control", "op", "let bias_vcmi = v(vcmi)", "let bias_vrref = v(vrref)",
             "print bias_vcmi bias_vrref", ".endc", ".end"]
    values = printed(spice.run("\n".join(lines) + "\n", folder, name=f"settling_bias_m{mode}", timeout=120))
    return _value(values, "bias_vcmi"), _value(values, "bias_vrref")


def _initial_conditions(vdd, vcmi):
    """Node levels of the modulator at rest in phase 1, held while ngspice finds its operating point.

    The first integrator integrates at LEVEL1 with no state, the second resets with its
    floating plate holding no state either.
    """
    reset2 = vdd - RESET2_DROP
    plate2 = reset2 - LEVEL2 * vdd + vcmi
    levels = {"out_p": LEVEL1 * vdd, "out_n": LEVEL1 * vdd, "x_p": vcmi, "x_n": vcmi,
              "out2_p": reset2, "out2_n": reset2, "x2_p": vcmi, "x2_n": vcmi,
              "xint2.b_p": plate2, "xint2.b_n": plate2}
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in levels.items())


def settling_deck(header, netlist, vdd, mode, start="op", vcmi=None, warm=SETTLING_WARM_CYCLES,
                  long_phases=SETTLING_LONG_PHASES):
    """The modulator's loop with long phases 1 after a few running cycles.

    start "op" begins in phase 1 from an operating point with the integrators held at their
    rest levels (vcmi is then needed); "reset" ramps the supply and runs int_reset as the
    conversion does, which costs about 30 cycles more.
    """
    if start not in SETTLING_STARTS:
        raise BlockError(f"unknown settling start {start!r}")
    if start == "op" and vcmi is None:
        raise BlockError("an operating-point start needs vcmi")
    period = 2 * half_period(mode)
    edge = 0.2e-9
    if start == "op":
        first, release = 0.0, 0.0
        clock = [f"0 {vdd:g}", f"{period / 2:.6g} {vdd:g}", f"{period / 2 + edge:.6g} 0"]
        first += period
        warm -= 1
    else:
        release = SETTLING_START_S + SETTLING_RESET_CYCLES * period
        first = SETTLING_START_S
        warm += SETTLING_RESET_CYCLES + SETTLING_ZERO_CYCLES
        clock = ["0 0"]
    highs = [period / 2] * warm + [SETTLING_LONG_S] * long_phases
    rise = first
    for high in highs:
        clock += [f"{rise:.6g} 0", f"{rise + edge:.6g} {vdd:g}", f"{rise + high:.6g} {vdd:g}",
                  f"{rise + high + edge:.6g} 0"]
        rise += high + period / 2
    names = " ".join(f"v({name})" for name in SETTLING_NAMES)
    lines = _deck(LOOP_SETTLING, header, netlist, vdd)
    lines += [f".param mode={mode}", "Vclk clk_src 0 pwl(" + " ".join(clock) + ")"]
    if start == "op":
        lines += [".param ramp=0", "Vrst rst_src 0 0", ".option rshunt=1e12", _initial_conditions(vdd, vcmi),
                  f".tran 1n {rise - period / 2 + 20e-9:.6g} 0 {SETTLING_MAX_STEP_S:g}"]
    else:
        lines += [f"Vrst rst_src 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release + edge:.6g} 0)",
                  f".tran 1n {rise - period / 2 + 20e-9:.6g} 0 {SETTLING_MAX_STEP_S:g} uic"]
    lines += [".control", f"save {names}", "run", f"wrdata settling.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_share(data, vdd, long_phases=SETTLING_LONG_PHASES):
    """Shares of the step left at the normal end of each long phase 1, grouped by the bit.

    The normal phase-1 length is that of the last cycle before the long phases. y1 is
    read 2 ns before the normal end, at the end of each long phase (settled) and at the
    end of the phase 1 before it. A bs = 0 phase steps the delta-VBE plates, a bs = 1
    phase the VBE plates. Returns {0: [shares], 1: [shares]}.
    """
    missing = [name for name in ["scale"] + SETTLING_NAMES if name not in data]
    if missing:
        raise BlockError("the settling run has no " + ", ".join(missing))
    t = data["scale"]
    y = data["out_p"] - data["out_n"]
    rises, falls = waveform.phases(t, data["p1e"], vdd / 2)
    if len(rises) < long_phases + 1 or len(falls) < long_phases + 1:
        raise BlockError("the settling run has too few phases")
    before = falls[-long_phases - 1] - rises[-long_phases - 1]
    if not before > 0:
        raise BlockError("phase 1 before the long phases has no length")
    shares = {0: [], 1: []}
    for rise, fall in zip(rises[-long_phases:], falls[-long_phases:]):
        if fall - rise < 2 * before:
            raise BlockError(f"the phase 1 at {rise * 1e9:.0f} ns is not a long one")
        previous = falls[falls < rise][-1]
        start, normal, settled = waveform.sample(
            t, y, [previous - SAMPLE_BEFORE_S, rise + before - SAMPLE_BEFORE_S, fall - SAMPLE_BEFORE_S])
        bit = waveform.sample(t, data["bs"], [rise + BIT_AFTER_S])[0]
        if abs(settled - start) < 1e-3:
            raise BlockError(f"a step moved y1 by only {1e3 * (settled - start):.3g} mV")
        shares[int(bit > vdd / 2)].append(float((settled - normal) / (settled - start)))
    for bit, values in shares.items():
        if not values:
            raise BlockError(f"no long phase 1 of the settling run has bs = {bit}")
    return shares


def settling(header, netlist, folder, vdd, mode, start="op"):
    """Shares of the steps left at the end of phase 1 in the running loop, by bit, from a transient."""
    vcmi = bias_levels(header, netlist, folder, vdd, mode)[0] if start == "op" else None
    spice.run(settling_deck(header, netlist, vdd, mode, start, vcmi), folder,
              name=f"model_settling_m{mode}_{start}", timeout=1800)
    data = wrdata.read(Path(folder) / "settling.txt", SETTLING_NAMES)
    return settling_share(data, vdd)


# SETTLING IN THE RUNNING LOOP
LOOP_SETTLING_CYCLES = 27
LOOP_SETTLING_SKIP = 2
# The conversion bench lets ngspice take steps up to 20 ns, and the shares change by up to
# 5e-3 between that and a 5 ns limit, so this run uses the conversion's own limit.
LOOP_SETTLING_MAX_STEP_S = 20e-9
LOOP_SETTLING_NAMES = ["p1e", "p2e", "bs", "vbe1", "vbe2", "out_p", "out_n"]


def loop_settling_deck(header, netlist, vdd, mode, cycles=LOOP_SETTLING_CYCLES):
    """The modulator's analog blocks clocked through int_reset, then running for cycles more."""
    period = 2 * half_period(mode)
    edge = 0.2e-9
    total = SETTLING_RESET_CYCLES + SETTLING_ZERO_CYCLES + cycles + 1
    clock = ["0 0"]
    for k in range(total):
        rise = SETTLING_START_S + k * period
        clock += [f"{rise:.6g} 0", f"{rise + edge:.6g} {vdd:g}", f"{rise + period / 2:.6g} {vdd:g}",
                  f"{rise + period / 2 + edge:.6g} 0"]
    release = SETTLING_START_S + SETTLING_RESET_CYCLES * period
    names = " ".join(f"v({name})" for name in LOOP_SETTLING_NAMES)
    lines = _deck(LOOP_SETTLING, header, netlist, vdd)
    lines += [f".param mode={mode}",
              "Vclk clk_src 0 pwl(" + " ".join(clock) + ")",
              f"Vrst rst_src 0 pwl(0 {vdd:g} {release:.6g} {vdd:g} {release + edge:.6g} 0)",
              f".tran 1n {SETTLING_START_S + total * period:.6g} 0 {LOOP_SETTLING_MAX_STEP_S:g} uic",
              ".control", f"save {names}", "run", f"wrdata loop_settling.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_settling_shares(data, vdd, params, start, skip=LOOP_SETTLING_SKIP):
    """Move share and step shares of the first integrator, fitted over the cycles of a running loop.

    Each phase-1 end is predicted from the phase-1 end before, the reset level that the run
    shows at the end of the phase 2 between them, and the front end's values, with params'
    settling shares set aside. The misses are fitted to m (Y - R1) + s(0) step + s(1) step.
    Cycles whose phase 1 ends before start are left out, and skip more after them.
    Returns (m, s(0), s(1)).
    """
    missing = [name for name in ["scale"] + LOOP_SETTLING_NAMES if name not in data]
    if missing:
        raise BlockError("the loop settling run has no " + ", ".join(missing))
    if not isinstance(params, loop.Parameters):
        raise BlockError("params must be Parameters")
    t = np.asarray(data["scale"], float)
    for name in LOOP_SETTLING_NAMES:
        if not np.all(np.isfinite(data[name])):
            raise BlockError(f"{name} in the loop settling run holds a value that is not finite")
    level = vdd / 2
    _, ends1 = waveform.phases(t, data["p1e"], level)
    _, ends2 = waveform.phases(t, data["p2e"], level)
    index = [n for n, end in enumerate(ends1) if end > start and n >= 1 and np.any(ends2 < end)
             and ends2[ends2 < end][-1] > ends1[n - 1]][skip:]
    if len(index) < 8:
        raise BlockError(f"the loop settling run has {len(index)} cycles to fit, at least 8 needed")
    t1 = ends1[index] - SAMPLE_BEFORE_S
    t1_before = ends1[np.array(index) - 1] - SAMPLE_BEFORE_S
    t2 = np.array([ends2[ends2 < ends1[n]][-1] for n in index]) - SAMPLE_BEFORE_S

    def at(name, times):
        return waveform.sample(t, data[name], times)

    def y1(times):
        return at("out_p", times) - at("out_n", times)

    bits = (at("bs", t1) > level).astype(np.int64)
    if min(np.sum(bits), np.sum(1 - bits)) < 3:
        raise BlockError("the loop settling run needs at least three cycles of each bit")
    vbe1_1, vbe2_1, vbe1_2, vbe2_2 = at("vbe1", t1), at("vbe2", t1), at("vbe1", t2), at("vbe2", t2)
    vbe, dvbe = (vbe2_1 + vbe2_2) / 2, ((vbe2_2 - vbe1_1) + (vbe2_1 - vbe1_2)) / 2
    settled = dataclasses.replace(params, settle1=0.0, settle1_vbe=0.0, settle1_move=0.0)
    k = loop.coefficients(settled)
    reset = y1(t2)
    steps = np.array([loop.input_step(settled, vbe[n], dvbe[n], bit, vbe1_1[n] - vbe1_2[n], vbe2_1[n] - vbe2_2[n])
                      * k["g1"][bit] for n, bit in enumerate(bits)])
    predicted = np.array([loop.integrate1(k, steps[n], before, reset[n]) for n, before in enumerate(y1(t1_before))])
    columns = np.c_[predicted - reset, steps * (bits == 0), steps * (bits == 1)]
    shares, _, rank, _ = np.linalg.lstsq(columns, predicted - y1(t1), rcond=None)
    if rank < 3:
        raise BlockError("the loop settling run cannot tell the move from the steps")
    return tuple(float(share) for share in shares)


def loop_settling(header, netlist, folder, vdd, params):
    """Move share and step shares of the first integrator from a short run of the modulator's loop."""
    mode = params.mode
    spice.run(loop_settling_deck(header, netlist, vdd, mode), folder, name=f"model_loop_settling_m{mode}",
              timeout=1800)
    data = wrdata.read(Path(folder) / "loop_settling.txt", LOOP_SETTLING_NAMES)
    start = SETTLING_START_S + (SETTLING_RESET_CYCLES + SETTLING_ZERO_CYCLES) * 2 * half_period(mode)
    return loop_settling_shares(data, vdd, params, start)


# READING
def printed(log):
    """Values printed as 'name = number' in an ngspice log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def _value(values, name):
    if name not in values:
        raise BlockError(f"the log does not print {name}")
    value = values[name]
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


def _phasors(folder, name, columns, frequency):
    data = wrdata.read(Path(folder) / name, columns, minimum_rows=1, complex_values=True)
    if abs(data["scale"][0].real - frequency) > 1e-6 * frequency:
        raise BlockError(f"{name}: run at {data['scale'][0].real:g} Hz, expected {frequency:g} Hz")
    return {column: complex(data[column][0]) for column in columns}


def _capacitance(current, frequency):
    return current.imag / (2 * math.pi * frequency)


def capacitances(folder):
    """Capacitances of both integrators from the AC currents into their summing nodes."""
    runs = [_phasors(folder, f"cap_{number}.txt", CAPACITANCE_COLUMNS, CAPACITANCE_HZ)
            for number in range(len(CAPACITANCE_RUNS))]
    seen, floating = {}, {}
    for sources, data in zip(CAPACITANCE_RUNS, runs):
        for source in sources:
            fixture = source[0]
            if fixture == "f":
                seen["f"] = _capacitance(data["f_i"], CAPACITANCE_HZ) / abs(data["f_v"])
                continue
            seen[source] = {half: _capacitance(data[f"{fixture}_i_{half}"], CAPACITANCE_HZ) for half in "pn"}
            if fixture == "c":
                floating[source] = {half: _capacitance(data[f"e_i_{half}"], CAPACITANCE_HZ) for half in "pn"}

    def differential(drive_p, drive_n, into=seen):
        return ((into[drive_p]["p"] - into[drive_p]["n"]) + (into[drive_n]["n"] - into[drive_n]["p"])) / 2

    # A plate's coupling into the other half's summing node takes its charge out of the
    # differential state (5 fF of 1.77 pF on the extracted layout), and its coupling into
    # the floating plates returns in reset, so both are taken out.
    c = {
        "vbe": differential("c_vbe_p", "c_vbe_n") - differential("c_vbe_p", "c_vbe_n", floating),
        "dvbe": differential("c_dvbe_p", "c_dvbe_n") - differential("c_dvbe_p", "c_dvbe_n", floating),
        # Each summing node sees both outputs through the common-mode capacitors, which
        # cancel for a differential state; what is left is the integrating capacitor.
        "int1": differential("c_out_p", "c_out_n"),
        # The probe's own source drives the node, so its current is the negative of the load's.
        "node1": -(seen["c_x_p"]["p"] + seen["c_x_n"]["n"]) / 2,
        "in2": differential("d_in_p", "d_in_n"),
        "int2": differential("d_out_p", "d_out_n"),
        "node2": -(seen["d_x_p"]["p"] + seen["d_x_n"]["n"]) / 2,
        "fb2": seen["f"],
    }
    for name, value in c.items():
        if not (math.isfinite(value) and value > 0):
            raise BlockError(f"capacitance {name} is {value:.4g}, not a positive number")
    c["alpha"] = c["dvbe"] / c["vbe"]
    c["x1"] = c["node1"] - c["int1"]
    c["x2"] = c["node2"] - c["int2"]
    for name in ("x1", "x2"):
        if c[name] <= 0:
            raise BlockError(f"summing node capacitance {name} is {c[name]:.4g} F")
    return c


def _gain(data, output, node):
    return abs(data[output] / data[node])


MODE_FIGURES = ["gain1_reset", "gain2_reset", "gain1", "gain2", "unity1_hz", "unity2_hz", "beta1_reset", "level1",
                "level2", "frontend_tau_s", "frontend_r_ohm"]


def mode_figures(folder, mode):
    """Gains, unity-gain frequencies, reset-level transfers and the front end of one mode."""
    tag = f"m{mode}"
    runs = {name: _phasors(folder, f"{tag}_{name}.txt", columns, UNITY_HZ if name in ("unity", "frontend") else LOW_HZ)
            for name, columns in LOOP_COLUMNS.items()}
    figures = {
        "gain1_reset": _gain(runs["reset_a"], "out1", "x1"),
        "gain2_reset": _gain(runs["reset_b"], "out2", "x2"),
        "gain1": _gain(runs["integrating"], "out1", "x1"),
        "gain2": _gain(runs["integrating"], "out2", "x2"),
        "unity1_hz": _gain(runs["unity"], "out1", "x1") * UNITY_HZ,
        "unity2_hz": _gain(runs["unity"], "out2", "x2") * UNITY_HZ,
        # The probe's 1 V sits between opout and out, so out = opout - 1 and the reset
        # loop feeds back x / out through the level-shift capacitor.
        "beta1_reset": abs(runs["unity"]["x1"] / (runs["unity"]["out1"] - 1)),
        "level1": _gain(runs["reset_b"], "out1", "plate"),
        "level2": _gain(runs["reset_a"], "out2", "in2"),
    }

    # Q1's node is one pole, Z = R / (1 + j w tau)
    impedance = runs["frontend"]["vbe1"]
    figures["frontend_tau_s"] = -impedance.imag / (impedance.real * 2 * math.pi * UNITY_HZ)
    figures["frontend_r_ohm"] = runs["reset_b"]["vbe1"].real / PROBE_A
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise BlockError(f"{name} of mode {mode} is {value:.4g}, not a positive number")
    return figures


HOLD_STATE_V = 0.165


def hold_equivalent(params):
    """Charge a cycle that the hold bench would report for the model's leak, in C.

    The hold bench holds y1 = 0.165 V and reports C2 times half the drop of y1 a cycle.
    """
    return loop.coefficients(params)["eps1"] * params.c_int1 * HOLD_STATE_V / 2


def parameters(c, figures, mode, vdd, kelvin, plates, noise=None):
    """Model parameters of one mode from the capacitances, the mode's figures and the plate currents."""
    half = half_period(mode)
    settle_time = half - PHASE_LOST_S
    beta1 = c["int1"] / (c["int1"] + c["x1"])
    beta2 = c["int2"] / (c["int2"] + c["x2"])
    tau1 = 1 / (2 * math.pi * figures["unity1_hz"] * beta1)
    tau2 = 1 / (2 * math.pi * figures["unity2_hz"] * beta2)
    node = figures["frontend_tau_s"] / figures["frontend_r_ohm"]
    kick = min(1.0, c["dvbe"] / node)
    noise = noise or {}
    return loop.Parameters(
        mode=mode, vdd=vdd, temperature=kelvin,
        c_vbe=c["vbe"], alpha=c["alpha"], c_int1=c["int1"], c_x1=c["x1"],
        c_level1=c["vbe"] / figures["level1"],
        gain1=figures["gain1"], settle1=math.exp(-settle_time / tau1),
        settle1_vbe=math.exp(-settle_time / tau1),
        c_in2=c["in2"], c_int2=c["int2"], c_fb2=c["fb2"], c_x2=c["x2"],
        c_level2=c["in2"] / figures["level2"],
        gain2=figures["gain2"], settle2=math.exp(-settle_time / tau2),
        frontend_left=kick * math.exp(-settle_time / figures["frontend_tau_s"]),
        charge_p=plates[0] * half, charge_n=plates[1] * half,
        noise_vbe1=noise.get("vbe1", 0.0), noise_vbe2=noise.get("vbe2", 0.0),
        noise_x1=noise.get("x1", 0.0) / math.sqrt(2), noise_x2=noise.get("x2", 0.0) / math.sqrt(2),
    )


def _modes(mode):
    if mode is None:
        return list(decimator.CYCLES)
    return [decimator.check_mode(mode)]


def static(header, netlist, folder, vdd, mode=None):
    """Operating-point and AC runs at the corner; Parameters of each mode, and the figures.

    mode None runs both modes.
    """
    modes = _modes(mode)
    folder = Path(folder)
    spice.run(capacitors_deck(header, netlist, vdd), folder, name="model_capacitors", timeout=600)
    c = capacitances(folder)
    values = printed(spice.run(loops_deck(header, netlist, vdd, modes), folder, name="model_loops", timeout=600))
    kelvin = temperature(header)
    result, figures = {}, {"capacitance": c}
    for m in modes:
        mode_values = mode_figures(folder, m)
        # The current of each plate's source is the negative of the charge leaving the plate.
        plates = (-_value(values, f"plate_p_m{m}"), -_value(values, f"plate_n_m{m}"))
        result[m] = parameters(c, mode_values, m, vdd, kelvin, plates)
        figures[m] = {**mode_values, "plate_p_a": plates[0], "plate_n_a": plates[1],
                      "hold_equivalent_fc": hold_equivalent(result[m]) * 1e15}
    return result, figures


def full(header, netlist, folder, vdd, mode=None, transient_modes=(decimator.FAST,)):
    """static, .noise of the front end and of both opamps (estimates), and the settling transient.

    The first integrator's settling shares come from the closed-loop transient in the modes
    of transient_modes (about a minute of CPU in fast mode), the mean of its long phases of
    each bit, and from the single-pole estimate of static in the others.
    """
    modes = _modes(mode)
    result, figures = static(header, netlist, folder, vdd, mode)
    bands = {m: noise_bands(figures["capacitance"], figures[m], m) for m in modes}
    log = spice.run(noise_deck(header, netlist, vdd, bands), Path(folder), name="model_noise", timeout=600)
    values = printed(log)
    kelvin = temperature(header)
    for m in modes:
        noise = {name: _value(values, f"noise_{name}_m{m}") for name in NOISE_OUTPUTS}
        noise["x1"] = x1_noise(folder, m, bands[m])
        plates = (figures[m]["plate_p_a"], figures[m]["plate_n_a"])
        stage = {name: value for name, value in figures[m].items() if name in MODE_FIGURES}
        figures[m].update({f"noise_{name}_estimate_v": value for name, value in noise.items()})
        result[m] = parameters(figures["capacitance"], stage, m, vdd, kelvin, plates, noise)
        if m in transient_modes:
            shares = {bit: float(np.mean(values)) for bit, values in settling(header, netlist, folder, vdd, m).items()}
            figures[m].update({"settle1_delta_vbe": shares[0], "settle1_vbe": shares[1]})
            result[m] = dataclasses.replace(result[m], settle1=shares[0], settle1_vbe=shares[1])
    return result, figures
