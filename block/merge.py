"""Merges the routed DEF with the cells' GDS: $PYTHON_EXE block/merge.py DEF GDS_FOLDER OUT

KLayout reads the DEF with the kit platform's layer map, which draws each block pin on its metal's drawing
and pin datatypes and puts the net's name on the text datatype. The masters are left as empty cells and then
filled from build/gds, so the block holds every cell exactly as drawn.
"""

import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "tree"
ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
TECH_LEF = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# GDS layer numbers of the kit's metals, and the datatypes of the layer map
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING, PIN, TEXT = 0, 2, 25

# A pin's name on each of its shapes. GDS keeps only properties with a number as key, so this one is not written.
PIN_NAME = "pin"


def fail(message):
    sys.exit(f"merge.py: {message}")


def read_def(path):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(PLATFORM / "sg13g2.map")
    config.lef_files = [str(TECH_LEF)] + sorted(str(lef) for lef in (ROOT / "lef").glob("*.lef"))
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.create_other_layers = False
    for unwanted in ("cell_outlines", "placement_blockages", "regions", "blockages", "obstructions", "lef_pins"):
        setattr(config, f"produce_{unwanted}", False)
    config.produce_pins = True
    config.produce_labels = True
    config.pin_property_name = PIN_NAME
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    if not layout.has_cell(TOP):
        fail(f"{path} holds no design {TOP}")
    return layout


def ghosts(layout):
    return sorted(layout.cell(index).name for index in layout.cell(TOP).called_cells() if layout.cell(index).is_ghost_cell())


def label_pins(layout):
    """Gives every block pin shape its net's label; the map labels only one shape of each pin."""
    top, bare = layout.cell(TOP), []
    for metal, number in METALS.items():
        pins = layout.find_layer(number, PIN)
        if pins is None:
            continue
        drawn = db.Region(top.shapes(layout.layer(number, DRAWING)))
        texts = top.shapes(layout.layer(number, TEXT))
        for shape in top.shapes(pins).each():
            box, name = shape.bbox(), shape.property(PIN_NAME)
            if not (db.Region(box) - drawn).is_empty():
                bare.append(f"{name} on {metal} at {box}")
            if not any(box.contains(text.text_pos) for text in texts.each(db.Shapes.STexts) if text.text_string == name):
                texts.insert(db.Text(name, box.center().x, box.center().y))

    return bare


def main(def_path, gds_folder, out):
    layout = read_def(def_path)
    masters = ghosts(layout)

    # the cells' own layouts in place of the LEF masters
    for master in masters:
        gds = Path(gds_folder) / f"{master}.gds"
        if not gds.exists():
            fail(f"there is no {gds} for the master {master}")
        layout.read(str(gds))
    if empty := ghosts(layout):
        fail(f"no GDS holds the cells {', '.join(empty)}")
    for cell in list(layout.top_cells()):
        if cell.name != TOP:
            cell.prune_cell()

    if bare := label_pins(layout):
        fail(f"block pins without drawn metal: {', '.join(bare[:5])}")
    layout.write(str(out))
    print(f"merge.py: {out} holds {TOP} over {', '.join(masters)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: merge.py DEF GDS_FOLDER OUT")
    main(*sys.argv[1:])
