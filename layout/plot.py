#!/usr/bin/env python3
"""Small picture of a drawn cell, from the GDS that make layout writes."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/cauxo_core.gds")
    parser.add_argument("--cell", default="cauxo_core")
    parser.add_argument("--out", default="doc/plots/core_layout.png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--all-layers", action="store_true", help="keep MIM and met4 in view")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"plot: no layout at {args.gds}; run make layout first", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("plot: PDK_ROOT is not set", file=sys.stderr)
        return 1
    layer_properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        print(f"plot: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties)

    # devices and the first three metals; MIM and met4 would hide the array
    hidden = set() if args.all_layers else {(71, 20), (71, 16), (89, 44), (70, 20), (70, 16), (72, 20)}
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
    view.max_hier()

    box = top.dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"plot: {args.out} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
