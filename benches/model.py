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
from measure import MeasureError, levels, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MODEL_SOURCES = ["model/lazzaro_array.sv", "model/decision_level.sv", "model/comparator_row.sv",
                 "model/wta8_model.sv", "rtl/wta8_logic.sv"]

# fit windows
T_WINDOW_NA = (1.0, 20.0)       # T near the inputs of the family
T_DRAIN_V = (0.08, 1.3)         # losers to winners
STAR_SPAN = 3.0                 # T* within this factor of the tail current


class ModelError(Exception):
    pass


# least squares

def solve_linear(matrix, vector):
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("singular fit: the window holds too few distinct points")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(size):
            if k != column:
                share = rows[k][column] / rows[column][column]
                rows[k] = [a - share * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def least_squares(basis, values):
    """Coefficients c minimising sum (values - basis . c)^2, and the largest residual."""
    if len(values) < 2 * len(basis[0]):
        raise ModelError(f"fit window holds {len(values)} points, too few")
    size = len(basis[0])
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(size)]
    coefficients = solve_linear(normal, right)
    worst = max(abs(value - sum(c * x for c, x in zip(coefficients, row))) for row, value in zip(basis, values))
    return coefficients, worst


def fit_t(gate, drain, current, vt):
    """I0, kappa and eta of I = I0 exp(kappa Vg/Vt) (1 - exp(-Vd/Vt)) exp(eta Vd/Vt)."""
    basis, values = [], []
    for vg, vd, i in zip(gate, drain, current):
        if i <= 0 or vd <= 0:
            raise ModelError(f"T sweep point Vg={vg:.3f} Vd={vd:.3f} has no current")
        basis.append((1.0, vg / vt, vd / vt))
        values.append(math.log(i) - math.log(1.0 - math.exp(-vd / vt)))
    (log_i0, kappa, eta), worst = least_squares(basis, values)
    return {"T_I0": math.exp(log_i0), "T_KAPPA": kappa, "T_ETA": eta}, worst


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


def device_fits(table, tail, vt, vdd):
    """Fits of T and T* of cell 0 from the device sweep, each in the window that the arrays use."""
    drain = table["v-sweep"]
    t_current = [-value for value in table["i(vu0)"]]
    star_current = [-value for value in table["i(vdd)"]]
    gate = table["v(vc)"]

    # gate window: where T at a 1 V drain carries the family's currents
    saturated = [(vg, i) for vg, vd, i in zip(gate, drain, t_current) if abs(vd - 1.0) < 1e-6]
    if not saturated:
        raise ModelError("device sweep has no point at a 1 V drain")
    window = [vg for vg, i in saturated if T_WINDOW_NA[0] <= i * 1e9 <= T_WINDOW_NA[1]]
    if len(window) < 3:
        raise ModelError(f"only {len(window)} gate steps carry {T_WINDOW_NA[0]} to {T_WINDOW_NA[1]} nA")
    low, high = min(window) - 1e-6, max(window) + 1e-6

    picked = [k for k, (vg, vd) in enumerate(zip(gate, drain))
              if low <= vg <= high and T_DRAIN_V[0] <= vd <= T_DRAIN_V[1]]
    t_params, t_worst = fit_t([gate[k] for k in picked], [drain[k] for k in picked],
                              [t_current[k] for k in picked], vt)

    picked = [k for k, vg in enumerate(gate)
              if low - 0.05 <= vg <= high + 0.05 and tail / STAR_SPAN <= star_current[k] <= tail * STAR_SPAN]
    s_params, s_worst = fit_star([drain[k] for k in picked], [gate[k] for k in picked],
                                 [star_current[k] for k in picked], vt, vdd)
    return {**t_params, **s_params}, {"t_fit_error": t_worst, "star_fit_error": s_worst,
                                      "gate_low": low, "gate_high": high}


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
    return f"""* T and T* of the main array's cell 0
{header(env)}
Vdd vdd 0 {vdd}
Vu0 u0 0 0.5
Vvc vc 0 0.3
Xarr u0 0 0 0 0 0 0 0 vc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 wta_array
.control
dc Vu0 0 1.4 0.02 Vvc 0.2 0.65 0.01
set wr_singlescale
set wr_vecnames
wrdata devices.dat i(Vu0) i(Vdd) v(vc)
.endc
.end
"""


