"""Routed controller from the flow's final GDS, its metal layers drawn with KLayout."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pesclk import flow  # noqa: E402

WIDTH = 900                  # pixels, square
MAX_BYTES = 400_000

# METAL LAYERS, GDS NUMBER AND COLOUR
# Only the metals are drawn, since fins, gates and fill would hide the routing at this size.
METALS = (
    ("M1", 19, 0x9aa5b1),
    ("M2", 20, 0x3f6fd8),
    ("M3", 30, 0x2e9e4f),
    ("M4", 40, 0xe08a1e),
    ("M5", 50, 0xc8323c),
    ("M6", 60, 0x7d3fb0),
)


def draw(gds, image):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/0"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image), WIDTH, WIDTH)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow")
    image = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "layout_ctrl.png")
    gds = flow.results(folder) / "6_final.gds"
    if not gds.is_file():
        raise flow.FlowError(f"{gds} is missing")

    draw(gds, image)
    size = image.stat().st_size
    if size > MAX_BYTES:
        raise flow.FlowError(f"{image} is {size} bytes, over {MAX_BYTES}")
    print(f"routed layout from {gds} drawn into {image} ({size} bytes)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (flow.FlowError, OSError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
