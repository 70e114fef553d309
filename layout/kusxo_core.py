"""Draws kusxo_core from the kit's PCells into build/layout/kusxo_core.gds."""

import math
import os
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# SG13G2 layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), TOPMETAL1: (126, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), TOPMETAL1: (126, 25)}

# Half-cell frame: MIM row at y 0 to 36, channel above, bank below.
# The rows sit 16 um apart so that XI and XO couple by well under 1 fF.
CHANNEL = 44.0
FINGER = 5.0
PITCH = 0.51
NPN_ORIGIN = (126.675, -0.225)


# Devices

def kit_klayout():
    return pathlib.Path(os.environ.get("KLAYOUT_PATH") or
                        pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")


def kit_devices():
    """Makes each device variant with the kit's PCells and returns gdstk cells by name."""
    import klayout.db as db

    sys.modules.setdefault("pya", db)
    klayout = kit_klayout()
    sys.path[:0] = [str(klayout / "python"), str(klayout / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    variants = {
        "npn_nx10": ("npn13G2", {"Nx": 10}),
        "switch_ng12": ("nmos", {"w": "60u", "l": "0.13u", "ng": "12"}),
        "switch_ng24": ("nmos", {"w": "120u", "l": "0.13u", "ng": "24"}),
        "switch_ng48": ("nmos", {"w": "240u", "l": "0.13u", "ng": "48"}),
        "switch_ng96": ("nmos", {"w": "480u", "l": "0.13u", "ng": "96"}),
        "cap_18x18": ("cmim", {"w": "18u", "l": "18u"}),
        "cap_18x36": ("cmim", {"w": "18u", "l": "36u"}),
        "cap_36x36": ("cmim", {"w": "36u", "l": "36u"}),
        "res_feedback": ("rppd", {"w": "1u", "l": "77u", "b": "0"}),
        "res_series": ("rppd", {"w": "0.5u", "l": "8.8u", "b": "0"}),
        "res_gate": ("rppd", {"w": "0.5u", "l": "140u", "b": "0"}),
        "res_hold": ("rppd", {"w": "0.5u", "l": "200u", "b": "0"}),
        "res_plate_top": ("rppd", {"w": "0.5u", "l": "148u", "b": "0"}),
        "res_plate_bottom": ("rppd", {"w": "0.5u", "l": "37u", "b": "0"}),
        "stack_m1_tm1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
        "stack_m2_tm1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
        "stack_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
        "stack_m2_m5": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    }
    layout = db.Layout()
    layout.dbu = 0.001
    kept = []
    for name, (pcell, params) in variants.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            sys.exit(f"kusxo_core.py: the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        cell.flatten(True)
        kept.append(cell.cell_index())
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for index in kept:
        options.add_this_cell(index)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "kusxo_core_devices.gds"
    layout.write(str(path), options)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    path.unlink()
    return {name: cells[name] for name in variants}


# Drawing helpers

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.19)


def place(cell, device, x, y, rotation=0.0):
    reference = gdstk.Reference(device, (x, y), rotation=rotation)
    cell.add(reference)
    return reference


def bounds(reference, layer):
    boxes = [polygon.bounding_box() for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(boxes, key=lambda found: (found[0][0], found[0][1]))


def centre(found):
    (x0, y0), (x1, y1) = found
    return (x0 + x1) / 2, (y0 + y1) / 2


def riser(cell, x, y0, y1, width=0.5, layer=METAL2):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def label(cell, layer, text, x, y, size=1.0):
    square(cell, PIN[layer], x, y, size)
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def resistor(cell, device, y, left=None, right=None):
    """Lays a PCell resistor along x on row y with one head centred at x = left or right.

    Returns the centres of the left and right heads.
    """
    reference = gdstk.Reference(device, (0, 0), rotation=-math.pi / 2)
    heads = [centre(found) for found in bounds(reference, METAL1)]
    body = reference.bounding_box()
    x = left - heads[0][0] if right is None else right - heads[1][0]
    reference.origin = (x, y - (body[0][1] + body[1][1]) / 2)
    cell.add(reference)
    return [centre(found) for found in bounds(reference, METAL1)]


# Switch: sources up to the VSS bar, drains on Metal2, gates joined below

def switch(cell, device, x, fingers):
    bottom = -15.0
    place(cell, device, x, bottom)
    strips = [x + 0.15 + PITCH * index for index in range(fingers + 1)]
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box(cell, METAL1, strip - 0.08, bottom + FINGER, strip + 0.08, -8.5)
        else:
            # the PCell's 0.16 um strips are too narrow for Via1, so widen them at the via
            box(cell, METAL1, strip - 0.105, -10.895, strip + 0.105, -10.605)
            via1(cell, strip, -10.75)
    box(cell, METAL2, strips[1] - 0.2, -11.0, strips[-2] + 0.2, -10.5)

    # gate bar under the fingers
    gates = [x + 0.405 + PITCH * index for index in range(fingers)]
    box(cell, GATPOLY, gates[0] - 0.2, -16.3, gates[-1] + 0.2, bottom - 0.18)
    for gate in gates:
        square(cell, CONT, gate, -15.85, 0.16)
    box(cell, METAL1, gates[0] - 0.2, -16.1, gates[-1] + 0.2, -15.6)


def tie_bar(cell, x0, x1):
    """VSS bar on Metal1 over a substrate tie, y -8.5 to -6."""
    box(cell, METAL1, x0, -8.5, x1, -6.0)
    box(cell, ACTIV, x0 + 0.1, -8.0, x1 - 0.1, -6.5)
    box(cell, PSD, x0 - 0.1, -8.2, x1 + 0.1, -6.3)
    count = int((x1 - x0 - 0.6) / 0.5)
    for index in range(count):
        square(cell, CONT, x0 + 0.4 + 0.5 * index, -7.25, 0.16)


# Cap row, x of each MIM's lower left corner

BANK_CAPS = [("cap_36x36", 0.0, 3), ("cap_36x36", 39.0, 3), ("cap_36x36", 216.0, 2),
             ("cap_18x36", 255.0, 1), ("cap_18x18", 276.0, 0)]
FIXED_CAPS = [("cap_36x36", 78.0), ("cap_36x36", 117.0), ("cap_36x36", 156.0)]
SMALL_FIXED = ("cap_18x18", 195.0)
ROW_END = 294.0

# Switches: device, left edge, fingers, x of the plate stacks
SWITCHES = {3: ("switch_ng96", 13.0, 96, [18.0, 57.0]), 2: ("switch_ng48", 221.6, 48, [234.0]),
            1: ("switch_ng24", 257.7, 24, [264.0]), 0: ("switch_ng12", 281.8, 12, [285.0])}

ROW = 2.5
FIRST_ROW = -19.0
PLATE_BUS = FIRST_ROW - ROW * 10 - 0.5
PIN_Y = PLATE_BUS - 3.0
VSS_Y = -7.25
GATE_Y = -15.85
DRAIN_Y = -10.75


def cap_row(cell, devices, caps):
    for name, x in caps:
        place(cell, devices[name], x, 0.0)


def bottom_stack(cell, devices, x, name, depth):
    """Metal5 tab under a cap and a via stack at its end."""
    box(cell, METAL5, x - 1.0, -0.5, x + 1.0, depth - 0.6)
    place(cell, devices[name], x, depth)


def top_plates(cell, spans):
    """TopMetal1 straps across the gaps between neighbouring top plates."""
    spans = sorted(spans)
    for (_, right), (left, _) in zip(spans, spans[1:]):
        box(cell, TOPMETAL1, right - 1.0, 2.0, left + 1.0, 16.0)


def half(devices):
    """One cap row with its bank, in the half-cell frame (the XI half as drawn)."""
    cell = gdstk.Cell("core_half")
    cap_row(cell, devices, [(name, x) for name, x, _ in BANK_CAPS] + FIXED_CAPS)
    widths = {"cap_36x36": 36.0, "cap_18x36": 18.0, "cap_18x18": 18.0}
    spans = [(x, x + widths[name]) for name, x, _ in BANK_CAPS] + [(x, x + 36.0) for _, x in FIXED_CAPS]
    top_plates(cell, spans)

    # fixed plates to the VSS bar, bank plates to their switch drains
    for _, x in FIXED_CAPS:
        bottom_stack(cell, devices, x + 18.0, "stack_m1_m5", VSS_Y)
    tie_bar(cell, -1.0, ROW_END + 1.0)
    for name, left, fingers, stacks in SWITCHES.values():
        switch(cell, devices[name], left, fingers)
        for x in stacks:
            bottom_stack(cell, devices, x, "stack_m2_m5", -2.5)
            riser(cell, x, -11.0, -2.2, width=1.0)

    # hold, gate and plate-bias resistors, one a row
    rows = [FIRST_ROW - ROW * index for index in range(10)]
    up = []    # (x, from y, to y, via at the top)
    down = []  # (x, from y, to y)
    # 200 um bars only fit the row with the bit 3 drain end at the left
    hold = [(20.0, "left"), (240.0, "right"), (265.0, "right"), (285.0, "right")]
    for row, (x, side) in zip(rows, hold):
        if side == "left":
            (drain, y), (plate, _) = resistor(cell, devices["res_hold"], row, left=x)
        else:
            (plate, y), (drain, _) = resistor(cell, devices["res_hold"], row, right=x)
        up.append((drain, y, DRAIN_Y + 0.25, False))
        down.append((plate, y, PLATE_BUS))
        via1(cell, drain, y)
        via1(cell, plate, y)

    gate_x = {3: 25.0, 2: 230.0, 1: 260.0, 0: 283.0}
    vss_x = []
    for row, bit in zip(rows[4:8], [3, 2, 1, 0]):
        if bit == 3:
            (gate, y), (ground, _) = resistor(cell, devices["res_gate"], row, left=gate_x[bit])
        else:
            (ground, y), (gate, _) = resistor(cell, devices["res_gate"], row, right=gate_x[bit])
        vss_x.append((ground, y))
        via1(cell, gate, y)

    # plate bias divider, VDD at the left
    (vdd, y), (plate_top, _) = resistor(cell, devices["res_plate_top"], rows[8], left=5.0)
    (plate_bottom, _), (ground, _) = resistor(cell, devices["res_plate_bottom"], rows[8], left=plate_top + 3.5)
    box(cell, METAL1, plate_top, y - 0.23, plate_bottom, y + 0.23)
    junction = (plate_top + plate_bottom) / 2
    via1(cell, junction, y)
    down.append((junction, y, PLATE_BUS))
    vss_x.append((ground, y))
    via1(cell, vdd, y)
    down.append((vdd, y, PIN_Y))

    # series gate resistors on the last row, B end down to the pin row
    pins = {}
    for bit, x in gate_x.items():
        if bit == 3:
            (select, y), (gate, _) = resistor(cell, devices["res_series"], rows[9], right=x)
        else:
            (gate, y), (select, _) = resistor(cell, devices["res_series"], rows[9], left=x)
        via1(cell, gate, y)
        via1(cell, select, y)
        up.append((gate, y, GATE_Y, True))
        down.append((select, y, PIN_Y))
        pins[bit] = select
    pins["VDD"] = vdd

    for ground, y in vss_x:
        via1(cell, ground, y)
        up.append((ground, y, VSS_Y, True))

    for x, y0, y1, top_via in up:
        riser(cell, x, y0 - 0.25, y1 + 0.25)
        if top_via:
            via1(cell, x, y1)
    for x, y0, y1 in down:
        riser(cell, x, y1 - 0.5, y0 + 0.25)
    plates = [x for x, _, y1 in down if y1 == PLATE_BUS]
    box(cell, METAL2, min(plates) - 0.5, PLATE_BUS - 0.5, max(plates) + 0.5, PLATE_BUS + 0.5)
    for x in pins.values():
        box(cell, METAL2, x - 0.5, PIN_Y - 1.0, x + 0.5, PIN_Y)
    return cell, pins


# Top cell

def frame(x, y, side):
    """Top-cell point of a half-frame point; the XO half is mirrored about y = 0."""
    return (x, y - CHANNEL) if side == "XI" else (x, CHANNEL - y)


def draw():
    devices = kit_devices()
    library = gdstk.Library("kusxo")
    top = gdstk.Cell("kusxo_core")
    core_half, pins = half(devices)
    top.add(gdstk.Reference(core_half, (0, -CHANNEL)))
    top.add(gdstk.Reference(core_half, (0, CHANNEL), x_reflection=True))

    # small fixed cap on XI only
    name, x = SMALL_FIXED
    xi_extra = gdstk.Cell("core_xi_extra")
    place(xi_extra, devices[name], x, 0.0)
    bottom_stack(xi_extra, devices, x + 9.0, "stack_m1_m5", VSS_Y)
    top.add(gdstk.Reference(xi_extra, (0, -CHANNEL)))

    # gain stage in the channel
    # The PCell draws the npn's substrate ring without contacts, so we add them.
    ox, oy = NPN_ORIGIN
    npn = place(top, devices["npn_nx10"], ox, oy)
    ring_activ = bounds(npn, ACTIV)[0]
    (rx0, ry0), (rx1, ry1) = ring_activ
    for x0, y0, x1, y1 in [(rx0, ry0, rx1, ry0 + 0.5), (rx0, ry1 - 0.5, rx1, ry1),
                           (rx0, ry0, rx0 + 0.5, ry1), (rx1 - 0.5, ry0, rx1, ry1)]:
        box(top, METAL1, x0, y0, x1, y1)
        along_x = x1 - x0 > y1 - y0
        length = (x1 - x0) if along_x else (y1 - y0)
        # the sides start clear of the corners, which the long runs hold
        start = 0.4 if along_x else 0.9
        for index in range(int((length - 2 * start + 0.16) / 0.5) + 1):
            step = start + 0.5 * index
            if along_x:
                square(top, CONT, x0 + step, (y0 + y1) / 2, 0.16)
            else:
                square(top, CONT, (x0 + x1) / 2, y0 + step, 0.16)

    # emitters out to both sides of the ring
    box(top, METAL2, rx0, oy - 0.785, rx1, oy + 0.77)
    for x in (rx0 + 0.25, rx1 - 0.25):
        for y in (oy - 0.4, oy + 0.4):
            via1(top, x, y)

    # collector up to XO, base down to XI
    exit_x = ox + 2.0
    box(top, METAL1, exit_x - 0.3, oy + 1.02, exit_x + 0.3, oy + 2.5)
    via1(top, exit_x, oy + 2.25)
    box(top, METAL1, exit_x - 0.3, oy - 2.2, exit_x + 0.3, oy - 1.26)
    via1(top, exit_x, oy - 1.95)
    for sign, y_via in ((1, oy + 2.25), (-1, oy - 1.95)):
        stack_y = sign * 5.6
        riser(top, exit_x, min(y_via, stack_y) - 0.1, max(y_via, stack_y) + 0.1, width=0.7)
        place(top, devices["stack_m2_tm1"], exit_x, stack_y)
        box(top, TOPMETAL1, exit_x - 1.0, stack_y, exit_x + 1.0, sign * (CHANNEL - 36.0 + 2.0))

    # ring to the VSS bars of both halves
    strap_x = ox + 12.0
    for sign, y_ring in ((1, ry1 - 0.25), (-1, ry0 + 0.25)):
        via1(top, strap_x, y_ring)
        far = sign * (CHANNEL - VSS_Y)
        riser(top, strap_x, min(y_ring, far) - 0.25, max(y_ring, far) + 0.25, width=1.0)
        via1(top, strap_x, far)

    # feedback resistor along the channel, XO end left
    (left, y), (right, _) = resistor(top, devices["res_feedback"], 0.0, left=160.0)
    for head, sign in ((left, 1), (right, -1)):
        stack_x = head - sign * 2.0
        box(top, METAL1, min(head, stack_x) - 0.35, y - 0.31, max(head, stack_x) + 0.35, y + 0.31)
        place(top, devices["stack_m1_tm1"], stack_x, y)
        box(top, TOPMETAL1, stack_x - 1.0, 0.0, stack_x + 1.0, sign * (CHANNEL - 36.0 + 2.0))

    # VDD of both banks joined on Metal3 along the left edge
    vdd_x = pins["VDD"]
    rail_x = -4.0
    for side in ("XI", "XO"):
        x, y = frame(vdd_x, PIN_Y - 0.5, side)
        box(top, METAL2, rail_x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        square(top, VIA2, rail_x, y, 0.19)
    y_low, y_high = frame(0, PIN_Y - 0.5, "XI")[1], frame(0, PIN_Y - 0.5, "XO")[1]
    box(top, METAL3, rail_x - 0.5, y_low - 0.5, rail_x + 0.5, y_high + 0.5)

    # ports
    label(top, METAL3, "VDD", rail_x, 0.0)
    label(top, METAL1, "VSS", *frame(100.0, VSS_Y, "XI"))
    label(top, TOPMETAL1, "XI", *frame(135.0, 18.0, "XI"), size=2.0)
    label(top, TOPMETAL1, "XO", *frame(135.0, 18.0, "XO"), size=2.0)
    for bit in range(4):
        label(top, METAL2, f"CA{bit}", *frame(pins[bit], PIN_Y - 0.5, "XI"))
        label(top, METAL2, f"CB{bit}", *frame(pins[bit], PIN_Y - 0.5, "XO"))

    library.add(top, *top.dependencies(True))
    path = OUT / "kusxo_core.gds"
    library.write_gds(str(path))
    return path


def picture(gds, png):
    """Renders the layout with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(kit_klayout() / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 640)


if __name__ == "__main__":
    gds = draw()
    picture(gds, ROOT / "doc" / "kusxo_core_layout.png")
    print(gds)