def bias_deck(env, vdd, common):
    held = []
    for k in range(8):
        level = 1.0 if k == 0 else 0.13
        held += [f"Vu{k} u{k} 0 0.5", f"Vua{k} ua{k} 0 {level}", f"Vub{k} ub{k} 0 {level}"]
    names = " ".join([f"i(Vua{k})" for k in range(8)] + [f"i(Vub{k})" for k in range(8)] + ["i(Vu0)"])
    return f"""* pin currents and tails with the array nodes held
{header(env)}
Vdd vdd 0 {vdd}
Iref vdd iref 1n
Xbias iref vbp vbn vcas vped vc vca vcb vdd 0 bias
Xin p0 p1 p2 p3 p4 p5 p6 p7 u0 u1 u2 u3 u4 u5 u6 u7 vcas vped vdd inputs
Xina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vcas vped vdd inputs
Xinb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcas vped vdd inputs
Xrs iref pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd 0 replica_sources
Vvc vc 0 {common[0]}
Vvca vca 0 {common[0]}
Vvcb vcb 0 {common[0]}
{chr(10).join(held)}
.control
op
print {names} i(Vvc) i(Vvca) i(Vvcb)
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
    losers = "\n".join(f"Vla{k} ua{k} 0 0.13" for k in range(1, 8))
    lower_inputs = "\n".join(f"Vlb{k} ub{k} lo 0" for k in range(1, 8))
    steps = []
    for hi, lo in ((upper[0], lower[0]), (upper[1], lower[0]), (upper[0], lower[1])):
        steps.append(f"alter Vhi {hi}\nalter Vlo {lo}\nop\nprint v(dhi) v(dlo) v(thr)")
    return f"""* upper and lower level paths and the divider
{header(env)}
Vdd vdd 0 {vdd}
Iref vdd iref 1n
Xbias iref vbp vbn vcas vped vc vca vcb vdd 0 bias
Vvc vc 0 0.4
Vvca vca 0 0.4
Vvcb vcb 0 0.4
Vhi ua0 0 {upper[0]}
{losers}
Vlo lo 0 {lower[0]}
{lower_inputs}
Xshhi ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 dhi shhi shfbhi vbn vdd 0 shifter
Xfhi shhi shfbhi dhi vbp vbn vdd 0 follower
Xmaxlo ub1 ub2 ub3 ub4 ub5 ub6 ub7 maxlo maxlo vbp vbn vdd 0 lower_max
Xflo maxlo dlo dlo vbp vbn vdd 0 follower
Xdiv dhi dlo thr 0 divider
.control
{chr(10).join(steps)}
.endc
.end
"""


def op_points(output, count):
    """The dhi, dlo and thr of each op, in order."""
    values = {"v(dhi)": [], "v(dlo)": [], "v(thr)": []}
    for line in output.splitlines():
        match = re.match(r"^\s*(v\((?:dhi|dlo|thr)\))\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)].append(float(match.group(2)))
    if any(len(series) != count for series in values.values()):
        raise ModelError(f"level path printed {[len(s) for s in values.values()]} points, expected {count} each")
    return [(values["v(dhi)"][k], values["v(dlo)"][k], values["v(thr)"][k]) for k in range(count)]


def path_params(points, upper, lower):
    """Follower offsets, linear in their own level, and the divider's share of dhi - dlo."""
    (hi0, lo0, thr0), (hi1, _, _), (_, lo1, _) = points
    for dhi, dlo, thr in points:
        if not (dlo < thr < dhi) or dhi > 2.5:
            raise ModelError(f"level path gave dhi {dhi} V, dlo {dlo} V, thr {thr} V, not an operating point")
    return {
        "HI_OFFSET": hi0 - upper[0],
        "HI_SLOPE": ((hi1 - upper[1]) - (hi0 - upper[0])) / (upper[1] - upper[0]),
        "HI_LEVEL": upper[0],
        "LO_OFFSET": lo0 - lower[0],
        "LO_SLOPE": ((lo1 - lower[1]) - (lo0 - lower[0])) / (lower[1] - lower[0]),
        "LO_LEVEL": lower[0],
        "DIVIDER": (thr0 - lo0) / (hi0 - lo0),
    }


def inline(path, folder):
    """A deck with every .include of the project typed in, and the cosimulated logic linked into the run folder.

    The logic's image gets a name of its own in each run folder, as in signoff's own runs, and a missing image
    is an error here because ngspice goes on without it and then waits for it for ever.
    """
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    out = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).startswith(ROOT):
            out.extend(inline(match.group(1), folder).splitlines())
            continue
        for image in re.findall(r'sim_args=\["([^"]+\.vvp)"\]', line):
            if not os.path.exists(image):
                raise ModelError(f"{image} is missing; run make rtl")
            link = os.path.join(folder, f"cosim{os.getpid()}.vvp")
            if os.path.lexists(link):
                os.remove(link)
            os.symlink(image, link)
            line = line.replace(image, link)
        out.append(line)
    return "\n".join(out) + "\n"


