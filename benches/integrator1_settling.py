import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tsensor.measure import spice, waveform, wrdata  # noqa: E402
from tsensor.model import blocks, decimator  # noqa: E402


def main():
    # The run starts from an operating point unless the parameter start_reset is set, which
    # ramps the supply and runs int_reset as the conversion does (about four times the CPU).
    try:
        start = "reset" if float(os.environ.get("SIGNOFF_START_RESET", "0")) else "op"
        header, netlist, folder, vdd = spice.signoff_run()
    except (ValueError, spice.SimulationError) as exc:
        print(f"integrator1_settling: {exc}", file=sys.stderr)
        return 2
    try:
        shares = blocks.settling(header, netlist, folder, vdd, decimator.FAST, start)
    except (spice.SimulationError, wrdata.WrdataError, waveform.WaveformError, blocks.BlockError) as exc:
        print(f"integrator1_settling: {exc}", file=sys.stderr)
        return 1

    # WORST SHARE OF EACH STEP
    result = {}
    for bit, name in ((0, "delta_vbe"), (1, "vbe")):
        worst = max(shares[bit], key=abs)
        result[f"{name}_share"] = abs(worst)
        result[f"{name}_share_signed"] = worst
        result[f"{name}_phases"] = len(shares[bit])
    times = os.times()
    result["runtime_s"] = times.user + times.system + times.children_user + times.children_system
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
