import sys

import klayout.db as db

# sizes in um
T_W, T_L = 7.0, 8.5
S_W, S_L, S_FINGERS = 2.0, 1.0, 4
CAP_SIDE = 4.4
SD = 0.6
PITCH_X, PITCH_Y = 10.6, T_W + 7.0

# placement, one letter a cell: main (m), replica a (a), replica b (b), dummy (d)
# row 1 holds the letters of row 0 in reverse order. Every array then has four cells in each
# row and its centroid at the array centre, and a linear gradient moves the three arrays alike.
# The cells are translated copies and are never mirrored.
ROWS = ["dmabmabmabmabd", "dbambambambamd"]
GROUPS = [0, 4]

# horizontal bands, from the row origin
RAIL_VSS = (-1.1, -0.55)
RAIL_VDD = (T_W + 4.3, T_W + 4.9)
BUS = {"vc": (1.0, 1.5), "vca": (2.2, 2.7), "vcb": (3.4, 3.9)}
S_Y0 = T_W + 1.3
BAR_Y = (T_W + 3.5, T_W + 3.91)
U_PAD_Y = T_W + 2.3

# vertical connectors left of the rows
CONNECTOR_X = {"vss": -1.6, "vdd": -2.8, "vc": -4.0, "vca": -5.2, "vcb": -6.4}
CONNECTOR_W = 0.6

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
PINS = {"met1": (68, 16), "met2": (69, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
ARRAYS = {"m": ("u", "vc"), "a": ("ua", "vca"), "b": ("ub", "vcb")}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wta_array")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def cuts(layer, x0, y0, x1, y1, space=None):
    size, minimum = CUTS[layer]
    space = space or minimum

    def places(low, high):
        count = int((high - low - size) // (size + space) + 1e-9) + 1
        span = count * size + (count - 1) * space
        start = nm(low) + (nm(high - low - span) // 2) // 5 * 5
        return [start + i * nm(size + space) for i in range(count)]

    for x in places(x0, x1):
        for y in places(y0, y1):
            top.shapes(index[layer]).insert(db.Box(x, y, x + nm(size), y + nm(size)))


def label(layer, text, x0, y0, x1, y1):
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    centre = db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))
    top.shapes(pin).insert(db.Text(text, centre))
    top.shapes(layout.layer(*TEXTS[layer])).insert(db.Text(text, centre))


def cell(ox, oy, kind, u_net, c_net):
    def r(layer, x0, y0, x1, y1):
        rect(layer, ox + x0, oy + y0, ox + x1, oy + y1)

    def c(layer, x0, y0, x1, y1, space=None):
        cuts(layer, ox + x0, oy + y0, ox + x1, oy + y1, space)

    dummy = kind == "d"
    t_x1 = 2 * SD + T_L
    t_drain = t_x1 - SD / 2

    # t, gate contacted above the diffusion
    r("diff", 0, 0, t_x1, T_W)
    r("poly", SD, -0.2, SD + T_L, T_W + 0.5)
    for x in (SD / 2, t_drain):
        c("licon", x - 0.085, 0.15, x + 0.085, T_W - 0.15)
    c("licon", SD + 0.2, T_W + 0.25, SD + T_L - 0.2, T_W + 0.42)
    r("npc", SD + 0.1, T_W + 0.15, SD + T_L - 0.1, T_W + 0.52)
    r("li", SD / 2 - 0.17, RAIL_VSS[0] + 0.11, SD / 2 + 0.17, T_W + (0.5 if dummy else -0.07))
    r("li", t_drain - 0.17, RAIL_VSS[0] + 0.11 if dummy else 0.07, t_drain + 0.17, BAR_Y[1] - 0.04)
    r("li", SD / 2 - 0.17 if dummy else SD + 0.1, T_W + 0.17, SD + T_L - 0.1, T_W + 0.5)

    # t*, fingers joined by a poly bar above
    s_x0 = (t_x1 - (S_FINGERS + 1) * SD - S_FINGERS * S_L) / 2
    s_y1 = S_Y0 + S_W
    r("diff", s_x0, S_Y0, s_x0 + (S_FINGERS + 1) * SD + S_FINGERS * S_L, s_y1)
    gates = [s_x0 + SD + i * (SD + S_L) for i in range(S_FINGERS)]
    for x in gates:
        r("poly", x, S_Y0 - 0.2, x + S_L, BAR_Y[1])
    r("poly", gates[0], BAR_Y[0], gates[-1] + S_L, BAR_Y[1])
    c("licon", gates[0] + 0.1, BAR_Y[0] + 0.12, gates[-1] + S_L - 0.1, BAR_Y[1] - 0.12)
    r("npc", gates[0], BAR_Y[0] + 0.02, gates[-1] + S_L, BAR_Y[1] - 0.02)
    r("li", gates[0], BAR_Y[0] + 0.04, t_drain + 0.17, BAR_Y[1] - 0.04)
    for j in range(S_FINGERS + 1):
        x = s_x0 + SD / 2 + j * (SD + S_L)
        c("licon", x - 0.085, S_Y0 + 0.15, x + 0.085, s_y1 - 0.15)
        if j % 2:
            r("li", x - 0.17, T_W + 0.17, x + 0.17, s_y1 - 0.07)
        else:
            r("li", x - 0.17, S_Y0 + 0.07, x + 0.17, s_y1 - 0.07)
            c("mcon", x - 0.085, S_Y0 + 0.15, x + 0.085, s_y1 - 0.15)
            r("met1", x - 0.17, S_Y0 + 0.07, x + 0.17, T_W + 3.95 if dummy else RAIL_VDD[1])

    # u node contact on the drain strap
    c("mcon", t_drain - 0.085, U_PAD_Y - 0.085, t_drain + 0.085, U_PAD_Y + 0.085)

    # a dummy ties every node to vss, so lvs drops it
    if dummy:
        r("met1", t_drain - 0.3, U_PAD_Y - 0.3, t_drain + 0.3, T_W + 3.95)
        r("met1", s_x0 + SD / 2 - 0.17, T_W + 3.6, t_drain + 0.3, T_W + 3.95)
        return
    for layer in ("met1", "met2", "met4"):
        r(layer, t_drain - 0.3, U_PAD_Y - 0.3, t_drain + 0.3, U_PAD_Y + 0.3)
    r("met3", t_drain - 0.35, U_PAD_Y - 0.35, t_drain + 0.35, U_PAD_Y + 0.35)
    for layer in ("via1", "via2", "via3"):
        c(layer, t_drain - 0.15, U_PAD_Y - 0.15, t_drain + 0.15, U_PAD_Y + 0.15)
    label("met1", u_net, ox + t_drain - 0.3, oy + U_PAD_Y - 0.3, ox + t_drain + 0.3, oy + U_PAD_Y + 0.3)

    # common node down to its bus
    x = t_x1 / 2
    bus = BUS[c_net]
    c("mcon", x - 0.085, T_W + 0.25, x + 0.085, T_W + 0.42)
    r("met1", x - 0.17, bus[0], x + 0.17, T_W + 0.51)
    c("via1", x - 0.1, bus[0] + 0.1, x + 0.1, bus[1] - 0.1)

    # mim above t, bottom plate down to the vss rail
    cap_x0 = (t_x1 - CAP_SIDE) / 2
    cap_y1 = T_W - 1.0
    cap_y0 = cap_y1 - CAP_SIDE
    r("capm", cap_x0, cap_y0, cap_x0 + CAP_SIDE, cap_y1)
    r("met3", cap_x0 - 0.2, RAIL_VSS[0], cap_x0 + CAP_SIDE + 0.2, cap_y1 + 0.2)
    c("via2", cap_x0, RAIL_VSS[0] + 0.1, cap_x0 + CAP_SIDE, RAIL_VSS[1] - 0.1)
    c("via3", cap_x0 + 0.4, cap_y0 + 0.4, cap_x0 + CAP_SIDE - 0.4, cap_y1 - 0.4)
    r("met4", cap_x0 + 0.2, cap_y0 + 0.2, cap_x0 + CAP_SIDE - 0.2, cap_y1 - 0.2)
    r("met4", cap_x0 + CAP_SIDE - 0.8, cap_y1 - 0.8, t_drain + 0.3, cap_y1 - 0.2)
    r("met4", t_drain - 0.3, cap_y1 - 0.8, t_drain + 0.3, U_PAD_Y + 0.3)


def vss_band(oy, x_end):
    rect("tap", 0, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    rect("psdm", -0.125, oy + RAIL_VSS[0] - 0.125, x_end + 0.125, oy + RAIL_VSS[1] + 0.125)
    cuts("licon", 0.1, oy - 0.91, x_end - 0.1, oy - 0.74)
    rect("li", 0, oy + RAIL_VSS[0] + 0.11, x_end, oy + RAIL_VSS[1] - 0.11)
    cuts("mcon", 0.1, oy - 0.91, x_end - 0.1, oy - 0.74, space=0.5)
    rect("met1", 0, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    cuts("via1", 0.1, oy - 0.9, x_end - 0.1, oy - 0.75, space=0.5)
    rect("met2", CONNECTOR_X["vss"] - CONNECTOR_W / 2, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    x = CONNECTOR_X["vss"]
    cuts("via2", x - 0.1, oy + RAIL_VSS[0] + 0.1, x + 0.1, oy + RAIL_VSS[1] - 0.1)


t_x1 = 2 * SD + T_L
for row, (pattern, group) in enumerate(zip(ROWS, GROUPS)):
    oy = row * PITCH_Y
    x_end = (len(pattern) - 1) * PITCH_X + t_x1
    active = [i for i, kind in enumerate(pattern) if kind != "d"]
    counts = {"m": 0, "a": 0, "b": 0}
    for i, kind in enumerate(pattern):
        u_net, c_net = "", "vss"
        if kind in ARRAYS:
            prefix, c_net = ARRAYS[kind]
            u_net = f"{prefix}{group + counts[kind]}"
            counts[kind] += 1
        cell(i * PITCH_X, oy, kind, u_net, c_net)
    vss_band(oy, x_end)
    rect("nsdm", -0.125, oy - 0.125, x_end + 0.125, oy + S_Y0 + S_W + 0.125)

    # vdd rail and common-node buses
    rect("met1", CONNECTOR_X["vdd"] - CONNECTOR_W / 2, oy + RAIL_VDD[0], x_end, oy + RAIL_VDD[1])
    for net, band in BUS.items():
        rect("met2", CONNECTOR_X[net] - CONNECTOR_W / 2, oy + band[0], active[-1] * PITCH_X + t_x1 / 2 + 0.3, oy + band[1])

    # drops to the connectors
    for net, band in [("vdd", RAIL_VDD)] + list(BUS.items()):
        x = CONNECTOR_X[net]
        cuts("via2", x - 0.1, oy + band[0] + 0.1, x + 0.1, oy + band[1] - 0.1)
    x = CONNECTOR_X["vdd"]
    cuts("via1", x - 0.1, oy + RAIL_VDD[0] + 0.1, x + 0.1, oy + RAIL_VDD[1] - 0.1)
    rect("met2", x - CONNECTOR_W / 2, oy + RAIL_VDD[0], x + CONNECTOR_W / 2, oy + RAIL_VDD[1])

# a third tap row above the top t* devices, for latch-up spacing
vss_band(len(ROWS) * PITCH_Y, x_end)

# connectors join the rows
for net, x in CONNECTOR_X.items():
    band = {"vss": RAIL_VSS, "vdd": RAIL_VDD}.get(net, BUS.get(net))
    rows = len(ROWS) if net == "vss" else len(ROWS) - 1
    rect("met3", x - CONNECTOR_W / 2, band[0], x + CONNECTOR_W / 2, rows * PITCH_Y + band[1])

# ports of the shared nets, on row 0
label("met1", "vss", 1.0, RAIL_VSS[0], 2.0, RAIL_VSS[1])
label("met1", "vdd", 1.0, RAIL_VDD[0], 2.0, RAIL_VDD[1])
for net, band in BUS.items():
    label("met2", net, 1.0, band[0], 2.0, band[1])

layout.write(sys.argv[1])
