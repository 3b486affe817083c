# cgff_core layout: klayout -zz -rd gds=OUT.gds [-rd png=OUT.png] -r layout/cgff_core.py
import math

import pya

# Device sizes, as in cells/cgff_core.sp
M1 = dict(kind="nmos", w=35.2, l=0.13, ng=16)
M2 = dict(kind="nmos", w=24.0, l=0.13, ng=12)
MP2 = dict(kind="pmos", w=40.0, l=0.13, ng=16)
M3 = dict(kind="nmos", w=12.0, l=0.13, ng=8)
M4 = dict(kind="nmos", w=192.0, l=0.26, ng=48)
R1 = dict(w=2.0, l=9.6, segments=4)
R2 = dict(w=1.0, l=4.98, segments=1)
R3 = dict(w=2.0, l=8.48, segments=4)
C_XR = 80.0
C_VG2 = 25.0
C_VBN = 25.0
C_VBP = 25.0
MIM_MAX_AREA = 5625.0

# Floorplan
RES_PITCH = 2.85
NP_GAP = 0.75
Y_RAIL = 87.0
X_M4 = 10.0
X_M2 = 14.0
CAP_GAP = 1.2
BAR = 0.5
LINE = 0.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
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


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(box)
    return box


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    return cell


def boxes(cell, name, dx, dy):
    found = []
    for item in cell.begin_shapes_rec(layer(name)):
        box = item.shape().dbbox().transformed(item.dtrans())
        found.append(box.moved(dx, dy))
    return found


def via_fill(via, x1, y1, x2, y2, size=0.19, space=0.22, margin=0.06):
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, lower="Metal1", upper="Metal2"):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        via_fill(VIAS[index], x1, y1, x2, y2)


def pad(x, y, lower="Metal1", upper="Metal2", half=0.2):
    stack(x - half, y - half, x + half, y + half, lower, upper)


def top_plate_stack(x, y):
    place("via_stack", x, y, b_layer="Metal3", t_layer="TopMetal1",
          vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)


def label(name, metal, x1, y1, x2, y2):
    pin = layout.layer(*PIN_LAYERS[metal])
    box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(pin).insert(box)
    top.shapes(pin).insert(pya.DText(name, pya.DTrans(box.center().to_v())))


