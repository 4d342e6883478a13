#!/usr/bin/env python3
"""Newton iterations of a bench run"""

import os
import re
import sys
from pathlib import Path

# read the count that rusage totiter wrote into the run's log
log = Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
if not log.is_file():
    sys.exit(f"newton_iterations: {log} is missing")
counts = re.findall(r"(?m)^Total iterations = (\d+)\s*$", log.read_text(errors="replace"))
if len(counts) != 1:
    sys.exit(f"newton_iterations: expected one line 'Total iterations = N' in {log}, found {len(counts)}")
print(f"newton_iterations = {counts[0]}")
