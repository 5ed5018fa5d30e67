import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_curves(path, slope=900.0, offset=-300.0, error_scale=1.0):
    """Curves whose temperature is exactly slope * mu + offset in both modes."""
    temps = np.arange(-40.0, 125.1, 5.0)
    mu = (temps - offset) / slope
    error = error_scale * np.sin(temps / 40)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([temps, mu, error, mu + 1e-4, -error]), fmt="%.9g",
               header=" ".join(datasheet.CURVE_COLUMNS))
    shutil.copy(CASES / "cells_extracted.spice", path.parent / "cells.spice")


def write_loop(folder, loop, freq, cells="cells_extracted.spice"):
    """A Tian probe record whose two runs each read 1 + 2T, so that the loop gain is T."""
    half = 1 + 2 * loop
    v1 = -1 / (1 + half)
    i2 = -half / (1 + half)
    zero = np.zeros_like(loop)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "loop.txt", "w") as handle:
        for k in range(len(freq)):
            fields = []
            for vector in (v1, zero, zero, i2, zero):
                fields += [freq[k], vector[k].real, vector[k].imag]
            handle.write(" ".join(f"{x:.12e}" for x in fields) + "\n")
    shutil.copy(CASES / cells, folder / "cells.spice")


# CURVES OF THE TEMPERATURE BENCH
def test_curves_read_by_column_name():
    curves = datasheet.read_curves(CASES / "curves_good.txt")
    assert list(curves["temp_c"]) == [-40, 25, 125]
    assert list(curves["mu_fast"]) == [0.3, 0.37, 0.48]
    assert list(curves["error_fast_c"]) == [0.25, 0, -1.25]
    assert list(curves["mu_hires"]) == [0.301, 0.371, 0.481]
    assert list(curves["error_hires_c"]) == [-0.5, 0, 2]


@pytest.mark.parametrize("name, message", [
    ("curves_truncated.txt", "expected 5 fields, found 3"),
    ("curves_columns.txt", "columns are"),
    ("codes_good.txt", "columns are"),
    ("no_such_file.txt", "file not found"),
])
def test_bad_curves_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_curves(CASES / name)


def test_curves_with_falling_temperature_fail(tmp_path):
    path = tmp_path / "curves.txt"
    text = (CASES / "curves_good.txt").read_text().replace("125 ", "20 ")
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="temperatures must rise"):
        datasheet.read_curves(path)


def test_samples_grouped_by_corner_in_seed_order(tmp_path):
    for name in ("fast_hot_sample_2", "typ_sample_10", "typ_sample_2", "fast_hot_sample_1", "typ_sample_1"):
        (tmp_path / name).mkdir()
    (tmp_path / "typ").mkdir()
    found = datasheet.find_samples(tmp_path)
    assert list(found) == ["typ", "fast_hot"]
    assert [folder.name for folder in found["typ"]] == ["typ_sample_1", "typ_sample_2", "typ_sample_10"]
    assert [folder.name for folder in found["fast_hot"]] == ["fast_hot_sample_1", "fast_hot_sample_2"]


def test_temperature_run_read_with_its_netlist(tmp_path):
    for corner in ("fast_hot", "typ"):
        for seed in (2, 1):
            write_curves(tmp_path / f"{corner}_sample_{seed}" / "curves.txt", offset=-300.0 + seed)
    curves, netlist = datasheet.read_temperature(tmp_path, "mu")
    assert list(curves) == ["typ", "fast_hot"]
    assert [len(samples) for samples in curves.values()] == [2, 2]
    assert curves["typ"][1]["temp_c"][0] == pytest.approx(-40.0)
    assert curves["typ"][1]["mu_fast"][0] == pytest.approx((-40.0 + 298.0) / 900.0, rel=1e-8)
    assert netlist == "extracted"


def test_run_without_samples_fails(tmp_path):
    (tmp_path / "typ").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="no sample folders"):
        datasheet.find_samples(tmp_path)


# RESOLUTION CODES
def test_codes_read_with_their_seeds():
    seeds, codes = datasheet.read_codes(CASES / "codes_good.txt")
    assert list(seeds) == [1, 2, 3, 4]
    assert list(codes) == [96000, 96010, 95990, 96004]


@pytest.mark.parametrize("name, message", [
    ("codes_garbled.txt", r"codes_garbled.txt:2"),
    ("codes_single.txt", "too few"),
    ("curves_good.txt", "expected seed and code"),
    ("no_such_file.txt", "file not found"),
])
def test_bad_codes_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_codes(CASES / name)


def test_repeated_seed_fails(tmp_path):
    path = tmp_path / "codes_fast.txt"
    path.write_text("1 96000\n2 96001\n1 96002\n")
    with pytest.raises(datasheet.DatasheetError, match="seed appears twice"):
        datasheet.read_codes(path)


