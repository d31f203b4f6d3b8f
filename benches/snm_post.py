#!/usr/bin/env python3
"""Hold SNM from the snm deck's two sweeps"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import snm  # noqa: E402

run = pathlib.Path(os.environ["SIGNOFF_DIR"])
sys.exit(snm.main([str(run / "snm_q.txt"), str(run / "snm_qb.txt")]))
