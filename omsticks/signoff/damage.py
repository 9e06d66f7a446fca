"""The damage suite (issue 7): prove that the sign-off checks bite.

Every cell is built from source (``catalog.build``) into ``out_dir/base``.  Each damage
works on a *copy* of one built cell in ``out_dir/<damage>/`` and must be caught by
the check named; the same check must pass on the undamaged copy (the *control*), so
that a damage is never "caught" by a check that fails for another reason.

=================  ==========================================  =========================
damage             what is changed (found geometrically)       check that must catch it
=================  ==========================================  =========================
spacing            the closest Metal1 (else GatPoly) gap        kit DRC names the rule
                   between two shapes narrowed to the rule      (M1.b / Gat.b)
                   value minus one grid step (one shape's
                   facing edge moved toward the other)
contact            the only Cont of a signal net removed        LVS (KLayout) and the
                   (a diffusion Cont preferred; the net is      bench on the Magic-
                   traced Cont-Metal1-Via1-Metal2 to its label) extracted netlist
swap               two signal pins swapped: in the schematic    LVS (KLayout) and the
                   CDL (device connections) and in the bench    bench (DUT pins swapped)
                   (the DUT's two pins exchanged)
cut                a Metal1 stick of a net joining two or more  LVS (KLayout)
                   Conts cut by a band between them
lefpin             a LEF pin moved off its shape                omsticks.views.lef, signoff.pinaccess
liberty            a Liberty delay halved                       omsticks.views.liberty
=================  ==========================================  =========================

Rule values come from ``kit.rules()``, layer numbers from ``kit.layers()``.  One
Result per damage and check, step ``damage-<damage>/<check>``; ``ok`` is True only
when the damage was caught *and* the control passed.  A damage whose check module
does not exist yet is reported as a failure (it is not caught).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import importlib.util
import os
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from omsticks import catalog
from omsticks.signoff import flow
from omsticks import kit
from omsticks.errors import ToolError
from omsticks.result import Result, report

SUPPLIES = {"VDD", "VSS"}   # the template's rails (docs/template.md): never a "signal"
DAMAGES = ("spacing", "contact", "swap", "cut", "lefpin", "liberty")


# ---------------------------------------------------------------- geometry helpers

def _load(gds: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ToolError(f"{gds}: expected one top cell, found {len(tops)}")
    return ly, tops[0]


def _li(ly: db.Layout, key: str) -> int:
    return ly.layer(*kit.layers().ld(key))


def _region(ly, top, key) -> db.Region:
    return db.Region(top.begin_shapes_rec(_li(ly, key)))


def _replace(ly, top, key, region: db.Region) -> None:
    li = _li(ly, key)
    top.shapes(li).clear()
    top.shapes(li).insert(region)


@dataclass
class ContNet:
    box: db.Box        # the Cont shape (dbu)
    net: str | None    # label name of its Metal net, None for an unlabelled net
    on_gate: bool      # a GatPoly contact (else a diffusion contact)
    cluster: int       # net identity (cluster id of the extracted net)


def cont_nets(ly: db.Layout, top: db.Cell) -> list[ContNet]:
    """Every Cont with the net it lands on, traced Cont-Metal1-Via1-Metal2 to the labels.

    Activ and GatPoly are left out of the connectivity on purpose: a transistor's
    source and drain share one Activ shape, and they are different nodes."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {}
    for key in ("Cont", "Metal1", "Via1", "Metal2"):
        L[key] = l2n.make_layer(_li(ly, key), key)
        l2n.connect(L[key])
    for key in ("Metal1", "Metal2"):
        lbl = l2n.make_text_layer(_li(ly, f"{key}.text"), f"{key}_lbl")
        l2n.connect(L[key], lbl)
    l2n.connect(L["Cont"], L["Metal1"])
    l2n.connect(L["Metal1"], L["Via1"])
    l2n.connect(L["Via1"], L["Metal2"])
    l2n.extract_netlist()
    gate = _region(ly, top, "GatPoly")
    out = []
    for sh in top.shapes(_li(ly, "Cont")).each():
        b = sh.bbox()
        net = l2n.probe_net(L["Cont"], b.center())
        if net is None:
            raise ToolError(f"Cont at {b} is on no net")
        out.append(ContNet(b, net.name or None,
                           not (gate & db.Region(b)).is_empty(), net.cluster_id))
    return out


