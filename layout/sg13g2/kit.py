"""IHP SG13G2 for the corrector's layout scripts: the kit's PCells, its layer numbers, and
shapes drawn by coordinates in microns. No placement or routing is decided here."""
import os
import sys
from pathlib import Path

_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(_TECH), str(_TECH / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers library SG13_dev)

# (layer, datatype) of the kit's layer table (sg13g2.lyp); a port's label is the metal's
# number with datatype 25.
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0)}
LABEL = {name: (LAYER[name][0], 25) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
ROOT = Path(__file__).resolve().parents[2]


def new(name):
    """A layout in nanometre units and its top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def _typed(kind, params):
    """Each parameter in the type of the PCell's own default (text such as '2u', or a count)."""
    declaration = db.Library.library_by_name("SG13_dev").layout().pcell_declaration(kind)
    if declaration is None:
        raise ValueError(f"SG13_dev has no PCell {kind}")
    defaults = {each.name: each.default for each in declaration.get_parameters()}
    unknown = set(params) - set(defaults)
    if unknown:
        raise ValueError(f"the PCell {kind} has no parameter {sorted(unknown)}")
    return {key: type(defaults[key])(value) for key, value in params.items()}


def device(cell, kind, x, y, rotate=0, mirror=False, **params):
    """Place one SG13_dev PCell (nmos, pmos, rppd, rhigh, cmim, ntap1, ptap1, via_stack) with its
    origin at (x, y) um; returns the placed cell's bounding box in um."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", _typed(kind, params))
    if pcell is None:
        raise ValueError(f"SG13_dev has no PCell {kind}")
    trans = db.DCplxTrans(1, rotate, mirror, x, y)
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
    return (trans * pcell.dbbox())


def rect(cell, layer, x1, y1, x2, y2):
    """A rectangle on a drawn layer, corners in um."""
    index = cell.layout().layer(*LAYER[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PAD = {"Metal1": 0.31, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.39}   # square of the minimum area


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """A via stack from one metal to another, centred at (x, y) um, by the kit's via_stack PCell.

    A single via's own pads are under the metals' minimum area, so each metal gets a square pad."""
    box = device(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                 vt1_columns=columns, vt1_rows=rows, vt2_columns=columns, vt2_rows=rows)
    if columns * rows == 1:
        for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            half = PAD[metal] / 2
            rect(cell, metal, x - half, y - half, x + half, y + half)
    return box


def label(cell, layer, text, x, y):
    """A port's name on its metal, at a point (um) that lies on drawn metal of that layer."""
    index = cell.layout().layer(*LABEL[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def write(layout, cell, folder=None):
    """build/layout/CELL.gds; returns its path."""
    folder = Path(folder or ROOT / "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path
