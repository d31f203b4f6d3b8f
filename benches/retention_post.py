#!/usr/bin/env python3
"""Wake read time of the retention deck"""
import os
import pathlib
import sys

root = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
sys.path.insert(0, str(root / "benches"))
import stimulus  # noqa: E402
from measure import edges  # noqa: E402

# request edges of the first read in every woken row
schedule = stimulus.retention_sequence()
requests = [read["request"] * 1e-9 for read in schedule.reads if read["woken"]]
print(f"woken_row_reads = {len(requests)}")

run = pathlib.Path(os.environ["SIGNOFF_DIR"])
vdd = os.environ["SIGNOFF_VDD"]
sys.exit(edges.main([str(run / "retention_dout.txt"), "--requests",
                     ",".join(f"{t:.12e}" for t in requests), "--vdd", vdd]))
