"""A PNG of a drawn GDS with the kit's KLayout layer colours.

Run with a Python that has the klayout module ($PYTHON_EXE), from the project's root:

    $PYTHON_EXE scripts/plot_layout.py build/gds/ota.gds doc/ota_layout.png [--width 900] [--hide 66/44,...]
"""

import argparse
import os
import pathlib

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=0, help="default: the layout's aspect")
    parser.add_argument("--hide", default="66/44,67/44,68/44,69/44,70/44,95/20,93/44,94/20,125/44,65/44",
                        help="layers left out, as L/D: the cuts and implants hide the drawing at this scale")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    hidden = {tuple(int(n) for n in item.split("/")) for item in args.hide.split(",") if item}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = args.height or max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}: {args.width} x {height}")


if __name__ == "__main__":
    main()