def test_code_spread_in_degrees():
    # deviations -1, 9, -11, 3 codes, rms sqrt(212 / 3); 900 C per unit of mu over 2^18 codes
    spread, rms = datasheet.code_spread([96000, 96010, 95990, 96004], 900.0)
    assert spread == pytest.approx(np.array([-1, 9, -11, 3]) * 900 / 2 ** 18)
    assert rms == pytest.approx(np.sqrt(212 / 3) * 900 / 2 ** 18, rel=1e-12)


def test_code_bins_hold_whole_code_steps():
    # fast-mode codes move in steps of 16; with 2^18 C per unit of mu a code is 1 C
    codes = [96000, 96016, 96032, 96016]
    edges = datasheet.code_bins(codes, 2.0 ** 18)
    assert edges == pytest.approx([-24, -8, 8, 24])
    assert list(np.histogram(np.array(codes) - 96016, edges)[0]) == [1, 2, 1]


def test_code_bins_widen_to_at_most_thirty():
    codes = np.arange(0, 1000, 1.0)
    edges = datasheet.code_bins(codes, 2.0 ** 18)
    assert len(edges) - 1 <= 30
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 34.0))


def test_printed_figures_read_by_name():
    figures = datasheet.read_figures(CASES / "resolution_command.log")
    assert figures["sensitivity_fast_c"] == 841.109
    assert figures["sensitivity_hires_c"] == 925.5
    assert figures["conversions"] == 200
    assert datasheet.printed_figure(figures, "fast_c", "log") == 0.109452


@pytest.mark.parametrize("name, message", [
    ("curves_good.txt", "not a figure"),
    ("figures_garbled.log", r"figures_garbled.log:2"),
    ("no_such.log", "file not found"),
])
def test_bad_figures_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(CASES / name)


def test_missing_figure_is_named():
    figures = datasheet.read_figures(CASES / "resolution_command.log")
    with pytest.raises(datasheet.DatasheetError, match="printed no sensitivity_slow_c"):
        datasheet.printed_figure(figures, "sensitivity_slow_c", "command.log")


# LOOP GAIN AND NETLIST
def test_loop_gain_and_netlist_read(tmp_path):
    freq = np.logspace(3, 9, 121)
    loop = 1000 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 3e7))
    write_loop(tmp_path / "typ_mode_0", loop, freq)
    read_freq, read_loop, netlist = datasheet.read_loop(tmp_path / "typ_mode_0")
    assert read_freq == pytest.approx(freq)
    assert read_loop == pytest.approx(loop, rel=1e-6)
    assert netlist == "extracted"


def test_netlist_named_from_the_cells():
    assert datasheet.netlist_of_file(CASES / "cells_extracted.spice") == "extracted"
    assert datasheet.netlist_of_file(CASES / "cells_schematic.spice") == "schematic"


def test_missing_cells_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cells.spice: file not found"):
        datasheet.netlist_of(tmp_path)


def test_truncated_loop_fails(tmp_path):
    freq = np.logspace(3, 9, 121)
    write_loop(tmp_path / "typ_mode_0", 1000 / (1 + 1j * freq / 1e4), freq)
    path = tmp_path / "typ_mode_0" / "loop.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="expected 15 fields"):
        datasheet.read_loop(tmp_path / "typ_mode_0")


# WHOLE PLOTS
def test_plots_drawn_from_a_run_folder(tmp_path, capsys):
    runs = tmp_path / "run"
    for corner in ("typ", "fast_hot"):
        for seed in (1, 2):
            write_curves(runs / "spec" / "temperature" / f"{corner}_sample_{seed}" / "curves.txt",
                         offset=-300.0 + seed)
    freq = np.logspace(3, 9, 121)
    for mode in (0, 1):
        write_loop(runs / "spec" / "opamp_loop" / f"typ_mode_{mode}",
                   1000 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 3e7)), freq)
    resolution = runs / "spec" / "resolution" / "typ"
    resolution.mkdir(parents=True)
    for mode in ("fast", "hires"):
        shutil.copy(CASES / "codes_good.txt", resolution / f"codes_{mode}.txt")
    shutil.copy(CASES / "resolution_command.log", resolution / "command.log")
    out = tmp_path / "png"
    assert datasheet.main(["--runs", str(runs), "--out", str(out),
                           "temperature_error", "mu", "opamp_loop", "resolution"]) == 0
    for name in ("temperature_error", "mu_temperature", "opamp_loop", "resolution"):
        size = (out / f"{name}.png").stat().st_size
        assert 5000 < size < 100_000
    printed = capsys.readouterr().out
    assert f"read {runs / 'spec' / 'temperature' / 'fast_hot_sample_2' / 'curves.txt'}" in printed
    assert f"read {resolution / 'codes_hires.txt'}" in printed
    assert f"read {resolution / 'command.log'}" in printed


