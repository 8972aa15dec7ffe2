#!/usr/bin/env python3
"""Model bench: block simulations give the model's parameters, then the model and the transistors run the levels lists.

Runs as a signoff command bench at one corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LISTS, MeasureError, levels, read_table, solve_linear  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MODEL_SOURCES = ["model/lazzaro_array.sv", "model/decision_level.sv", "model/comparator_row.sv",
                 "model/wta8_model.sv", "rtl/wta8_logic.sv"]

# fit windows
T_WINDOW_NA = (0.5, 20.0)       # T and the cascode near the inputs of the family, the dim list's 1 nA included
SATURATED_V = 0.4               # drain at which the gate windows are read
T_DRAIN_V = (0.04, 0.6)         # losers' x to winners' x
K_DRAIN_V = (0.02, 1.0)         # cascode from a loser's few millivolts to a winner's u - x
STAR_SPAN = 2.0                 # T* within this factor of the tail current at its source

# the levels bench's lists beyond the family, in its select order; in the dark lists udark, as place 8, is the
# winner
DARK = 8
DARK_LISTS = (("dark", DARK), ("quarter", DARK))
OVER_RANGE_LISTS = (("over20", 2), ("over50", 2))
MODEL_LISTS = tuple(LISTS) + DARK_LISTS + OVER_RANGE_LISTS

# half of iref, the dark reference's current while it is not in the netlist, and its catch; no figure is made
# with them
STAND_IN_DARK_CURRENT = 0.5e-9
STAND_IN_CATCH_V = 0.6
# gate of the second dark reference, whose udark rises onto its catch
CATCH_GATE_V = 0.5


class ModelError(Exception):
    pass


# least squares

def least_squares(basis, values):
    """Coefficients c minimising sum (values - basis . c)^2, and the largest residual."""
    if not basis or len(values) < 2 * len(basis[0]):
        raise ModelError(f"fit window holds {len(values)} points, too few")
    size = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(size)]
    try:
        coefficients = solve_linear(normal, right)
    except MeasureError:
        raise ModelError("singular fit: the window holds too few distinct points")
    worst = max(abs(value - sum(c * x for c, x in zip(coefficients, row))) for row, value in zip(basis, values))
    return coefficients, worst


def fit_channel(gate, drain, current, vt, name):
    """I0, kappa and eta of I = I0 exp(kappa Vg/Vt) (1 - exp(-Vd/Vt)) exp(eta Vd/Vt), source and body at ground.

    The level solve bisects on the drain, so a fit whose current falls with the drain is refused.
    """
    basis, values = [], []
    for vg, vd, i in zip(gate, drain, current):
        if i <= 0 or vd <= 0:
            raise ModelError(f"{name} sweep point Vg={vg:.3f} Vd={vd:.3f} has no current")
        basis.append((1.0, vg / vt, vd / vt))
        values.append(math.log(i) - math.log(1.0 - math.exp(-vd / vt)))
    (log_i0, kappa, eta), worst = least_squares(basis, values)
    if eta <= 0:
        raise ModelError(f"{name}'s barrier lowering fitted as {eta:.3g}, so its current would fall with its drain")
    return (math.exp(log_i0), kappa, eta), worst


def fit_star(gate, source, current, vt, vdd):
    """I0 and kappa of I = I0 exp(kappa Vg/Vt) (exp(-Vs/Vt) - exp(-VDD/Vt))."""
    basis, values = [], []
    for vg, vs, i in zip(gate, source, current):
        if i <= 0:
            raise ModelError(f"T* sweep point Vg={vg:.3f} Vs={vs:.3f} has no current")
        basis.append((1.0, vg / vt))
        values.append(math.log(i) - math.log(math.exp(-vs / vt) - math.exp(-vdd / vt)))
    (log_i0, kappa), worst = least_squares(basis, values)
    return {"S_I0": math.exp(log_i0), "S_KAPPA": kappa}, worst


def fit_diode(voltage, current, vt):
    """I0 and kappa of I = I0 exp(kappa V/Vt) (1 - exp(-V/Vt)); kappa takes the barrier lowering too."""
    basis, values = [], []
    for v, i in zip(voltage, current):
        if i <= 0 or v <= 0:
            raise ModelError(f"diode sweep point V={v:.3f} has no current")
        basis.append((1.0, v / vt))
        values.append(math.log(i) - math.log(1.0 - math.exp(-v / vt)))
    (log_i0, kappa), worst = least_squares(basis, values)
    return {"D_I0": math.exp(log_i0), "D_KAPPA": kappa}, worst


def diode_current(params, common):
    vt = params["VT"]
    return params["D_I0"] * math.exp(params["D_KAPPA"] * common / vt) * (1.0 - math.exp(-common / vt))


def tail_current(params, common):
    fixed = params["FIXED_TAIL_I"] + params["FIXED_TAIL_G"] * (common - params["FIXED_TAIL_V"])
    return fixed + diode_current(params, common)


def gate_window(gate, drain, current, name):
    """Gate steps at which the device, its drain at SATURATED_V, carries the family's currents."""
    saturated = [(vg, i) for vg, vd, i in zip(gate, drain, current) if abs(vd - SATURATED_V) < 1e-6]
    if not saturated:
        raise ModelError(f"{name} sweep has no point at a {SATURATED_V} V drain")
    window = [vg for vg, i in saturated if T_WINDOW_NA[0] <= i * 1e9 <= T_WINDOW_NA[1]]
    if len(window) < 3:
        raise ModelError(f"only {len(window)} {name} gate steps carry {T_WINDOW_NA[0]} to {T_WINDOW_NA[1]} nA")
    return min(window) - 1e-6, max(window) + 1e-6


