# cgff_core layout: klayout -zz -rd gds=OUT.gds [-rd png=OUT.png] -r layout/cgff_core.py
import math

import pya

# Device sizes, as in cells/cgff_core.sp
M1 = dict(kind="nmos", w=39.6, l=0.13, ng=18)
M2 = dict(kind="nmos", w=24.0, l=0.13, ng=12)
MP2 = dict(kind="pmos", w=40.0, l=0.13, ng=16)
M3 = dict(kind="nmos", w=12.0, l=0.13, ng=8)
M4 = dict(kind="nmos", w=216.0, l=0.26, ng=54)
R1 = dict(w=2.0, l=8.16, segments=4)
R2 = dict(w=1.0, l=4.0, segments=1)
R3 = dict(w=2.0, l=8.48, segments=4)
C_XR = 80.0
C_VG2 = 25.0
C_VBN = 25.0
C_VBP = 25.0
MIM_MAX_AREA = 5625.0

# Branch currents at ff_cold in mA, times 1.04 for 85 C
# I_PIN is the DC loop's sink at 0.5 mA of photocurrent, which leaves through the in pin.
HOT = 1.04
I1, I2, I3, I4 = 1.32 * HOT, 1.18 * HOT, 1.18 * HOT, 2.15 * HOT
I_PIN = 0.85 * HOT

# Kit limits (SG13G2 Process Specification, section Maximum Current Densities): per via,
# per um of a wide line, a narrow line
VIA_MA = 0.4
CONT_MA = 0.3
WIDE_MA = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}
NARROW_MA = {"Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6), "Metal4": (0.3, 0.6)}

# Floorplan
RES_PITCH = 2.85
NP_GAP = 0.75
Y_RAIL = 87.0
X_RING = 2.0
RING = 0.5
CAP_GAP = 1.2
GATE_DROP = 0.6
VDD_RAIL = 2.2
VSS_RAIL = 2.0
BUS = 0.8
VY_BAR = 1.0
LINE = 0.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cgff_core")
em_rows = []


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)
    return box


