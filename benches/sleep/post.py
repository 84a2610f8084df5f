#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# post.py  sleep bench figures from the run's waveforms
# ----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import sleep  # noqa: E402

if "SIGNOFF_DIR" not in os.environ:
    sys.exit("sleep post: SIGNOFF_DIR is not set")
sys.exit(sleep.main(os.environ["SIGNOFF_DIR"]))
