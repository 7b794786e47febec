"""Where the flow writes."""

import os
from pathlib import Path

BUILD = Path(os.environ.get("ASNEAR_BUILD", "build"))
RUN_FOLDER = BUILD / "run"
LIB = BUILD / "lib"
RESULTS = BUILD / "results"