def device_fits(cell, cascode, diode, params):
    """Fits of T, the cascode and T* of cell 0 and of the damping diode, each in the window that the arrays use.

    params holds VT, VDD and the fixed tail. The T* window follows the tail, so the diode is fitted first.
    """
    vt, vdd = params["VT"], params["VDD"]
    fitted, quality = {}, {}

    # T, its drain on u0 through the cascode held on
    t_current = [-value for value in cell["i(vu0)"]]
    low, high = gate_window(cell["v(vc)"], cell["v-sweep"], t_current, "T")
    rows = [k for k, (vg, vd) in enumerate(zip(cell["v(vc)"], cell["v-sweep"]))
            if low <= vg <= high and T_DRAIN_V[0] <= vd <= T_DRAIN_V[1]]
    (fitted["T_I0"], fitted["T_KAPPA"], fitted["T_ETA"]), quality["t_fit_error"] = fit_channel(
        [cell["v(vc)"][k] for k in rows], [cell["v-sweep"][k] for k in rows], [t_current[k] for k in rows],
        vt, "T")
    quality["gate_low"], quality["gate_high"] = low, high

    # cascode, its source on ground through T held on
    k_current = [-value for value in cascode["i(vu0)"]]
    k_low, k_high = gate_window(cascode["v(vcn)"], cascode["v-sweep"], k_current, "cascode")
    rows = [k for k, (vg, vd) in enumerate(zip(cascode["v(vcn)"], cascode["v-sweep"]))
            if k_low <= vg <= k_high and K_DRAIN_V[0] <= vd <= K_DRAIN_V[1]]
    (fitted["K_I0"], fitted["K_KAPPA"], fitted["K_ETA"]), quality["k_fit_error"] = fit_channel(
        [cascode["v(vcn)"][k] for k in rows], [cascode["v-sweep"][k] for k in rows], [k_current[k] for k in rows],
        vt, "cascode")
    quality["cascode_low"], quality["cascode_high"] = k_low, k_high

    # diode over the common node's window
    d_current = [-value for value in diode["i(vvc)"]]
    rows = [k for k, v in enumerate(diode["v-sweep"]) if low <= v <= high]
    diode_params, quality["diode_fit_error"] = fit_diode(
        [diode["v-sweep"][k] for k in rows], [d_current[k] for k in rows], vt)
    fitted.update(diode_params)

    # T*: only the winner's conducts, and it carries the tail at its source
    s_current = [-value for value in cell["i(vdd)"]]
    tail = [tail_current({**params, **diode_params}, vs) for vs in cell["v(vc)"]]
    rows = [k for k, vs in enumerate(cell["v(vc)"])
            if low <= vs <= high and tail[k] / STAR_SPAN <= s_current[k] <= tail[k] * STAR_SPAN]
    star_params, quality["star_fit_error"] = fit_star(
        [cell["v-sweep"][k] for k in rows], [cell["v(vc)"][k] for k in rows], [s_current[k] for k in rows],
        vt, vdd)
    fitted.update(star_params)
    return fitted, quality