def levels_deck(env):
    lines = inline(os.path.join(ROOT, "benches", "levels.sp"), env["dir"]).splitlines()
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


LIST_FIELDS = ("name", "winner", "code", "valid", "thr", "dhi", "dlo") + tuple(f"u{k}" for k in range(8))


def model_lists(text):
    """The model bench's list lines: list NAME WINNER CODE VALID THR DHI DLO U0..U7."""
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
        if not 0 <= entry["winner"] <= 7 or any(not math.isfinite(entry[key]) for key in LIST_FIELDS[4:]):
            raise ModelError(f"list line out of range: {line.strip()}")
        found.append(entry)
    if not found:
        raise ModelError("model printed no list line")
    return found


def model_figures(entries):
    """Worst winner and loser margins over the lists, and the count of wrong or invalid codes."""
    winner_margin, loser_margin, wrong = math.inf, math.inf, 0
    for entry in entries:
        u = [entry[f"u{k}"] for k in range(8)]
        winner = entry["winner"]
        winner_margin = min(winner_margin, u[winner] - entry["thr"])
        loser_margin = min(loser_margin, entry["thr"] - max(v for k, v in enumerate(u) if k != winner))
        if entry["valid"] != 1 or entry["code"] != winner:
            wrong += 1
    return {"model_winner_margin_mv": 1000 * winner_margin, "model_loser_margin_mv": 1000 * loser_margin,
            "model_wrong_codes": wrong}


def margin_error(model_margin, transistor_margin):
    return abs(model_margin - transistor_margin)


def characterise(env, corner, vdd, temp):
    folder = env["dir"]
    vt = BOLTZMANN * (temp + 273.15) / CHARGE
    params = {"VT": vt, "VDD": vdd}

    # pin currents and tails
    common = (0.3, 0.5)
    output = run_spice(folder, "bias", bias_deck(env, vdd, common))
    names = [f"i(vua{k})" for k in range(8)] + [f"i(vub{k})" for k in range(8)] + ["i(vu0)"]
    pins = printed(output, names)
    tails = [value for line in output.splitlines()
             for value in [re.match(r"^\s*i\(vvc\)\s*=\s*(\S+)", line)] if value]
    if len(tails) != 2:
        raise ModelError(f"bias printed {len(tails)} tail currents, expected 2")
    tail = [-float(match.group(1)) for match in tails]
    for k in range(8):
        params[f"REPLICA_A{k}"] = pins[f"i(vua{k})"]
        params[f"REPLICA_B{k}"] = pins[f"i(vub{k})"]
    params["PEDESTAL"] = pins["i(vu0)"]
    params["TAIL_I"] = tail[0]
    params["TAIL_G"] = (tail[1] - tail[0]) / (common[1] - common[0])
    params["TAIL_V"] = common[0]
    for name in [n for n in params if n.startswith(("REPLICA", "PEDESTAL", "TAIL_I"))]:
        if not 0 < params[name] < 1e-6:
            raise ModelError(f"{name} is {params[name]} A, outside the block's range")

    # T and T*
    run_spice(folder, "devices", device_deck(env, vdd))
    table = {name.lower(): values for name, values in read_table(os.path.join(folder, "devices.dat")).items()}
    for name in ("v-sweep", "i(vu0)", "i(vdd)", "v(vc)"):
        if name not in table:
            raise ModelError(f"devices.dat has no column {name}")
    fitted, quality = device_fits(table, params["TAIL_I"], vt, vdd)
    params.update(fitted)

    # followers and divider
    upper, lower = (0.9, 1.05), (0.09, 0.17)
    output = run_spice(folder, "path", path_deck(env, vdd, upper, lower))
    params.update(path_params(op_points(output, 3), upper, lower))
    return params, quality


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistors", action="store_true", help="characterise and run the model only")
    args = parser.parse_args(argv)
    try:
        env = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("dir", "header", "netlist", "corner")}
        missing = [f"SIGNOFF_{key.upper()}" for key, value in env.items() if not value]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run under signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])

        params, quality = characterise(env, env["corner"], vdd, temp)
        for name, value in params.items():
            print(f"parameter {name} = {value:.6g}")
        print(f"fit: T within {quality['t_fit_error']:.4f} and T* within {quality['star_fit_error']:.4f} in ln I, "
              f"gate {quality['gate_low']:.3f} to {quality['gate_high']:.3f} V")

        text = run_model(env["dir"], params, env["corner"])
        print(text.rstrip())
        entries = model_lists(text)
        if [entry["name"] for entry in entries] != ["upper", "lower", "permuted"]:
            raise ModelError(f"model ran lists {[entry['name'] for entry in entries]}, expected upper, lower, permuted")
        model = model_figures(entries)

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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
