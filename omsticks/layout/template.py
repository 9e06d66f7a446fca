"""The slice and row templates that every cell of the library follows (docs/template.md).

Only pitches chosen by the project live here; every rule value is read from the kit
(``omsticks.kit.rules()``).  The site width equals the kit's Metal2 routing pitch of
the standard cells (0.48 um, the width of the kit's CoreSite, read from the kit's LEF).

Slice template (race arrays, SITE ``omsticks_slice``):
  * width: a multiple of the site width; one *bit pitch* is two sites (0.96 um):
    the true and the false race line of a bit;
  * height: the kit's CoreSite height (3.78 um, 9 Metal1 tracks);
  * VSS rail on Metal1 centred on y = 0, VDD rail centred on y = height; both run
    the full width and are as wide as the kit's own rails (read from sg13g2_inv_1's VDD pin);
  * Metal2 vertical tracks at x = (k + 1/2) * site width; race lines use them and run
    from the bottom edge to the top edge so that slices stacked in a column join;
  * clock (CDL) and precharge lines are Metal1 horizontals that run from the left to
    the right edge so that slices in a row join;
  * NWell, where a cell has pMOS, from ``NWELL_Y`` to the top edge, full width;
  * every slice with devices carries a substrate tap (and an NWell tap where it has an
    NWell); every slice, tap or not, draws the pSD tap band at its bottom edge.

Row template (periphery, SITE ``omsticks_row``): the same 0.48 x 3.78 um site, rails as
above; cells may be flipped in alternate rows.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from omsticks import kit



@lru_cache(maxsize=1)
def _kit_site() -> tuple[float, float]:
    """(width, height) of the kit's CoreSite, read from the kit's standard-cell LEF."""
    lef = kit.kit_file(f"{kit.STDCELL}/lef/sg13g2_stdcell.lef").read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.S)
    if not m:
        raise kit.ToolError("kit LEF has no CoreSite SIZE")
    return float(m.group(1)), float(m.group(2))


@lru_cache(maxsize=1)
def _kit_rail_width() -> float:
    """Width of the kit's Metal1 VDD rail (sg13g2_inv_1), so our rows can share rails."""
    lef = kit.kit_file(f"{kit.STDCELL}/lef/sg13g2_stdcell.lef").read_text()
    m = re.search(r"MACRO\s+sg13g2_inv_1\b(.*?)END\s+sg13g2_inv_1", lef, re.S)
    pin = re.search(r"PIN\s+VDD(.*?)END\s+VDD", m.group(1), re.S)
    ys = [float(v) for v in re.findall(r"RECT\s+[-0-9.]+\s+([-0-9.]+)\s+[-0-9.]+\s+([-0-9.]+)", pin.group(1))[0]]
    return round(abs(ys[1] - ys[0]), 3)


@dataclass(frozen=True)
class Template:
    name: str
    site: float          # um
    height: float        # um
    rail_width: float    # um
    nwell_y: float       # um, lower NWell edge where the cell has pMOS
    m2_offset: float     # um, first Metal2 track centre from the left edge
    m2_pitch: float      # um
    bit_pitch: float     # um

    def tracks(self, width: float) -> list[float]:
        n = round(width / self.m2_pitch)
        return [round(self.m2_offset + k * self.m2_pitch, 3) for k in range(n)]


def get(name: str) -> Template:
    site, height = _kit_site()
    rail = _kit_rail_width()
    # NWell edge: at the middle of the cell, on the 5 nm grid (the kit grid)
    g = kit.rules().grid
    nw = round(round(height * 0.5 / g) * g, 3)
    return Template(name=name, site=site, height=height, rail_width=rail, nwell_y=nw,
                    m2_offset=site / 2, m2_pitch=site, bit_pitch=2 * site)


def tap_pitch() -> float:
    """Row template: the largest distance (um, whole sites) from one tap cell's left edge to
    the next one's in a row, read from the kit's latch-up rules LU.a and LU.b: the gap
    between two tap cells is then at most twice the rule less the tap's width, so every
    point of it is within the rule of a tap cell's edge, and the tap's Activ lies within
    half the tap's width of that edge."""
    r = kit.rules()
    reach = min(r["LU_a"], r["LU_b"])
    site = get("row").site
    return round(math.floor(2 * reach / site + 1e-9) * site, 3)
