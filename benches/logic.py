#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import icarus  # noqa: E402
from tsensor.model import decimator as dec  # noqa: E402
from tsensor.model.decimator import FAST, FULL_SCALE, HIGH_RESOLUTION  # noqa: E402

SOURCES = [ROOT / "rtl" / "tsensor_logic.sv", ROOT / "benches" / "logic" / "tsensor_logic_tb.sv"]
SEED = 20261223
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def second_order(mu, n):
    """Bitstream of an ideal second-order modulator started from reset, input mu of full scale."""
    first = second = 0.0
    bits = np.empty(n, dtype=int)
    for k in range(n):
        feedback = 1.0 if second >= 0 else -1.0
        bits[k] = feedback > 0
        second += 0.5 * (first - feedback)
        first += 0.5 * (2 * mu - 1 - feedback)
    return bits


def exact(value, n, shift):
    """A bitstream whose sinc2 code times 2^shift is exactly value, from the largest weights down."""
    if value % (1 << shift):
        raise BenchError(f"{value} is not a whole code at a shift of {shift}")
    remainder = value >> shift
    weights = dec.weights(n)
    bits = np.zeros(n, dtype=int)
    for j in np.argsort(-weights, kind="stable"):
        if 0 < weights[j] <= remainder:
            bits[j] = 1
            remainder -= weights[j]
    if remainder:
        raise BenchError(f"no {n}-bit stream gives {value}")
    return bits


def code_of(mu, mode):
    return dec.dout(dec.sinc2_weights(second_order(mu, dec.CYCLES[mode]), mode), mode)


# STIMULUS DRIVEN BY THE MODEL
class Driver:
    def __init__(self, seed):
        self.logic = dec.Logic()
        self.rng = np.random.default_rng(seed)
        self.rows = []
        self.names = []
        self.results = []
        self.queue = []
        self.current = None
        self.thresholds = (FULL_SCALE, FULL_SCALE, 0)

    def begin(self, name, ot_threshold, ot_threshold_hr, ot_hysteresis):
        self.names.append(name)
        self.thresholds = (ot_threshold, ot_threshold_hr, ot_hysteresis)
        self.queue = []
        self.current = None
        for _ in range(3):
            self.clock(rst_n=0, en=0)

    def convert(self, *sources):
        """Queue the bits of the coming conversions: mu, 'ones', 'zeros' or ('dout', value)."""
        self.queue.extend(sources)

    def case_results(self):
        case = len(self.names) - 1
        return [result for number, result in self.results if number == case]

    def next_bits(self):
        if not self.queue:
            raise BenchError(f"case '{self.names[-1]}' ran out of queued conversions")
        source = self.queue.pop(0)
        n = dec.CYCLES[self.logic.mode_q]
        if source == "ones":
            return np.ones(n, dtype=int)
        if source == "zeros":
            return np.zeros(n, dtype=int)
        if isinstance(source, tuple):
            return exact(source[1], n, dec.SHIFT[self.logic.mode_q])
        return second_order(source, n)

    def clock(self, en=1, mode=FAST, rst_n=1):
        logic = self.logic
        if logic.int_reset:
            self.current = None
        index = logic.bit_index()
        if index is None:
            # Outside phase 1 the bit is random, so that a sample taken at the wrong edge shows.
            bs = int(self.rng.integers(2))
        else:
            if self.current is None:
                self.current = self.next_bits()
            bs = int(self.current[index])

        outputs = logic.outputs()
        self.rows.append((len(self.names) - 1, rst_n, en, mode, bs, *self.thresholds,
                          outputs["mod_clk"], outputs["int_reset"], outputs["mode_q"], outputs["valid"],
                          outputs["dout"], outputs["dout_mode"], outputs["fault"], outputs["ot"]))

        if rst_n:
            logic.clock(en, mode, bs, *self.thresholds)
        else:
            logic.reset()
        if logic.valid:
            result = dec.Result(logic.dout, logic.dout_mode, logic.fault, logic.ot)
            self.results.append((len(self.names) - 1, result))

    def run(self, clocks, **inputs):
        for _ in range(clocks):
            self.clock(**inputs)

    def until(self, condition, limit=20000, **inputs):
        for _ in range(limit):
            if condition(self.logic):
                return
            self.clock(**inputs)
        raise BenchError(f"case '{self.names[-1]}' never reached its condition")

    def until_results(self, count, **inputs):
        target = len(self.results) + count
        self.until(lambda logic: len(self.results) >= target, limit=count * 9000 + 100, **inputs)


