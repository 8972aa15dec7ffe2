import sys

from canvas import Canvas, nm

# sizes in um, as the replica sources' netlist has them
N_W, N_L = 5, 20
P_W, P_L, STACK = 1, 20, 4
SD = 0.6

# placement, bottom row first, one letter a unit: replica a's inputs 0 to 7 are A to H and replica b's
# are a to h, so A and a are the 10-unit inputs. Offsets are taken from the array centre. A unit at x, y
# has a unit of its own input at -x, -y, except in seven couples of 9-unit inputs: one input of a couple
# has three units whose offsets sum to zero, and the other has their images. Every input's centroid is
# then the array centre. The middle row has one unit more and sits half a pitch over, and every row
# ends in a dummy unit at each side.
ROWS = [
    "adhbDAgaBfCHAFCcGdHEeDgdGHBbc",
    "gEeGfFcfhFecCfhBbEhaAFEaDhfeC",
    "FAHCBEGAbDcgdeaaedgcDbAGEBCHAF",
    "BdfHDaEGAahDbBHgBbdGhgbFfGeDg",
    "cbChGegDeEHdFcCFAHCfBafAEchda",
]
NETS = [f"d{tag}{k}" for tag in "ab" for k in range(8)]

# unit rows: every row is a translated copy, source at the bottom on its tap band, drain on top. One
# poly plate is the gate of a whole row, and the drain tracks of the row run over it on metal 2.
GAP_X = 0.6
PITCH_X = N_W + GAP_X
DIFF_H = 2 * SD + N_L
BAND = (-1.1, -0.55)
PITCH_Y = 22.9
TRACK_PITCH, TRACK_W = 1.1, 0.4
TRACK_Y0 = SD + N_L / 2 - (len(NETS) - 1) / 2 * TRACK_PITCH
COLUMNS = max(len(row) for row in ROWS) + 2
LEFT = 0.0
RIGHT = LEFT + (COLUMNS - 1) * PITCH_X + N_W
CENTRE_X = (LEFT + RIGHT) / 2
CENTRE_Y = (len(ROWS) - 1) / 2 * PITCH_Y + SD + N_L / 2

# left of the rows: the gate strip, then one metal 3 trunk a drain net, up to its stacks
VREF_X = (LEFT - 1.3, LEFT - 0.93)
TRUNK_X0, TRUNK_PITCH, TRUNK_W = LEFT - 2.2, 1.2, 0.6
VSS_X = (RIGHT + 1.0, RIGHT + 1.6)

# turn-round lines above the rows, replica a's input k on the left and replica b's on the right:
# a tap band, the output stack and the diode stack under gates that cross both, and the gate contacts
P_GAP = 0.5
STACK_LENGTH = 2 * SD + STACK * P_L + (STACK - 1) * P_GAP
LINE_H = 5.0
P_BAND = (0.0, 0.55)
OUT_Y = (1.1, 1.1 + P_W)
DIODE_Y = (OUT_Y[1] + 0.5, OUT_Y[1] + 0.5 + P_W)
GATE_ROW = (DIODE_Y[1] + 0.33, DIODE_Y[1] + 0.67)
# replica b's gate runs cross replica a's stacks on their way to the trunks, so they run higher
RUN_Y = {"a": sum(DIODE_Y) / 2 - 0.2, "b": sum(GATE_ROW) / 2}
P_BOTTOM = len(ROWS) * PITCH_Y + BAND[1] + 2.0
P_LEFT = LEFT - 0.5
P_COLUMNS = (P_LEFT, P_LEFT + STACK_LENGTH + 3.0)
VDD_X = (P_LEFT - 1.0, P_LEFT - 0.4)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2)}

canvas = Canvas("replica_sources", LAYERS, CUTS)
layout, top, index = canvas.layout, canvas.top, canvas.index
rect, cuts, label = canvas.rect, canvas.cuts, canvas.label


def net_of(letter):
    return f"d{'a' if letter.isupper() else 'b'}{ord(letter.lower()) - ord('a')}"


def track_y(net):
    return TRACK_Y0 + NETS.index(net) * TRACK_PITCH


def trunk_x(net):
    return TRUNK_X0 - NETS.index(net) * TRUNK_PITCH


def sites(row):
    # column origins of a row, dummies included, centred on the array
    pattern = "." + ROWS[row] + "."
    x0 = CENTRE_X - (len(pattern) * PITCH_X - GAP_X) / 2
    return [(x0 + i * PITCH_X, letter) for i, letter in enumerate(pattern)]


def check_centroids():
    # every input's gate centroid on the array centre, to the nanometre
    sums = {}
    for row in range(len(ROWS)):
        y = row * PITCH_Y + SD + N_L / 2
        for x, letter in sites(row):
            if letter != ".":
                total = sums.setdefault(letter, [0, 0.0, 0.0])
                total[0] += 1
                total[1] += x + N_W / 2
                total[2] += y
    for letter, (count, x, y) in sorted(sums.items()):
        if abs(x / count - CENTRE_X) > 1e-3 or abs(y / count - CENTRE_Y) > 1e-3:
            sys.exit(f"replica_sources.py: input {letter} is centred at {x / count:.3f}, {y / count:.3f} um")


