"""Shapes, kit devices and pictures shared by the leaf scripts in layout/."""
import argparse
import os
import subprocess
from pathlib import Path

import gdstk

PROJECT = Path(__file__).resolve().parent.parent
KIT = Path(os.path.expandvars("$PDK_ROOT")) / "ihp-sg13g2"
PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
GDS = PROJECT / "build/gds"

# LAYERS (IHP SG13G2 layer map)
ACTIV, GATPOLY, CONT, NSD, PSD = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0)
NWELL, THICKOX = (31, 0), (44, 0)
MIM, TOPVIA1, TOPMETAL1 = (36, 0), (125, 0), (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {level: (number, 2) for level, (number, _) in METAL.items()}
TEXT = {level: (number, 25) for level, (number, _) in METAL.items()}

CONTACT, CONTACT_PITCH = 0.16, 0.34
VIA_SIZE = 0.19
PAD = 0.4          # landing pad around a via, 0.105 of enclosure
TAP = 0.78         # tie and guard ring Activ width, two rows of contacts


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def wire(self, level, x0, y0, x1, y1, width):
        """Horizontal or vertical metal line between two centres."""
        half = width / 2
        if y0 == y1:
            self.rect(METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif x0 == x1:
            self.rect(METAL[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires run straight")

    def via(self, lower, x, y):
        """Via from metal `lower` to `lower + 1`, with a pad on both."""
        half, pad = VIA_SIZE / 2, PAD / 2
        self.rect(VIA[lower], x - half, y - half, x + half, y + half)
        self.rect(METAL[lower], x - pad, y - pad, x + pad, y + pad)
        self.rect(METAL[lower + 1], x - pad, y - pad, x + pad, y + pad)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def contacts(self, x0, y0, x1, y1):
        """Contacts on the grid of CONTACT_PITCH, centred in the box."""
        count_x = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        count_y = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        start_x = (x0 + x1 - (count_x - 1) * CONTACT_PITCH - CONTACT) / 2
        start_y = (y0 + y1 - (count_y - 1) * CONTACT_PITCH - CONTACT) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = round(start_x + i * CONTACT_PITCH, 3), round(start_y + j * CONTACT_PITCH, 3)
                self.rect(CONT, x, y, x + CONTACT, y + CONTACT)

    def tap(self, x0, y0, x1, y1, implant=PSD):
        """Tap strip: Activ under its implant, contacts and Metal1 along its length."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(implant, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts(x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        self.rect(METAL[1], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)

    def ring(self, x0, y0, x1, y1, implant=PSD, width=TAP):
        """Tap ring whose Activ has the inner edge (x0, y0, x1, y1)."""
        self.tap(x0 - width, y1, x1 + width, y1 + width, implant)
        self.tap(x0 - width, y0 - width, x1 + width, y0, implant)
        self.tap(x0 - width, y0 + 0.4, x0, y1 - 0.4, implant)
        self.tap(x1, y0 + 0.4, x1 + width, y1 - 0.4, implant)
        for layer in (ACTIV, METAL[1]):
            self.rect(layer, x0 - width, y0 - width + 0.05, x0, y1 + width - 0.05)
            self.rect(layer, x1, y0 - width + 0.05, x1 + width, y1 + width - 0.05)
        # implant over the whole side, or the Activ that joins the corners is n-type
        self.rect(implant, x0 - width - 0.03, y0 - width - 0.03, x0 + 0.03, y1 + width + 0.03)
        self.rect(implant, x1 - 0.03, y0 - width - 0.03, x1 + width + 0.03, y1 + width + 0.03)

    def label(self, level, text, x, y, port=True):
        """Port label with its pin shape, or a plain text for a probed inner node."""
        if port:
            self.rect(PIN[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        layer = PIN[level] if port else TEXT[level]
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def pcell(name, device, **params):
    """One kit PCell, drawn by the kit's KLayout in its own process, as a gdstk cell named `name`."""
    path = GDS / "pcells" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    words = [f"{key}={value}" for key, value in params.items()]
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(PROJECT / "layout/pcells.py"), str(path),
                    device, *words], check=True, env=environment)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = name
    return cell


def fixed_cell(name):
    """A fixed cell of the kit's primitive library, such as npn13G2."""
    library = gdstk.read_gds(str(PRIMITIVES))
    return next(cell for cell in library.cells if cell.name == name)


def write(cell, *subcells):
    """Write the top cell and its subcells to build/gds/NAME.gds and print its size."""
    library = gdstk.Library("brukaz", unit=1e-6, precision=1e-9)
    library.add(cell, *subcells)
    for sub in subcells:
        library.add(*[c for c in sub.dependencies(True) if c not in library.cells])
    GDS.mkdir(parents=True, exist_ok=True)
    path = GDS / f"{cell.name}.gds"
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {path}")
    return path


def picture(cell, path):
    """A small PNG of the drawn layers, for the documents."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {NWELL: "#c8e6c9", ACTIV: "#2e8b57", GATPOLY: "#b22222", METAL[1]: "#4169e1",
               METAL[2]: "#9370db", METAL[3]: "#20b2aa", METAL[4]: "#daa520", METAL[5]: "#808080",
               MIM: "#ff8c00"}
    flat = cell.copy(cell.name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=100)
    for (layer, datatype), colour in colours.items():
        polygons = [p.points for p in flat.polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.45))
    for text in flat.labels:
        if text.texttype == 2:
            axes.text(*text.origin, text.text, fontsize=6, ha="center", va="center")
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path)


def main(build, draw_picture=picture):
    """Command line of a leaf script: draw the GDS, and the PNG with --png."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", help="also draw the cell into this PNG")
    arguments = parser.parse_args()
    cell = build()
    if arguments.png:
        draw_picture(cell, arguments.png)
