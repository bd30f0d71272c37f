"""Draw the counter's layout as doc/counter_layout.png from the GDS that signoff extract writes."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/extracted/counter.gds"
PNG = ROOT / "doc/counter_layout.png"

# SKY130 DRAWING LAYERS
LAYERS = {
    (64, 20): ("nwell", 0x9a9a9a),
    (65, 20): ("diff", 0x2e8b57),
    (66, 20): ("poly", 0xd62728),
    (67, 20): ("li1", 0x9467bd),
    (68, 20): ("met1", 0x1f77b4),
    (69, 20): ("met2", 0xff7f0e),
    (70, 20): ("met3", 0x17becf),
    (71, 20): ("met4", 0x8c564b),
}


def main():
    if not GDS.exists():
        print(f"plot_counter: {GDS} is missing, run signoff extract first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    index = view.load_layout(str(GDS), True)
    layout = view.cellview(index).layout()
    for (number, datatype), (name, colour) in LAYERS.items():
        layer = layout.find_layer(db.LayerInfo(number, datatype))
        if layer is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1400, 1400)
    print(f"plot_counter: wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
