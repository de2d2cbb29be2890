"""Merge the routed block into one GDS (klayout.db).

    python block/merge_gds.py [--def build/block/6_final.def] [--out build/block/6_final.gds]

KLayout's LEF/DEF reader reads the routed DEF with the kit's technology LEF, the site and the LEF of every
described cell (cells/<cell>/<cell>.toml). It
writes the routing, the supply grid and its vias on the kit's drawing layers, each block pin on its metal's
pin layer with its name on that metal's label layer (for example Metal4 50/2 and 50/25), and the die on
prBoundary 189/4. Each placed cell is then replaced by its own layout from build/gds. The script fails when a
placed cell has no layout, when the DEF names no pin or when a pin has no label.
ORFS's def2stream.py is not used: its platform map also writes component names on 63/0.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from anysupply import celldesc

# The kit's GDS layer and datatype for each LEF layer: drawing, pin, label. Cuts have a drawing layer only.
METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
CUTS = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25
PR_BOUNDARY = (189, 4)


def layer_map_text():
    """A layer map in the LEF/DEF map-file format (as KLayout reads it)."""
    rows = []
    for name, layer in METALS.items():
        rows.append(f"{name} NET,SPNET,VIA {layer} 0")
        rows.append(f"{name} PIN {layer} {PIN_DATATYPE}")
        rows.append(f"NAME {name}/PIN {layer} {LABEL_DATATYPE}")
    for name, layer in CUTS.items():
        rows.append(f"{name} VIA,PIN {layer} 0")
    rows.append(f"DIEAREA ALL {PR_BOUNDARY[0]} {PR_BOUNDARY[1]}")
    return "\n".join(rows) + "\n"


def read_def(def_path, lef_files, map_path):
    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.lef_files = [str(Path(p).resolve()) for p in lef_files]
    cfg.map_file = str(Path(map_path).resolve())
    cfg.read_lef_with_def = False
    cfg.produce_obstructions = False
    cfg.produce_blockages = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_lef_pins = False
    cfg.produce_fills = False
    cfg.produce_pins = True
    cfg.produce_labels = True
    cfg.produce_routing = True
    cfg.produce_special_routing = True
    cfg.produce_via_geometry = True
    layout = db.Layout()
    layout.read(str(def_path), opts)
    return layout


def def_pin_names(def_path):
    """The block's pin names from the DEF's PINS section."""
    names, inside = [], False
    for line in Path(def_path).read_text().splitlines():
        s = line.strip()
        if s.startswith("PINS "):
            inside = True
        elif s.startswith("END PINS"):
            break
        elif inside and s.startswith("- "):
            names.append(s.split()[1])
    return names


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    ap.add_argument("--out", default="build/block/6_final.gds")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--top", default="anysupply_block")
    args = ap.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("merge_gds: PDK_ROOT is not set")
    tech_lef = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    try:
        cells = [c.name for c in celldesc.described()]
    except celldesc.DescriptionError as error:
        sys.exit(f"merge_gds: {error}")
    lef_files = [tech_lef, Path("lef/anysupply_site.lef")] + [Path(f"cells/{c}/{c}.lef") for c in cells]
    for p in lef_files + [Path(args.def_path)] + [Path(args.gds_dir) / f"{c}.gds" for c in cells]:
        if not p.exists():
            sys.exit(f"merge_gds: missing {p}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    map_path = out.with_suffix(".map")
    map_path.write_text(layer_map_text())

    layout = read_def(args.def_path, lef_files, map_path)
    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"merge_gds: the DEF has no top cell {args.top}")

    # Replace each placed cell's LEF stub with its own layout. Each GDS is read apart and its tree copied,
    # so that no two cells' subcells can merge by name.
    placed = sorted(layout.cell(ci).name for ci in top.each_child_cell())
    placed = [name for name in placed if not name.startswith("VIA_")]
    for name in placed:
        gds = Path(args.gds_dir) / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"merge_gds: placed cell {name} has no layout {gds}")
        src = db.Layout()
        src.read(str(gds))
        if src.dbu != layout.dbu:
            sys.exit(f"merge_gds: {gds} has dbu {src.dbu}, the DEF {layout.dbu}")
        src_cell = src.cell(name)
        if src_cell is None:
            sys.exit(f"merge_gds: {gds} has no cell {name}")
        stub = layout.cell(name)
        stub.clear()
        stub.copy_tree(src_cell)
        if stub.is_empty():
            sys.exit(f"merge_gds: cell {name} is empty after the merge")

    # Every block pin has its label on metal in the top cell.
    labels = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(li).each():
            if shape.is_text():
                labels.add(shape.text_string)
    pins = def_pin_names(args.def_path)
    if not pins:
        sys.exit("merge_gds: the DEF names no pin")
    missing = [p for p in pins if p not in labels]
    if missing:
        sys.exit(f"merge_gds: pins without a label in {args.top}: {' '.join(missing)}")

    for cell in layout.top_cells():
        if cell.cell_index() != top.cell_index():
            sys.exit(f"merge_gds: stray top cell {cell.name}")
    layout.write(str(out))
    print(f"merge_gds: {out}: layouts of {' '.join(placed)} merged, pins labelled: {' '.join(pins)}")


if __name__ == "__main__":
    main()
