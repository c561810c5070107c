# Sampling cell array layout

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
sys.path[0:0] = [str(KIT / "libs.tech/klayout/python"),
                 str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/sca_array.gds"
PNG = ROOT / "doc/sca_array_layout.png"
EXTRACT_TECH = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"

CELLS = 16
PITCH = 13.0
COLUMNS = CELLS + 2
WIDTH = COLUMNS * PITCH
BUS_WIDTH = 6.0
TOP = 27.0
MIM_SIDE = 10.0
TRACKING = 4

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
PIN_LAYERS = {"m1": 8, "m3": 30, "m4": 50, "tm1": 126, "tm2": 134}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sca_array")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def vias(layer, x1, y1, columns, rows, size, step):
    for column in range(columns):
        for row in range(rows):
            x, y = x1 + column * step, y1 + row * step
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, first, last):
    for level in range(first, last + 1):
        box(f"m{level}", x1, y1, x2, y2)
        if level < last:
            vias(f"via{level}", (x1 + x2) / 2 - 0.305, (y1 + y2) / 2 - 0.305, 2, 2, 0.19, 0.42)


def label(layer, text, x, y):
    number = PIN_LAYERS[layer]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(name, parameters, x, y):
    device = layout.create_cell(name, "SG13_dev", parameters)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