def mos(spec, x, y, even_side, gate_side, gate_end, bar=BAR, reach=None):
    cell = place(spec["kind"], x, y, w=f"{spec['w']}u", l=f"{spec['l']}u", ng=spec["ng"])
    width = spec["w"] / spec["ng"]
    active = max(boxes(cell, "Activ", x, y), key=lambda b: b.area())
    strips = {}
    for box in boxes(cell, "Metal1", x, y):
        if abs(box.height() - width) < 1e-3:
            strips[round(box.left, 3)] = box
    strips = [strips[key] for key in sorted(strips)]
    gates = {round(box.left, 3): box for box in boxes(cell, "GatPoly", x, y)}
    gates = [gates[key] for key in sorted(gates)]
    assert len(strips) == spec["ng"] + 1 and len(gates) == spec["ng"], (len(strips), len(gates))

    # source and drain combs
    # With reach set, the top group runs straight up to a terminal bar drawn by the caller,
    # which keeps the sensitive drains free of a second bar.
    bars = []
    for parity in (0, 1):
        group = strips[parity::2]
        side = even_side if parity == 0 else ("top" if even_side == "bottom" else "bottom")
        if side == "bottom":
            y1, y2 = active.bottom - 0.18 - bar, active.bottom - 0.18
        elif reach is None:
            y1, y2 = active.top + 0.18, active.top + 0.18 + bar
        else:
            y1, y2 = reach - 0.3, reach
        for strip in group:
            rect("Metal1", strip.left, min(y1, strip.bottom), strip.right, max(y2, strip.top))
        if side == "top" and reach is not None:
            bars.append(pya.DBox(group[0].left, y1, group[-1].right, y2))
        else:
            bars.append(rect("Metal1", group[0].left, y1, group[-1].right, y2))

    # gate bar with one contact at its end
    if gate_side == "bottom":
        gate_y = active.bottom - 0.32
    else:
        gate_y = active.top + 0.32
    gate_x = active.left - 0.45 if gate_end == "left" else active.right + 0.45
    edge = active.bottom - 0.16 if gate_side == "bottom" else active.top + 0.16
    rect("GatPoly", min(gate_x, gates[0].left), edge,
         max(gate_x, gates[-1].right), edge - 0.24 if gate_side == "bottom" else edge + 0.24)
    rect("GatPoly", gate_x - 0.16, gate_y - 0.16, gate_x + 0.16, gate_y + 0.16)
    rect("Cont", gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    rect("Metal1", gate_x - 0.155, gate_y - 0.155, gate_x + 0.155, gate_y + 0.155)
    return dict(active=active, even=bars[0], odd=bars[1], gate=(gate_x, gate_y))


def resistors(spec, x, y):
    for index in range(spec["segments"]):
        place("rppd", x + index * RES_PITCH, y, w=f"{spec['w']}u", l=f"{spec['l']}u", b=0)
    right = x + (spec["segments"] - 1) * RES_PITCH + spec["w"]
    bottom = rect("Metal1", x + 0.02, y - 0.43, right - 0.02, y - 0.13)
    top_bar = rect("Metal1", x + 0.02, y + spec["l"] + 0.13, right - 0.02, y + spec["l"] + 0.43)
    return dict(left=x, right=right, bottom=bottom, top=top_bar)


def capacitor(size, x, y):
    # MIM.g allows at most 5625 um2 in one MIM, so a larger cap is drawn as strips in
    # parallel. LVS adds their areas.
    pieces = math.ceil(size * size / MIM_MAX_AREA)
    length = size / pieces
    cells = []
    for index in range(pieces):
        y_piece = y + index * (length + CAP_GAP)
        cell = place("cmim", x, y_piece, w=f"{size}u", l=f"{snap(length):.3f}u")
        cells.append((cell, y_piece))
    mim = pya.DBox(x, y, x + size, y + pieces * length + (pieces - 1) * CAP_GAP)
    plates = [boxes(cell, "TopMetal1", x, y_piece)[0] for cell, y_piece in cells]
    bottoms = [boxes(cell, "Metal5", x, y_piece)[0] for cell, y_piece in cells]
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

# M4, current source
y_m4 = Y_RAIL + 1.68
m4 = mos(M4, X_M4, y_m4, "bottom", "bottom", "right")

# vss rail and substrate ties
rail_left, rail_right = m4["active"].left - 1.0, m4["active"].right + 1.0
rect("Metal1", rail_left, Y_RAIL, rail_right, Y_RAIL + 1.0)
rect("Metal1", m4["even"].left, Y_RAIL + 0.5, m4["even"].right, m4["even"].bottom + 0.01)
rect("Metal2", rail_left, Y_RAIL, rail_right, Y_RAIL + 0.9)
via_fill("Via1", rail_left, Y_RAIL, rail_right, Y_RAIL + 0.9)
place("ptap1", rail_left + 0.5, Y_RAIL + 0.2, w=f"{snap(rail_right - rail_left - 1.0):.3f}u", l="0.6u")

# vss from the rail down to the shared bottom plate
for x_tab in (35.0, 50.0, 65.0):
    rect("Metal5", x_tab - 1.5, cap_xr["bottom"].top - 1.0, x_tab + 1.5, Y_RAIL + 0.9)
    stack(x_tab - 1.4, Y_RAIL + 0.02, x_tab + 1.4, Y_RAIL + 0.88, "Metal2", "Metal5")

# in bus over the M4 drains
in_bus = m4["odd"]
rect("Metal2", in_bus.left, in_bus.bottom, in_bus.right, in_bus.top)
via_fill("Via1", in_bus.left, in_bus.bottom, in_bus.right, in_bus.top)
label("in", "Metal2", in_bus.left, in_bus.bottom, in_bus.left + 1.0, in_bus.top)

# vbn from the M4 gate to its cap
gate_x, gate_y = m4["gate"]
pad(gate_x, gate_y, "Metal1", "Metal2", 0.155)
rect("Metal2", gate_x - 0.155, gate_y - 0.2, x_vbn_line + LINE / 2, gate_y + 0.2)
pad(x_vbn_line, gate_y, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vbn_line - LINE / 2, cap_vbn["tab"], x_vbn_line + LINE / 2, gate_y + 0.25)
label("vbn", "Metal3", x_vbn_line - LINE / 2, gate_y - 3.0, x_vbn_line + LINE / 2, gate_y - 2.0)

# M2 and Mp2, the x node between them
y_row = y_m4 + M4["w"] / M4["ng"] + 1.6
m2_top = y_row + M2["w"] / M2["ng"]
y_mp2 = m2_top + NP_GAP
x_bar_height = NP_GAP - 0.36
m2 = mos(M2, X_M2, y_row, "bottom", "bottom", "left", bar=x_bar_height)
mp2 = mos(MP2, X_M2, y_mp2, "top", "top", "left", bar=x_bar_height)
rect("Metal1", m2["even"].left, in_bus.top - 0.1, m2["even"].right, m2["even"].top)
x_bar = mp2["odd"]

# n-well tie over Mp2
y_ntap = mp2["active"].top + 1.0
place("ntap1", mp2["active"].left + 1.0, y_ntap, w=f"{snap(mp2['active'].width() - 2.0):.3f}u", l="1u")
rect("NWell", mp2["active"].left - 0.31, mp2["active"].bottom - 0.31, mp2["active"].right + 0.31, y_ntap + 1.24)

# R2 from x up to xr
x_r2 = X_M2 - 2.2
y_r2 = x_bar.bottom + 0.43
r2 = resistors(R2, x_r2, y_r2)
rect("Metal1", r2["bottom"].left, r2["bottom"].bottom, x_bar.left + 0.1, r2["bottom"].top)

# M3, the booster, with R3 above
x_m3 = mp2["active"].right + 1.3
y_r3 = y_row + M3["w"] / M3["ng"] + 1.1
m3 = mos(M3, x_m3, y_row, "bottom", "top", "left", reach=y_r3 - 0.13)
gate_x, gate_y = m3["gate"]
x_drop = x_bar.right - 0.6
rect("Metal1", x_drop, gate_y - 0.155, gate_x, gate_y + 0.155)
rect("Metal1", x_drop, gate_y - 0.155, x_bar.right, x_bar.top)
r3 = resistors(R3, x_m3, y_r3)

# M3 source to the vss rail
x_m3_vss = m3["even"].center().x
pad(x_m3_vss, m3["even"].center().y, "Metal1", "Metal3", 0.2)
rect("Metal3", x_m3_vss - LINE / 2, Y_RAIL + 0.05, x_m3_vss + LINE / 2, m3["even"].center().y)
pad(x_m3_vss, Y_RAIL + 0.45, "Metal2", "Metal3", 0.25)

# M1, the input device, with R1 above
x_m1 = r3["right"] + 2.6
y_r1 = y_row + M1["w"] / M1["ng"] + 1.0
m1 = mos(M1, x_m1, y_row, "bottom", "bottom", "left", reach=y_r1 - 0.13)
rect("Metal1", m1["even"].left, in_bus.top - 0.1, m1["even"].right, m1["even"].top)
x_r1 = m1["active"].center().x - ((R1["segments"] - 1) * RES_PITCH + R1["w"]) / 2
r1 = resistors(R1, x_r1, y_r1)

# out, vy and g1 ports
x_out = r1["bottom"].right - 0.4
pad(x_out, r1["bottom"].center().y, "Metal1", "Metal2", 0.2)
label("out", "Metal2", x_out - 0.2, r1["bottom"].center().y - 0.2, x_out + 0.2, r1["bottom"].center().y + 0.2)
x_vy = r3["bottom"].right - 0.4
y_vy = r3["bottom"].center().y
pad(x_vy, y_vy, "Metal1", "Metal3", 0.2)
label("vy", "Metal3", x_vy - 0.2, y_vy - 0.2, x_vy + 0.2, y_vy + 0.2)
gate_x, gate_y = m1["gate"]
pad(gate_x, gate_y, "Metal1", "Metal3", 0.2)
rect("Metal3", gate_x - 0.2, gate_y - 0.155, gate_x + 0.2, y_vy + 0.2)
label("g1", "Metal3", gate_x - 0.2, y_vy - 0.2, gate_x + 0.2, y_vy + 0.2)

# vdd rail over the resistors
rail_top = r1["top"].top + 0.8
vdd_left = x_r2 - 1.0
rect("Metal1", vdd_left, r1["top"].bottom, x_vdd_line + 0.5, rail_top)
rect("Metal2", vdd_left, r1["top"].bottom, x_vdd_line + 0.5, rail_top)
via_fill("Via1", vdd_left, r1["top"].bottom, x_vdd_line + 0.5, rail_top)
rect("Metal1", r3["left"], r3["top"].bottom, r3["right"], rail_top)
rect("Metal1", mp2["even"].left + 1.0, mp2["even"].bottom, mp2["even"].right, rail_top)
label("vdd", "Metal2", vdd_left, r1["top"].bottom, vdd_left + 1.0, rail_top)
pad(x_vdd_line, r1["top"].bottom + 0.45, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vdd_line - LINE / 2, y_vdd_tab, x_vdd_line + LINE / 2, r1["top"].bottom + 0.7)

# vbp from the Mp2 gate over the top to its cap
gate_x, gate_y = mp2["gate"]
y_vbp = rail_top + 0.6
pad(gate_x, gate_y, "Metal1", "Metal3", 0.2)
rect("Metal3", gate_x - LINE / 2, gate_y, gate_x + LINE / 2, y_vbp + 0.25)
pad(gate_x, y_vbp, "Metal2", "Metal3", 0.25)
rect("Metal2", gate_x - 0.25, y_vbp - 0.25, x_vbp_line + 0.25, y_vbp + 0.25)
pad(x_vbp_line, y_vbp, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vbp_line - LINE / 2, cap_vbp["tab"], x_vbp_line + LINE / 2, y_vbp + 0.25)
label("vbp", "Metal3", x_vbp_line - LINE / 2, y_vbp - 2.0, x_vbp_line + LINE / 2, y_vbp - 1.0)

# vg2 from the M2 gate under the rail to its cap
gate_x, gate_y = m2["gate"]
y_vg2 = cap_xr["bottom"].top + 2.6
pad(gate_x, gate_y, "Metal1", "Metal3", 0.2)
rect("Metal3", gate_x - LINE / 2, y_vg2 - 0.25, gate_x + LINE / 2, gate_y)
pad(gate_x, y_vg2, "Metal2", "Metal3", 0.25)
rect("Metal2", gate_x - 0.25, y_vg2 - 0.25, x_vg2_line + 0.25, y_vg2 + 0.25)
pad(x_vg2_line, y_vg2, "Metal2", "Metal3", 0.25)
rect("Metal3", x_vg2_line - LINE / 2, cap_vg2["tab"], x_vg2_line + LINE / 2, y_vg2 + 0.25)
label("vg2", "Metal3", x_vg2_line - LINE / 2, y_vg2 - 3.0, x_vg2_line + LINE / 2, y_vg2 - 2.0)

# xr from R2 down to the big cap
x_xr = r2["top"].center().x
y_xr_stack = cap_xr["bottom"].top + 1.4
rect("Metal1", r2["top"].left, r2["top"].bottom, r2["top"].right, r2["top"].top + 0.4)
pad(x_xr, r2["top"].top, "Metal1", "Metal3", 0.2)
rect("Metal3", x_xr - LINE / 2, y_xr_stack, x_xr + LINE / 2, r2["top"].top)
rect("TopMetal1", x_xr - 0.82, cap_xr["plate"].top - 2.0, x_xr + 0.82, y_xr_stack + 0.82)
top_plate_stack(x_xr, y_xr_stack)
label("xr", "Metal3", x_xr - LINE / 2, y_xr_stack + 1.5, x_xr + LINE / 2, y_xr_stack + 2.5)

label("vss", "Metal2", rail_left, Y_RAIL, rail_left + 1.0, Y_RAIL + 0.9)

layout.write(gds)

# Picture
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 760, 700)