def unit(ox, oy, letter):
    def r(layer, x0, y0, x1, y1):
        rect(layer, ox + x0, oy + y0, ox + x1, oy + y1)

    def c(layer, x0, y0, x1, y1):
        cuts(layer, ox + x0, oy + y0, ox + x1, oy + y1)

    r("diff", 0, 0, N_W, DIFF_H)

    c("licon", 0.1, 0.12, N_W - 0.1, SD - 0.12)
    c("licon", 0.1, SD + N_L + 0.12, N_W - 0.1, DIFF_H - 0.12)

    # a dummy's source and drain go to the plate at the row end. Lvs drops a device whose three
    # terminals are one net, but would count a dummy with them on vss as one more unit of vref.
    if letter == ".":
        for y0, y1 in ((0.07, SD - 0.07), (SD + N_L + 0.07, DIFF_H - 0.07)):
            r("li", 0.03, y0, N_W - 0.03, y1)
        return

    # source down to the band below, drain on metal 1
    r("li", 0.03, BAND[0] + 0.11, N_W - 0.03, SD - 0.07)
    r("li", 0.03, SD + N_L + 0.07, N_W - 0.03, DIFF_H - 0.07)
    c("mcon", 0.1, SD + N_L + 0.12, N_W - 0.1, DIFF_H - 0.12)
    r("met1", 0.03, SD + N_L + 0.07, N_W - 0.03, DIFF_H - 0.07)

    # stub down to the input's track
    x = N_W / 2
    y = track_y(net_of(letter))
    r("met1", x - 0.17, y - 0.2, x + 0.17, SD + N_L + 0.1)
    c("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def tap_band(oy, x0, x1):
    rect("tap", x0, oy + BAND[0], x1, oy + BAND[1])
    rect("psdm", x0 - 0.125, oy + BAND[0] - 0.125, x1 + 0.125, oy + BAND[1] + 0.125)
    cuts("licon", x0 + 0.1, oy + BAND[0] + 0.19, x1 - 0.1, oy + BAND[1] - 0.19)
    rect("li", x0, oy + BAND[0] + 0.11, x1, oy + BAND[1] - 0.11)
    cuts("mcon", x0 + 0.1, oy + BAND[0] + 0.19, x1 - 0.1, oy + BAND[1] - 0.19, space=0.5)
    rect("met1", x0, oy + BAND[0], VSS_X[1], oy + BAND[1])


def unit_row(row):
    oy = row * PITCH_Y
    columns = sites(row)
    reach = {}
    for x, letter in columns:
        unit(x, oy, letter)
        if letter != ".":
            reach[net_of(letter)] = x + N_W / 2
    first, last = columns[0][0], columns[-1][0] + N_W
    rect("nsdm", first - 0.125, oy - 0.125, last + 0.125, oy + DIFF_H + 0.125)

    # the plate, contacted at both ends, where it ties the dummies' diffusion to itself
    right = last + 1.3
    rect("poly", VREF_X[0], oy + SD, right, oy + SD + N_L)
    for x0, x1 in (VREF_X, (right - 0.37, right)):
        cuts("licon", x0 + 0.1, oy + SD + 0.3, x1 - 0.1, oy + SD + N_L - 0.3)
        rect("npc", x0, oy + SD + 0.2, x1, oy + SD + N_L - 0.2)
        rect("li", x0 + 0.065, oy + 0.07, x1 - 0.065, oy + DIFF_H - 0.07)
    for y0, y1 in ((0.07, SD - 0.07), (SD + N_L + 0.07, DIFF_H - 0.07)):
        rect("li", VREF_X[0] + 0.065, oy + y0, first + 1, oy + y1)
        rect("li", last - 1, oy + y0, right - 0.065, oy + y1)
    cuts("mcon", VREF_X[0] + 0.1, oy + SD + 0.3, VREF_X[1] - 0.1, oy + SD + N_L - 0.3)

    # drain tracks, out to the trunks
    for net in sorted(reach, key=NETS.index):
        y = oy + track_y(net)
        x = trunk_x(net)
        rect("met2", x - TRUNK_W / 2, y - TRACK_W / 2, reach[net] + 0.3, y + TRACK_W / 2)
        cuts("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack_pair(x0, oy, net, output, run_y):
    def r(layer, x_0, y_0, x_1, y_1):
        rect(layer, x0 + x_0, oy + y_0, x0 + x_1, oy + y_1)

    def c(layer, x_0, y_0, x_1, y_1):
        cuts(layer, x0 + x_0, oy + y_0, x0 + x_1, oy + y_1)

    end = STACK_LENGTH
    for strip in (OUT_Y, DIODE_Y):
        r("diff", 0, strip[0], end, strip[1])
        for x in (0, end - SD):
            c("licon", x + 0.13, strip[0] + 0.1, x + SD - 0.13, strip[1] - 0.1)
    r("psdm", -0.125, OUT_Y[0] - 0.125, end + 0.125, DIODE_Y[1] + 0.125)

    # gates across both strips, contacted above the diode stack
    gates = [SD + j * (P_L + P_GAP) for j in range(STACK)]
    for x in gates:
        r("poly", x, OUT_Y[0] - 0.2, x + P_L, GATE_ROW[1] + 0.08)
        c("licon", x + 0.1, GATE_ROW[0] + 0.02, x + P_L - 0.1, GATE_ROW[1] - 0.02)
    r("npc", gates[0], GATE_ROW[0] - 0.08, gates[-1] + P_L, GATE_ROW[1] + 0.08)
    r("li", gates[0] + 0.05, GATE_ROW[0], end - 0.13, GATE_ROW[1])

    # sources at vdd down to the band, diode drain up to the gates
    r("li", 0.13, P_BAND[0] + 0.11, SD - 0.13, DIODE_Y[1] - 0.07)
    r("li", end - SD + 0.13, DIODE_Y[0] + 0.07, end - 0.13, GATE_ROW[1])

    # output on metal 1, right of the stack
    r("li", end - SD + 0.13, OUT_Y[0] + 0.07, end - 0.13, OUT_Y[1] - 0.07)
    c("mcon", end - SD + 0.13, OUT_Y[0] + 0.1, end - 0.13, OUT_Y[1] - 0.1)
    r("met1", end - SD + 0.1, OUT_Y[0] + 0.07, end + 1.2, OUT_Y[1] - 0.07)
    label("met1", output, x0 + end + 0.3, oy + OUT_Y[0] + 0.07, x0 + end + 1.2, oy + OUT_Y[1] - 0.07)

    # gate line to its trunk on metal 2
    x = gates[0] + 0.9
    c("mcon", x - 0.085, GATE_ROW[0] + 0.085, x + 0.085, GATE_ROW[1] - 0.085)
    r("met1", x - 0.17, min(run_y, GATE_ROW[0]) - 0.2, x + 0.17, max(run_y, GATE_ROW[1] - 0.17) + 0.2)
    c("via1", x - 0.075, run_y - 0.075, x + 0.075, run_y + 0.075)
    trunk = trunk_x(net)
    rect("met2", trunk - TRUNK_W / 2, oy + run_y - 0.2, x0 + x + 0.3, oy + run_y + 0.2)
    cuts("via2", trunk - 0.1, oy + run_y - 0.1, trunk + 0.1, oy + run_y + 0.1)
    return oy + run_y


check_centroids()

# unit rows, with a tap band under each and one over the top row
for row in range(len(ROWS)):
    unit_row(row)
for row in range(len(ROWS) + 1):
    tap_band(row * PITCH_Y, VREF_X[1] + 0.35, RIGHT + 0.4)

# turn-round lines
trunk_top = {}
far_right = P_COLUMNS[1] + STACK_LENGTH
for k in range(8):
    oy = P_BOTTOM + k * LINE_H
    rect("tap", VDD_X[1] + 0.2, oy + P_BAND[0], far_right, oy + P_BAND[1])
    rect("nsdm", VDD_X[1] + 0.075, oy + P_BAND[0] - 0.125, far_right + 0.125, oy + P_BAND[1] + 0.125)
    cuts("licon", VDD_X[1] + 0.3, oy + 0.19, far_right - 0.1, oy + 0.36)
    rect("li", VDD_X[1] + 0.2, oy + 0.11, far_right, oy + 0.44)
    cuts("mcon", VDD_X[0] + 0.1, oy + 0.19, far_right - 0.1, oy + 0.36, space=0.5)
    rect("li", VDD_X[0], oy + 0.11, VDD_X[1] + 0.3, oy + 0.44)
    rect("met1", VDD_X[0], oy + P_BAND[0], far_right, oy + P_BAND[1])
    for tag, x0 in zip("ab", P_COLUMNS):
        trunk_top[f"d{tag}{k}"] = stack_pair(x0, oy, f"d{tag}{k}", f"p{tag}{k}", RUN_Y[tag])
p_top = P_BOTTOM + 8 * LINE_H
rect("nwell", VDD_X[1] - 0.1, P_BOTTOM - 0.3, far_right + 0.3, p_top - LINE_H + GATE_ROW[1] + 0.6)

# strips and trunks
rect("met1", VREF_X[0], SD, VREF_X[1], (len(ROWS) - 1) * PITCH_Y + SD + N_L)
rect("met1", VSS_X[0], BAND[0], VSS_X[1], len(ROWS) * PITCH_Y + BAND[1])
rect("met1", VDD_X[0], P_BOTTOM, VDD_X[1], p_top - LINE_H + P_BAND[1])
for net in NETS:
    x = trunk_x(net)
    rect("met3", x - TRUNK_W / 2, track_y(net) - 0.3, x + TRUNK_W / 2, trunk_top[net] + 0.3)

# ports of the shared nets
label("met1", "vref", VREF_X[0], SD + 1.0, VREF_X[1], SD + 3.0)
label("met1", "vss", VSS_X[0], 1.0, VSS_X[1], 3.0)
label("met1", "vdd", VDD_X[0], P_BOTTOM + 1.0, VDD_X[1], P_BOTTOM + 3.0)

layout.write(sys.argv[1])
