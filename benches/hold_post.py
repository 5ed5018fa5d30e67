import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from tsensor.measure import hold, waveform, wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--c2", type=float, required=True, help="integrating capacitor in F")
    parser.add_argument("--skip", type=int, default=2, help="reset phases left out at start-up")
    parser.add_argument("--hold", type=int, default=6, help="integrating phases of the hold")
    args = parser.parse_args()
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "hold.txt"
    try:
        result = hold.figures(wrdata.read(path, hold.NAMES), args.c2, args.skip, args.hold)
    except (wrdata.WrdataError, waveform.WaveformError, hold.HoldError) as exc:
        print(f"hold: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
