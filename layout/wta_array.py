import math
import pathlib
import sys

from canvas import Canvas, nm

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from netlists import (CASCODE_SIZE, DIODE_FINGERS, DIODE_SIZE, MAIN_CAP, REPLICA_CAP, STAR_SIZE, STAR_UNITS,
                      T_SIZE)

# sizes in um, (w, l) from the netlist generator
T_W, T_L = T_SIZE
K_W, K_L = CASCODE_SIZE
S_W, S_L = STAR_SIZE
D_W, D_L = DIODE_SIZE
CAPS = {"m": MAIN_CAP, "a": REPLICA_CAP, "b": REPLICA_CAP}
SD = 0.6

# placement, one letter a cell: main (m), replica a (a), replica b (b), dark sense (k), dummy (d)
# row 1 holds the letters of row 0 in reverse order. Every array then has four cells in each
# row and its centroid at the array centre, and a linear gradient moves the three arrays alike.
# The cells are translated copies and are never mirrored.
# The dark sense is a main cell's T and cascode, without T* or capacitor, outside the pattern at the end of
# row 0 with a dummy beyond it. Its trip lies a factor of two from any lit winner, so it needs no matching.
ROWS = ["dmabmabmabmabkd", "dbambambambamdd"]
GROUPS = [0, 4]

# horizontal bands, from the row origin
RAIL_VSS = (-1.1, -0.55)
BUS = {"vc": (1.0, 1.5), "vca": (2.2, 2.7), "vcb": (3.4, 3.9), "vcn": (4.6, 5.1)}
S_Y0 = T_W + 1.3
S_Y1 = S_Y0 + S_W
BAR_Y = (S_Y1 + 0.2, S_Y1 + 0.61)
RAIL_VDD = (BAR_Y[1] + 0.39, BAR_Y[1] + 0.99)
U_PAD_Y = S_Y0 + S_W / 2
DUMMY_TIE = (BAR_Y[0] + 0.1, BAR_Y[1] + 0.04)

# columns of a cell: t, its drain x (contacted in dummies only), the cascode k and u, with t* centred on t
T_X1 = 2 * SD + T_L
X_COL = T_X1 - SD / 2
K_G0 = T_X1 + 0.3
K_X1 = K_G0 + K_L + SD
U_X = K_X1 - SD / 2
S_X0 = (T_X1 - (STAR_UNITS + 1) * SD - STAR_UNITS * S_L) / 2
CELL_X = (min(0, S_X0), max(K_X1, T_X1 - S_X0))

# a mim's bottom plate keeps 1.2 um from the u pad's metal 3, in its own cell and the next
CAP_X0 = {kind: min((T_X1 - side) / 2, U_X - 0.35 - 1.2 - 0.14 - side) for kind, side in CAPS.items()}
PITCH_X = max(CELL_X[1] - CELL_X[0] + 0.9, U_X + 0.35 + 1.2 + 0.14 - min(CAP_X0.values()))
PITCH_X = math.ceil(10 * PITCH_X) / 10
PITCH_Y = RAIL_VDD[1] + 2.1

# damping diodes, a row of units under row 0 with its own buses
# mirrored groups give the three diodes one centroid, and every unit sits between units of its own
# shape, with dummy units at the ends
D_UNITS = 4 if DIODE_FINGERS % 4 == 0 else 2
D_FINGERS = DIODE_FINGERS // D_UNITS
D_PATTERN = "d" + "mabbam" * (D_UNITS // 2) + "d"
D_Y1 = RAIL_VSS[0] - 0.55
D_Y0 = D_Y1 - D_W
D_BAR = (D_Y0 - 0.61, D_Y0 - 0.2)
D_BUS_Y0 = D_Y0 if D_Y0 + BUS["vcb"][1] + 0.3 < D_Y1 else D_BAR[0] - BUS["vcb"][1] - 0.5
D_BUS = {net: (D_BUS_Y0 + band[0], D_BUS_Y0 + band[1]) for net, band in BUS.items() if net != "vcn"}
D_WIDTH = (D_FINGERS + 1) * SD + D_FINGERS * D_L

# vertical connectors left of the rows
CONNECTOR_X = {"vss": -1.6, "vdd": -2.8, "vc": -4.0, "vca": -5.2, "vcb": -6.4, "vcn": -7.6}
CONNECTOR_W = 0.6

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2)}
ARRAYS = {"m": ("u", "vc"), "a": ("ua", "vca"), "b": ("ub", "vcb"), "k": ("udark", "vc")}