# simulations

def run_spice(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice {name} returned {result.returncode}, see {log}")
    for line in output.splitlines():
        if (re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line
                or "Unable to open" in line):
            raise ModelError(f"ngspice {name}: {line.strip()}")
    return output


def printed(output, names):
    """Values of 'name = number' lines that ngspice's print wrote."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ModelError(f"simulation printed no {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def header(env):
    return f".include {env['header']}\n.include {env['netlist']}\n"


def device_deck(env, vdd):
    """Cell 0 of the main array and its damping diode, the other cells dark."""
    return f"""* T, cascode, T* and diode of the main array
{header(env)}
Vdd vdd 0 {vdd}
Vu0 u0 0 0
Vvc vc 0 0.3
Vvcn vcn 0 {vdd}
Xarr u0 0 0 0 0 0 0 0 0 vc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 wta_array
.control
set wr_singlescale
set wr_vecnames
* the cascode's gate on the supply makes it a switch, so T's drain is u0 within a millivolt
dc Vu0 0 1.4 0.02 Vvc 0.15 0.65 0.01
wrdata cell.dat i(Vu0) i(Vdd) v(vc)
dc Vvc 0.1 0.7 0.005
wrdata diode.dat i(Vvc)
* the same with T's gate on the supply puts the cascode's source on ground
alter Vvc {vdd}
dc Vu0 0 1.4 0.02 Vvcn 0.2 1.0 0.01
wrdata cascode.dat i(Vu0) v(vcn)
.endc
.end
"""


def has_dark_reference(netlist):
    """Whether the netlist that signoff wrote holds the dark reference block."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {netlist}: {error.strerror}")
    return re.search(r"^\s*\.subckt\s+dark_reference\s", text, re.IGNORECASE | re.MULTILINE) is not None


def bias_deck(env, vdd, common, dark=True):
    held = []
    for k in range(8):
        level = 1.0 if k == 0 else 0.06
        held += [f"Vu{k} u{k} 0 0.5", f"Vua{k} ua{k} 0 {level}", f"Vub{k} ub{k} 0 {level}"]
    names = [f"i(Vua{k})" for k in range(8)] + [f"i(Vub{k})" for k in range(8)] + ["i(Vu0)", "v(vcn)"]

    # the dark reference runs with pd low, its udark held where a main u node is and its catch off; a second
    # one, its udark open, shows how far its catch holds udark above the catch's gate
    reference = ""
    if dark:
        reference = ("Xdark vref vcas vped 0 vdd udark vdd 0 dark_reference\nVudark udark 0 0.5\n"
                     f"Xcatch vref vcas vped 0 gate udarkopen vdd 0 dark_reference\nVgate gate 0 {CATCH_GATE_V}\n")
        names += ["i(Vudark)", "v(udarkopen)"]
    return f"""* pin currents, cascode gate and fixed tails with the array nodes held
{header(env)}
Vdd vdd 0 {vdd}
Iref vdd iref 1n
Vpd pd_n 0 {vdd}
Xbias iref vref vbp vbn vcas vcn vped vc vca vcb pd_n pd vdd 0 bias
Xin p0 p1 p2 p3 p4 p5 p6 p7 u0 u1 u2 u3 u4 u5 u6 u7 vcas vped pd vdd 0 inputs
Xina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vcas vped pd vdd 0 inputs
Xinb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcas vped pd vdd 0 inputs
Xrs vref pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd 0 replica_sources
{reference}Vvc vc 0 {common[0]}
Vvca vca 0 {common[0]}
Vvcb vcb 0 {common[0]}
{chr(10).join(held)}
.control
op
print {" ".join(names)} i(Vvc) i(Vvca) i(Vvcb)
alter Vvc {common[1]}
alter Vvca {common[1]}
alter Vvcb {common[1]}
op
print i(Vvc) i(Vvca) i(Vvcb)
.endc
.end
"""


