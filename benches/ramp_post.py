#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ramp_post.py  ramp figures from the samples of the ramp bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from moorgainstage.measure import ramp_figures  # noqa: E402

records = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp_samples.txt"
data = np.loadtxt(records, ndmin=2)
if data.shape != (16, 3):
    sys.exit(f"ramp_post: {records} holds {data.shape[0]} samples, expected 16")

figures = ramp_figures(data[:, 1], data[:, 2])
print(f"gain = {figures.gain:.6f}")
print(f"offset_mv = {figures.offset * 1e3:.4f}")
print(f"error_mv = {figures.error * 1e3:.4f}")
print(f"worst_point = {figures.worst_index}")
