"""Replica bench: det - rep of the detector block with no signal and vbr = vbd.

The model is built for a matched replica: its fit (benches/model.py, detector conversion) takes this level as
the detector's offset and the model's detector has none of its own. This bench runs that deck's first run
alone, the same deck and the same settling window, so that the offset is judged in seconds at every corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from jorna import model, rf  # noqa: E402
from model import detector_levels  # noqa: E402
from system import KIT, SPICEINIT  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    (offset,), _ = detector_levels(folder, os.environ, (0.0,), "replica")
    print(f"model_replica_offset_mv = {abs(offset) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (rf.MeasurementError, model.FitError) as error:
        print(f"replica bench failed: {error}", file=sys.stderr)
        sys.exit(1)
