import json
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# GDS layers of the kit's drawn metals, each with its rule for space beside a wide line
METALS = {"Metal1": ((8, 0), "M1_e"), "Metal2": ((10, 0), "Mn_e"), "Metal3": ((30, 0), "Mn_e"),
          "Metal4": ((50, 0), "Mn_e"), "Metal5": ((67, 0), "Mn_e")}
CELLS = ["ota_sh", "sh_network", "sh_core"]


def rule(key):
    rules = json.loads(RULES.read_text())["drc_rules"]
    return rules[key], rules[key + "_w"], rules[key + "_cr"]


def narrow_spaces(region, space, width, run, dbu=0.001):
    """Spaces under space, over a parallel run longer than run, beside a part of a line wider than width."""
    region = region.merged()
    half = round(width / 2 / dbu)
    longest = round(run / dbu)
    wide = region.sized(-half).sized(half).sized(2)
    pairs = region.space_check(round(space / dbu), False, db.Metrics.Projection, None, longest + 1)
    # the run beside the wide part of a line counts, not the whole facing edge, so an edge partly along it is kept
    return [pair for pair in pairs.each()
            if max(db.Edges(pair.first).inside_part(wide).length(), db.Edges(pair.second).inside_part(wide).length()) > longest]


def lines(*boxes):
    return db.Region([db.Box(*(round(v * 1000) for v in box)) for box in boxes])


def test_the_check_finds_a_narrow_space_beside_a_wide_line_and_nothing_else():
    space, width, run = rule("Mn_e")
    assert (space, width, run) == (0.24, 0.39, 1.0)
    assert len(narrow_spaces(lines((0, 0, 2, 0.4), (0, 0.61, 2, 0.81)), space, width, run)) == 1
    assert narrow_spaces(lines((0, 0, 2, 0.4), (0, 0.64, 2, 0.84)), space, width, run) == []
    assert narrow_spaces(lines((0, 0, 2, 0.38), (0, 0.59, 2, 0.97)), space, width, run) == []
    assert narrow_spaces(lines((0, 0, 0.9, 0.4), (0, 0.61, 0.9, 0.81)), space, width, run) == []
    # a narrow line widened downwards over 1.2 um of its 3 um edge beside another narrow line, and over 0.8 um
    assert len(narrow_spaces(lines((0, 0.2, 3, 0.4), (1, -0.2, 2.2, 0.4), (0, 0.61, 3, 0.81)), space, width, run)) == 1
    assert narrow_spaces(lines((0, 0.2, 3, 0.4), (1, -0.2, 1.8, 0.4), (0, 0.61, 3, 0.81)), space, width, run) == []


# the kit's deck runs M1.e and Mn.e, yet passes a wide Metal3 strap 0.21 um from its neighbours in these cells
@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cells_keep_the_space_beside_wide_lines(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"no {gds}, run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None
    found = {}
    for name, (layer, key) in METALS.items():
        space, width, run = rule(key)
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        spaces = narrow_spaces(region, space, width, run, layout.dbu)
        if spaces:
            found[name] = [(pair.first.p1.x * layout.dbu, pair.first.p1.y * layout.dbu) for pair in spaces[:3]]
    assert found == {}
