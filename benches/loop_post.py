import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from tsensor.measure import loopgain  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR", ".")
sys.exit(loopgain.main([str(Path(folder) / "loop.txt")]))
