import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cores():
    # taskset and CI runners limit the affinity, not the machine's count
    return len(os.sched_getaffinity(0)) or 1
