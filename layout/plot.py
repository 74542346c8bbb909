import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch
from PIL import Image
from PIL.PngImagePlugin import PngInfo

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rules import KIT, RuleError, kit_layers, merge, read_layout

DPI = 130

# DRAWING ORDER, bottom first (layer name, colour, opacity)
STYLE = {
    "NWell": ("NWell.drawing", "#9ccc65", 0.25),
    "Activ": ("Activ.drawing", "#2e7d32", 0.55),
    "GatPoly": ("GatPoly.drawing", "#d32f2f", 0.65),
    "PolyRes": ("PolyRes.drawing", "#f48fb1", 0.60),
    "Metal1": ("Metal1.drawing", "#1565c0", 0.40),
    "Metal2": ("Metal2.drawing", "#ef6c00", 0.40),
    "Metal3": ("Metal3.drawing", "#8e24aa", 0.35),
    "Metal4": ("Metal4.drawing", "#00897b", 0.35),
    "Metal5": ("Metal5.drawing", "#6d4c41", 0.35),
    "MIM": ("MIM.drawing", "#fdd835", 0.50),
    "TopMetal1": ("TopMetal1.drawing", "#546e7a", 0.30),
    "TopMetal2": ("TopMetal2.drawing", "#212121", 0.25),
}


def draw(axes, top, drawn):
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    legend = []
    for label, (_, colour, opacity) in STYLE.items():
        if label in drawn:
            axes.add_collection(PolyCollection([polygon.points for polygon in drawn[label]],
                                               facecolors=colour, edgecolors=colour, linewidths=0.3,
                                               alpha=opacity))
            legend.append(Patch(facecolor=colour, alpha=max(opacity, 0.5), label=label))
    margin = 0.03 * max(width, height)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}: {width:.1f} x {height:.1f} um, {width * height:.0f} um²", fontsize=9)
    return legend, width, height


def main():
    parser = argparse.ArgumentParser(description="Plot the main layers of one or more layouts.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args()

    layouts = []
    try:
        layers = kit_layers(arguments.kit, {label: name for label, (name, _, _) in STYLE.items()})
        for gds in arguments.gds:
            top, shapes = read_layout(gds, layers)
            drawn = {label: merge(polygons) for label, polygons in shapes.items() if polygons}
            if not drawn:
                raise RuleError(f"{gds} has none of the plotted layers")
            layouts.append((top, drawn))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # One panel a block, two to a row
    columns = min(2, len(layouts))
    rows = (len(layouts) + columns - 1) // columns
    figure, panels = pyplot.subplots(rows, columns, figsize=(4.2 * columns + 1.4, 3.9 * rows),
                                     dpi=DPI, squeeze=False)
    legend = {}
    sizes = []
    for axes, (top, drawn) in zip(panels.flat, layouts):
        handles, width, height = draw(axes, top, drawn)
        legend.update({handle.get_label(): handle for handle in handles})
        sizes.append(f"{top.name} {width:.1f} x {height:.1f} um")
    for axes in list(panels.flat)[len(layouts):]:
        axes.axis("off")
    figure.legend(handles=[legend[label] for label in STYLE if label in legend], loc="upper right",
                  fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0, 1 - 1.2 / (4.2 * columns + 1.4), 1))

    # Store with a palette of 256 colours to keep dense blocks well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    output = Path(arguments.png)
    output.parent.mkdir(parents=True, exist_ok=True)
    text = PngInfo()
    names = " ".join(Path(gds).name for gds in arguments.gds)
    text.add_text("Software", f"layout/plot.py from {names}")
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    image.save(output, optimize=True, pnginfo=text)
    print(f"{output}: {output.stat().st_size // 1024} kB, " + ", ".join(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
