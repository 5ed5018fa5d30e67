"""The model against a transistor-level conversion, on the conversion's own record."""

import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import conversion, spice, waveform, wrdata
from . import blocks, decimator, loop

RECORD = "conversion.txt"
# vectors of the conversion bench's record, in its order
RECORD_NAMES = ["i_vdda", "p1e", "p2e", "bs", "vbe1", "vbe2", "out1_p", "out1_n", "out2_p", "out2_n",
                "x1_p", "x1_n", "x2_p", "x2_n", "b1_p", "b1_n", "b2_p", "b2_n", "int_reset", "valid"]
RECORD_NAMES += [f"dout{k}" for k in range(18, -1, -1)] + ["cmp_gate_p", "cmp_gate_n"]

# Samples are taken this long before each phase ends, clear of the edge's own glitch.
SAMPLE_BEFORE = 2e-9


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    bits: np.ndarray           # bit of each cycle
    vbe: np.ndarray            # V, Q2's node over both halves' sampling instants
    dvbe: np.ndarray           # V, delta-VBE that the delta-VBE plates carried
    rest1: np.ndarray          # V, Q1's node at the end of phase 1 less at the end of the phase 2 before
    rest2: np.ndarray          # V, the same for Q2's node
    y1: np.ndarray             # V, out1_p - out1_n at the end of each phase 1
    y2: np.ndarray             # V, out2_p - out2_n at the end of each phase 2
    y1_start: float            # V, y1 at the end of the phase 1 before the first cycle
    y2_start: float            # V, y2 at the end of the phase 2 before the first cycle
    reset1_start: float        # V, first integrator's differential reset level before the first cycle
    previous_bit: int          # bit of the cycle before the first


def record(data, vdd, mode=decimator.FAST):
    """Per-cycle samples of one conversion from its transient record.

    data holds the vectors that the conversion bench saves (scale, p1e, p2e, bs,
    int_reset, vbe1, vbe2, out1_p, out1_n, out2_p, out2_n).
    """
    names = ["scale", "p1e", "p2e", "bs", "int_reset", "vbe1", "vbe2", "out1_p", "out1_n", "out2_p", "out2_n"]
    missing = [name for name in names if name not in data]
    if missing:
        raise AgreementError("the record has no " + ", ".join(missing))
    if not vdd > 0:
        raise AgreementError(f"supply {vdd} is not positive")
    t = np.asarray(data["scale"], float)
    if t.size < 2:
        raise AgreementError("the record is empty")
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise AgreementError(f"{name} holds a value that is not finite")
    level = vdd / 2
    cycles = decimator.CYCLES[decimator.check_mode(mode)]

    # CYCLES OF THE CONVERSION
    ends1, ends2 = conversion.cycle_ends(t, data["p1e"], data["p2e"], level)
    released = waveform.crossings(t, data["int_reset"], level, -1)
    if len(released) == 0:
        raise AgreementError("int_reset never fell")
    index = np.nonzero(ends1 > released[0])[0][:cycles]
    if index.size < cycles:
        raise AgreementError(f"only {index.size} cycles after int_reset fell, {cycles} needed")
    if index[0] < 1 or index[-1] + 1 >= ends2.size:
        raise AgreementError("the record does not hold the cycle before and the phase 2 after the conversion")
    t1 = ends1 - SAMPLE_BEFORE
    t2 = ends2 - SAMPLE_BEFORE

    def at(name, times):
        return waveform.sample(t, data[name], times)

    def difference(half_p, half_n, times):
        return at(half_p, times) - at(half_n, times)

    # FRONT END
    # The phase 2 before cycle k ends at ends2[k], its phase 1 at ends1[k].
    vbe1_1, vbe2_1 = at("vbe1", t1[index]), at("vbe2", t1[index])
    vbe1_2, vbe2_2 = at("vbe1", t2[index]), at("vbe2", t2[index])
    bits = (at("bs", t1[index]) > level).astype(np.int64)

    # INTEGRATORS
    y1 = difference("out1_p", "out1_n", t1[index])
    y2 = difference("out2_p", "out2_n", t2[index + 1])
    before = index[0] - 1
    return Record(
        bits=bits,
        vbe=(vbe2_1 + vbe2_2) / 2,
        dvbe=((vbe2_2 - vbe1_1) + (vbe2_1 - vbe1_2)) / 2,
        rest1=vbe1_1 - vbe1_2,
        rest2=vbe2_1 - vbe2_2,
        y1=y1,
        y2=y2,
        y1_start=float(difference("out1_p", "out1_n", t1[[before]])[0]),
        y2_start=float(difference("out2_p", "out2_n", t2[[index[0]]])[0]),
        reset1_start=float(difference("out1_p", "out1_n", t2[[index[0]]])[0]),
        previous_bit=int(at("bs", t1[[before]])[0] > level),
    )


def _check(params, rec):
    if not isinstance(params, loop.Parameters):
        raise AgreementError("params must be Parameters")
    if not isinstance(rec, Record):
        raise AgreementError("rec must be a Record")
    if rec.bits.size != decimator.CYCLES[params.mode]:
        raise AgreementError(f"the record has {rec.bits.size} cycles, a {decimator.MODE_NAMES[params.mode]} "
                             f"conversion {decimator.CYCLES[params.mode]}")


def transistor_ratio(params, rec):
    return decimator.dout(decimator.sinc2_weights(rec.bits, params.mode), params.mode) / decimator.FULL_SCALE