def _at(ly, p: db.Point) -> str:
    return f"({p.x * ly.dbu:.3f}, {p.y * ly.dbu:.3f}) um"


def _dbu_to_um(ly, v) -> float:
    return round(v * ly.dbu, 6)


# ---------------------------------------------------------------- the damages (on copies)

def damage_spacing(gds: Path) -> dict:
    """Narrow the closest gap between two Metal1 shapes (GatPoly if Metal1 has none)
    to the rule value minus one grid step, by moving one shape's facing edge."""
    R = kit.rules()
    ly, top = _load(gds)
    for key, rule in (("Metal1", "M1.b"), ("GatPoly", "Gat.b")):
        reg = _region(ly, top, key).merged()
        rule_d = round(R[rule] / ly.dbu)
        target = round((R[rule] - R.grid) / ly.dbu)
        pairs = reg.space_check(4 * rule_d, False, db.Metrics.Projection)
        tries = []
        for ep in pairs.each():
            e1, e2 = ep.first, ep.second
            if not ((e1.dx() == 0 and e2.dx() == 0) or (e1.dy() == 0 and e2.dy() == 0)):
                continue   # Manhattan facing edges only
            if ep.distance() > target:
                tries.append((ep.distance(), e1.p1.x, e1.p1.y, e1, e2))
        tries.sort(key=lambda t: t[:3])
        new = None
        if not reg.space_check(rule_d, False, db.Metrics.Projection).is_empty():
            continue   # already a gap below the rule as this check sees it: not a clean start
        for gap, _, _, e1, e2 in tries:
            move = gap - target
            if e1.dy() == 0:    # horizontal edges facing in y
                x0, x1 = sorted((e1.p1.x, e1.p2.x))
                y = e1.p1.y
                sg = 1 if e2.p1.y > y else -1
                grow = db.Box(x0, y, x1, y + sg * move)
            else:
                y0, y1 = sorted((e1.p1.y, e1.p2.y))
                x = e1.p1.x
                sg = 1 if e2.p1.x > x else -1
                grow = db.Box(x, y0, x + sg * move, y1)
            cand = (reg + db.Region(grow)).merged()
            if cand.count() != reg.count():
                continue   # it would join two shapes
            got = cand.space_check(rule_d, False, db.Metrics.Projection)
            # the only gap below the rule: the one made, exactly one grid step under it
            if sorted({ep.distance() for ep in got.each()}) == [target]:
                new = cand
                break
        if new is None:
            continue
        _replace(ly, top, key, new)
        ly.write(str(gds))
        return {"rule": rule, "layer": key,
                "what": f"{key} gap {_dbu_to_um(ly, gap):.3f} -> {_dbu_to_um(ly, target):.3f} um "
                        f"({rule} = {R[rule]:g}, grid {R.grid:g}) by moving the edge "
                        f"at {_at(ly, e1.p1)}-{_at(ly, e1.p2)} by {_dbu_to_um(ly, move):.3f} um"}
    return {}


def damage_contact(gds: Path, allow_gate: bool = True) -> dict:
    """Remove the only Cont of a signal net (a diffusion contact preferred; a gate
    contact only when ``allow_gate``)."""
    ly, top = _load(gds)
    cn = cont_nets(ly, top)
    by_net: dict[int, list[ContNet]] = {}
    for c in cn:
        by_net.setdefault(c.cluster, []).append(c)
    cands = [cs[0] for cs in by_net.values()
             if len(cs) == 1 and cs[0].net not in SUPPLIES and (allow_gate or not cs[0].on_gate)]
    if not cands:
        return {}
    cands.sort(key=lambda c: (c.on_gate, c.net is None, c.net or ""))
    c = cands[0]
    li = _li(ly, "Cont")
    for sh in list(top.shapes(li).each()):
        if sh.bbox() == c.box:
            top.shapes(li).erase(sh)
            break
    ly.write(str(gds))
    kind = "gate" if c.on_gate else "diffusion"
    return {"net": c.net, "what": f"removed the only Cont of net {c.net or '(internal)'} "
                                  f"({kind} contact at {_at(ly, c.box.center())})"}


