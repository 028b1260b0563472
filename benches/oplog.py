import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.wrdata import check_log  # noqa: E402

try:
    check_log(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
except (MeasureError, KeyError) as error:
    print(f"oplog: {error}", file=sys.stderr)
    sys.exit(1)
