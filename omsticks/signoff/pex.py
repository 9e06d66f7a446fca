"""Parasitic extraction: Magic (``ext2spice cthresh 0``) or klayout-pex (``kpex --2.5D``).

Both give ``outputs['netlist']``: a SPICE file with ``.subckt <top>`` whose devices are
``X`` calls of the kit's subcircuits (``sg13_lv_nmos``), as ngspice with the kit models
wants, plus ``outputs['ports']`` (the subckt's port order) and ``outputs['caps']`` (number
of parasitic capacitors).

Kit behaviour: Magic 8.3.629 writes ``X0 ... sg13_lv_nmos`` directly.  kpex writes
``X$1``/net names with ``$``; we rewrite ``$`` to ``_`` so ngspice never reads a ``$`` as the
start of a comment.  kpex also names the substrate ``VSUBS`` when it is not a pin; we tie it
to ground (``0``) in the ngspice-ready copy.
"""
from __future__ import annotations

import re
import shutil
import time
from pathlib import Path

from omsticks.signoff.tools import check_gds, check_netlist, kit_env, need_tool, run_logged
from omsticks.errors import ToolError
from omsticks.signoff.lvs import _magic
from omsticks.paths import ROOT
from omsticks.result import Result

_SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$", re.I)


def netlist_info(text: str, top: str) -> dict:
    """Ports, device lines and capacitor count of ``.subckt top`` in a SPICE text."""
    lines = _join_continuations(text)
    inside = False
    info = {"ports": None, "devices": [], "caps": 0, "non_x_devices": []}
    for l in lines:
        s = l.strip()
        m = _SUBCKT_LINE.match(s)
        if m and m.group(1).lower() == top.lower():
            inside = True
            info["ports"] = m.group(2).split()
            continue
        if inside and s.lower().startswith(".ends"):
            break
        if not inside or not s or s.startswith("*"):
            continue
        c = s[0].upper()
        if c == "C":
            info["caps"] += 1
        elif c == "X":
            info["devices"].append(s)
        elif c in "MQD":
            info["non_x_devices"].append(s)
    return info


def _join_continuations(text: str) -> list[str]:
    out: list[str] = []
    for l in text.splitlines():
        if l.startswith("+") and out:
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l)
    return out


def _finish(res: Result, netlist: Path, top: str, t0: float, allow_no_devices: bool = False) -> Result:
    """Check the netlist is usable by ngspice with the kit models and fill the result."""
    text = netlist.read_text(errors="replace")
    info = netlist_info(text, top)
    res.outputs["netlist"] = str(netlist)
    res.outputs["ports"] = info["ports"]
    res.outputs["caps"] = info["caps"]
    res.outputs["devices"] = len(info["devices"])
    if info["ports"] is None:
        res.reason = f"extracted netlist has no .subckt {top}"
    elif info["non_x_devices"]:
        res.reason = ("device lines are not X subckt calls (ngspice needs X for the kit's "
                      f"PSP models): {info['non_x_devices'][0][:80]}")
    elif not info["devices"] and not allow_no_devices:
        res.reason = "extracted netlist holds no device"
    else:
        res.ok = True
        res.reason = (f"{len(info['devices'])} devices, {info['caps']} parasitic caps, "
                      f"ports {' '.join(info['ports'])}")
    res.seconds = time.monotonic() - t0
    return res


def extract_magic(gds, top: str, run_dir, cell: str | None = None,
                  timeout: float | None = 3600, allow_no_devices: bool = False) -> Result:
    """Magic ``extract all`` + ``ext2spice cthresh 0`` (coupling and ground caps)."""
    t0 = time.monotonic()
    env = kit_env()
    need_tool("magic")
    gds = check_gds(gds, top)
    run_dir = Path(run_dir).resolve()
    res = Result(cell=cell or top, step="pex-magic", ok=False)
    # 'ext2spice lvs' first for a flat, X-device style, then re-enable the parasitics
    opts = ["ext2spice lvs", "ext2spice cthresh 0", "ext2spice rthresh 0", "ext2spice format ngspice"]
    out, log, text = _magic(gds, top, run_dir, opts, f"{top}_pex.spice", env, timeout)
    res.log = log
    if not out.is_file() or out.stat().st_size == 0:
        errs = [l for l in text.splitlines() if "rror" in l]
        res.reason = "Magic wrote no netlist" + (f": {errs[-1].strip()}" if errs else "")
        res.seconds = time.monotonic() - t0
        return res
    return _finish(res, out, top, t0, allow_no_devices)


def _ngspice_ready(src: Path, dst: Path, top: str) -> None:
    """Copy of a kpex netlist that ngspice reads as is."""
    text = src.read_text(errors="replace")
    lines = []
    for l in text.splitlines():
        s = l.lstrip()
        if s.startswith("*") or not s:
            lines.append(l)
            continue
        l = l.replace("$", "_")
        # substrate node that is not a port -> ground
        l = re.sub(r"(?<=\s)VSUBS(?=\s|$)", "0", l)
        lines.append(l)
    dst.write_text("\n".join(lines) + "\n")


def _kpex_tool() -> str:
    """$OMSTICKS_KPEX, else ``kpex`` on PATH, else the repository's .venv-kpex (make setup)."""
    import os
    if os.environ.get("OMSTICKS_KPEX") or shutil.which("kpex"):
        return need_tool("kpex", env="OMSTICKS_KPEX")
    local = ROOT / ".venv-kpex" / "bin" / "kpex"
    if local.is_file() and os.access(local, os.X_OK):
        return str(local)
    raise ToolError("kpex: tool not found ($OMSTICKS_KPEX unset, no kpex on PATH, no .venv-kpex)")


def extract_kpex(gds, top: str, cdl, run_dir, cell: str | None = None,
                 timeout: float | None = 3600) -> Result:
    """klayout-pex 2.5D extraction (``$OMSTICKS_KPEX``, else ``kpex`` on PATH)."""
    t0 = time.monotonic()
    env = kit_env()
    kpex = _kpex_tool()
    gds = check_gds(gds, top)
    cdl = check_netlist(cdl, top)
    run_dir = Path(run_dir).resolve()
    out_dir = run_dir / "kpex"
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", top,
           "--schematic", str(cdl), "--2.5D", "--out-dir", str(out_dir)]
    log = run_dir / "kpex.log"
    env = dict(env, COLUMNS="200", NO_COLOR="1")
    rc, text = run_logged(cmd, log, cwd=run_dir, env=env, timeout=timeout)
    res = Result(cell=cell or top, step="pex-kpex", ok=False, log=log)
    found = sorted(out_dir.glob(f"**/{top}_k25d_pex_netlist.spice")) if out_dir.is_dir() else []
    if not found:
        found = sorted(p for p in out_dir.glob("**/*pex_netlist*.spice")) if out_dir.is_dir() else []
    if rc != 0 or not found:
        errs = [l.strip() for l in text.splitlines() if "rror" in l]
        res.reason = (f"kpex exited {rc}" if rc else "kpex wrote no SPICE netlist") + \
                     (f": {errs[-1][:160]}" if errs else "")
        res.seconds = time.monotonic() - t0
        return res
    ready = run_dir / f"{top}_kpex.spice"
    _ngspice_ready(found[0], ready, top)
    res.outputs["raw_netlist"] = str(found[0])
    return _finish(res, ready, top, t0)