if DIODE_FINGERS % 2:
    sys.exit(f"wta_array.py: {DIODE_FINGERS} diode fingers cannot be split into mirrored units")

canvas = Canvas("wta_array", LAYERS, CUTS)
layout, top, index = canvas.layout, canvas.top, canvas.index
rect, cuts, label = canvas.rect, canvas.cuts, canvas.label


def cell(ox, oy, kind, u_net, c_net):
    def r(layer, x0, y0, x1, y1):
        rect(layer, ox + x0, oy + y0, ox + x1, oy + y1)

    def c(layer, x0, y0, x1, y1, space=None):
        cuts(layer, ox + x0, oy + y0, ox + x1, oy + y1, space)

    dummy = kind == "d"
    sense = kind == "k"

    # t and k in one diffusion, t's gate contacted above it
    r("diff", 0, 0, T_X1, T_W)
    r("diff", T_X1 - SD, 0, K_X1, K_W)
    r("poly", SD, -0.2, SD + T_L, T_W + 0.5)
    for x, y1 in ((SD / 2, T_W), (U_X, K_W)) + (((X_COL, T_W),) if dummy else ()):
        c("licon", x - 0.085, 0.15, x + 0.085, y1 - 0.15)
    c("licon", SD + 0.2, T_W + 0.25, SD + T_L - 0.2, T_W + 0.42)
    r("npc", SD + 0.1, T_W + 0.15, SD + T_L - 0.1, T_W + 0.52)
    r("li", SD / 2 - 0.17, RAIL_VSS[0] + 0.11, SD / 2 + 0.17, T_W + (0.5 if dummy else -0.07))
    r("li", U_X - 0.17, RAIL_VSS[0] + 0.11 if dummy else 0.07, U_X + 0.17, BAR_Y[1] - 0.04)
    r("li", SD / 2 - 0.17 if dummy else SD + 0.1, T_W + 0.17, SD + T_L - 0.1, T_W + 0.5)

    # k's gate, up to the vcn bus
    x = K_G0 + K_L / 2
    y = sum(BUS["vcn"]) / 2
    r("poly", K_G0, -0.2, K_G0 + K_L, BUS["vcn"][1] + 0.1)
    c("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    r("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    r("li", x - 0.17, y - 0.165, U_X + 0.17 if dummy else x + 0.17, y + 0.165)
    if not dummy:
        c("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        r("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        c("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # t*, fingers joined by a poly bar above
    if not sense:
        star(r, c, dummy)

    # u node contact on its column
    c("mcon", U_X - 0.085, U_PAD_Y - 0.085, U_X + 0.085, U_PAD_Y + 0.085)

    # a dummy ties every node to vss, so lvs drops it
    if dummy:
        r("li", X_COL - 0.17, RAIL_VSS[0] + 0.11, X_COL + 0.17, T_W - 0.07)
        r("met1", U_X - 0.3, U_PAD_Y - 0.3, U_X + 0.3, DUMMY_TIE[1])
        r("met1", S_X0 + SD / 2 - 0.17, DUMMY_TIE[0], U_X + 0.3, DUMMY_TIE[1])
        return
    for layer in ("met1", "met2", "met4"):
        r(layer, U_X - 0.3, U_PAD_Y - 0.3, U_X + 0.3, U_PAD_Y + 0.3)
    r("met3", U_X - 0.35, U_PAD_Y - 0.35, U_X + 0.35, U_PAD_Y + 0.35)
    for layer in ("via1", "via2", "via3"):
        c(layer, U_X - 0.15, U_PAD_Y - 0.15, U_X + 0.15, U_PAD_Y + 0.15)
    label("met1", u_net, ox + U_X - 0.3, oy + U_PAD_Y - 0.3, ox + U_X + 0.3, oy + U_PAD_Y + 0.3)

    # common node down to its bus
    x = T_X1 / 2
    bus = BUS[c_net]
    c("mcon", x - 0.085, T_W + 0.25, x + 0.085, T_W + 0.42)
    r("met1", x - 0.17, bus[0], x + 0.17, T_W + 0.51)
    c("via1", x - 0.1, bus[0] + 0.1, x + 0.1, bus[1] - 0.1)
    if sense:
        return

    # mim above t, bottom plate down to the vss rail
    side = CAPS[kind]
    cap_x0, cap_y0 = CAP_X0[kind], max((T_W - side) / 2, RAIL_VSS[1] + 0.3)
    cap_x1, cap_y1 = cap_x0 + side, cap_y0 + side
    r("capm", cap_x0, cap_y0, cap_x1, cap_y1)
    r("met3", cap_x0 - 0.2, RAIL_VSS[0], cap_x1 + 0.2, cap_y1 + 0.2)
    c("via2", cap_x0, RAIL_VSS[0] + 0.1, cap_x1, RAIL_VSS[1] - 0.1)
    c("via3", cap_x0 + 0.4, cap_y0 + 0.4, cap_x1 - 0.4, cap_y1 - 0.4)
    r("met4", cap_x0 + 0.2, cap_y0 + 0.2, cap_x1 - 0.2, cap_y1 - 0.2)
    r("met4", cap_x1 - 0.8, cap_y1 - 0.8, U_X + 0.3, cap_y1 - 0.2)
    r("met4", U_X - 0.3, min(cap_y1 - 0.8, U_PAD_Y - 0.3), U_X + 0.3, max(cap_y1 - 0.2, U_PAD_Y + 0.3))


def star(r, c, dummy):
    r("diff", S_X0, S_Y0, T_X1 - S_X0, S_Y1)
    gates = [S_X0 + SD + i * (SD + S_L) for i in range(STAR_UNITS)]
    for x in gates:
        r("poly", x, S_Y0 - 0.2, x + S_L, BAR_Y[1])
    r("poly", gates[0], BAR_Y[0], gates[-1] + S_L, BAR_Y[1])
    c("licon", gates[0] + 0.1, BAR_Y[0] + 0.12, gates[-1] + S_L - 0.1, BAR_Y[1] - 0.12)
    r("npc", gates[0], BAR_Y[0] + 0.02, gates[-1] + S_L, BAR_Y[1] - 0.02)
    r("li", gates[0], BAR_Y[0] + 0.04, U_X + 0.17, BAR_Y[1] - 0.04)
    for j in range(STAR_UNITS + 1):
        x = S_X0 + SD / 2 + j * (SD + S_L)
        c("licon", x - 0.085, S_Y0 + 0.15, x + 0.085, S_Y1 - 0.15)
        if j % 2:
            r("li", x - 0.17, T_W + 0.17, x + 0.17, S_Y1 - 0.07)
        else:
            r("li", x - 0.17, S_Y0 + 0.07, x + 0.17, S_Y1 - 0.07)
            c("mcon", x - 0.085, S_Y0 + 0.15, x + 0.085, S_Y1 - 0.15)
            r("met1", x - 0.17, S_Y0 + 0.07, x + 0.17, DUMMY_TIE[1] if dummy else RAIL_VDD[1])


def diode(ox, kind, c_net):
    def r(layer, x0, y0, x1, y1):
        rect(layer, ox + x0, y0, ox + x1, y1)

    def c(layer, x0, y0, x1, y1):
        cuts(layer, ox + x0, y0, ox + x1, y1)

    dummy = kind == "d"

    # fingers as t's, gates joined by a poly bar below and tied to the drains
    r("diff", 0, D_Y0, D_WIDTH, D_Y1)
    gates = [SD + i * (SD + D_L) for i in range(D_FINGERS)]
    for x in gates:
        r("poly", x, D_BAR[0], x + D_L, D_Y1 + 0.2)
    r("poly", gates[0], D_BAR[0], gates[-1] + D_L, D_BAR[1])
    c("licon", gates[0] + 0.1, D_BAR[0] + 0.12, gates[-1] + D_L - 0.1, D_BAR[1] - 0.12)
    r("npc", gates[0], D_BAR[0] + 0.02, gates[-1] + D_L, D_BAR[1] - 0.02)
    if dummy:
        r("li", SD / 2 - 0.17, D_BAR[0] + 0.04, D_WIDTH - SD / 2 + 0.17, D_BAR[1] - 0.04)
    else:
        # an odd unit ends in a drain, whose column the bar reaches over
        end = D_WIDTH - SD / 2 + 0.17 if D_FINGERS % 2 else gates[-1] + D_L
        r("li", gates[0], D_BAR[0] + 0.04, end, D_BAR[1] - 0.04)
    for j in range(D_FINGERS + 1):
        x = SD / 2 + j * (SD + D_L)
        c("licon", x - 0.085, D_Y0 + 0.15, x + 0.085, D_Y1 - 0.15)
        if j % 2 == 0:
            r("li", x - 0.17, D_BAR[0] + 0.04 if dummy else D_Y0 + 0.07, x + 0.17, RAIL_VSS[1] - 0.11)
            continue
        r("li", x - 0.17, D_BAR[0] + 0.04, x + 0.17, D_Y1 - 0.07)
        if not dummy:
            bus = D_BUS[c_net]
            c("mcon", x - 0.085, D_Y0 + 0.15, x + 0.085, D_Y1 - 0.15)
            r("met1", x - 0.17, min(D_Y0 + 0.07, bus[0]), x + 0.17, D_Y1 - 0.07)
            c("via1", x - 0.1, bus[0] + 0.1, x + 0.1, bus[1] - 0.1)


def vss_band(oy, x_end):
    x0 = CELL_X[0]
    rect("tap", x0, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    rect("psdm", x0 - 0.125, oy + RAIL_VSS[0] - 0.125, x_end + 0.125, oy + RAIL_VSS[1] + 0.125)
    cuts("licon", x0 + 0.1, oy - 0.91, x_end - 0.1, oy - 0.74)
    rect("li", x0, oy + RAIL_VSS[0] + 0.11, x_end, oy + RAIL_VSS[1] - 0.11)
    cuts("mcon", x0 + 0.1, oy - 0.91, x_end - 0.1, oy - 0.74, space=0.5)
    rect("met1", x0, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    cuts("via1", x0 + 0.1, oy - 0.9, x_end - 0.1, oy - 0.75, space=0.5)
    rect("met2", CONNECTOR_X["vss"] - CONNECTOR_W / 2, oy + RAIL_VSS[0], x_end, oy + RAIL_VSS[1])
    x = CONNECTOR_X["vss"]
    cuts("via2", x - 0.1, oy + RAIL_VSS[0] + 0.1, x + 0.1, oy + RAIL_VSS[1] - 0.1)


x_end = (len(ROWS[0]) - 1) * PITCH_X + CELL_X[1]
for row, (pattern, group) in enumerate(zip(ROWS, GROUPS)):
    oy = row * PITCH_Y
    active = [i for i, kind in enumerate(pattern) if kind != "d"]
    counts = {"m": 0, "a": 0, "b": 0}
    for i, kind in enumerate(pattern):
        u_net, c_net = "", "vss"
        if kind == "k":
            u_net, c_net = ARRAYS[kind]
        elif kind in ARRAYS:
            prefix, c_net = ARRAYS[kind]
            u_net = f"{prefix}{group + counts[kind]}"
            counts[kind] += 1
        cell(i * PITCH_X, oy, kind, u_net, c_net)
    vss_band(oy, x_end)
    rect("nsdm", CELL_X[0] - 0.125, oy - 0.125, x_end + 0.125, oy + S_Y1 + 0.125)

    # vdd rail and buses
    rect("met1", CONNECTOR_X["vdd"] - CONNECTOR_W / 2, oy + RAIL_VDD[0], x_end, oy + RAIL_VDD[1])
    for net, band in BUS.items():
        last = max(i for i in active if net == "vcn" or ARRAYS[pattern[i]][1] == net)
        reach = last * PITCH_X + (K_G0 + K_L / 2 if net == "vcn" else T_X1 / 2) + 0.3
        rect("met2", CONNECTOR_X[net] - CONNECTOR_W / 2, oy + band[0], reach, oy + band[1])

    # drops to the connectors
    for net, band in [("vdd", RAIL_VDD)] + list(BUS.items()):
        x = CONNECTOR_X[net]
        cuts("via2", x - 0.1, oy + band[0] + 0.1, x + 0.1, oy + band[1] - 0.1)
    x = CONNECTOR_X["vdd"]
    cuts("via1", x - 0.1, oy + RAIL_VDD[0] + 0.1, x + 0.1, oy + RAIL_VDD[1] - 0.1)
    rect("met2", x - CONNECTOR_W / 2, oy + RAIL_VDD[0], x + CONNECTOR_W / 2, oy + RAIL_VDD[1])

# a third tap row above the top t* devices, for latch-up spacing
vss_band(len(ROWS) * PITCH_Y, x_end)

# diode row, centred on the pattern's columns; sources reach up to row 0's tap row
pattern_columns = [i for i, kind in enumerate(ROWS[0]) if kind in "mab"]
centre = ((pattern_columns[0] + pattern_columns[-1]) * PITCH_X + T_X1) / 2
pitch = max(PITCH_X, D_WIDTH + 1.0)
units = [centre + (n - (len(D_PATTERN) - 1) / 2) * pitch - D_WIDTH / 2 for n in range(len(D_PATTERN))]
reach = {}
for x0, kind in zip(units, D_PATTERN):
    c_net = ARRAYS[kind][1] if kind in ARRAYS else "vss"
    diode(x0, kind, c_net)
    reach[c_net] = x0 + D_WIDTH
rect("nsdm", units[0] - 0.125, D_Y0 - 0.125, units[-1] + D_WIDTH + 0.125, D_Y1 + 0.125)
for net, band in D_BUS.items():
    rect("met2", CONNECTOR_X[net] - CONNECTOR_W / 2, band[0], reach[net], band[1])
    x = CONNECTOR_X[net]
    cuts("via2", x - 0.1, band[0] + 0.1, x + 0.1, band[1] - 0.1)

# connectors join the rows
for net, x in CONNECTOR_X.items():
    band = {"vss": RAIL_VSS, "vdd": RAIL_VDD}.get(net, BUS.get(net))
    rows = len(ROWS) if net == "vss" else len(ROWS) - 1
    bottom = D_BUS[net][0] if net in D_BUS else band[0]
    rect("met3", x - CONNECTOR_W / 2, bottom, x + CONNECTOR_W / 2, rows * PITCH_Y + band[1])

# ports of the shared nets, on row 0
label("met1", "vss", 1.0, RAIL_VSS[0], 2.0, RAIL_VSS[1])
label("met1", "vdd", 1.0, RAIL_VDD[0], 2.0, RAIL_VDD[1])
for net, band in BUS.items():
    label("met2", net, 1.0, band[0], 2.0, band[1])

layout.write(sys.argv[1])