def path_deck(env, vdd, upper, lower):
    """Both followers into the divider, at two upper and two lower levels."""
    losers = "\n".join(f"Vla{k} ua{k} 0 0.06" for k in range(1, 8))
    lower_inputs = "\n".join(f"Vlb{k} ub{k} lo 0" for k in range(1, 8))
    steps = []
    for hi, lo in ((upper[0], lower[0]), (upper[1], lower[0]), (upper[0], lower[1])):
        steps.append(f"alter Vhi {hi}\nalter Vlo {lo}\nop\nprint v(dhi) v(dlo) v(thr) v(tap)")
    return f"""* upper and lower level paths and the divider
{header(env)}
Vdd vdd 0 {vdd}
Iref vdd iref 1n
Vpd pd_n 0 {vdd}
Xbias iref vref vbp vbn vcas vcn vped vc vca vcb pd_n pd vdd 0 bias
Vvc vc 0 0.4
Vvca vca 0 0.4
Vvcb vcb 0 0.4
Vhi ua0 0 {upper[0]}
{losers}
Vlo lo 0 {lower[0]}
{lower_inputs}
Xshhi ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 dhi shhi shfbhi vbn pd vdd 0 shifter
Xfhi shhi shfbhi dhi vbp vbn pd vdd 0 follower
Xmaxlo ub1 ub2 ub3 ub4 ub5 ub6 ub7 maxlo maxlo vbp vbn pd vdd 0 lower_max
Xflo maxlo dlo dlo vbp vbn pd vdd 0 follower
Xdiv dhi dlo thr tap 0 divider
.control
{chr(10).join(steps)}
.endc
.end
"""


def op_points(output, count):
    """The dhi, dlo, thr and divider tap of each op, in order."""
    values = {"v(dhi)": [], "v(dlo)": [], "v(thr)": [], "v(tap)": []}
    for line in output.splitlines():
        match = re.match(r"^\s*(v\((?:dhi|dlo|thr|tap)\))\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)].append(float(match.group(2)))
    if any(len(series) != count for series in values.values()):
        raise ModelError(f"level path printed {[len(s) for s in values.values()]} points, expected {count} each")
    return [tuple(values[name][k] for name in ("v(dhi)", "v(dlo)", "v(thr)", "v(tap)")) for k in range(count)]


def path_params(points, upper, lower):
    """Follower offsets, linear in their own level, and the shares of dhi - dlo at thr and at the divider's tap."""
    (hi0, lo0, thr0, tap0), (hi1, *_), (_, lo1, *_) = points
    for dhi, dlo, thr, tap in points:
        if not (dlo < tap < thr < dhi) or dhi > 2.5:
            raise ModelError(f"level path gave dhi {dhi} V, dlo {dlo} V, thr {thr} V, tap {tap} V, not an "
                             "operating point")
    return {
        "HI_OFFSET": hi0 - upper[0],
        "HI_SLOPE": ((hi1 - upper[1]) - (hi0 - upper[0])) / (upper[1] - upper[0]),
        "HI_LEVEL": upper[0],
        "LO_OFFSET": lo0 - lower[0],
        "LO_SLOPE": ((lo1 - lower[1]) - (lo0 - lower[0])) / (lower[1] - lower[0]),
        "LO_LEVEL": lower[0],
        "DIVIDER": (thr0 - lo0) / (hi0 - lo0),
        "TAP": (tap0 - lo0) / (hi0 - lo0),
    }


def inline(path):
    """A deck with every .include of the project typed in."""
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).startswith(ROOT):
            out.extend(inline(match.group(1)).splitlines())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def levels_deck(env, path=os.path.join(ROOT, "benches", "levels.sp")):
    """The levels bench's deck, refused if it holds cosimulated logic.

    ngspice's Icarus shim can deadlock at t = 0 of a transient with no error, so a d_cosim model here could
    hang the bench instead of failing it.
    """
    lines = inline(path).splitlines()
    for line in lines[1:]:
        if not line.lstrip().startswith("*") and re.search(r"\bd_cosim\b", line, re.IGNORECASE):
            raise ModelError(f"the levels deck holds cosimulated logic: {line.strip()}")
    return "\n".join([lines[0], header(env).rstrip()] + lines[1:]) + "\n"


# model

