#!/usr/bin/env python3
"""Aged high-level SNM against the unshifted low-level SNM"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.snm import SnmError, hold_snm_files  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

run = pathlib.Path(os.environ["SIGNOFF_DIR"])
try:
    low = hold_snm_files(run / "snm_q_low.txt", run / "snm_qb_low.txt")
    high = hold_snm_files(run / "snm_q_high.txt", run / "snm_qb_high.txt")
except (WaveformError, SnmError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
print(f"snm_low_mv = {low.snm_mv:.3f}")
print(f"snm_high_aged_mv = {high.snm_mv:.3f}")
print(f"snm_margin_mv = {high.snm_mv - low.snm_mv:.3f}")