# Create the kit devices one at a time
nmos = {"w": "7u", "l": "0.13u", "ng": "2"}
pmos = {"w": "1u", "l": "0.13u", "ng": "1"}
ntap = {"w": "1u", "l": "1u"}
ptap = {"w": "1u", "l": "1u"}
mim = {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"}


def column(number, net):
    x = number * PITCH
    dummy = net is None

    # Place switch pair and taps
    place("nmos", nmos, x + 2.0, 9.0)
    place("pmos", pmos, x + 6.0, 10.5)
    place("ptap1", ptap, x + 0.3, 6.9)
    place("ntap1", ntap, x + 8.0, 10.5)
    box("nwell", x + 5.69, 10.19, x + 10.24, 11.81)

    # Join NMOS gates and contact them beside the active area
    box("poly", x + 2.34, 8.52, x + 3.78, 8.82)
    box("cont", x + 3.55, 8.59, x + 3.71, 8.75)
    box("m1", x + 3.45, 8.50, x + 3.85, 8.80)
    box("via1", x + 3.555, 8.555, x + 3.745, 8.745)
    box("m2", x + 3.45, 8.45, x + 3.85, 8.85)
    box("via2", x + 3.555, 8.555, x + 3.745, 8.745)
    box("m3", x + 3.45, 8.45, x + 3.85, TOP)

    # Contact PMOS gate below the active area
    box("poly", x + 6.34, 9.9, x + 6.47, 10.32)
    box("poly", x + 5.72, 9.9, x + 6.47, 10.2)
    box("cont", x + 5.79, 9.97, x + 5.95, 10.13)
    box("m1", x + 5.67, 9.92, x + 6.07, 10.18)
    box("via1", x + 5.775, 9.955, x + 5.965, 10.145)
    box("m2", x + 5.67, 9.85, x + 6.07, 10.25)
    box("via2", x + 5.775, 9.955, x + 5.965, 10.145)
    box("m3", x + 5.67, 9.85, x + 6.07, TOP)

    # Tie dummy gates off, NMOS to vss and PMOS to vdd
    if dummy:
        box("m1", x + 3.45, 7.1, x + 3.85, 8.8)
        box("via3", x + 5.775, 10.905, x + 5.965, 11.095)

    # Bring both drains down to the bus
    box("m1", x + 2.515, 9.0, x + 2.805, 12.5)
    vias("via1", x + 2.565, 9.15, 1, 6, 0.19, 0.5)
    box("m2", x + 2.515, 2.0, x + 2.805, 11.9)
    box("m1", x + 6.515, 10.5, x + 6.805, 11.5)
    vias("via1", x + 6.565, 10.6, 1, 2, 0.19, 0.5)
    box("m2", x + 6.515, 2.0, x + 6.805, 11.4)
    box("m2", x + 2.515, 2.0, x + 6.805, 4.0)
    for level in (2, 3, 4):
        vias(f"via{level}", x + 3.4, 2.1, 5, 4, 0.19, 0.5)
    for level in (3, 4, 5):
        box(f"m{level}", x + 3.3, 2.0, x + 6.0, 4.0)
    vias("topvia1", x + 4.0, 2.79, 2, 1, 0.42, 0.84)
    box("tm1", x + 3.3, 1.5, x + 6.0, 4.5)
    box("topvia2", x + 4.2, 2.55, x + 5.1, 3.45)

    # Join the three sources and lift them to the capacitor's top plate
    box("m1", x + 2.07, 12.5, x + 2.23, 13.0)
    box("m1", x + 3.09, 12.5, x + 3.25, 13.0)
    box("m1", x + 6.07, 11.5, x + 6.23, 13.0)
    box("m1", x + 2.07, 12.7, x + 6.23, 13.0)
    stack(x + 4.25, 12.7, x + 5.25, 13.7, 1, 5)
    box("topvia1", x + 4.54, 12.99, x + 4.96, 13.41)
    box("tm1", x + 3.9, 12.57, x + 5.6, 15.5)
    place("cmim", mim, x + 1.5, 15.0)

    # Tie well to vdd and the bottom plates to vss
    vias("via1", x + 8.2, 10.905, 2, 1, 0.19, 0.41)
    box("m2", x + 8.08, 10.53, x + 8.92, 11.47)
    vias("via2", x + 8.2, 10.905, 2, 1, 0.19, 0.41)
    box("m3", x + 8.08, 10.53, x + 8.92, 11.47)
    vias("via3", x + 8.2, 10.905, 2, 1, 0.19, 0.41)
    box("via1", x + 12.305, 7.305, x + 12.495, 7.495)
    box("m2", x + 12.2, 7.1, x + 12.6, 14.9)
    stack(x + 11.9, 14.5, x + 12.9, 15.5, 2, 5)

    # Label ports of a sampling cell
    if not dummy:
        label("m3", f"ng{net}", x + 3.65, TOP - 0.3)
        label("m3", f"pg{net}", x + 5.87, TOP - 0.3)
        label("tm1", f"cell{net}", x + 6.5, 20.0)


for number in range(COLUMNS):
    column(number, None if number in (0, COLUMNS - 1) else number - 1)

# Draw rails, bottom-plate sheet and bus
box("m1", 0, 7.1, WIDTH, 7.7)
box("m4", 0, 10.3, WIDTH, 11.7)
box("m5", 0, 14.4, WIDTH, 25.6)
box("tm2", 0, 0, WIDTH, BUS_WIDTH)
label("tm2", "bus", 0.5, BUS_WIDTH / 2)
label("m4", "vdd", 0.5, 11.0)
label("m1", "vss", 0.5, 7.4)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
print(f"wrote {GDS.relative_to(ROOT)}, {WIDTH:.1f} x {TOP:.1f} um, pitch {PITCH} um")


# Read TopMetal2 (metal7) figures of the high-resistance corner from the kit
tech = EXTRACT_TECH.read_text()
figures = {
    "sheet_mohm": r"variants \(hrhc\),\(hrlc\)[\s\S]*?resist\s+\(allm7\)/metal7\s+([0-9.]+)",
    "area_af": r"defaultareacap\s+allm7\s+metal7\s+([0-9.]+)",
    "perimeter_af": r"defaultperimeter\s+allm7\s+metal7\s+([0-9.]+)",
}
for name, pattern in figures.items():
    match = re.search(pattern, tech)
    if not match:
        sys.exit(f"no {name} for metal7 in {EXTRACT_TECH}")
    figures[name] = float(match.group(1))
cmim = db.Library.library_by_name("SG13_dev").layout().pcell_declaration("cmim")
mim_density = {p.name: p.default for p in cmim.get_parameters()}["Cspec"]
mim_ff_per_um2 = float(mim_density.replace("m", "e-3")) * 1e3

# Estimate bus RC against the four far tracking cells
# The tracking capacitors are lumped at the far end, which is the worst place for them.
resistance = figures["sheet_mohm"] / 1000 * WIDTH / BUS_WIDTH
wire_ff = (figures["area_af"] * WIDTH * BUS_WIDTH + figures["perimeter_af"] * 2 * (WIDTH + BUS_WIDTH)) / 1000
load_ff = wire_ff + TRACKING * mim_ff_per_um2 * MIM_SIDE * MIM_SIDE
print(f"bus TopMetal2 {BUS_WIDTH} um x {WIDTH:.0f} um, {figures['sheet_mohm']:.0f} mohm/sq "
      f"({EXTRACT_TECH.name}, high-resistance corner)")
print(f"bus_resistance_ohm = {resistance:.3f}")
print(f"bus_wire_ff = {wire_ff:.1f}")
print(f"bus_load_ff = {load_ff:.1f}")
print(f"bus_rc_ps = {resistance * load_ff / 1000:.3f}")

# Render the floor plan with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS))
view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(db.DBox(-2, -2, WIDTH + 2, TOP + 2))
view.save_image_with_options(str(PNG), 1800, 240, 0, 0, 0, db.DBox(-2, -2, WIDTH + 2, TOP + 2), False)
print(f"wrote {PNG.relative_to(ROOT)}")
