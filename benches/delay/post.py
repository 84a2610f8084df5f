#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# post.py  delay bench figures from the run's waveforms
# ----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import benches  # noqa: E402

if "SIGNOFF_DIR" not in os.environ:
    sys.exit("delay post: SIGNOFF_DIR is not set")
sys.exit(benches.main("delay", os.environ["SIGNOFF_DIR"]))