def expect(driver, field, wanted):
    got = [getattr(result, field) for result in driver.case_results()]
    if got != wanted:
        raise BenchError(f"case '{driver.names[-1]}' does not exercise what it should: {field} {got}, planned {wanted}")


def level(mu):
    return round(mu * FULL_SCALE)


# CASES
def build_cases(driver):
    driver.begin("modulator at six inputs, fast", level(0.5), level(0.5), 1000)
    driver.convert(0.15, 0.26, 0.3137, 0.44, 0.6, 0.74)
    driver.until_results(6, mode=FAST)
    expect(driver, "fault", [0] * 6)

    driver.begin("modulator at five inputs, high resolution", level(0.4), level(0.4), 1000)
    driver.convert(0.13, 0.29, 0.3137, 0.45, 0.72)
    driver.until_results(5, mode=HIGH_RESOLUTION)
    expect(driver, "fault", [0] * 5)

    driver.begin("mode toggled in the middle of a conversion", level(0.5), level(0.5), 0)
    driver.convert(0.3, 0.35, 0.4, 0.42)
    driver.until(lambda logic: logic.bit_index() == 128, mode=FAST)
    driver.until_results(2, mode=HIGH_RESOLUTION)
    driver.until(lambda logic: logic.bit_index() == 512, mode=HIGH_RESOLUTION)
    driver.until_results(2, mode=FAST)
    expect(driver, "mode", [FAST, HIGH_RESOLUTION, HIGH_RESOLUTION, FAST])

    driver.begin("stuck bitstreams in both modes", level(0.9), level(0.9), 4095)
    driver.convert("ones", "zeros", 0.3, "ones", "zeros", 0.3)
    driver.until_results(2, mode=FAST)
    driver.until_results(4, mode=HIGH_RESOLUTION)
    expect(driver, "mode", [FAST] * 3 + [HIGH_RESOLUTION] * 3)
    expect(driver, "fault", [1, 1, 0, 1, 1, 0])
    expect(driver, "ot", [1, 1, 0, 1, 1, 0])

    # The fast threshold sits above the high-resolution one, so using the wrong one shows.
    fast_threshold, high_res_threshold, hysteresis = level(0.45), level(0.40), 2048

    driver.begin("ot hysteresis, fast", fast_threshold, high_res_threshold, hysteresis)
    driver.convert(0.40, 0.446, 0.46, 0.446, 0.40, 0.446)
    driver.until_results(6, mode=FAST)
    expect(driver, "ot", [0, 0, 1, 1, 0, 0])

    driver.begin("ot hysteresis, high resolution", fast_threshold, high_res_threshold, hysteresis)
    driver.convert(0.37, 0.396, 0.41, 0.396, 0.37)
    driver.until_results(5, mode=HIGH_RESOLUTION)
    expect(driver, "ot", [0, 0, 1, 1, 0])
    if code_of(0.41, HIGH_RESOLUTION) >= fast_threshold - hysteresis:
        raise BenchError("the high-resolution hysteresis case does not tell the two thresholds apart")

    for mode, step, threshold in ((FAST, 16, 117952), (HIGH_RESOLUTION, 1, high_res_threshold)):
        driver.begin(f"fault and ot at their edges, {dec.MODE_NAMES[mode]}", threshold, threshold, hysteresis)
        edges = [dec.FAULT_HIGH, dec.FAULT_HIGH + step, threshold - hysteresis, threshold - hysteresis - step,
                 threshold - step, threshold, dec.FAULT_LOW, dec.FAULT_LOW - step]
        driver.convert(*(("dout", value) for value in edges))
        driver.until_results(len(edges), mode=mode)
        expect(driver, "dout", edges)
        expect(driver, "fault", [0, 1, 0, 0, 0, 0, 0, 1])
        expect(driver, "ot", [1, 1, 1, 0, 0, 1, 0, 1])

    driver.begin("ot held across mode changes", fast_threshold, high_res_threshold, hysteresis)
    driver.convert(0.46, 0.396, 0.37, 0.446, 0.46)
    driver.until(lambda logic: logic.bit_index() == 10, mode=FAST)
    driver.until_results(2, mode=HIGH_RESOLUTION)
    driver.until_results(3, mode=FAST)
    expect(driver, "mode", [FAST, HIGH_RESOLUTION, HIGH_RESOLUTION, FAST, FAST])
    expect(driver, "ot", [1, 1, 0, 0, 1])

    driver.begin("en dropped and raised", level(0.5), level(0.5), 0)
    driver.convert(0.3, 0.33, 0.5, 0.6, 0.2)
    driver.until(lambda logic: logic.bit_index() == 100, mode=FAST)
    driver.run(300, en=0, mode=FAST)
    driver.until_results(1, mode=FAST)
    driver.until(lambda logic: logic.int_reset and logic.cycle == 10, mode=HIGH_RESOLUTION)
    driver.run(50, en=0, mode=HIGH_RESOLUTION)
    driver.until(lambda logic: logic.bit_index() == 300 and logic.clock_in_cycle == 1, mode=HIGH_RESOLUTION)
    driver.run(3, en=0, mode=HIGH_RESOLUTION)
    driver.until_results(1, mode=FAST)
    driver.until(lambda logic: logic.bit_index() == 255, mode=FAST)
    driver.run(40, en=0, mode=FAST)
    driver.until_results(1, mode=FAST)
    expect(driver, "mode", [FAST, HIGH_RESOLUTION, FAST, FAST])

    driver.begin("reset during a conversion", level(0.3), level(0.3), 100)
    driver.convert(0.35, 0.36)
    driver.until(lambda logic: logic.bit_index() == 200, mode=FAST)
    driver.run(2, rst_n=0, mode=FAST)
    driver.until_results(1, mode=FAST)
    expect(driver, "ot", [1])


