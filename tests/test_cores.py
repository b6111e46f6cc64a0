import subprocess
import sys

import pytest

from surhlatch import ROOT


def count_under(cpus):
    result = subprocess.run(["taskset", "-c", cpus, sys.executable, "-c", "from surhlatch import cores; print(cores())"],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    return int(result.stdout)


@pytest.mark.parametrize("cpus, expected", [("0", 1), ("0,1", 2)])
def test_workers_follow_the_affinity(cpus, expected):
    assert count_under(cpus) == expected
