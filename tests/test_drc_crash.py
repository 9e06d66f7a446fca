"""The kit's DRC deck when KLayout itself crashes (signal 11), as it has now and then here.

Measured properties (the deck's runs are stood in for by a function that writes what
run_drc.py writes, so that the crash can be planted):
  * one crash, then a clean run: the result is the rerun's (PASS), and the reason says a
    crash was rerun and where its log is;
  * one crash, then a run with a violation: the violation fails the check (a rerun is no
    waiver);
  * two crashes: the check fails, saying there is no report (negative control).
"""
from __future__ import annotations

from pathlib import Path

from omsticks.signoff import drc

CRASHLOG = ("ERROR: Unhandled signal 11\nsubprocess.CalledProcessError: Command 'klayout -b -r "
            "sg13g2_maximal.drc' returned non-zero exit status 11.\n")
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database><categories><category><name>M1.b</name></category></categories>
<items>{items}</items></report-database>
"""
ITEM = "<item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>"


def _fake(outcomes):
    calls = []

    def run_logged(cmd, log, cwd=None, env=None, timeout=None):
        what = outcomes[len(calls)]
        calls.append(what)
        Path(log).write_text(CRASHLOG if what == "crash" else "ok\n")
        if what == "crash":
            return 1, CRASHLOG
        (Path(cwd) / "t_t_sg13g2_maximal.lyrdb").write_text(REPORT.format(items=ITEM if what == "violation" else ""))
        return (1 if what == "violation" else 0), "ok\n"
    return run_logged, calls


def _gds(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    c = ly.create_cell("t")
    c.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    p = tmp_path / "t.gds"
    ly.write(str(p))
    return p


def test_a_crash_is_rerun_and_the_rerun_decides(tmp_path, monkeypatch):
    fake, calls = _fake(["crash", "clean"])
    monkeypatch.setattr(drc, "run_logged", fake)
    r = drc.run_drc(_gds(tmp_path), "t", tmp_path / "run")
    assert calls == ["crash", "clean"]
    assert r.ok and "crashed with signal 11" in r.reason and (tmp_path / "run" / "drc_crash.log").is_file(), r.line()


def test_a_violation_after_a_crash_still_fails(tmp_path, monkeypatch):
    fake, calls = _fake(["crash", "violation"])
    monkeypatch.setattr(drc, "run_logged", fake)
    r = drc.run_drc(_gds(tmp_path), "t", tmp_path / "run")
    assert not r.ok and r.counts.get("M1.b") == 1, r.line()


def test_two_crashes_fail(tmp_path, monkeypatch):
    fake, calls = _fake(["crash", "crash"])
    monkeypatch.setattr(drc, "run_logged", fake)
    r = drc.run_drc(_gds(tmp_path), "t", tmp_path / "run")
    assert calls == ["crash", "crash"] and not r.ok and "did not produce a report" in r.reason, r.line()
