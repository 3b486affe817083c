# pa_stage1 layout from the kit's PCells: klayout -zz [-rd gds=FILE] [-rd png=FILE] -r layout/pa_stage1.py
import os

import pya

# device sizes as in cells/pa_stage1.sp, in um
PAIR_W, PAIR_L, PAIR_NG = 18.0, 0.13, 8
LOAD_W, LOAD_L = 2.0, 2.25
CROSS_W, CROSS_L = 4.1, 4.1
TAIL_W, TAIL_L, TAIL_NG = 656.0, 0.26, 82
TAIL_ROWS = 2

# connections by side of the centre line
LOADS = {"xrln": (-1, "outn"), "xrlp": (1, "outp")}
CROSS_CAPS = {"xcnn": (-1, "inn", "outn"), "xcnp": (1, "inp", "outp")}

OUTPUT = gds if "gds" in globals() else "build/gds/pa_stage1.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pa_stage1")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal5.pin": (67, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y, metal_box):
    pin = name + ".pin"
    top.shapes(layer[pin]).insert(metal_box)
    top.shapes(layer[pin]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s not found in SG13_dev" % pcell)
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# The kit's via stack leaves the metals in between below their minimum area (0.144 um2), so
# every stack that passes a metal draws it out along pad, given as offsets from the centre.
def via(bottom, top_layer, x, y, pad=(-0.2, -0.2, 0.2, 0.2)):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        box(metal, x + pad[0], y + pad[1], x + pad[2], y + pad[3])
    return place("via_stack", params, x, y)


def cell_boxes(instance, name):
    cell = layout.cell(instance.cell_index)
    trans = instance.dcplx_trans
    boxes = [s.dbbox().transformed(trans) for s in cell.shapes(layer[name]).each()]
    return sorted(boxes, key=lambda b: (b.left, b.bottom))


def active_box(instance):
    return max(cell_boxes(instance, "Activ"), key=lambda b: b.area())


def um(value):
    return "%.3fu" % value


# pair, two fingers at a time in the order AB..BA, between two dummies
assert PAIR_NG % 4 == 0, "the mirrored AB..BA order needs a multiple of 4 fingers a side"
left_half = ["A" if k % 2 == 0 else "B" for k in range(PAIR_NG // 2)]
pair_order = left_half + left_half[::-1]
gates = 2 * PAIR_NG + 2
pair = place("nmos", {"w": um(PAIR_W / PAIR_NG * gates), "l": um(PAIR_L), "ng": gates}, 0, 0)
strips = cell_boxes(pair, "Metal1")
pair.transform(pya.DTrans(pya.DVector(-(strips[0].left + strips[-1].right) / 2, 0)))
strips = cell_boxes(pair, "Metal1")
poly = cell_boxes(pair, "GatPoly")
active = active_box(pair)
pair_top = active.top
pair_half = active.right

# A is M1 (gate inp, drain outn) and B is M2 (gate inn, drain outp)
DRAIN = {"A": "outn", "B": "outp"}
GATE = {"A": "inp", "B": "inn"}
drains = []
for index, device in enumerate(pair_order):
    drains.append((strips[2 + 2 * index], device))
sources = [strips[0], strips[-1]] + [strips[1 + 2 * k] for k in range(PAIR_NG + 1)]

# rails
# Output rails lie across the drain contacts and input rails across the gate contacts, so no
# drain or gate needs a drop of its own. An input shares its layer only with the output its
# cross capacitor goes to. A long run on one layer from a gate to the drain it controls is
# Miller coupling, which costs about four times as much bandwidth per fF as one to ground.
GATE_Y = -0.64
RAIL = {
    "outn": ("Metal3", 0.95),
    "outp": ("Metal5", pair_top - 0.3),
    "inp": ("Metal5", GATE_Y),
    "inn": ("Metal3", GATE_Y - 0.9),
}
RAIL_WIDTH = 0.2
UP = (-0.1, -0.1, 0.1, 0.64)
DOWN = (-0.1, -0.64, 0.1, 0.1)
PARTNER = {"outn": "outp", "outp": "outn", "inp": "inn", "inn": "inp"}
SIDE = {"outn": -1, "inn": -1, "outp": 1, "inp": 1}
pair_points = {net: [] for net in RAIL}
side_points = {net: [] for net in RAIL}

tail_bus_y = 0.35
tail_strap_x = strips[-1].center().x
cap_x = pair_half + 0.4 + (CROSS_W + 1.2) / 2
landing_y = -0.9
cap_y = landing_y + 0.7
plate_inner = cap_x - CROSS_W / 2 - 0.6
plate_tab_x = plate_inner - 0.39
landing_x = plate_inner - 0.56
load_x = plate_tab_x - 0.55


def rail_via(x, net, bottom="Metal1", pad=UP):
    metal, y = RAIL[net]
    via(bottom, metal, x, y, pad=pad)
    pair_points[net].append(x)


# pair sources to the tail bus
for strip in sources:
    via("Metal1", "Metal2", strip.center().x, tail_bus_y)
hwire("Metal2", -tail_strap_x - 0.3, tail_strap_x + 0.3, tail_bus_y, 0.3)

# pair drains
# Pads reach up along their own drain strip, where they add the least.
for strip, device in drains:
    rail_via(strip.center().x, DRAIN[device])

# pair gates, a poly bridge under each finger pair
# The contact sits 0.64 um below the active edge. Its Metal1 faces the end of the drain strip
# above it, and at 0.21 um that Miller coupling cost more than the longer poly.
for index, device in enumerate(pair_order):
    left, right = poly[1 + 2 * index], poly[2 + 2 * index]
    x = drains[index][0].center().x
    box("GatPoly", left.left, GATE_Y - 0.21, right.right, -0.12)
    box("Cont", x - 0.08, GATE_Y - 0.08, x + 0.08, GATE_Y + 0.08)
    box("Metal1", x - 0.2, GATE_Y - 0.13, x + 0.2, GATE_Y + 0.13)
    net = GATE[device]
    metal, y = RAIL[net]
    if y == GATE_Y:
        rail_via(x, net, pad=(-0.19, -0.19, 0.19, 0.19))
    else:
        via("Metal1", "Metal2", x, GATE_Y)
        vwire("Metal2", x, y - 0.1, GATE_Y, 0.2)
        rail_via(x, net, "Metal2", pad=DOWN)

# dummy gates tied to the tail
for gate, outer, inner in ((poly[0], strips[0], strips[1]), (poly[-1], strips[-1], strips[-2])):
    x = gate.center().x
    box("GatPoly", x - 0.15, -0.55, x + 0.15, -0.12)
    box("Cont", x - 0.08, -0.42, x + 0.08, -0.26)
    left, right = min(outer.left, inner.left), max(outer.right, inner.right)
    box("Metal1", left, -0.47, right, -0.21)
    box("Metal1", outer.left, -0.21, outer.right, 0)
    box("Metal1", inner.left, -0.21, inner.right, 0)

# cross capacitors
for name, (side, top_net, bottom_net) in CROSS_CAPS.items():
    cx = side * cap_x
    place("cmim", {"w": um(CROSS_W), "l": um(CROSS_L)}, cx - CROSS_W / 2, cap_y - CROSS_L / 2)

    # bottom plate, a Metal5 tab from the end of its rail
    metal, y = RAIL[bottom_net]
    tab = side * plate_tab_x
    if metal != "Metal5":
        via(metal, "Metal5", tab, y, pad=(min(-0.1, side * 0.64), -0.1, max(0.1, side * 0.64), 0.1))
    hwire("Metal5", tab, side * (plate_inner + 0.3), y, RAIL_WIDTH)
    side_points[bottom_net].append(tab)

    # top plate over to a landing between the pair and the plate
    # The cap sits low enough for its own TopMetal1 to cover the landing's height, which keeps
    # the bridge short.
    lx = side * landing_x
    box("TopMetal1", lx - side * 0.82, landing_y - 0.82, side * (plate_inner + 1.2), landing_y + 0.82)
    metal, y = RAIL[top_net]
    via(metal, "TopMetal1", lx, landing_y)
    vwire(metal, lx, min(y, landing_y) - 0.1, max(y, landing_y) + 0.1, RAIL_WIDTH)
    side_points[top_net].append(lx)

# loads, each dropping in Metal4 onto its own rail
# The resistor's pSD starts 0.61 um below its origin and must stay 0.30 um from the pair's gates.
load_y = max(gate.top for gate in poly) + 0.3 + 0.61
supply_terminals = []
for name, (side, net) in LOADS.items():
    x = side * load_x
    resistor = place("rppd", {"w": um(LOAD_W), "l": um(LOAD_L), "b": 0}, x - LOAD_W / 2, load_y)
    bottom, upper = cell_boxes(resistor, "Metal1")
    supply_terminals.append(upper)
    via("Metal1", "Metal4", x, bottom.center().y, pad=DOWN)
    metal, y = RAIL[net]
    vwire("Metal4", x, y - 0.15, bottom.center().y + 0.1, 0.3)
    if metal == "Metal5":
        via("Metal4", "Metal5", x, y)
    else:
        via(metal, "Metal4", x, y)
    side_points[net].append(x)

# Both rails of a pair span the whole pair, so they have equal length there whatever the
# sizes, and each then runs out to its own side.
for net, (metal, y) in RAIL.items():
    reach = pair_points[net] + [-x for x in pair_points[PARTNER[net]]] + side_points[net]
    hwire(metal, min(reach) - 0.15, max(reach) + 0.15, y, RAIL_WIDTH)

# supply rail over the load terminals
vdd_bottom = min(terminal.bottom for terminal in supply_terminals)
vdd_box = pya.DBox(-load_x - LOAD_W / 2, vdd_bottom, load_x + LOAD_W / 2, vdd_bottom + 1.0)
box("Metal1", vdd_box.left, vdd_box.bottom, vdd_box.right, vdd_box.top)

# tail rows
# Every row takes an even number of fingers, so that both ends are sources and the row is
# mirror-symmetric. 82 fingers in 2 rows are one row of 42 and one of 40.
assert TAIL_NG % 2 == 0
base = 2 * (TAIL_NG // (2 * TAIL_ROWS))
extra = (TAIL_NG - base * TAIL_ROWS) // 2
row_fingers = [base + 2 if row < extra else base for row in range(TAIL_ROWS)]
tail_finger_w = TAIL_W / TAIL_NG

# The active starts 1.0 um above the row's tap, because pSD must stay 0.30 um from an nMOS gate.
row_height = tail_finger_w + 1.7
tail_top = min(cap_y - CROSS_L / 2 - 0.6, landing_y - 0.82) - 0.9
widest = None
rows = []
for row, fingers in enumerate(row_fingers):
    bottom = tail_top - (row + 1) * row_height
    device = place("nmos", {"w": um(tail_finger_w * fingers), "l": um(TAIL_L), "ng": fingers}, 0, 0)
    row_strips = cell_boxes(device, "Metal1")
    device.transform(pya.DTrans(pya.DVector(-(row_strips[0].left + row_strips[-1].right) / 2, bottom + 1.0)))
    rows.append((bottom, device))
    extent = active_box(device).right
    widest = extent if widest is None else max(widest, extent)

vbt_x = widest + 0.6
vss_x = widest + 1.6
narrowest = min(cell_boxes(device, "Metal1")[-2].center().x for _, device in rows)
assert narrowest > tail_strap_x + 1.0, "the tail rows must be wider than the pair"
tail_straps = (tail_strap_x, (tail_strap_x + narrowest) / 2)

for bottom, device in rows:
    row_strips = cell_boxes(device, "Metal1")
    row_poly = cell_boxes(device, "GatPoly")
    row_active = active_box(device)
    active_top = row_active.top
    middle = row_active.center().y

    # substrate tap under the row
    place("ptap1", {"w": um(2 * vss_x + 0.6), "l": "0.6u"}, -vss_x - 0.3, bottom)
    for side in (-1, 1):
        via("Metal1", "Metal2", side * vss_x, bottom + 0.3)

    # sources down to the tap, drains to the row's tail bar
    for index, strip in enumerate(row_strips):
        if index % 2 == 0:
            box("Metal1", strip.left, bottom + 0.3, strip.right, row_active.bottom)
        else:
            via("Metal1", "Metal2", strip.center().x, middle)
    hwire("Metal2", row_strips[1].center().x - 0.15, row_strips[-2].center().x + 0.15, middle, 0.3)
    for x in tail_straps:
        for side in (-1, 1):
            via("Metal2", "Metal3", side * x, middle)

    # gate bar
    box("GatPoly", row_poly[0].left - 0.05, active_top + 0.12, row_poly[-1].right + 0.05, active_top + 0.48)
    for gate in row_poly:
        x = gate.center().x
        box("Cont", x - 0.08, active_top + 0.22, x + 0.08, active_top + 0.38)
    box("Metal1", -vbt_x - 0.15, active_top + 0.2, vbt_x + 0.15, active_top + 0.4)
    for side in (-1, 1):
        via("Metal1", "Metal2", side * vbt_x, active_top + 0.3)

# tail, vbt and vss straps
first_middle = active_box(rows[0][1]).center().y
last_middle = active_box(rows[-1][1]).center().y
last_bottom = rows[-1][0]
for side in (-1, 1):
    vwire("Metal2", side * tail_strap_x, first_middle, tail_bus_y, 0.4)
    for x in tail_straps:
        vwire("Metal3", side * x, last_middle - 0.15, first_middle + 0.15, 0.4)
    vwire("Metal2", side * vbt_x, last_bottom, tail_top, 0.3)
    vwire("Metal2", side * vss_x, last_bottom, tail_top, 0.3)

# ports
for net, (metal, y) in RAIL.items():
    end = SIDE[net] * max(abs(x) for x in pair_points[net] + side_points[net])
    half_width = RAIL_WIDTH / 2
    label(metal, net, end, y, pya.DBox(end - 0.1, y - half_width, end + 0.1, y + half_width))
label("Metal1", "vdd", 0, vdd_box.center().y, vdd_box)
label("Metal2", "vbt", -vbt_x, tail_top - 0.3, pya.DBox(-vbt_x - 0.15, tail_top - 0.6, -vbt_x + 0.15, tail_top))
label("Metal2", "vss", -vss_x, tail_top - 0.3, pya.DBox(-vss_x - 0.15, tail_top - 0.6, -vss_x + 0.15, tail_top))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print("pa_stage1: %.2f x %.2f um, %s" % (bbox.width(), bbox.height(), OUTPUT))

# picture for the documentation
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUTPUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 800)