def test_resolution_without_sensitivity_fails(tmp_path):
    resolution = tmp_path / "resolution" / "typ"
    resolution.mkdir(parents=True)
    for mode in ("fast", "hires"):
        shutil.copy(CASES / "codes_good.txt", resolution / f"codes_{mode}.txt")
    (resolution / "command.log").write_text("fast_c = 0.1\nhires_c = 0.04\n")
    with pytest.raises(datasheet.DatasheetError, match="printed no sensitivity_fast_c"):
        datasheet.plot_resolution(tmp_path / "resolution", tmp_path / "png")


def test_resolution_without_codes_fails(tmp_path):
    resolution = tmp_path / "resolution" / "typ"
    resolution.mkdir(parents=True)
    shutil.copy(CASES / "resolution_command.log", resolution / "command.log")
    with pytest.raises(datasheet.DatasheetError, match="codes_fast.txt: file not found"):
        datasheet.plot_resolution(tmp_path / "resolution", tmp_path / "png")


def test_missing_run_fails_and_names_it(tmp_path, capsys):
    runs = tmp_path / "run"
    write_curves(runs / "spec" / "temperature" / "typ_sample_1" / "curves.txt")
    out = tmp_path / "png"
    assert datasheet.main(["--runs", str(runs), "--out", str(out), "mu", "resolution", "conversion"]) == 1
    errors = capsys.readouterr().err
    assert "resolution: FAILED" in errors and "no resolution bench" in errors
    assert "conversion: FAILED" in errors
    assert (out / "mu_temperature.png").is_file()


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--out", str(tmp_path), "noise"])


# LIMITS
def test_limit_read_by_row_name():
    assert datasheet.limit("temp_error", CASES / "limits.toml") == 2.5


@pytest.mark.parametrize("row, path, message", [
    ("opamp_gain", CASES / "limits.toml", "no upper limit for row opamp_gain"),
    ("resolution_fast", CASES / "limits.toml", "no upper limit"),
    ("temp_error", CASES / "curves_good.txt", "not readable"),
    ("temp_error", CASES / "no_such.toml", "not readable"),
])
def test_missing_limit_fails(row, path, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.limit(row, path)


# CONVERSION RECORD
def write_conversion(folder, cycles=160, truncate=False):
    """A wrdata record of the conversion bench: square phases, int_reset for 20 cycles, valid at the end."""
    bench = datasheet.load_conversion_bench()
    step, period = 25e-9, 500e-9
    t = np.arange(0, cycles * period, step)
    phase = (t % period) / period
    vectors = {name: np.zeros_like(t) for name in bench.NAMES}
    vectors["p1e"] = np.where((phase > 0.02) & (phase < 0.48), 1.2, 0.0)
    vectors["p2e"] = np.where((phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    vectors["int_reset"] = np.where(t < 20 * period + 10e-9, 1.2, 0.0)
    vectors["valid"] = np.where(t > (cycles - 5) * period, 1.0, 0.0)
    vectors["bs"] = np.where((t // period) % 3 == 0, 1.2, 0.0)
    for name, level in (("out1_p", 0.5), ("out1_n", 0.52), ("out2_p", 0.45), ("out2_n", 0.47)):
        vectors[name] = level + 0.01 * np.sin(t / period)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for k in range(len(t)):
        rows.append(" ".join(f"{t[k]:.9e} {vectors[name][k]:.6e}" for name in bench.NAMES))
    if truncate:
        rows[-1] = rows[-1][: len(rows[-1]) // 2]
    (folder / "conversion.txt").write_text("\n".join(rows) + "\n")
    shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")


def test_conversion_drawn_from_its_record(tmp_path, capsys):
    runs = tmp_path / "run"
    write_conversion(runs / "spec" / "conversion" / "typ")
    out = tmp_path / "png"
    assert datasheet.main(["--runs", str(runs), "--out", str(out), "conversion"]) == 0
    assert 5000 < (out / "conversion.png").stat().st_size < 100_000
    assert "conversion.txt" in capsys.readouterr().out


def test_truncated_conversion_record_fails(tmp_path):
    write_conversion(tmp_path / "conversion" / "typ", truncate=True)
    with pytest.raises(datasheet.DatasheetError, match="expected 82 fields"):
        datasheet.plot_conversion(tmp_path / "conversion", tmp_path / "png")


def test_short_conversion_fails(tmp_path):
    write_conversion(tmp_path / "conversion" / "typ", cycles=100)
    with pytest.raises(datasheet.DatasheetError, match="cycles after int_reset fell"):
        datasheet.plot_conversion(tmp_path / "conversion", tmp_path / "png")
