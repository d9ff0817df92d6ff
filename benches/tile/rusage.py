"""ctrl_cosim's cost: CPU seconds and analog time points at 100 us and 200 us.

Reads run.log in $SIGNOFF_DIR, where the deck printed ngspice's rusage after
"ctrl_cosim: rusage at ..." lines, and prints them as figures. ngspice's
"Total analysis time" is the CPU time of the analysis so far.
"""

import os
import re
import sys
from pathlib import Path


def main():
    text = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
    blocks = re.split(r"ctrl_cosim: rusage at (\d+) us", text)[1:]
    if len(blocks) < 4:
        sys.exit("rusage.py: no rusage blocks in run.log")
    for at, block in zip(blocks[::2], blocks[1::2]):
        cpu = float(re.search(r"Total analysis time \(seconds\) = (\S+)", block)[1])
        points = int(re.search(r"Transient timepoints = (\d+)", block)[1])
        print(f"cpu_{at}us_s = {cpu:.3f}")
        print(f"points_{at}us = {points}")
        print(f"cpu_per_point_{at}us_ms = {1e3 * cpu / points:.4f}")


if __name__ == "__main__":
    main()
