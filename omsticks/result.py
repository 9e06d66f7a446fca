"""One result type for every sign-off step (DRC, LVS, extraction, simulation, grading)."""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Violation:
    rule: str          # kit rule name, e.g. "M1.b", or a check name
    x: float           # um, a point of the marker
    y: float
    message: str = ""
    cell: str = ""     # the cell whose coordinates x, y are in ("" = the top cell checked)

    def __str__(self) -> str:
        where = f" in {self.cell}" if self.cell else ""
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um{where} {self.message}".rstrip()


@dataclass
class Result:
    cell: str
    step: str                      # "drc", "lvs-klayout", "lvs-netgen", "pex-magic", "sim-tt", ...
    ok: bool
    seconds: float = 0.0
    counts: dict[str, int] = field(default_factory=dict)   # rule/category -> count
    violations: list[Violation] = field(default_factory=list)  # the first few, with places
    log: Path | None = None
    reason: str = ""               # one line: why it failed (or what it measured)
    outputs: dict[str, object] = field(default_factory=dict)  # netlists, measured values

    def line(self) -> str:
        status = "PASS" if self.ok else "FAIL"
        s = f"{self.cell:<18} {self.step:<14} {status} {self.seconds:7.1f}s"
        if self.reason:
            s += f"  {self.reason}"
        if not self.ok and self.violations:
            s += "  first: " + "; ".join(str(v) for v in self.violations[:3])
        if not self.ok and self.log:
            s += f"  (log {self.log})"
        return s


def report(res: Result, stream=None) -> Result:
    """Print the one progress line of a step and hand the result on."""
    print(res.line(), file=stream or sys.stdout, flush=True)
    return res
