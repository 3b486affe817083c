# pa_stage1 layout from the kit's PCells: klayout -zz [-rd gds=FILE] [-rd png=FILE] -r layout/pa_stage1.py
import math
import os

import pya

# device sizes as in cells/pa_stage1.sp, in um
PAIR_W, PAIR_L, PAIR_NG = 13.6, 0.13, 4
LOAD_W, LOAD_L = 2.0, 2.7
TAIL_W, TAIL_L, TAIL_NG = 496.0, 0.26, 62

# branch currents at ff_cold (1.32 V, 0 C), in mA
# 85 C adds a few percent, so straps and via arrays are sized for 5 % more.
SIDE_MA = 0.87
TAIL_MA = 1.75
HOT = 1.05

# connections
# A is xm1 and B is xm2. xrln sits above the pair and xrlp below it.
LOADS = {"xrln": "outn", "xrlp": "outp"}
LOAD_SIDE = {"xrln": 1, "xrlp": -1}
DRAIN = {"A": "outn", "B": "outp"}
GATE = {"A": "inp", "B": "inn"}

OUTPUT = gds if "gds" in globals() else "build/gds/pa_stage1.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pa_stage1")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal5.pin": (67, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def box(name, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(shape)
    return shape


def hwire(name, x1, x2, y, width):
    return box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    return box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, metal_box):
    top.shapes(layer[name + ".pin"]).insert(metal_box)
    top.shapes(layer[name + ".pin"]).insert(pya.DText(text, pya.DTrans(metal_box.center().to_v())))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s not found in SG13_dev" % pcell)
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# A via array carrying current takes 0.4 mA a via, in as many columns as that needs over
# the given rows. The kit's via stack leaves a single via's metals in between below their
# minimum area (0.144 um2), so a one-via stack pads them out.
def via(bottom, top_layer, x, y, current=0.0, rows=1):
    columns = max(1, math.ceil(math.ceil(current * HOT / 0.4) / rows))
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if columns * rows == 1:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            box(metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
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


# kit limits: Metal1 0.36 mA up to 0.36 um and 1 mA/um wider, Metal2 to Metal5 0.6 mA up
# to 0.3 um and 2 mA/um wider
def width_for(current, metal):
    current *= HOT
    if metal == "Metal1":
        return 0.16 if current <= 0.36 else math.ceil(max(0.36, current / 1.0) * 100) / 100
    return 0.2 if current <= 0.6 else math.ceil(max(0.3, current / 2.0) * 100) / 100


# pair, two fingers at a time in the order AB..BA
assert PAIR_NG % 4 == 0, "the mirrored AB..BA order needs a multiple of 4 fingers a side"
left_half = ["A" if k % 2 == 0 else "B" for k in range(PAIR_NG // 2)]
pair_order = left_half + left_half[::-1]
pair = place("nmos", {"w": um(2 * PAIR_W), "l": um(PAIR_L), "ng": 2 * PAIR_NG}, 0, 0)
strips = cell_boxes(pair, "Metal1")
pair.transform(pya.DTrans(pya.DVector(-(strips[0].left + strips[-1].right) / 2, 0)))
strips = cell_boxes(pair, "Metal1")
poly = cell_boxes(pair, "GatPoly")
active = active_box(pair)
pair_top = active.top
pair_half = active.right
sources = strips[0::2]
drains = [(strips[1 + 2 * index], device) for index, device in enumerate(pair_order)]

# xm1's drains go up to outn and its gates down to inp, xm2 the other way round. Each input
# then shares a side only with the output that moves in phase with it, and the two outputs,
# like the two inputs, are a whole active apart. The tail bus crosses the middle in Metal2.
UP = {"A": 1, "B": -1}
OUT_OFFSET = 1.25
OUT_Y = {"outn": pair_top + OUT_OFFSET, "outp": -OUT_OFFSET}
IN_Y = {"inp": -0.42, "inn": pair_top + 0.42}
SIGNAL_WIDTH = 0.2
TAIL_BUS_Y = pair_top / 2

# The signal rails run in Metal2, which came out lower in capacitance than the pin layers
# with their via stacks at every contact. Each rail climbs to its pin layer once, at its end.
RAIL_METAL = {"outn": "Metal2", "outp": "Metal2", "inp": "Metal2", "inn": "Metal2"}
PIN_METAL = {"outn": "Metal3", "outp": "Metal5", "inp": "Metal5", "inn": "Metal3"}

# Each load drops onto the middle of its rail, one drain to either side.
OUT_WIDTH = width_for(SIDE_MA / 2, "Metal2")

# taps beside the pair, tail straps and the supply strap outside them
tap_left = pair_half + 0.5
tap_right = tap_left + 0.6
tap_x = (tap_left + tap_right) / 2
strap_x = tap_right + 0.7
vdd_x = -(strap_x + 1.2)
TAIL_STRAP_WIDTH = width_for(TAIL_MA / 2, "Metal3")
TAIL_BUS_WIDTH = width_for(TAIL_MA / 2, "Metal2")
SUPPLY_STRAP_WIDTH = width_for(SIDE_MA, "Metal2")

# pair sources to the tail bus
# An inner strip serves two fingers, an outer one a single finger. Each half of a strip
# carries half its current to the bus, so only the vias, two a strip, take it whole.
FINGER_MA = SIDE_MA / PAIR_NG
STRIP_MA = 2 * FINGER_MA
source_vias = [via("Metal1", "Metal2", strip.center().x, TAIL_BUS_Y, STRIP_MA, rows=2) for strip in sources]
bus_end = strap_x + TAIL_STRAP_WIDTH / 2
hwire("Metal2", -bus_end, bus_end, TAIL_BUS_Y, TAIL_BUS_WIDTH)  # 0.87 mA at each end

# dummy gates
# The dummies are poly only, tied to the tap beside them. Magic hands a shorted dummy
# transistor on the tail the whole tail node's diffusion a second time, and the simulation
# then adds it to the tail.
for side in (-1, 1):
    inner = side * (pair_half + 0.07)
    x = side * (pair_half + 0.22)
    contact_y = pair_top + 0.33
    box("GatPoly", inner, poly[0].bottom, inner + side * PAIR_L, poly[0].top)
    box("GatPoly", inner, poly[0].top - 0.1, inner + side * 0.3, contact_y + 0.15)
    box("Cont", x - 0.08, contact_y - 0.08, x + 0.08, contact_y + 0.08)
    box("Metal1", x - side * 0.08, contact_y - 0.13, side * tap_x, contact_y + 0.13)

# pair drains out to their own rail
# A drain strip serves two fingers, more than its 0.16 um of Metal1 carries near its exit, so
# its Metal1 widens for the last 0.9 um of the active and on out to its rail, where a via
# array drops it. Over 1 um beside the source strips, the wide lead would need 0.22 um of space.
LEAD_RUN = 0.9
bus_clear = max(v.bbox().to_dtype(layout.dbu).height() for v in source_vias) / 2 + 0.21
assert LEAD_RUN < pair_top / 2 - bus_clear
drain_lead = width_for(STRIP_MA, "Metal1")
lead_start_ma = STRIP_MA * (pair_top - LEAD_RUN) / pair_top
strip_vias = math.ceil(STRIP_MA * HOT / 0.4)
for strip, device in drains:
    net = DRAIN[device]
    x, y = strip.center().x, OUT_Y[net]
    start = pair_top - LEAD_RUN if UP[device] > 0 else LEAD_RUN
    vwire("Metal1", x, start, y + UP[device] * 0.2, drain_lead)
    via("Metal1", RAIL_METAL[net], x, y, STRIP_MA)

# pair gates, a poly bridge across the end of each finger pair with a contact on both fingers
for index, device in enumerate(pair_order):
    left, right = poly[2 * index], poly[2 * index + 1]
    x = drains[index][0].center().x
    net = GATE[device]
    y = IN_Y[net]
    if UP[device] > 0:
        box("GatPoly", left.left - 0.085, y - 0.15, right.right + 0.085, left.bottom + 0.06)
    else:
        box("GatPoly", left.left - 0.085, left.top - 0.06, right.right + 0.085, y + 0.15)
    for finger in (left, right):
        fx = finger.center().x
        box("Cont", fx - 0.08, y - 0.08, fx + 0.08, y + 0.08)
    box("Metal1", left.center().x - 0.13, y - 0.13, right.center().x + 0.13, y + 0.13)
    via("Metal1", RAIL_METAL[net], x, y)

# signal rails across their contacts
rails = {}
for net in ("outn", "outp"):
    xs = [strip.center().x for strip, device in drains if DRAIN[device] == net]
    rails[net] = hwire(RAIL_METAL[net], min(xs) - 0.2, max(xs) + 0.2, OUT_Y[net], OUT_WIDTH)  # 0.44 mA
for net in ("inp", "inn"):
    xs = [drains[k][0].center().x for k, device in enumerate(pair_order) if GATE[device] == net]
    rails[net] = hwire(RAIL_METAL[net], min(xs) - 0.2, max(xs) + 0.2, IN_Y[net], SIGNAL_WIDTH)

# loads, each with its output end towards the pair, dropping onto the middle of its rail
# The rppd's terminal bar reaches 0.43 um past its body.
clearance = OUT_OFFSET + 0.25 + 0.3 + 0.43
origins = {"xrln": pair_top + clearance, "xrlp": -clearance - LOAD_L}
terminals = {}
for name, net in LOADS.items():
    params = {"w": um(LOAD_W), "l": um(LOAD_L), "b": 0}
    resistor = place("rppd", params, -LOAD_W / 2, origins[name])
    bottom, upper = cell_boxes(resistor, "Metal1")
    output, supply = (bottom, upper) if LOAD_SIDE[name] > 0 else (upper, bottom)
    terminals[name] = supply
    y = output.center().y
    via("Metal1", RAIL_METAL[net], 0, y, SIDE_MA)
    drop = width_for(SIDE_MA, RAIL_METAL[net])
    vwire(RAIL_METAL[net], 0, min(y, OUT_Y[net]), max(y, OUT_Y[net]), drop)  # 0.87 mA

# supply rail over xrln and a strap round the pair to xrlp
upper = terminals["xrln"]
vdd_right = LOAD_W / 2 + 0.2
vdd_top = upper.bottom + width_for(TAIL_MA, "Metal1")
vdd_box = box("Metal1", vdd_x - 0.5, upper.bottom, vdd_right, vdd_top)  # 1.75 mA
lower_y = terminals["xrlp"].center().y
via("Metal1", "Metal2", 0, lower_y, SIDE_MA)
hwire("Metal2", vdd_x - SUPPLY_STRAP_WIDTH / 2, 0.5, lower_y, SUPPLY_STRAP_WIDTH)  # 0.87 mA
strap_bottom = lower_y - SUPPLY_STRAP_WIDTH / 2
vwire("Metal2", vdd_x, strap_bottom, vdd_box.center().y, SUPPLY_STRAP_WIDTH)  # 0.87 mA
via("Metal1", "Metal2", vdd_x, vdd_box.center().y, SIDE_MA, rows=2)

# pair taps
for side in (-1, 1):
    x = side * tap_x
    place("ptap1", {"w": "0.6u", "l": um(pair_top + 0.6)}, x - 0.3, -0.3)
    box("Metal1", x - 0.23, 0, x + 0.23, pair_top + 0.46)

# tail rows, mirrored about a shared gate bar
# Row 1 sends its sources up to the tap above it and row 2 down to the tap below it. Both
# rows take an even number of fingers, so every row ends in sources.
assert TAIL_NG % 2 == 0
row_fingers = [2 * ((TAIL_NG + 2) // 4), TAIL_NG - 2 * ((TAIL_NG + 2) // 4)]
tail_finger_w = TAIL_W / TAIL_NG
TAP_HEIGHT = 1.0
BAR_GAP = 0.7

# The upper tap starts 0.5 um below xrlp's pSD, which reaches 0.61 um past the body.
upper_tap_top = origins["xrlp"] - 0.61 - 0.5
row1_top = upper_tap_top - TAP_HEIGHT - 0.6
row2_top = row1_top - tail_finger_w - BAR_GAP
lower_tap_top = row2_top - tail_finger_w - 0.6

rows = []
for fingers, row_top in zip(row_fingers, (row1_top, row2_top)):
    params = {"w": um(tail_finger_w * fingers), "l": um(TAIL_L), "ng": fingers}
    device = place("nmos", params, 0, 0)
    row_strips = cell_boxes(device, "Metal1")
    shift = pya.DVector(-(row_strips[0].left + row_strips[-1].right) / 2, row_top - tail_finger_w)
    device.transform(pya.DTrans(shift))
    rows.append(device)
row_half = max(active_box(device).right for device in rows)
vbt_x = row_half + 0.55
vss_x = row_half + 1.4
tap_span = 2 * vss_x + 0.6

for tap_top in (upper_tap_top, lower_tap_top):
    place("ptap1", {"w": um(tap_span), "l": um(TAP_HEIGHT)}, -tap_span / 2, tap_top - TAP_HEIGHT)
    tap_bottom = tap_top - TAP_HEIGHT
    box("Metal1", -vss_x - 0.3, tap_bottom + 0.1, vss_x + 0.3, tap_top - 0.1)  # 0.45 mA each way

tap_edges = (upper_tap_top - TAP_HEIGHT + 0.1, lower_tap_top - 0.1)
for device, fingers, tap_edge in zip(rows, row_fingers, tap_edges):
    row_strips = cell_boxes(device, "Metal1")
    row_active = active_box(device)
    middle = row_active.center().y

    # sources to the tap, drains to the row's tail bar
    for index, strip in enumerate(row_strips):
        if index % 2 == 0:
            box("Metal1", strip.left, strip.center().y, strip.right, tap_edge)
        else:
            via("Metal1", "Metal2", strip.center().x, middle)
    row_ma = TAIL_MA * fingers / TAIL_NG
    bar_left, bar_right = row_strips[1].center().x - 0.15, row_strips[-2].center().x + 0.15
    hwire("Metal2", bar_left, bar_right, middle, width_for(row_ma / 2, "Metal2"))  # 0.45 mA at most
    for side in (-1, 1):
        via("Metal2", "Metal3", side * strap_x, middle, row_ma / 2, rows=2)

# shared gate bar, a contact on every finger under a Metal1 strap
bar_y = row1_top - tail_finger_w - BAR_GAP / 2
row_poly = cell_boxes(rows[0], "GatPoly") + cell_boxes(rows[1], "GatPoly")
box("GatPoly", min(g.left for g in row_poly) - 0.05, bar_y - BAR_GAP / 2 + 0.12,
    max(g.right for g in row_poly) + 0.05, bar_y + BAR_GAP / 2 - 0.12)
for x in sorted(set(round(g.center().x, 3) for g in row_poly)):
    box("Cont", x - 0.08, bar_y - 0.08, x + 0.08, bar_y + 0.08)
box("Metal1", -vbt_x - 0.15, bar_y - 0.13, vbt_x + 0.15, bar_y + 0.13)
via("Metal1", "Metal2", -vbt_x, bar_y)
vbt_box = vwire("Metal2", -vbt_x, bar_y - 0.1, bar_y + 0.9, 0.3)

# tail straps from the pair down to both rows
row2_middle = active_box(rows[1]).center().y
for side in (-1, 1):
    via("Metal2", "Metal3", side * strap_x, TAIL_BUS_Y, TAIL_MA / 2, rows=2)
    x = side * strap_x
    vwire("Metal3", x, row2_middle - 0.3, TAIL_BUS_Y + 0.3, TAIL_STRAP_WIDTH)  # 0.87 mA

# vss: pair taps down to the upper tap, side straps down to the bottom rail
upper_ma = TAIL_MA * row_fingers[0] / TAIL_NG / 2
strap_width = width_for(upper_ma, "Metal2")
for side in (-1, 1):
    vwire("Metal1", side * tap_x, upper_tap_top - 0.2, 0, 0.36)
    via("Metal1", "Metal2", side * vss_x, upper_tap_top - TAP_HEIGHT / 2, upper_ma, rows=2)
    x = side * vss_x
    vwire("Metal2", x, lower_tap_top - TAP_HEIGHT / 2, upper_tap_top - 0.1, strap_width)  # 0.45 mA
vss_rail_y = lower_tap_top - TAP_HEIGHT / 2
vss_width = width_for(TAIL_MA, "Metal2")
for index in range(-4, 5):
    via("Metal1", "Metal2", index * vss_x / 4.5, vss_rail_y, TAIL_MA / 8, rows=2)
vss_box = hwire("Metal2", -vss_x - 0.25, vss_x + 0.25, vss_rail_y, vss_width)  # 1.75 mA

# ports, at the outer end of each signal rail
for net in ("outn", "outp", "inp", "inn"):
    rail = rails[net]
    x = rail.right - 0.19 if net in ("outp", "inp") else rail.left + 0.19
    y = rail.center().y
    if PIN_METAL[net] != RAIL_METAL[net]:
        via(RAIL_METAL[net], PIN_METAL[net], x, y)
    label(PIN_METAL[net], net, box(PIN_METAL[net], x - 0.19, y - 0.19, x + 0.19, y + 0.19))
label("Metal1", "vdd", vdd_box)
label("Metal2", "vbt", vbt_box)
label("Metal2", "vss", vss_box)

# Branch currents per strip, at ff_cold with 5 % for 85 C
print("pair drain strips: %.2f mA each, Metal1 %.2f um from where the strip carries %.2f mA, "
      "%d vias to the rail" % (STRIP_MA * HOT, drain_lead, lead_start_ma * HOT, strip_vias))
print("pair inner source strips: %.2f mA each, %d vias to the tail bus, the Metal1 at most %.2f mA"
      % (STRIP_MA * HOT, strip_vias, STRIP_MA * HOT / 2))
print("tail: %.2f mA each way, Metal2 bus %.2f um and Metal3 straps %.2f um"
      % (TAIL_MA / 2 * HOT, TAIL_BUS_WIDTH, TAIL_STRAP_WIDTH))

# Gate resistance, which the capacitance-only extraction leaves out
# Salicided GatPoly is taken at 7 ohm a square, and every finger is contacted at one end,
# which acts as a third of its resistance. gm at ff, 0 C, 1.32 V, schematic operating point.
POLY_OHM_SQ = 7.0
for name, width, length, fingers, gm_ms in (("pair, each side", PAIR_W, PAIR_L, PAIR_NG, 6.2),
                                            ("tail", TAIL_W, TAIL_L, TAIL_NG, 32.1)):
    r_gate = POLY_OHM_SQ * width / fingers / length / 3 / fingers
    print("%s gate: %d fingers of %.2f um, %.1f ohm, gm Rg %.2f at ff_cold"
          % (name, fingers, width / fingers, r_gate, gm_ms * 1e-3 * r_gate))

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