def damage_cut(gds: Path, inner_only: bool = False) -> dict:
    """Cut the Metal1 of a net that joins two or more Conts, between two of them.

    Nets joining two or more diffusion contacts (a node between devices, e.g. an
    inverter's drains) come first, unlabelled (internal) nets before labelled ones;
    with ``inner_only`` no other net is taken.  The cut is a band M1.b wide across the shape
    that leaves exactly two pieces, each on a Cont (a comb whose teeth one band would cross
    more than once is cut elsewhere or not at all)."""
    R = kit.rules()
    ly, top = _load(gds)
    cn = cont_nets(ly, top)
    m1 = _region(ly, top, "Metal1").merged()
    band_w = round(R["M1.b"] / ly.dbu)
    cands = []
    for poly in m1.each():
        pr = db.Region(poly)
        inside = [c for c in cn if not (pr & db.Region(c.box)).is_empty()]
        if len(inside) < 2 or inside[0].net in SUPPLIES:
            continue
        n_diff = sum(not c.on_gate for c in inside)
        if inner_only and n_diff < 2:
            continue
        cands.append((n_diff < 2, inside[0].net is not None, inside[0].net or "", poly, inside))
    cands.sort(key=lambda t: t[:3])
    for _, _, name, poly, inside in cands:
        pr = db.Region(poly)
        bb = poly.bbox()
        inside = [c for c in inside if not c.on_gate] if sum(not c.on_gate for c in inside) >= 2 else inside
        for axis in ("y", "x"):
            lo = (lambda b: b.bottom) if axis == "y" else (lambda b: b.left)
            hi = (lambda b: b.top) if axis == "y" else (lambda b: b.right)
            cs = sorted(inside, key=lambda c: lo(c.box))
            for a, b in zip(cs, cs[1:]):
                free = lo(b.box) - hi(a.box)
                if free <= band_w:
                    continue
                mid = (hi(a.box) + lo(b.box)) // 2
                if axis == "y":
                    band = db.Box(bb.left, mid - band_w // 2, bb.right, mid + band_w // 2)
                else:
                    band = db.Box(mid - band_w // 2, bb.bottom, mid + band_w // 2, bb.top)
                pieces = (pr - db.Region(band)).merged()
                owning = 0
                for pc in pieces.each():
                    r = db.Region(pc)
                    owning += any(not (r & db.Region(c.box)).is_empty() for c in inside)
                if pieces.count() == 2 and owning == 2:     # one shape into two, a Cont on each
                    new = (m1 - pr) + pieces
                    _replace(ly, top, "Metal1", new.merged())
                    ly.write(str(gds))
                    return {"net": name or None,
                            "what": f"cut the Metal1 of net {name or '(internal)'} joining "
                                    f"{len(inside)} Conts with a {band_w * ly.dbu:.3f} um band at "
                                    f"{axis}={mid * ly.dbu:.3f} um into {pieces.count()} pieces"}
    return {}


def damage_lefpin(gds: Path, cell: str, kind: str, lef_out: Path) -> dict:
    """Write the cell's LEF (omsticks.views.lef) with one signal pin's PORT rectangle moved
    off its shape: shifted along x by whole Metal2 pitches until it no longer overlaps
    where it was (staying inside the cell)."""
    from omsticks.views import lef
    from omsticks.layout import template as tmpl
    from omsticks.views import pins
    text = lef.macro_lef(gds, cell, kind)
    v = pins.view_from_lef(text, cell)
    t = tmpl.get("row" if kind == "row" else "slice")
    pitch = round(t.m2_pitch / pins.DBU)
    for net in sorted(v.pins):
        if net in pins.POWER_NETS:
            continue
        for lay, b in v.pins[net]:
            k = -(-(b.width() + 1) // pitch)      # whole pitches, clear of the old box
            for dx in (k * pitch, -k * pitch):
                nb = b.moved(dx, 0)
                if nb.left < 0 or nb.right > v.width or nb.overlaps(b) or nb.touches(b):
                    continue
                old = f"RECT {b.left * pins.DBU:.3f} {b.bottom * pins.DBU:.3f} " \
                      f"{b.right * pins.DBU:.3f} {b.top * pins.DBU:.3f} ;"
                new = f"RECT {nb.left * pins.DBU:.3f} {nb.bottom * pins.DBU:.3f} " \
                      f"{nb.right * pins.DBU:.3f} {nb.top * pins.DBU:.3f} ;"
                head, sep, rest = text.partition(f"  PIN {net}\n")
                if old not in rest:
                    continue
                text = head + sep + rest.replace(old, new, 1)
                lef_out.parent.mkdir(parents=True, exist_ok=True)
                lef_out.write_text(text)
                return {"pin": net, "what": f"LEF pin {net} ({lay}) moved {dx * pins.DBU:+.3f} um "
                                            f"off its shape: {old} -> {new}"}
    return {}


def _cdl_pins(cdl: Path, top: str) -> list[str]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(top)}\s+(.*)$", cdl.read_text(), re.M | re.I)
    if not m:
        raise ToolError(f"{cdl}: no .SUBCKT {top}")
    return m.group(1).split()


def swap_pair(cdl: Path, top: str) -> tuple[str, str] | None:
    sig = [p for p in _cdl_pins(cdl, top) if p.upper() not in SUPPLIES]
    return (sig[0], sig[1]) if len(sig) >= 2 else None


def damage_swap_cdl(cdl: Path, top: str, pair: tuple[str, str]) -> dict:
    """Swap two pins in the schematic: every device connection to one goes to the other."""
    a, b = pair
    out = []
    for line in cdl.read_text().splitlines():
        if line[:1].upper() in "MXRC":
            toks = line.split()
            toks = [b if t == a else a if t == b else t for t in toks]
            line = " ".join(toks)
        out.append(line)
    cdl.write_text("\n".join(out) + "\n")
    return {"what": f"schematic pins {a} and {b} swapped in every device connection"}


# ---------------------------------------------------------------- checks (run in workers)

def _sim_swapped(spec: catalog.CellSpec, out: Path, pair: tuple[str, str]) -> list[Result]:
    """The cell's bench on its extracted netlist with the DUT's pins ``pair`` exchanged."""
    from omsticks.signoff.pex import extract_magic, netlist_info
    from omsticks.signoff.spice import CORNERS, run_bench
    d = out / spec.name
    px = extract_magic(d / f"{spec.name}.gds", spec.name, flow._fresh(d / "pex"), cell=spec.name)
    if not px.ok:
        return [px]
    netlist = Path(px.outputs["netlist"])
    ports = netlist_info(netlist.read_text(), spec.name)["ports"]
    a, b = pair
    swapped = [b if p == a else a if p == b else p for p in ports]
    deck, checks = flow.bench_deck(spec, netlist, swapped)
    res = [px]
    for corner in spec.corners:
        r = run_bench(deck, corner, d / "sim", spec.name, cell=spec.name)
        if r.ok:
            bad = flow.evaluate(checks, r.outputs["meas"], CORNERS[corner].vdd)
            if bad:
                r.ok = False
                r.reason = "; ".join(bad) + f" [{r.reason}]"
        res.append(r)
    return res


def _lef_check(spec: catalog.CellSpec, out: Path) -> Result:
    """Pin access counted on the layout and on the LEF (``out/<cell>/<cell>.lef``, written
    from the layout by omsticks.views.lef when absent): both must pass and agree."""
    from omsticks.views import lef
    from omsticks.signoff import pinaccess
    from omsticks.views import pins
    d = out / spec.name
    gds, lef_path = d / f"{spec.name}.gds", d / f"{spec.name}.lef"
    if not lef_path.is_file():
        lef_path.write_text(lef.macro_lef(gds, spec.name, spec.kind))
    tmpl_name = "row" if spec.kind == "row" else "slice"
    lv = pins.view_from_layout(gds, spec.name, tmpl_name)
    fv = pins.view_from_lef(lef_path.read_text(), spec.name, tmpl_name, path=str(lef_path))
    expect = _cdl_pins(d / "sch" / f"{spec.name}.cdl", spec.name)
    return pinaccess.check(lv, fv, expect, cell=spec.name)


def _run_check(check: str, spec: catalog.CellSpec, out: Path, arg=None) -> list[Result]:
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    t0 = time.monotonic()
    try:
        if check == "drc":
            return flow.drc_cell(spec, out)
        if check == "lvs":
            return flow._lvs(spec, out)
        if check == "sim":
            return flow._pex_sim(spec, out)
        if check == "lef":
            return [_lef_check(spec, out)]
        if check == "liberty":
            return [_liberty_check(spec, out)]
        if check == "sim-swapped":
            return _sim_swapped(spec, out, arg)
        raise ToolError(f"unknown check {check}")
    except ToolError as e:
        return [Result(spec.name, check, False, time.monotonic() - t0, reason=str(e))]


def verdict(check: str, rs: list[Result], rule: str | None = None) -> tuple[bool, str]:
    """(failed for the damage's reason, why). A tool that crashed or gave no verdict
    does not count as catching a damage."""
    if check == "drc":
        r = rs[0]
        if r.ok:
            return False, "DRC passed: " + r.reason
        if rule and r.counts.get(rule, 0) > 0:
            return True, r.reason
        return False, f"DRC did not name {rule}: {r.reason}"
    if check == "lef":
        r = rs[0]
        if r.ok:
            return False, "pin access passed: " + r.reason
        return True, r.reason
    if check == "liberty":
        r = rs[0]
        if r.ok:
            return False, "re-simulated arc within the table: " + r.reason
        return True, r.reason
    if check == "lvs":
        r = rs[0]
        if r.ok:
            return False, "LVS matched: " + r.reason
        if r.reason.startswith("netlists don't match"):
            return True, r.reason
        return False, "LVS gave no verdict: " + r.reason
    # sim: extraction must work, then a bench check must fail on a measured value
    px, sims = rs[0], rs[1:]
    if not px.ok:
        return False, "extraction failed: " + px.reason
    if not sims:
        return False, "the cell has no bench"
    bad = [r for r in sims if not r.ok]
    if not bad:
        return False, "bench passed: " + "; ".join(f"{r.step} {r.reason}" for r in sims)
    crashed = [r for r in bad if r.reason.startswith(("ngspice exited", "ngspice error", "no .meas"))]
    if len(crashed) == len(bad):
        return False, "ngspice did not run: " + crashed[0].reason
    return True, "; ".join(f"{r.step}: {r.reason}" for r in bad if r not in crashed)


def control_ok(check: str, rs: list[Result]) -> tuple[bool, str]:
    bad = [r for r in rs if not r.ok]
    if bad:
        return False, f"control ({check} on the undamaged copy) failed: {bad[0].step} {bad[0].reason}"
    if check.startswith("sim") and len(rs) < 2:
        return False, "control has no bench"
    return True, ""


# ---------------------------------------------------------------- planning

CHECKS = {   # damage -> [(check on the damaged copy, the same check on the undamaged copy)]
    "spacing": [("drc", "drc")],
    "contact": [("lvs", "lvs"), ("sim", "sim")],
    "swap": [("lvs", "lvs"), ("sim-swapped", "sim")],
    "cut": [("lvs", "lvs")],
    "lefpin": [("lef", "lef")],
    "liberty": [("liberty", "liberty")],
}


def _liberty_tt() -> Path:
    from omsticks.views import liberty
    return liberty.LIBDIR / f"{liberty.LIBS['tt']}.lib"


def damage_liberty(spec: catalog.CellSpec, d: Path) -> dict:
    """A copy of the committed tt Liberty with this cell's rise delays halved."""
    from omsticks.views import liberty
    if spec.kind != "row" or spec.name not in liberty.available() or not liberty.function(spec.name).inputs:
        return {}
    lib = _liberty_tt()
    if not lib.is_file():
        return {}
    dst = d / spec.name / f"{spec.name}.lib"
    dst.write_text(liberty.halve_rise(lib.read_text(), spec.name))
    return {"what": f"cell_rise of {spec.name} halved in {lib.name}", "lib": str(dst)}


def _liberty_check(spec: catalog.CellSpec, out: Path) -> Result:
    """The re-simulation check: the damaged copy's Liberty if there is one, else the committed."""
    from omsticks.views import liberty
    lib = out / spec.name / f"{spec.name}.lib"
    text = (lib if lib.is_file() else _liberty_tt()).read_text()
    r = liberty.arc_check(spec.name, text, work=out / spec.name / "liberty_work")
    r.step = "liberty"
    return r


@dataclass
class Candidate:
    damage: str
    spec: catalog.CellSpec
    copy: Path                     # out dir of the damaged copy (flow layout: copy/<cell>/...)
    info: dict


def _copy_cell(base: Path, dst: Path, name: str) -> Path:
    if dst.exists():
        shutil.rmtree(dst)
    (dst / name).mkdir(parents=True)
    shutil.copy(base / name / f"{name}.gds", dst / name / f"{name}.gds")
    shutil.copytree(base / name / "sch", dst / name / "sch")
    return dst


def _order(specs: list[catalog.CellSpec], base: Path) -> list[catalog.CellSpec]:
    """Cells with more signal pins first (a cell with two real inputs beats an inverter)."""
    def n_sig(s):
        return len([p for p in _cdl_pins(base / s.name / "sch" / f"{s.name}.cdl", s.name)
                    if p.upper() not in SUPPLIES])
    return sorted(specs, key=lambda s: (-n_sig(s), s.name))


def _swap(s: catalog.CellSpec, d: Path) -> dict:
    cdl = d / s.name / "sch" / f"{s.name}.cdl"
    pair = swap_pair(cdl, s.name)
    if not pair or s.bench is None:
        return {}
    return {**damage_swap_cdl(cdl, s.name, pair), "pair": pair}


def _gds(s, d) -> Path:
    return d / s.name / f"{s.name}.gds"


# damage -> preference tiers, each a function (spec, copy dir) -> info ({} = no place here)
TIERS = {
    "spacing": [lambda s, d: damage_spacing(_gds(s, d))],
    "contact": [lambda s, d: damage_contact(_gds(s, d), False) if s.bench else {},
                lambda s, d: damage_contact(_gds(s, d), True) if s.bench else {}],
    "swap": [_swap],
    "cut": [lambda s, d: damage_cut(_gds(s, d), True),
            lambda s, d: damage_cut(_gds(s, d), False)],
    "lefpin": [lambda s, d: damage_lefpin(_gds(s, d), s.name, s.kind, d / s.name / f"{s.name}.lef")],
    "liberty": [damage_liberty],
}
NEEDS = {"lefpin": ("views.lef", "views.pins", "signoff.pinaccess"), "liberty": ("views.liberty",)}


def missing_modules(damage: str) -> list[str]:
    return [f"omsticks.{m}" for m in NEEDS.get(damage, ())
            if importlib.util.find_spec(f"omsticks.{m}") is None]


def plan(base: Path, out: Path, specs: list[catalog.CellSpec]) -> tuple[dict[str, list[Candidate]], dict[str, str]]:
    """Damage a copy of every cell that has a place for each damage, best first.

    Returns (damage -> candidates in order of preference, damage -> why it has none)."""
    ordered = _order(specs, base)
    cands: dict[str, list[Candidate]] = {}
    none: dict[str, str] = {}
    for damage in DAMAGES:
        miss = missing_modules(damage)
        if miss:
            none[damage] = f"{', '.join(miss)} missing: the damage cannot be checked"
            continue
        if damage not in TIERS:
            none[damage] = (f"{', '.join('omsticks.' + m for m in NEEDS[damage])} exist, "
                            "but the damage suite has no hook for them yet")
            continue
        got = []
        seen = set()
        for tier in TIERS[damage]:
            for s in ordered:
                if s.name in seen:
                    continue
                dst = _copy_cell(base, out / damage / s.name, s.name)
                info = tier(s, dst)
                if not info:
                    shutil.rmtree(dst)
                    continue
                seen.add(s.name)
                got.append(Candidate(damage, s, dst, info))
        if got:
            cands[damage] = got
        else:
            none[damage] = f"no cell of {[s.name for s in specs]} has a place for it"
    return cands, none


# ---------------------------------------------------------------- the suite

def _build(spec: catalog.CellSpec, base: Path) -> str:
    """Build one cell; '' or why it cannot be built (cells with no devices, e.g. fill)."""
    try:
        rs = catalog.build(spec, base)
    except (ToolError, ValueError) as e:
        return str(e)
    bad = [r for r in rs if not r.ok]
    return f"{bad[0].step}: {bad[0].reason}" if bad else ""


def run_damages(out_dir, jobs: int = 2, cells: list[str] | None = None,
                all_cells: bool = False) -> list[Result]:
    """Build the cells into ``out_dir/base``, damage copies, run the checks in parallel.

    For each damage the preferred cell whose undamaged copy passes every check of that
    damage is used (every such cell with ``all_cells``); a cell whose control fails is
    passed over, and said so.  One Result per damage and check
    (``damage-<damage>/<check>``), ok when caught (and the control passed); printed as
    they finish and returned."""
    t_all = time.monotonic()
    out = Path(out_dir).resolve()
    base = out / "base"
    specs = catalog.cells(cells)
    built = []
    with cf.ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        for s, fut in [(s, ex.submit(_build, s, base)) for s in specs]:
            err = fut.result()
            if err:
                print(f"{s.name:<18} damage-build   SKIP  not a damage candidate: {err}", flush=True)
            else:
                built.append(s)
    cands, none = plan(base, out, built)

    results: list[Result] = []
    for damage, why in none.items():
        checks = CHECKS.get(damage, [(damage, damage)])
        for check, _ in checks:
            results.append(report(Result("-", f"damage-{damage}/{check}", False, reason="NOT CAUGHT: " + why)))

    with cf.ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        ctl_futs: dict = {}
        dmg_futs: dict = {}

        def submit(c: Candidate):
            for check, control in CHECKS[c.damage]:
                key = (control, c.spec.name)
                if key not in ctl_futs:
                    ctl_futs[key] = ex.submit(_run_check, control, c.spec, base)
                k = (c.damage, c.spec.name, check)
                if k not in dmg_futs:
                    dmg_futs[k] = ex.submit(_run_check, check, c.spec, c.copy, c.info.get("pair"))

        for damage, cs in cands.items():      # the first choice of every damage, all at once
            for c in (cs if all_cells else cs[:1]):
                submit(c)
        for damage, cs in cands.items():
            passed_over = []
            used = 0
            for c in cs:
                submit(c)
                ctl = {check: ctl_futs[(control, c.spec.name)].result() for check, control in CHECKS[damage]}
                bad = [(check, control_ok(control, ctl[check])) for check, control in CHECKS[damage]]
                bad = [(k, w) for k, (ok, w) in bad if not ok]
                if bad:
                    passed_over.append(f"{c.spec.name} ({bad[0][1]})")
                    print(f"{c.spec.name:<18} damage-{damage:<8} SKIP  control fails: {bad[0][1]}", flush=True)
                    continue
                used += 1
                for check, control in CHECKS[damage]:
                    rs = dmg_futs[(damage, c.spec.name, check)].result()
                    caught, why = verdict(check, rs, c.info.get("rule"))
                    r = Result(c.spec.name, f"damage-{damage}/{check}", caught, sum(x.seconds for x in rs),
                               log=rs[0].log, outputs={"damage": c.info["what"], "results": rs,
                                                       "control": ctl[check], "passed_over": passed_over})
                    r.reason = ("caught: " if caught else "NOT CAUGHT: ") + f"{why} (damage: {c.info['what']})"
                    results.append(report(r))
                if not all_cells:
                    break
            if not used:
                for check, _ in CHECKS[damage]:
                    results.append(report(Result("-", f"damage-{damage}/{check}", False,
                                                 reason="NOT CAUGHT: no cell with a clean control: "
                                                        + "; ".join(passed_over))))
    print(flow.summary(results, time.monotonic() - t_all))
    return results


def _cli(args) -> int:
    rs = run_damages(Path(args.out), args.jobs, args.cells or None, args.all)
    return 0 if rs and all(r.ok for r in rs) else 1


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("damage", help="damage copies of built cells; each damage must be caught")
    p.add_argument("cells", nargs="*", help="cells to draw from (default: all)")
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--out", default="build/damage", help="work folder (copies and runs)")
    p.add_argument("--all", action="store_true", help="damage every cell that has a place for it, "
                                                      "not one cell per damage")
    p.set_defaults(func=_cli)
    return p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="omsticks-damage")
    sub = ap.add_subparsers(dest="cmd", required=True)
    add_parser(sub)
    args = ap.parse_args(["damage", *(argv if argv is not None else __import__("sys").argv[1:])])
    return args.func(args)


if __name__ == "__main__":
    raise SystemExit(main())