def _model_ratio(params, rec):
    result = loop.simulate(params, rec.vbe, rec.dvbe, y1=rec.y1_start, y2=rec.y2_start,
                           first_bit=int(rec.bits[0]), previous_bit=rec.previous_bit,
                           reset1=rec.reset1_start, rest1=rec.rest1, rest2=rec.rest2)
    return result.ratio


def ratios(params, rec, transistors=None):
    """Decimated ratios of the model and of the ideal charge balance, fed with the record's front end.

    transistors is the ratio that the logic gave; by default it is formed from the
    record's bits. Differences are the model's less the transistors'.
    """
    _check(params, rec)
    measured = transistor_ratio(params, rec) if transistors is None else float(transistors)
    model = _model_ratio(params, rec)
    balance = _model_ratio(loop.ideal(params), rec)
    return {
        "ratio_transistors": measured,
        "ratio_model": model,
        "ratio_ideal": balance,
        "ratio_difference": model - measured,
        "ideal_difference": balance - measured,
    }


def replay_errors(params, rec):
    """The record's bitstream and front end replayed through the model's integrators.

    Returns the rms and worst differences of the predicted y1 and y2 from the
    simulated ones, in V, for the model and for the ideal charge balance.
    """
    _check(params, rec)
    result = {}
    for name, used in (("model", params), ("ideal", loop.ideal(params))):
        y1, y2 = loop.replay(used, rec.bits, rec.vbe, rec.dvbe, rec.y1_start, rec.y2_start,
                             previous_bit=rec.previous_bit, reset1=rec.reset1_start,
                             rest1=rec.rest1, rest2=rec.rest2)
        for state, predicted, simulated in (("y1", y1, rec.y1), ("y2", y2, rec.y2)):
            error = predicted - simulated
            result[f"{state}_rms_{name}"] = float(np.sqrt(np.mean(error ** 2)))
            result[f"{state}_worst_{name}"] = float(np.max(np.abs(error)))
    return result


def step_errors(params, rec):
    """Each cycle's integrator equations from the simulated states of the cycle before.

    Unlike replay_errors, nothing accumulates, so each figure judges one equation:
    y1 from the y1 before, y2 from the y2 before and the y1 of the same cycle.
    """
    _check(params, rec)
    result = {}
    for name, used in (("model", params), ("ideal", loop.ideal(params))):
        k = loop.coefficients(used)
        y1_before = np.r_[rec.y1_start, rec.y1[:-1]]
        y2_before = np.r_[rec.y2_start, rec.y2[:-1]]
        bits_before = np.r_[rec.previous_bit, rec.bits[:-1]]
        reset1 = rec.reset1_start
        y1, y2 = np.zeros(rec.bits.size), np.zeros(rec.bits.size)
        for n, bit in enumerate(rec.bits):
            step1 = loop.input_step(used, rec.vbe[n], rec.dvbe[n], bit, rec.rest1[n], rec.rest2[n]) * k["g1"][bit]
            y1[n] = loop.integrate1(k, step1, y1_before[n], reset1)
            reset2 = loop.reset_level2(k, rec.y1[n], reset1, bits_before[n])
            reset1 = loop.reset_level1(k, step1)
            y2[n] = loop.integrate2(k, rec.y1[n], reset1, y2_before[n], reset2, bit)
        for state, predicted, simulated in (("y1", y1, rec.y1), ("y2", y2, rec.y2)):
            error = predicted - simulated
            result[f"{state}_step_rms_{name}"] = float(np.sqrt(np.mean(error ** 2)))
            result[f"{state}_step_mean_{name}"] = float(np.mean(error))
    return result


def evaluate(params, data, vdd, transistors=None):
    """Every agreement figure of one fast-mode conversion, by name."""
    rec = record(data, vdd, params.mode)
    result = ratios(params, rec, transistors)
    result.update(replay_errors(params, rec))
    result.update(step_errors(params, rec))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The model against a finished conversion run: its record, header and netlist")
    parser.add_argument("run", type=Path, help="run folder of the conversion bench")
    parser.add_argument("vdd", type=float, help="supply of the run's corner, V")
    parser.add_argument("out", type=Path, help="folder for the model's block runs")
    parser.add_argument("--loop-settling", action="store_true",
                        help="take the first integrator's settling shares from a run of the loop (about 380 s of CPU)")
    args = parser.parse_args(argv)
    try:
        data = wrdata.read(args.run / RECORD, RECORD_NAMES)
        header, netlist = args.run / "header.spice", args.run / "cells.spice"
        params, figures = blocks.full(header, netlist, args.out, args.vdd, mode=decimator.FAST)
        if args.loop_settling:
            move, delta, base = blocks.loop_settling(header, netlist, args.out, args.vdd, params[decimator.FAST])
            params[decimator.FAST] = dataclasses.replace(params[decimator.FAST], settle1_move=move, settle1=delta,
                                                         settle1_vbe=base)
        result = evaluate(params[decimator.FAST], data, args.vdd)
    except (wrdata.WrdataError, spice.SimulationError, blocks.BlockError, loop.ModelError, AgreementError,
            conversion.ConversionError, waveform.WaveformError, decimator.BitstreamError) as exc:
        print(f"agreement: {exc}", file=sys.stderr)
        return 1
    for name, value in vars(params[decimator.FAST]).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures[decimator.FAST].items():
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