def package(params, corner):
    lines = ["// generated by benches/model.py from block simulations at corner " + corner + ", do not edit",
             "`timescale 1ns / 1ps", "", "package wta8_params;"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"    localparam real {name} = {value:.9e};")
    lines += ["endpackage", ""]
    return "\n".join(lines)


def run_model(folder, params, corner, bench="benches/model_tb.sv", plusargs=()):
    with open(os.path.join(folder, "wta8_params.sv"), "w") as handle:
        handle.write(package(params, corner))
    image = os.path.join(folder, "model.vvp")
    sources = [os.path.join(folder, "wta8_params.sv")] + [os.path.join(ROOT, p) for p in MODEL_SOURCES + [bench]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelError(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")
    result = subprocess.run(["vvp", "-n", image] + list(plusargs), capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp returned {result.returncode}: {result.stderr.strip()}")
    return result.stdout


LEVELS = tuple(f"u{k}" for k in range(8)) + ("udark",)
LIST_FIELDS = ("name", "winner", "code", "valid", "thr", "dhi", "dlo") + LEVELS


def model_lists(text):
    """The model bench's list lines: list NAME WINNER CODE VALID THR DHI DLO U0..U7 UDARK, udark's winner 8."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "list":
            continue
        if len(fields) != len(LIST_FIELDS) + 1:
            raise ModelError(f"list line has {len(fields) - 1} fields, expected {len(LIST_FIELDS)}: {line.strip()}")
        try:
            entry = {"name": fields[1], "winner": int(fields[2]), "code": int(fields[3]), "valid": int(fields[4])}
            entry.update({key: float(value) for key, value in zip(LIST_FIELDS[4:], fields[5:])})
        except ValueError:
            raise ModelError(f"list line holds a field that is not a number: {line.strip()}")
        if not 0 <= entry["winner"] <= DARK or any(not math.isfinite(entry[key]) for key in LIST_FIELDS[4:]):
            raise ModelError(f"list line out of range: {line.strip()}")
        found.append(entry)
    if not found:
        raise ModelError("model printed no list line")
    return found


def check_lists(entries):
    """The model must run the levels bench's lists, in its order and with its winners."""
    ran = [(entry["name"], entry["winner"]) for entry in entries]
    if ran != list(MODEL_LISTS):
        raise ModelError(f"model ran lists {ran}, expected {list(MODEL_LISTS)}")


def margins(entry):
    """The winner above thr and thr above the highest loser, in V, udark being one of the nine nodes."""
    u = [entry[name] for name in LEVELS]
    winner = entry["winner"]
    return u[winner] - entry["thr"], entry["thr"] - max(v for k, v in enumerate(u) if k != winner)


def model_figures(entries):
    """Worst winner and loser margins over the family's lists, wrong or invalid codes, and the dark flag's margin.

    A list of the family must give its winner's code with valid high, and a dark list must give valid low.
    """
    family = [name for name, _ in LISTS]
    dark = [name for name, _ in DARK_LISTS]
    by_name = {entry["name"]: entry for entry in entries}
    missing = [name for name in family + ["dark"] if name not in by_name]
    if missing:
        raise ModelError(f"model ran no {', '.join(missing)} list")

    winner_margin, loser_margin, wrong = math.inf, math.inf, 0
    for entry in entries:
        if entry["name"] in family:
            winner, loser = margins(entry)
            winner_margin = min(winner_margin, winner)
            loser_margin = min(loser_margin, loser)
            if entry["valid"] != 1 or entry["code"] != entry["winner"]:
                wrong += 1
        elif entry["name"] in dark and entry["valid"] != 0:
            wrong += 1

    # udark above thr when every input is dark, and below it beside the dim list's 1 nA winner
    dim = by_name["dim"]
    dark_margin = min(by_name["dark"]["udark"] - by_name["dark"]["thr"], dim["thr"] - dim["udark"])
    return {"model_winner_margin_mv": 1000 * winner_margin, "model_loser_margin_mv": 1000 * loser_margin,
            "model_wrong_codes": wrong, "model_dark_margin_mv": 1000 * dark_margin}


def over_range(entries):
    """A line for each over-range list, which no row judges."""
    lines = []
    for entry in entries:
        if (entry["name"], entry["winner"]) in OVER_RANGE_LISTS:
            winner, loser = margins(entry)
            lines.append(f"over-range list {entry['name']}: code {entry['code']}, valid {entry['valid']}, winner "
                         f"{1000 * winner:.1f} mV above thr, highest loser {1000 * loser:.1f} mV below it")
    return lines


POWER_LINE = re.compile(r"^power (\w+) (now|later) ([0-7]) ([01]) ([01]{9})$")
POWER_STEPS = ("powered_down", "supply_low", "supply_high", "restored")


def check_power(text, winner=2):
    """Power-down and a supply out of range must clear code, valid and every decision, and power must come back.

    Right after the supply is restored nothing has been strobed, so only the later line shows the winner.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("power"):
            continue
        match = POWER_LINE.match(line.strip())
        if not match:
            raise ModelError(f"unreadable power line: {line.strip()}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise ModelError(f"power line {' '.join(key)} given twice")
        found[key] = (int(match.group(3)), int(match.group(4)), match.group(5))
    expected = {(step, when): (0, 0, "0" * 9) for step in POWER_STEPS for when in ("now", "later")}
    expected[("restored", "later")] = (winner, 1, "0" * (8 - winner) + "1" + "0" * winner)
    if sorted(found) != sorted(expected):
        raise ModelError(f"model printed power lines {sorted(found)}, expected {sorted(expected)}")
    for key, value in expected.items():
        if found[key] != value:
            raise ModelError(f"{' '.join(key)}: code {found[key][0]}, valid {found[key][1]}, decisions "
                             f"{found[key][2]}, expected {value[0]}, {value[1]}, {value[2]}")


def figure_lines(figures, dark=True):
    """'name = value' lines for signoff, or on the stand-in dark current lines that no row reads."""
    if dark:
        return [f"{name} = {value:.6g}" for name, value in figures.items()]
    return [f"stand-in {name}: {value:.6g}" for name, value in figures.items()]


def margin_error(model_margin, transistor_margin):
    return abs(model_margin - transistor_margin)


SWEEP_COLUMNS = {"cell": ("v-sweep", "i(vu0)", "i(vdd)", "v(vc)"), "diode": ("v-sweep", "i(vvc)"),
                 "cascode": ("v-sweep", "i(vu0)", "v(vcn)")}


def bias_params(output, common, vdd, dark=True):
    """Replica pin currents, pedestal, dark current, cascode gate and fixed tail from the bias deck's two
    operating points.

    The dark sense's input is the dark reference's current less the pedestal, which the model adds back. The
    catch is how far the open dark reference's udark sits above its catch's gate. Without the dark reference
    the stand-ins are used.
    """
    names = [f"i(vua{k})" for k in range(8)] + [f"i(vub{k})" for k in range(8)] + ["i(vu0)", "v(vcn)"]
    if dark:
        names += ["i(vudark)", "v(udarkopen)"]
    pins = printed(output, names)
    tails = [match for match in (re.match(r"^\s*i\(vvc\)\s*=\s*(\S+)\s*$", line) for line in output.splitlines())
             if match]
    if len(tails) != 2:
        raise ModelError(f"bias printed {len(tails)} tail currents, expected 2")
    try:
        tail = [-float(match.group(1)) for match in tails]
    except ValueError:
        raise ModelError(f"bias printed a tail current that is not a number: {tails[0].group(1)}, {tails[1].group(1)}")
    params = {}
    for k in range(8):
        params[f"REPLICA_A{k}"] = pins[f"i(vua{k})"]
        params[f"REPLICA_B{k}"] = pins[f"i(vub{k})"]
    params["PEDESTAL"] = pins["i(vu0)"]
    params["DARK_CURRENT"] = pins["i(vudark)"] - pins["i(vu0)"] if dark else STAND_IN_DARK_CURRENT
    params["CATCH_V"] = pins["v(udarkopen)"] - CATCH_GATE_V if dark else STAND_IN_CATCH_V
    if not 0 < params["CATCH_V"] < vdd - CATCH_GATE_V:
        raise ModelError(f"the catch holds udark {params['CATCH_V']} V above its gate, outside the supply")
    params["FIXED_TAIL_I"] = tail[0]
    params["FIXED_TAIL_G"] = (tail[1] - tail[0]) / (common[1] - common[0])
    params["FIXED_TAIL_V"] = common[0]
    for name in [n for n in params if n.startswith(("REPLICA", "PEDESTAL", "DARK_CURRENT", "FIXED_TAIL_I"))]:
        if not 0 < params[name] < 1e-6:
            raise ModelError(f"{name} is {params[name]} A, outside the block's range")
    params["VCN"] = pins["v(vcn)"]
    if not 0 < params["VCN"] < vdd:
        raise ModelError(f"vcn is {params['VCN']} V, outside the supply")
    return params


def sweep_tables(folder):
    """The device deck's three tables, each with the columns that the fits read."""
    tables = {}
    for name, columns in SWEEP_COLUMNS.items():
        table = {key.lower(): values for key, values in read_table(os.path.join(folder, f"{name}.dat")).items()}
        missing = [column for column in columns if column not in table]
        if missing:
            raise ModelError(f"{name}.dat has no column {', '.join(missing)}")
        tables[name] = table
    return tables


def characterise(env, corner, vdd, temp, dark=True):
    folder = env["dir"]
    vt = BOLTZMANN * (temp + 273.15) / CHARGE
    params = {"VT": vt, "VDD": vdd}

    # pin currents, dark current, cascode gate and fixed tails
    common = (0.3, 0.5)
    params.update(bias_params(run_spice(folder, "bias", bias_deck(env, vdd, common, dark)), common, vdd, dark))

    # T, cascode, diode and T*
    run_spice(folder, "devices", device_deck(env, vdd))
    tables = sweep_tables(folder)
    fitted, quality = device_fits(tables["cell"], tables["cascode"], tables["diode"], params)
    params.update(fitted)

    # followers and divider
    upper, lower = (0.9, 1.05), (0.04, 0.1)
    output = run_spice(folder, "path", path_deck(env, vdd, upper, lower))
    params.update(path_params(op_points(output, 3), upper, lower))
    return params, quality


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistors", action="store_true", help="characterise and run the model only")
    parser.add_argument("--dark-stand-in", action="store_true",
                        help=f"without the dark reference, run on a dark current of {STAND_IN_DARK_CURRENT * 1e9} nA "
                             f"and a catch of {STAND_IN_CATCH_V} V, and print no figure")
    args = parser.parse_args(argv)
    try:
        env = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("dir", "header", "netlist", "corner")}
        missing = [f"SIGNOFF_{key.upper()}" for key, value in env.items() if not value]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run under signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])

        dark = has_dark_reference(env["netlist"])
        if not dark and not args.dark_stand_in:
            raise ModelError("the netlist holds no dark_reference, so the dark sense's current is unknown")
        params, quality = characterise(env, env["corner"], vdd, temp, dark)
        for name, value in params.items():
            print(f"parameter {name} = {value:.6g}")
        print(f"fit in ln I: T within {quality['t_fit_error']:.4f}, cascode within {quality['k_fit_error']:.4f}, "
              f"T* within {quality['star_fit_error']:.4f}, diode within {quality['diode_fit_error']:.4f}; "
              f"common node {quality['gate_low']:.3f} to {quality['gate_high']:.3f} V, "
              f"cascode gate {quality['cascode_low']:.3f} to {quality['cascode_high']:.3f} V")
        if not dark:
            print(f"the dark current and the catch are the stand-ins of {STAND_IN_DARK_CURRENT * 1e9} nA and "
                  f"{STAND_IN_CATCH_V} V, not block simulations")

        text = run_model(env["dir"], params, env["corner"])
        print(text.rstrip())
        entries = model_lists(text)
        check_lists(entries)
        check_power(text)
        model = model_figures(entries)
        for line in over_range(entries):
            print(line)

        figures = dict(model)
        if not args.no_transistors:
            run_spice(env["dir"], "levels", levels_deck(env))
            transistors = levels(read_table(os.path.join(env["dir"], "levels.dat")))
            figures["transistor_winner_margin_mv"] = transistors["winner_margin_mv"]
            figures["transistor_loser_margin_mv"] = transistors["loser_margin_mv"]
            figures["margin_error_mv"] = margin_error(model["model_winner_margin_mv"],
                                                      transistors["winner_margin_mv"])
    except (ModelError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures, dark):
        print(line)
    if not dark:
        print(f"model: the dark current and the catch are stand-ins, so no figure is given", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