# ICARUS
def run_icarus(folder, vectors):
    return icarus.compile_and_run(folder, SOURCES, "tsensor_logic_tb.vvp", [f"+vectors={vectors}"], TIMEOUT_S)


LINE_CASE = re.compile(r"case (\d+) clocks (\d+) mismatches (\d+)")
LINE_MISMATCH = re.compile(r"mismatch case (\d+) clock (\d+) got .* want .*")
LINE_FINISHED = re.compile(r"finished clocks (\d+)")


def parse(text, driver):
    cases = {}
    finished = None
    reported = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := LINE_CASE.fullmatch(line):
            cases[int(match[1])] = (int(match[2]), int(match[3]))
        elif LINE_MISMATCH.fullmatch(line):
            reported.append(line)
        elif match := LINE_FINISHED.fullmatch(line):
            finished = int(match[1])
        else:
            raise BenchError(f"unparsed line from the testbench: {line!r}")
    if finished is None:
        raise BenchError("the testbench did not finish")
    if finished != len(driver.rows):
        raise BenchError(f"the testbench applied {finished} of {len(driver.rows)} vectors")
    if sorted(cases) != list(range(len(driver.names))):
        raise BenchError(f"the testbench reported cases {sorted(cases)}, expected {len(driver.names)}")
    return cases, reported


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    driver = Driver(SEED)
    build_cases(driver)

    vectors = folder / "vectors.txt"
    vectors.write_text("".join(" ".join(str(int(v)) for v in row) + "\n" for row in driver.rows))
    with open(folder / "results.txt", "w") as table:
        table.write("case dout dout_mode fault ot\n")
        for case, result in driver.results:
            table.write(f"{case} {result.dout} {result.mode} {result.fault} {result.ot}\n")

    cases, reported = parse(run_icarus(folder, vectors), driver)

    for line in reported:
        print(line)
    for number, name in enumerate(driver.names):
        clocks, mismatches = cases[number]
        results = sum(1 for case, _ in driver.results if case == number)
        status = "ok" if mismatches == 0 else f"{mismatches} clocks differ"
        print(f"case {number} ({name}): {results} results over {clocks} clocks, {status}")
    print(f"failures = {sum(m for _, m in cases.values())}")
    print(f"cases = {len(driver.names)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, icarus.IcarusError, dec.BitstreamError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
