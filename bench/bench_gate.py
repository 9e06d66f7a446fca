"""Wall time of the CI gate from a clean clone, pinned to N cores (the budget: 60 min on 2 cores).

    python3 bench/bench_gate.py [--cpus 0,1] [--work /tmp/omsticks-gate] [--rev HEAD]

Clones this repository at ``--rev`` into ``WORK/main`` with ``../shared`` beside it (a link
to this checkout's ``../shared``), runs ``taskset -c CPUS bash .ci/run`` there (the venvs
are created from scratch, as on a fresh machine), and prints the wall time, the exit code
and pytest's 15 slowest tests.  The log is ``WORK/gate.log``.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cpus", default="0,1")
    ap.add_argument("--work", default="/tmp/omsticks-gate")
    ap.add_argument("--rev", default="HEAD")
    a = ap.parse_args(argv)
    work = Path(a.work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(work / "main")], check=True)
    subprocess.run(["git", "checkout", "-q", a.rev], cwd=work / "main", check=True)
    (work / "shared").symlink_to((ROOT.parent / "shared").resolve())
    log = work / "gate.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(["taskset", "-c", a.cpus, "bash", ".ci/run"], cwd=work / "main",
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    secs = time.monotonic() - t0
    text = log.read_text(errors="replace")
    slow = text[text.find("slowest 15 durations"):].splitlines()[1:16] if "slowest 15" in text else []
    print(f"gate on cores {a.cpus}: exit {rc}, {secs / 60:.1f} min ({secs:.0f} s); log {log}")
    print("\n".join(slow))
    tail = [l for l in text.splitlines() if " passed" in l or " failed" in l][-1:]
    print("\n".join(tail))
    return rc


if __name__ == "__main__":
    sys.exit(main())
