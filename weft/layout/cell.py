# Row cell drawing on the sg13g2 template

import json
import os
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "sg13g2_row.json"

# Kit layer names used by the drawing helpers
SHORT = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "pSD": "pSD.drawing",
    "nSD": "nSD.drawing",
    "NWell": "NWell.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "prBoundary": "prBoundary.boundary",
}

CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07


def load_template(path=TEMPLATE):
    with open(path) as handle:
        return json.load(handle)


class LayoutError(Exception):
    pass


class Cell:
    """One row cell, in um, with the row geometry taken from the template."""

    def __init__(self, name, sites, template=None):
        self.row = template if template is not None else load_template()
        self.layout = db.Layout()
        self.layout.dbu = self.row["dbu"]
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = round(sites * self.row["site"]["width"], 3)
        self.height = self.row["site"]["height"]
        self.layers = {}
        for short, full in SHORT.items():
            layer, datatype = self.row["layers"][full]
            self.layers[short] = self.layout.layer(layer, datatype)

    # Basic shapes

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"{self.name}: empty box ({x1}, {y1}, {x2}, {y2})")
        return db.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(self.box(x1, y1, x2, y2))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.Text(name, self.dbu(x), self.dbu(y)))

    def cont(self, x, y):
        """Contact centred on (x, y)."""
        half = CONT / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layers[layer]))

    # Row frame

    def frame(self):
        row = self.row
        width = self.width
        self.rect("prBoundary", 0, 0, width, self.height)

        # Rails
        half = row["rails"]["width"] / 2
        for name, y in (("VSS", row["rails"]["vss_y"]), ("VDD", row["rails"]["vdd_y"])):
            self.rect("Metal1", 0, y - half, width, y + half)
            self.rect("Metal1.pin", 0, y - half, width, y + half)
            self.text("Metal1.text", name, width / 2, y)

        # Tap strips with one contact per site
        taps = row["taps"]
        for strip in (taps["substrate"], taps["nwell"]):
            self.rect("Activ", 0, strip["bottom"], width, strip["top"])
            centre = (strip["bottom"] + strip["top"]) / 2
            x = taps["cont"]["first_x"] + taps["cont"]["size"] / 2
            while x + taps["cont"]["size"] / 2 <= width:
                self.cont(x, centre)
                x += taps["cont"]["pitch"]

        # Implants and well
        psd = row["psd"]
        over = psd["overhang"]
        self.rect("pSD", -over, psd["tap_band"]["bottom"], width + over, psd["tap_band"]["top"])
        self.rect("pSD", -over, psd["p_band"]["bottom"], width + over, psd["p_band"]["top"])
        well = row["nwell"]
        self.rect("NWell", -well["overhang"], well["bottom"], width + well["overhang"], well["top"])

    # Pins

    def pin(self, name, x1, y1, x2, y2, label=None):
        """Metal1 pin shape with its label, as the kit's cells carry them."""
        self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        if label is None:
            label = ((x1 + x2) / 2, (y1 + y2) / 2)
        self.text("Metal1.text", name, *label)

    # Output

    def area_um2(self):
        return round(self.width * self.height, 4)

    def write(self, path):
        """Write the GDS beside its final name and move it there, so that a
        crashed write never leaves a partial GDS for a later step to read."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        # Fixed timestamps keep the GDS byte-stable between builds
        options.gds2_write_timestamps = False
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".gds", dir=path.parent)
        os.close(handle)
        try:
            self.layout.write(temporary, options)
            os.chmod(temporary, 0o644)
            os.replace(temporary, path)
        except BaseException:
            os.unlink(temporary)
            raise
        return path
