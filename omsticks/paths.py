"""Where the project's folders are (one place, so a module can move without its paths)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LABS = ROOT / "labs"
LIBDIR = ROOT / "lib"
BUILD = ROOT / "build"
DOCS = ROOT / "docs"