def place(name, x, y, rot=0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(rot, False, pya.DVector(snap(x), snap(y)))
    instance = top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans, instance


def boxes(placed, name):
    cell, trans = placed[:2]
    found = {}
    for item in cell.begin_shapes_rec(layer(name)):
        box = item.shape().dbbox().transformed(item.dtrans()).transformed(trans)
        found[(round(box.left, 3), round(box.bottom, 3), round(box.right, 3))] = box
    return [found[key] for key in sorted(found)]


def via_fill(via, x1, y1, x2, y2, size=0.19, space=0.22, margin=0.06):
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    if nx > 3 and ny > 3 and space < 0.29:
        return via_fill(via, x1, y1, x2, y2, size, 0.29, margin)
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def stack(x1, y1, x2, y2, lower="Metal1", upper="Metal2"):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    return min(via_fill(VIAS[index], x1, y1, x2, y2) for index in range(first, last)) if last > first else 0


def pad(x, y, lower="Metal1", upper="Metal2", half=0.2):
    return stack(x - half, y - half, x + half, y + half, lower, upper)


def top_plate_stack(x, y):
    place("via_stack", x, y, b_layer="Metal3", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)


def label(name, metal, x1, y1, x2, y2):
    pin = layout.layer(*PIN_LAYERS[metal])
    box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(pin).insert(box)
    top.shapes(pin).insert(pya.DText(name, pya.DTrans(box.center().to_v())))


def em(what, current, vias=None, metal=None, width=None, contacts=None):
    # the drawn via or contact count, or the line width, against the kit's limit at this current
    if vias is not None or contacts is not None:
        limit = vias * VIA_MA if vias is not None else contacts * CONT_MA
        kind = f"{vias} vias" if vias is not None else f"{contacts} contacts"
        em_rows.append(f"{what}: {current:.2f} mA, {kind}, {limit:.2f} mA")
    else:
        narrow, narrow_ma = NARROW_MA[metal]
        limit = narrow_ma if width <= narrow else width * WIDE_MA[metal]
        em_rows.append(f"{what}: {current:.2f} mA, {metal} {width:.2f} um, {limit:.2f} mA")
    assert current <= limit, em_rows[-1]


def width(spec):
    # active width of a kit MOS: strips 0.3 um, one gate length and 0.38 um per finger
    return 0.3 + spec["ng"] * (spec["l"] + 0.38)


def lateral(feeds):
    # largest current along a bar fed at (x, mA) points, positive in and negative out
    at = {}
    for x, current in feeds:
        at[round(x, 2)] = at.get(round(x, 2), 0.0) + current
    total, worst = 0.0, 0.0
    for x in sorted(at):
        total += at[x]
        worst = max(worst, abs(total))
    return worst


def mos(spec, x, y):
    placed = place(spec["kind"], x, y, w=f"{spec['w']}u", l=f"{spec['l']}u", ng=spec["ng"])
    finger = spec["w"] / spec["ng"]
    active = max(boxes(placed, "Activ"), key=lambda b: b.area())
    strips = [b for b in boxes(placed, "Metal1") if abs(b.height() - finger) < 1e-3]
    gates = boxes(placed, "GatPoly")
    assert len(strips) == spec["ng"] + 1 and len(gates) == spec["ng"], (len(strips), len(gates))
    contacts = sum(1 for b in boxes(placed, "Cont") if strips[0].contains(b.center()))
    # sources on the outer strips and drains inside, as the schematic's ad and as assume
    return dict(active=active, sources=strips[0::2], drains=strips[1::2], gates=gates, cont=contacts,
                instance=placed[2])


def trim(dev, side, contacts):
    # Drain metal and contacts only at the end of each drain that meets its bar, with the
    # given number of contacts. Drawn full length, the drain strips faced the source strips
    # and gates along every finger.
    dev["instance"].flatten()
    edge = dev["active"].top if side == "top" else dev["active"].bottom
    cont = layer("Cont")
    for index, strip in enumerate(dev["drains"]):
        for target in (layer("Metal1"), layout.layer(*PIN_LAYERS["Metal1"])):
            for shape in [s for s in top.shapes(target).each() if strip.contains(s.dbbox().center())]:
                top.shapes(target).erase(shape)
        inside = [s for s in top.shapes(cont).each() if strip.contains(s.dbbox().center())]
        inside.sort(key=lambda s: abs(s.dbbox().center().y - edge))
        for shape in inside[contacts:]:
            top.shapes(cont).erase(shape)
        far = inside[contacts - 1].dbbox()
        reach = far.bottom - 0.05 if side == "top" else far.top + 0.05
        dev["drains"][index] = rect("Metal1", strip.left, reach, strip.right, edge)
    return contacts


def extend(strips, y1, y2):
    for strip in strips:
        rect("Metal1", strip.left, min(y1, strip.bottom), strip.right, max(y2, strip.top))


def gate_strap(dev):
    # Poly bar under the device, a contact under every drain and a Metal1 strap along them:
    # every finger is contacted beside its drain. The strap sits GATE_DROP below the active.
    active, gates, drains = dev["active"], dev["gates"], dev["drains"]
    y = active.bottom - GATE_DROP
    for gate in gates:
        rect("GatPoly", gate.left, gate.bottom, gate.right, y)
    rect("GatPoly", gates[0].left, y - 0.15, gates[-1].right, y + 0.15)
    for strip in drains:
        x = strip.center().x
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return rect("Metal1", drains[0].left - 0.05, y - 0.1, drains[-1].right + 0.05, y + 0.1)


def gate_bar(dev, side):
    # Poly bar along the side where the drains are trimmed away, contacted at both ends and
    # beside every drain, with Metal2 joining the contacts over the source strips that cross
    # the bar in Metal1. Fed only at its ends, the bar gave M4 88 ohm of gate.
    active, gates = dev["active"], dev["gates"]
    sign = -1 if side == "bottom" else 1
    edge = active.bottom if side == "bottom" else active.top
    y = edge + sign * 0.32
    ends = (active.left - 0.45, active.right + 0.45)
    rect("GatPoly", ends[0], edge + sign * 0.16, ends[1], edge + sign * 0.4)
    for x in list(ends) + [strip.center().x for strip in dev["drains"]]:
        rect("GatPoly", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", ends[0] - 0.2, y - 0.2, ends[1] + 0.2, y + 0.2)
    return [(x, y) for x in ends]


def source_bus(strips, y, metal="Metal2", height=0.4):
    # a Via1 on each strip at y, under a bus of the given height
    for strip in strips:
        x = strip.center().x
        rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return rect(metal, strips[0].center().x - 0.2, y - height / 2, strips[-1].center().x + 0.2, y + height / 2)


def resistors(spec, x, y, rot=0):
    # heads: the lower (or left) and upper (or right) terminal of each segment
    placed = [place("rppd", x + index * RES_PITCH, y, rot, w=f"{spec['w']}u", l=f"{spec['l']}u", b=0)
              for index in range(spec["segments"])]
    heads = [boxes(item, "Metal1") for item in placed]
    # the head's contact is one slot, counted as the 0.16 um contacts that would fill it
    slot = [b for b in boxes(placed[0], "Cont") if heads[0][0].contains(b.center())][0]
    contacts = int((max(slot.width(), slot.height()) + 0.18) // 0.34)
    return dict(left=x, right=x + (spec["segments"] - 1) * RES_PITCH + spec["w"],
                bottom=[h[0] for h in heads], top=[h[-1] for h in heads], cont=contacts)


def count(name, box):
    return sum(1 for s in top.shapes(layer(name)).each() if box.contains(s.dbbox().center()))


def capacitor(size, x, y):
    # MIM.g allows at most 5625 um2 in one MIM, so a larger cap is drawn as strips in
    # parallel. LVS adds their areas.
    pieces = math.ceil(size * size / MIM_MAX_AREA)
    length = size / pieces
    cells = []
    for index in range(pieces):
        y_piece = y + index * (length + CAP_GAP)
        cells.append(place("cmim", x, y_piece, w=f"{size}u", l=f"{snap(length):.3f}u"))
    mim = pya.DBox(x, y, x + size, y + pieces * length + (pieces - 1) * CAP_GAP)
    plates = [boxes(cell, "TopMetal1")[0] for cell in cells]
    bottoms = [boxes(cell, "Metal5")[0] for cell in cells]
    plate = rect("TopMetal1", plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    bottom = rect("Metal5", bottoms[0].left, bottoms[0].bottom, bottoms[-1].right, bottoms[-1].top)
    return dict(mim=mim, plate=plate, bottom=bottom)


# Decoupling capacitors
# The xr, vg2 and vbn caps share one Metal5 bottom plate on vss.
cap_xr = capacitor(C_XR, 0.6, 0.6)
x_small = cap_xr["mim"].right + CAP_GAP
cap_vbn = capacitor(C_VBN, x_small, cap_xr["mim"].top - C_VBN)
cap_vg2 = capacitor(C_VG2, x_small, cap_vbn["mim"].bottom - CAP_GAP - C_VG2)
cap_vbp = capacitor(C_VBP, x_small + 1.2, 1.6)
rect("Metal5", cap_xr["bottom"].right - 0.5, cap_vg2["bottom"].bottom,
     cap_vbn["bottom"].left + 0.5, cap_vbn["bottom"].top)

x_vbn_line = cap_vbp["bottom"].right + 1.6
x_vg2_line = x_vbn_line + 2.0
x_vbp_line = x_vg2_line + 2.0
x_vdd_line = x_vbp_line + 2.5

for cap, x_line in ((cap_vbn, x_vbn_line), (cap_vg2, x_vg2_line), (cap_vbp, x_vbp_line)):
    y_tab = cap["plate"].center().y
    rect("TopMetal1", cap["plate"].right - 2.0, y_tab - 0.82, x_line + 0.82, y_tab + 0.82)
    top_plate_stack(x_line, y_tab)
    cap["tab"] = y_tab

# vbp cap bottom plate on vdd
y_vdd_tab = cap_vbp["bottom"].bottom + 3.0
rect("Metal5", cap_vbp["bottom"].right - 1.0, y_vdd_tab - 1.0, x_vdd_line + 0.6, y_vdd_tab + 1.0)
stack(x_vdd_line - 0.5, y_vdd_tab - 0.5, x_vdd_line + 0.5, y_vdd_tab + 0.5, "Metal3", "Metal5")

# Core, rows from the vss rail up
# vss rail and M4's ptap row; M4 sources down, drains up to the in bar, then the ring
y_m4 = Y_RAIL + VSS_RAIL + 0.8
y_m4_top = y_m4 + M4["w"] / M4["ng"]
y_in = y_m4_top + 0.25
y_ring = y_in + 1.7
y_row = y_ring + RING + 2.0

# Columns inside the ring: R2 on its side, Mp2 over M2, x down to M3 under R3, the g1 and
# vy pins, M1 under R1. The 2.5 um between R3 and R1 keep vy off out.
x_r2 = X_RING + RING + 0.9 + R2["l"] + 0.61
x_mp2 = x_r2 + 1.4
x_line = x_mp2 + width(MP2) - 0.26
x_r3 = x_line + 1.6
r3_span = (R3["segments"] - 1) * RES_PITCH + R3["w"]
r1_span = (R1["segments"] - 1) * RES_PITCH + R1["w"]
x_vy = x_r3 + r3_span - 0.45
x_g1 = x_vy + 0.8
x_r1 = x_r3 + r3_span + 2.5
x_m1 = x_r1 + (r1_span - width(M1)) / 2
ring_right = x_r1 + r1_span + 0.8 + RING

# M2 and Mp2 with the x bar between, 1.23 mA; M2 centred under Mp2 puts each M2 drain under
# an Mp2 drain
m2 = mos(M2, x_mp2 + (width(MP2) - width(M2)) / 2, y_row)
mp2 = mos(MP2, x_mp2, y_row + M2["w"] / M2["ng"] + NP_GAP)
# Drains keep two contacts at their bar end in M1, M3, Mp2 and M4, whose Vds margins
# afford the few mV that the uncontacted diffusion then drops. M2 keeps all of its own:
# its margin is 9 mV at ff_cold and 85 C.
em("M2 drain contacts a strip (2 fingers)", I2 / M2["ng"] * 2, contacts=m2["cont"])
em("Mp2 drain contacts a strip (2 fingers)", I2 / MP2["ng"] * 2, contacts=trim(mp2, "bottom", 2))
y_x = (m2["active"].top + mp2["active"].bottom) / 2
extend(m2["drains"], y_x, y_x)
extend(mp2["drains"], y_x, y_x)
x_bar = rect("Metal1", mp2["drains"][0].left, y_x - 0.1, x_line + 0.1, y_x + 0.1)
feeds = [(b.center().x, I2 / len(mp2["drains"])) for b in mp2["drains"]]
feeds += [(b.center().x, -I2 / len(m2["drains"])) for b in m2["drains"]]
em("x bar, Mp2 drains along to M2 drains", lateral(feeds), metal="Metal1", width=0.2)

# M3 under the left end of R3, M1 under R1
m3 = mos(M3, x_r3, y_row)
m1 = mos(M1, x_m1, y_row)
em("M3 drain contacts a strip (2 fingers)", I3 / M3["ng"] * 2, contacts=trim(m3, "top", 2))
em("M1 drain contacts a strip (2 fingers)", I1 / M1["ng"] * 2, contacts=trim(m1, "top", 2))

# gate straps under M1, M2 and M3
g1_strap = gate_strap(m1)
vg2_strap = gate_strap(m2)
x_strap = gate_strap(m3)
y_strap = g1_strap.center().y

# x down to the M3 strap
rect("Metal1", x_line - 0.1, y_strap - 0.1, x_line + 0.1, y_x + 0.1)
rect("Metal1", x_line - 0.1, y_strap - 0.1, x_strap.left, y_strap + 0.1)

# in: Via1 on each M1 and M2 source, buses and drops to the in bar (M1 1.37 mA, M2 1.23 mA)
y_bus = y_row + 0.45
m1_bus = source_bus(m1["sources"], y_bus)
m2_bus = source_bus(m2["sources"], y_bus)
em("M1 source strips (2 fingers)", I1 / M1["ng"] * 2, vias=1)
em("M2 source strips (2 fingers)", I2 / M2["ng"] * 2, vias=1)
em("M1 source bus to its drop", I1 / 2, metal="Metal2", width=0.4)
em("M2 source bus to its drop", I2 / 2, metal="Metal2", width=0.4)
in_drops = [bus.center().x for bus in (m1_bus, m2_bus)]
for x, bus in zip(in_drops, (m1_bus, m2_bus)):
    rect("Metal2", x - BUS / 2, y_in, x + BUS / 2, bus.top)
em("M1 in drop", I1, metal="Metal2", width=BUS)
em("M2 in drop", I2, metal="Metal2", width=BUS)

# M4, 2.24 mA in one row, sources down to the rail, drains up to the in bar
m4 = mos(M4, (X_RING + ring_right) / 2 - width(M4) / 2, y_m4)
em("M4 drain contacts a strip (2 fingers)", I4 / M4["ng"] * 2, contacts=trim(m4, "top", 2))
extend(m4["drains"], y_in, y_in + 0.5)
in_m1 = rect("Metal1", m4["drains"][0].left, y_in, m4["drains"][-1].right, y_in + 0.5)
# At most M4's current plus the pin's, which M1 and M2 then carry, flows along the bar.
in_bar = rect("Metal2", in_m1.left, y_in - 0.2, in_m1.right, y_in + 1.4)
n_in = via_fill("Via1", in_m1.left, in_m1.bottom, in_m1.right, in_m1.top)
em("in bar, M4 and the pin from M1 and M2", I4 + I_PIN, metal="Metal2", width=in_bar.height())
em("in bar Via1 into M4 drains", I4, vias=n_in)
label("in", "Metal2", in_bar.left, in_bar.bottom, in_bar.left + 1.0, in_bar.top)
assert in_bar.left < min(in_drops) and max(in_drops) < in_bar.right

# vss rail over M4's ptap row, 3.46 mA at the pin
rail_left, rail_right = X_RING, ring_right + 12.0
rect("Metal1", rail_left, Y_RAIL, rail_right, Y_RAIL + 1.0)
rect("Metal2", rail_left, Y_RAIL, rail_right, Y_RAIL + VSS_RAIL)
via_fill("Via1", rail_left, Y_RAIL, rail_right, Y_RAIL + 1.0)
em("vss Via1 from the M4 source strips", I4, vias=count("Via1", pya.DBox(m4["active"].left, Y_RAIL, m4["active"].right, Y_RAIL + 1.0)))
em("M4 source contacts a strip (2 fingers)", I4 / M4["ng"] * 2, contacts=m4["cont"])
place("ptap1", rail_left + 0.5, Y_RAIL + 0.2, w=f"{snap(rail_right - rail_left - 1.0):.3f}u", l="0.6u")
extend(m4["sources"], Y_RAIL + 0.5, Y_RAIL + 0.5)
em("vss rail, M3 and M4 to the pin", I3 + I4, metal="Metal2", width=VSS_RAIL)
label("vss", "Metal2", rail_left, Y_RAIL, rail_left + 1.0, Y_RAIL + VSS_RAIL)

# M4 gate, its bar's ends joined in Metal4 over the source strips as well
ends = gate_bar(m4, "bottom")
for x, y in ends:
    pad(x, y, "Metal1", "Metal4", 0.2)
y_vbn = ends[0][1]
rect("Metal4", ends[0][0] - 0.2, y_vbn - 0.2, x_vbn_line + 0.25, y_vbn + 0.2)
pad(x_vbn_line, y_vbn, "Metal3", "Metal4", 0.25)
rect("Metal3", x_vbn_line - LINE / 2, cap_vbn["tab"], x_vbn_line + LINE / 2, y_vbn + 0.25)
label("vbn", "Metal3", x_vbn_line - LINE / 2, y_vbn - 3.0, x_vbn_line + LINE / 2, y_vbn - 2.0)

# M3 source to the vss rail, 1.23 mA: Via1 on each source, a Metal2 bus, Via2 and Metal3
m3_bus = source_bus(m3["sources"], y_bus)
em("M3 source strips (2 fingers)", I3 / M3["ng"] * 2, vias=1)
em("M3 source contacts a strip (2 fingers)", I3 / M3["ng"] * 2, contacts=m3["cont"])
em("M3 source bus to its drop", I3 / 2, metal="Metal2", width=0.4)
x_m3_vss = m3_bus.center().x
n_top = stack(x_m3_vss - 0.5, y_bus - 0.4, x_m3_vss + 0.5, y_bus + 0.4, "Metal2", "Metal3")
rect("Metal3", x_m3_vss - 0.5, Y_RAIL, x_m3_vss + 0.5, y_bus + 0.4)
n_rail = stack(x_m3_vss - 0.5, Y_RAIL + 0.1, x_m3_vss + 0.5, Y_RAIL + VSS_RAIL - 0.1, "Metal2", "Metal3")
em("M3 source Via2 at M3", I3, vias=n_top)
em("M3 source Metal3 drop", I3, metal="Metal3", width=1.0)
em("M3 source Via2 at the rail", I3, vias=n_rail)

# R3 over M3, R1 over M1, tops aligned under the vdd rail
# An rppd's pSD reaches 0.61 um below its body and must stay 0.3 um from the gates below.
y_top = y_row + 1.09 + max(M1["w"] / M1["ng"] + R1["l"], M3["w"] / M3["ng"] + R3["l"])
r3 = resistors(R3, x_r3, y_top - R3["l"])
r1 = resistors(R1, x_r1, y_top - R1["l"])

# vy: M3 drains up to the R3 bar, 1.23 mA, which carries the outer segments' current to M3
vy_bar = rect("Metal1", r3["left"] + 0.02, r3["bottom"][0].top - VY_BAR, r3["right"] - 0.02, r3["bottom"][0].top)
extend(m3["drains"], vy_bar.bottom, vy_bar.bottom)
em("M3 drain strips (2 fingers)", I3 / M3["ng"] * 2, metal="Metal1", width=0.16)
feeds = [(b.center().x, I3 / R3["segments"]) for b in r3["bottom"]]
feeds += [(b.center().x, -I3 / len(m3["drains"])) for b in m3["drains"]]
em("vy bar, R3 segments along to M3", lateral(feeds), metal="Metal1", width=VY_BAR)

# out: M1 drains straight up to the R1 bar, 1.37 mA
out_bar = rect("Metal1", r1["left"] + 0.02, r1["bottom"][0].bottom, r1["right"] - 0.02, r1["bottom"][0].top)
extend(m1["drains"], out_bar.bottom, out_bar.bottom)
em("M1 drain strips (2 fingers)", I1 / M1["ng"] * 2, metal="Metal1", width=0.16)
feeds = [(b.center().x, I1 / R1["segments"]) for b in r1["bottom"]]
feeds += [(b.center().x, -I1 / len(m1["drains"])) for b in m1["drains"]]
em("out bar, R1 segments along to M1", lateral(feeds), metal="Metal1", width=0.3)
x_out = out_bar.right - 0.3
pad(x_out, out_bar.center().y, "Metal1", "Metal2", 0.2)
label("out", "Metal2", x_out - 0.2, out_bar.center().y - 0.2, x_out + 0.2, out_bar.center().y + 0.2)

# g1 and vy side by side, left of M1
rect("Metal1", x_g1 - 0.2, y_strap - 0.1, g1_strap.left, y_strap + 0.1)
pad(x_g1, y_strap, "Metal1", "Metal3", 0.2)
label("g1", "Metal3", x_g1 - 0.2, y_strap - 0.2, x_g1 + 0.2, y_strap + 0.2)
y_vy = vy_bar.top - 0.2
pad(x_vy, y_vy, "Metal1", "Metal3", 0.2)
rect("Metal3", x_vy - 0.2, y_strap - 0.2, x_vy + 0.2, y_vy)
label("vy", "Metal3", x_vy - 0.2, y_strap - 0.2, x_vy + 0.2, y_strap + 0.2)

# Mp2 gate, the vdd comb over it
ends = gate_bar(mp2, "top")
for x, y in ends:
    pad(x, y, "Metal1", "Metal3", 0.2)
y_vbp = ends[0][1]
rect("Metal3", ends[0][0] - 0.2, y_vbp - 0.2, ends[1][0] + 0.2, y_vbp + 0.2)
y_plate = mp2["active"].top + 0.7  # clear of the Metal1 of the gate contacts beside the drains
extend(mp2["sources"], y_plate, y_plate)
y_ntap = mp2["active"].top + 1.0
place("ntap1", mp2["active"].left + 1.0, y_ntap, w=f"{snap(mp2['active'].width() - 2.0):.3f}u", l="1u")
rect("NWell", mp2["active"].left - 0.31, mp2["active"].bottom - 0.31, mp2["active"].right + 0.31, y_ntap + 1.24)

# vdd rail over the resistor tops and the Mp2 plate, 3.83 mA at the pin
rail_bottom = r1["top"][0].bottom
rail_top = rail_bottom + VDD_RAIL
vdd_m1 = rect("Metal1", x_mp2 - 0.6, rail_bottom, ring_right - RING - 0.5, rail_top)
rect("Metal1", mp2["sources"][0].left, y_plate, mp2["sources"][-1].right, rail_top)
rect("Metal2", X_RING - 1.0, rail_bottom, x_vdd_line + 0.5, rail_top)
via_fill("Via1", vdd_m1.left, rail_bottom, vdd_m1.right, rail_top)
em("vdd rail, R1, R3 and Mp2 from the pin", I1 + I2 + I3, metal="Metal2", width=VDD_RAIL)
for what, current, left, right in (("Mp2", I2, mp2["sources"][0].left, mp2["sources"][-1].right),
                                   ("R3", I3, r3["left"], r3["right"]), ("R1", I1, r1["left"], r1["right"])):
    em(f"vdd Via1 over {what}", current, vias=count("Via1", pya.DBox(left, rail_bottom, right, rail_top)))
em("R1 head contacts", I1 / R1["segments"], contacts=r1["cont"])
em("R3 head contacts", I3 / R3["segments"], contacts=r3["cont"])
label("vdd", "Metal2", X_RING - 1.0, rail_bottom, X_RING, rail_top)
pad(x_vdd_line, rail_bottom + 0.5, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vdd_line - LINE / 2, y_vdd_tab, x_vdd_line + LINE / 2, rail_bottom + 0.75)

# vbp from the Mp2 gate along the vdd rail, to which its cap returns, and out to the cap
y_vbp_line = (rail_bottom + rail_top) / 2
x = ends[0][0]
rect("Metal3", x - LINE / 2, y_vbp, x + LINE / 2, y_vbp_line + LINE / 2)
rect("Metal3", x - LINE / 2, y_vbp_line - LINE / 2, x_vbp_line + LINE / 2, y_vbp_line + LINE / 2)
rect("Metal3", x_vbp_line - LINE / 2, cap_vbp["tab"], x_vbp_line + LINE / 2, y_vbp_line + LINE / 2)
label("vbp", "Metal3", x_vbp_line - LINE / 2, y_vbp_line - 2.0, x_vbp_line + LINE / 2, y_vbp_line - 1.0)

# vg2 from the M2 strap under the rail to its cap
x_vg2 = x_mp2 + 0.3
rect("Metal1", x_vg2 - 0.2, y_strap - 0.1, vg2_strap.left, y_strap + 0.1)
pad(x_vg2, y_strap, "Metal1", "Metal3", 0.2)
y_vg2 = cap_xr["bottom"].top + 2.6
rect("Metal3", x_vg2 - LINE / 2, y_vg2 - 0.25, x_vg2 + LINE / 2, y_strap)
pad(x_vg2, y_vg2, "Metal2", "Metal3", 0.25)
rect("Metal2", x_vg2 - 0.25, y_vg2 - 0.25, x_vg2_line + 0.25, y_vg2 + 0.25)
pad(x_vg2_line, y_vg2, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vg2_line - LINE / 2, cap_vg2["tab"], x_vg2_line + LINE / 2, y_vg2 + 0.25)
label("vg2", "Metal3", x_vg2_line - LINE / 2, y_vg2 - 3.0, x_vg2_line + LINE / 2, y_vg2 - 2.0)

# R2 on its side, from the x bar out to xr, and xr down to the big cap
r2 = resistors(R2, x_r2, y_x - R2["w"] / 2, rot=1)
xr_head, x_head = r2["bottom"][0], r2["top"][0]
rect("Metal1", x_head.left, y_x - 0.1, x_bar.left, y_x + 0.1)
x_xr = xr_head.center().x
y_xr_stack = cap_xr["bottom"].top + 1.4
pad(x_xr, y_x, "Metal1", "Metal3", 0.2)
rect("Metal3", x_xr - LINE / 2, y_xr_stack, x_xr + LINE / 2, y_x)
rect("TopMetal1", x_xr - 0.82, cap_xr["plate"].top - 2.0, x_xr + 0.82, y_xr_stack + 0.82)
top_plate_stack(x_xr, y_xr_stack)
label("xr", "Metal3", x_xr - LINE / 2, y_xr_stack + 1.5, x_xr + LINE / 2, y_xr_stack + 2.5)

# ptap guard ring around M1 to M3, tied down to the vss rail at both sides
ring = pya.DBox(X_RING, y_ring, ring_right, rail_top + 0.4 + RING)
for x1, y1, x2, y2 in ((ring.left, ring.bottom, ring.right, ring.bottom + RING),
                       (ring.left, ring.top - RING, ring.right, ring.top),
                       (ring.left, ring.bottom, ring.left + RING, ring.top),
                       (ring.right - RING, ring.bottom, ring.right, ring.top)):
    rect("Activ", x1, y1, x2, y2)
    rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect("Metal1", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1 if horizontal else y2 - y1) - 2 * RING
    n = int((length + 0.18) // 0.34)
    for index in range(n):
        offset = RING + (length - n * 0.34 + 0.18) / 2 + index * 0.34 + 0.08
        cx = x1 + offset if horizontal else (x1 + x2) / 2
        cy = (y1 + y2) / 2 if horizontal else y1 + offset
        rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
for x in (ring.left, ring.right - RING):
    rect("Metal1", x + 0.07, Y_RAIL + 0.5, x + RING - 0.07, ring.bottom + RING)

# vss from the rail down to the shared bottom plate, clear of the Metal3 drops
for x_tab in (x_r1 - 3.0, ring_right - 5.0, ring_right + 10.0):
    rect("Metal5", x_tab - 1.5, cap_xr["bottom"].top - 1.0, x_tab + 1.5, Y_RAIL + 1.0)
    stack(x_tab - 1.4, Y_RAIL + 0.1, x_tab + 1.4, Y_RAIL + 1.0, "Metal2", "Metal5")

for row in em_rows:
    print(row)

# Gate resistance, which the capacitance-only extraction leaves out
# Salicided GatPoly is taken at 7 ohm a square. Every finger is contacted at one end, beside
# its drain, which acts as a third of its resistance. gm at ff, 0 C, 1.32 V, from the
# schematic operating point at 0.5 mA.
POLY_OHM_SQ = 7.0
GM_FF_MS = {"M1": 11.6, "M2": 8.8, "M3": 6.9, "M4": 27.6, "Mp2": 8.0}
for name, spec in (("M1", M1), ("M2", M2), ("M3", M3), ("M4", M4), ("Mp2", MP2)):
    finger = spec["w"] / spec["ng"]
    r_gate = POLY_OHM_SQ * finger / spec["l"] / 3 / spec["ng"]
    print(f"{name} gate: {spec['ng']} fingers of {finger:.2f} um, each contacted at one end, "
          f"{r_gate:.1f} ohm, gm Rg {GM_FF_MS[name] * 1e-3 * r_gate:.2f} at ff_cold")

layout.write(gds)
bbox = top.dbbox()
print("cgff_core: %.2f x %.2f um" % (bbox.width(), bbox.height()))

# Picture
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 760, 700)
