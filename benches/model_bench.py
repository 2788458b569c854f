#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  Fit and check of the real-number model
# ----------------------------------------------------------------------------
import math
import os
import random
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import clock_measure  # noqa: E402

TEMPLATES = os.path.join(ROOT, "benches", "model")
TOP = os.path.join(ROOT, "circuits", "denro.spice")

# bandgap and ctat_bias join two leaf cells each, so the block decks that
# place them include them as the macro's top level does
LEVELS = "\n".join(f".include {os.path.join(ROOT, 'circuits', name)}"
                    for name in ("bandgap.spice", "ctat_bias.spice"))
MODEL = os.path.join(ROOT, "model", "denro_osc.sv")
TRIM_RTL = os.path.join(ROOT, "rtl", "denro_trim.sv")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# 64 fixed units, and at slope code 8 the PTAT half of slope segment 3 and
# the CTAT halves of segments 0 to 2: 15 slope units of an eighth of a unit
FIXED_UNITS = 64 + 15 / 8
CHECK_CODES = (0, 32, 63)
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)
NOM_TEMP = 25.0
NOM_VDD = 1.8
TEMPS = (-40.0, 25.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)

# DC temperature grid of I_SUM and VTH, which holds -40 C, 25 C and 125 C
TEMP_GRID = (-40.0,) + tuple(float(temp) for temp in range(-35, 126, 10))

# Knees of the VTH hinges, searched on a 1 K grid and then refined to 0.1 K.
# A hinge fitted with no slope keeps the model's default knee.
HOT_KNEES = (30.0, 115.0)
COLD_KNEES = (-30.0, 50.0)
KNEE_STEP = 1.0
KNEE_FINE_STEP = 0.1
DEFAULT_KNEES = {"T_HOT_C": 65.0, "T_COLD_C": 15.0}

# The cubic fits leave about 0.005% on a smooth grid. A point that the solver
# left on a false operating point stands out by more.
GRID_RESIDUAL_LIMIT = 2e-4

# Slope trim: codes 0 and 15 at trim code 32 over a few grid temperatures.
# Their sum less twice the nominal code's current is minus one step where
# the segments are binary. Sound points meet that within about 1e-5 of
# I_SUM, the solver's own tolerance, and a false state misses it by more.
SLOPE_NOMINAL = 8
SLOPE_CODES = (0, 15)
SLOPE_TEMPS = (-40.0, -5.0, 65.0, 125.0)
SLOPE_POINT_LIMIT = 2e-4

# Production trim: the frequency search at 25 C and 1.8 V, then the slope
# search at SLOPE_TRIM_TEMP, each sample then judged over the drift grid
SLOPE_TRIM_TEMP = 125.0

# The tester stores the 25 C count plus this offset, which aims the hot
# search about two slope steps below the 25 C frequency.
HOT_OFFSET_COUNTS = 12
SLOPE_TRIM_BAND = 0.005

# Model drift at the trimmed code
DRIFT_TEMPS = tuple(float(temp) for temp in range(-40, 126, 5))

# ISUM1 is held at about half of VTH, the ramp's mean voltage.
MID_V = 0.4

# Transient records: the first 0.3 us after the .ic release carry the bias
# kick, then at least MIN_CYCLES whole cycles are read (SEED_CYCLES in the
# mismatch runs and in the delay's temperature and supply runs).
START = 0.3e-6
MIN_CYCLES = 3
SEED_CYCLES = 2
STEP = "0.2n"
TMAX = "1n"

# The whole circuit's bias lines ring for about 1.5 us after the .ic release,
# and at code 63 its cycles still move by 0.03% at 1 us, so its figures come
# from WHOLE_CYCLES cycles after WHOLE_START.
WHOLE_START = 1.5e-6
WHOLE_CYCLES = 2

# Ramp capacitance for sizing the first records only, by the corner's cap
C_GUESS = {"typ": 1.31e-12, "high": 1.47e-12, "low": 1.16e-12}
TD_GUESS = 10e-9

# Mismatch runs, each with its own kit seed. The DAC runs also give the
# hot-to-cold ratio of I_SUM/VTH at code 32, whose spread is the tilt of a
# sample. A ratio beyond TILT_LIMIT of the nominal one is a false state.
DAC_SEEDS = (101, 102, 103, 104, 105, 106)
CORE_SEEDS = (201, 202, 203)
TILT_LIMIT = 0.02

# Model samples of the trim search
SAMPLES = 200
SAMPLE_SEED = 4000
SLOPE_SAMPLE_SEED = 4001
TARGET_HZ = 4.0e6
YIELD_BAND = 0.01
REF_PERIOD_NS = 1e3 / 128.0
SEARCH_LIMIT_US = 1500


class BenchError(Exception):
    """A simulation or measurement that gave no trustworthy figure."""


class GridOutlier(BenchError):
    """DC points that lie off the fitted curve, by name."""

    def __init__(self, message, names):
        super().__init__(message)
        self.names = names


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

cpu_by_stage = {}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fill(template, **fields):
    with open(os.path.join(TEMPLATES, template), encoding="utf-8") as handle:
        text = handle.read()
    fields.setdefault("LEVELS", LEVELS)
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def run(folder, name, command, stage):
    """Run one tool in the work folder, with its output in NAME.log."""
    log_path = os.path.join(folder, f"{name}.log")
    before = child_cpu()
    with open(log_path, "w", encoding="utf-8") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu_by_stage[stage] = cpu_by_stage.get(stage, 0.0) + child_cpu() - before
    with open(log_path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exited with {result.returncode}, see {log_path}")
    return text


# ngspice keeps going after many errors, so its log is read for them.
SPICE_FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                            r"cannot find|unknown subckt|no such vector", re.IGNORECASE | re.MULTILINE)


# ngspice writes its notes unbuffered and its echo lines through a buffer.
# stdbuf makes that line-buffered, so each note in the log follows the line
# echoed before it.
def spice(folder, name, text, stage):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = run(folder, name, ["stdbuf", "-oL", "ngspice", "-b", deck], stage)
    failure = SPICE_FAILURES.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].splitlines()[0]
        raise BenchError(f"{name}: ngspice reported '{line.strip()}'")
    return log


def echoed(log, prefix, name):
    """Numbers of the one line 'PREFIX NAME ...' of a log."""
    found = re.findall(rf"^{prefix} {re.escape(name)} (.+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{prefix} {name}' line, found {len(found)}")
    try:
        return [float(word) for word in found[0].split()]
    except ValueError:
        raise BenchError(f"'{prefix} {name}' holds no numbers: {found[0]!r}") from None


def seeded_header(folder, header, seed):
    """The corner's header with the kit's mismatch on and its own seed."""
    with open(header, encoding="utf-8") as handle:
        text = handle.read()
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeds = re.subn(r"^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.MULTILINE)
    if switches != 1 or seeds != 1:
        raise BenchError(f"{header}: expected one MC_MM_SWITCH line and one seed option")
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def wire_loads():
    """The top level's wire loads, as lines on the block decks' net names."""
    nets = {"VBP": "vbp", "VBPC": "vbpc", "VTH": "vth", "ISUM1": "isum1", "ISUM2": "isum2",
            "PH1": "ph1", "PH2": "ph2", "EN": "en"}
    lines = []
    with open(TOP, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("CW"):
                continue
            if len(words) < 4 or words[1].upper() not in nets or words[2].upper() != "VSSA":
                raise BenchError(f"{TOP}: unexpected wire load {line.strip()!r}")
            lines.append(f"{words[0]:<7} {nets[words[1].upper()]:<6} 0 {words[3]}")
    for ramp in ("isum1", "isum2"):
        if not any(line.split()[1] == ramp for line in lines):
            raise BenchError(f"{TOP}: no wire load on {ramp.upper()}")
    return "\n".join(lines)


def ramp_capacitor(netlist):
    """Copies of the MIM units on ISUM1 in relax_core, on the deck's node cm."""
    lines = []
    inside = False
    with open(netlist, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "relax_core"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and len(words) > 3 and words[1].upper() == "ISUM1" \
                    and words[3] == "sky130_fd_pr__cap_mim_m3_1":
                lines.append(f"XCM{len(lines)} cm 0 sky130_fd_pr__cap_mim_m3_1 {' '.join(words[4:])}")
    if not lines:
        raise BenchError(f"{netlist}: no MIM capacitor on ISUM1 in relax_core")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Summed current and threshold at DC
# ----------------------------------------------------------------------------

# Each point is (name, trim code, slope code, temperature, supply). Under the
# sign-off's compatibility mode every operating point is solved from scratch,
# so the order of the points does not matter, and only a supply change needs
# a reset.
def op_lines(name):
    return [f'echo "solving {name}"',
            "op",
            "let i_sum = vis1#branch",
            "let v_th = v(vth)",
            f'echo "point {name} $&i_sum $&v_th"']


def dc_runs(points, supply):
    """Control lines for the points, from a deck at the given supply."""
    lines = []
    for name, code, slope, temp, point_supply in points:
        if abs(point_supply - supply) > 1e-6:
            lines += [f"alterparam vdd = {point_supply:g}", "reset"]
            supply = point_supply
        lines += [f"alter vcode dc = {code}", f"alter vslope dc = {slope}", f"option temp = {temp:g}"]
        lines += op_lines(name)
    return lines


def grid_name(temp, corner_temp):
    """The point at trim code 32 and the nominal slope, at the corner's supply."""
    return "code32" if temp == corner_temp else f"temp{temp:g}"


def slope_name(slope, temp):
    return f"slope{slope}_temp{temp:g}"


def code_points(corner_temp, corner_vdd, codes):
    return [(f"code{code}", code, SLOPE_NOMINAL, corner_temp, corner_vdd) for code in codes]


def supply_points(corner_temp, corner_vdd):
    return [(f"vdd{supply:g}", 32, SLOPE_NOMINAL, corner_temp, supply)
            for supply in SUPPLIES if abs(supply - corner_vdd) > 1e-6]


def temperature_points(corner_temp, corner_vdd):
    """The temperature grid at code 32, and the slope codes at some of its temperatures."""
    points = [(grid_name(temp, corner_temp), 32, SLOPE_NOMINAL, temp, corner_vdd)
              for temp in TEMP_GRID if temp != corner_temp]
    points += [(slope_name(slope, temp), 32, slope, temp, corner_vdd)
               for temp in SLOPE_TEMPS for slope in SLOPE_CODES]
    return points


# MIM capacitance of one ramp capacitor, from its kit units at 1 MHz
CMIM_LINES = ["ac lin 1 1meg 1meg",
              "let c_mim = abs(imag(vcm#branch))/(2*pi*1e6)",
              'echo "point cmim $&c_mim"']

# Bias loop nodes at -40 C, 25 C and 125 C at tt. The nodeset at 25 C
# starts every deck. At ff_hot it solved the points at 125 C four to eight
# times faster than the tt values at 125 C, because the process moves the
# loops about as far as the temperature does, and at ss_cold the two were
# within 12%. A retry may take the nodeset at the point's own temperature.
NODESET_TEMPS = (-40.0, 25.0, 125.0)
NODESET_VOLTS = {"vbp":         (0.652, 0.750, 0.899),
                 "vbpc":        (0.634, 0.757, 0.963),
                 "xbg.va":      (0.813, 0.701, 0.516),
                 "xbg.vb":      (0.813, 0.701, 0.516),
                 "xbg.xamp.v1": (0.616, 0.722, 0.889),
                 "xbg.xamp.d1": (0.618, 0.725, 0.896),
                 "xct.x":       (0.800, 0.684, 0.493),
                 "xct.veb":     (0.799, 0.682, 0.491),
                 "xct.xota.d1": (0.596, 0.681, 0.829)}


def nodeset(temp, shift=0.0):
    """The bias loop nodeset at a temperature, every node moved by shift."""
    temp = min(max(temp, NODESET_TEMPS[0]), NODESET_TEMPS[-1])
    upper = 1 if temp <= NODESET_TEMPS[1] else 2
    share = (temp - NODESET_TEMPS[upper - 1]) / (NODESET_TEMPS[upper] - NODESET_TEMPS[upper - 1])
    terms = [f"v({node})={volts[upper - 1] + share * (volts[upper] - volts[upper - 1]) + shift:.3f}"
             for node, volts in NODESET_VOLTS.items()]
    return ".nodeset " + "\n+        ".join(" ".join(terms[index:index + 4]) for index in range(0, len(terms), 4))


# On the circuits with the slope trim, Newton's path from the nodeset is
# erratic: a nodeset 0.5 mV away can decide whether a point converges or
# falls back on the transient operating point, whose I_SUM was up to 0.8%
# off where it had not settled. A shunt of 1 Tohm on every node (rshunt)
# moves I_SUM by about 1e-5 and solved all 102 points of a 5 K grid at
# three slope codes at tt, of which the nodeset alone lost 2, and a code 16
# point of a seeded ss_cold run that no nodeset or iteration limit solved.
# It also made a seeded deck at ff_hot 2.5 times faster. A point that still
# falls back is solved again alone with each retry setting in turn:
# iteration limit, nodeset at the point's temperature, at 25 C or none, and
# its shift.
SHUNT = ".options rshunt=1e12"
CODE_SOLVER = SHUNT + "\n" + nodeset(NOM_TEMP)
RETRY_SETTINGS = ((None, "point", 0.0),
                  (400, "nominal", 0.0),
                  (None, None, 0.0),
                  (400, "point", 0.005),
                  (400, "point", -0.005))


def retry_solver(attempt, temp):
    iterations, where, shift = RETRY_SETTINGS[attempt]
    lines = [SHUNT + (f" itl1={iterations}" if iterations else "")]
    if where is not None:
        lines.append(nodeset(temp if where == "point" else NOM_TEMP, shift))
    return "\n".join(lines)


solved_again = []


def dc_results(log):
    """Values of each point, and the points whose operating point fell back on a transient one.

    ngspice runs with its output line-buffered, so its note of the fallback
    lands between the point's two echo lines.
    """
    results, fallen = {}, set()
    solving = None
    for line in log.splitlines():
        if line.startswith("solving "):
            solving = line.split()[1]
        elif line.startswith("Note: Transient op started") and solving is not None:
            fallen.add(solving)
        elif line.startswith("point "):
            words = line.split()
            if words[1] in results:
                raise BenchError(f"two results for the DC point {words[1]}")
            try:
                results[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise BenchError(f"DC point {words[1]} holds no numbers: {line!r}") from None
            solving = None
    return results, fallen


def summer_deck(header, netlist, mim, solver, lines):
    return fill("summer.sp", HEADER=header, NETLIST=netlist, MID=MID_V, MIM=mim, SOLVER=solver,
                RUNS="\n".join(lines))


def solve_alone(folder, name, header, netlist, mim, points, supply, stage, first=0):
    """The points solved again, one deck for each temperature, with each retry setting in turn."""
    results = {}
    for attempt in range(first, len(RETRY_SETTINGS)):
        if not points:
            break
        solved_again.extend(point[0] for point in points)
        fallen = set()
        for index, temp in enumerate(sorted({point[3] for point in points})):
            group = [point for point in points if point[3] == temp]
            text = summer_deck(header, netlist, mim, retry_solver(attempt, temp), dc_runs(group, supply))
            found, group_fallen = dc_results(spice(folder, f"{name}_again{attempt}_{index}", text, stage))
            results.update((key, value) for key, value in found.items() if key not in group_fallen)
            fallen |= group_fallen | {point[0] for point in group if point[0] not in found}
        points = [point for point in points if point[0] in fallen]
    if points:
        raise BenchError(f"{name}: no solver setting found an operating point but the transient one "
                         f"at {', '.join(point[0] for point in points)}")
    return results


def solve_points(folder, name, header, netlist, mim, lines, points, supply, stage):
    """Every point by name, from one deck and the retries of what fell back."""
    results, fallen = dc_results(spice(folder, name, summer_deck(header, netlist, mim, CODE_SOLVER, lines), stage))
    missing = [point[0] for point in points if point[0] not in results]
    if missing:
        raise BenchError(f"{name}: no result for the DC points {', '.join(missing)}")
    results.update(solve_alone(folder, name, header, netlist, mim, [point for point in points if point[0] in fallen],
                               supply, stage))
    return results


def dc_point(results, name):
    if name not in results or len(results[name]) != 2:
        raise BenchError(f"no current and threshold for the DC point {name}")
    current, threshold = results[name]
    if not (0.5e-6 < current < 50e-6 and 0.5 < threshold < 1.1):
        raise BenchError(f"implausible operating point {name}: I_SUM {current:.4g} A, VTH {threshold:.4g} V")
    return current, threshold


def quadratic_through(points):
    """tc1 and tc2 of 1 + tc1*dt + tc2*dt^2 through two (dt, ratio) points."""
    (d1, r1), (d2, r2) = points
    det = d1 * d2 * d2 - d2 * d1 * d1
    tc1 = ((r1 - 1.0) * d2 * d2 - (r2 - 1.0) * d1 * d1) / det
    tc2 = (d1 * (r2 - 1.0) - d2 * (r1 - 1.0)) / det
    return tc1, tc2


# ----------------------------------------------------------------------------
# Least squares over the temperature grid
# ----------------------------------------------------------------------------

def least_squares(rows, values):
    """Coefficients and sum of squared residuals, from the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)]
              + [sum(row[i] * value for row, value in zip(rows, values))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(matrix[index][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise BenchError("singular least-squares fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for index in range(size):
            if index != column:
                ratio = matrix[index][column] / matrix[column][column]
                matrix[index] = [a - ratio * b for a, b in zip(matrix[index], matrix[column])]
    coefficients = [matrix[index][size] / matrix[index][index] for index in range(size)]
    squares = sum((value - sum(c * x for c, x in zip(coefficients, row))) ** 2 for row, value in zip(rows, values))
    return coefficients, squares


def cubic_rows(temps):
    return [[1.0, x, x * x, x ** 3] for x in ((temp - NOM_TEMP) / 100.0 for temp in temps)]


def cubic_terms(coefficients):
    """tc1 to tc3 of 1 + tc1*dt + tc2*dt^2 + tc3*dt^3, from coefficients in (dt/100)."""
    return [coefficients[power] / coefficients[0] / 100.0 ** power for power in (1, 2, 3)]


def fit_cubic(temps, values):
    """Cubic about 25 C, and its largest residual with the temperature where it falls."""
    rows = cubic_rows(temps)
    coefficients, _ = least_squares(rows, values)
    residual = max((abs(sum(c * x for c, x in zip(coefficients, row)) / value - 1.0), temp)
                   for row, value, temp in zip(rows, values, temps))
    return cubic_terms(coefficients), residual


def hinge_fit(temps, values, hot_knee, cold_knee, shape):
    """Cubic times 1 - k_hot*hot - k_cold*cold for fixed knees.

    The hinge columns carry the cubic's shape from an earlier pass, so the
    product form is linear in its coefficients. A knee of None leaves its
    hinge out. Returns (squares, cubic, k_hot, k_cold), or None where a
    slope comes out negative.
    """
    rows = cubic_rows(temps)
    if hot_knee is not None:
        for row, temp, weight in zip(rows, temps, shape):
            row.append(-max(0.0, temp - hot_knee) * weight)
    if cold_knee is not None:
        for row, temp, weight in zip(rows, temps, shape):
            row.append(-max(0.0, cold_knee - temp) * weight)
    coefficients, squares = least_squares(rows, values)
    cubic = coefficients[:4]
    slopes = [value / cubic[0] for value in coefficients[4:]]
    if any(slope < 0.0 for slope in slopes):
        return None
    k_hot = slopes.pop(0) if hot_knee is not None else 0.0
    k_cold = slopes.pop(0) if cold_knee is not None else 0.0
    return squares, cubic, k_hot, k_cold


def knee_range(bounds, step):
    count = int(round((bounds[1] - bounds[0]) / step))
    return [bounds[0] + index * step for index in range(count + 1)]


def fit_threshold(temps, values):
    """VTH terms of the model: a cubic about 25 C with a hot and a cold hinge.

    The bandgap's own VTH has a cubic part of about 0.015% over the range.
    A quadratic would leave it to the hinges, which then read 10 to 16 ppm/K
    with no curvature cell in the circuit.

    For each pair of knees the rest is linear least squares with both slopes
    held at or above zero, since the curvature cell only sinks current from
    VTH. The best pair on the coarse grid is refined on the fine one, and the
    final fit is repeated with its own cubic's shape on the hinges.
    """
    mean = sum(values) / len(values)
    values = [value / mean for value in values]
    rows = cubic_rows(temps)
    plain, _ = least_squares(rows, values)

    def shape_of(cubic):
        return [sum(c * x for c, x in zip(cubic, row)) / cubic[0] for row in rows]

    shape = shape_of(plain)

    def search(hot_knees, cold_knees):
        candidates = [(hinge_fit(temps, values, None, None, shape), None, None)]
        candidates += [(hinge_fit(temps, values, hot, None, shape), hot, None) for hot in hot_knees]
        candidates += [(hinge_fit(temps, values, None, cold, shape), None, cold) for cold in cold_knees]
        candidates += [(hinge_fit(temps, values, hot, cold, shape), hot, cold)
                       for hot in hot_knees for cold in cold_knees if cold < hot]
        return min((candidate for candidate in candidates if candidate[0] is not None), key=lambda item: item[0][0])

    def around(knee, bounds):
        if knee is None:
            return []
        return knee_range((max(bounds[0], knee - KNEE_STEP), min(bounds[1], knee + KNEE_STEP)), KNEE_FINE_STEP)

    _, hot, cold = search(knee_range(HOT_KNEES, KNEE_STEP), knee_range(COLD_KNEES, KNEE_STEP))
    _, hot, cold = search(around(hot, HOT_KNEES), around(cold, COLD_KNEES))

    for _ in range(3):
        result = hinge_fit(temps, values, hot, cold, shape)
        if result is None:
            raise BenchError("the VTH hinge fit turned a slope negative on its final pass")
        _, cubic, k_hot, k_cold = result
        shape = shape_of(cubic)

    terms = dict(zip(("K_TC1", "K_TC2", "K_TC3"), cubic_terms(cubic)))
    terms.update({"K_HOT": k_hot,
                  "T_HOT_C": hot if hot is not None else DEFAULT_KNEES["T_HOT_C"],
                  "K_COLD": k_cold,
                  "T_COLD_C": cold if cold is not None else DEFAULT_KNEES["T_COLD_C"]})
    residual = max((abs(threshold_terms(terms, temp) * cubic[0] / value - 1.0), temp)
                   for temp, value in zip(temps, values))
    return terms, residual


# ----------------------------------------------------------------------------
# Model terms
# ----------------------------------------------------------------------------

def current_terms(fit, temp, supply):
    dt = temp - NOM_TEMP
    dv = supply - NOM_VDD
    return ((1.0 + fit["I_TC1"] * dt + fit["I_TC2"] * dt * dt + fit["I_TC3"] * dt ** 3)
            * (1.0 + fit["I_VC"] * dv + fit["I_VC2"] * dv * dv))


def threshold_terms(fit, temp):
    dt = temp - NOM_TEMP
    return ((1.0 + fit["K_TC1"] * dt + fit["K_TC2"] * dt * dt + fit["K_TC3"] * dt ** 3)
            * (1.0 - fit["K_HOT"] * max(0.0, temp - fit["T_HOT_C"])
               - fit["K_COLD"] * max(0.0, fit["T_COLD_C"] - temp)))


def charge_terms(fit, temp, supply):
    dv = supply - NOM_VDD
    return threshold_terms(fit, temp) * (1.0 + fit["K_VC"] * dv + fit["K_VC2"] * dv * dv)


def fit_summer(results, corner_temp, corner_vdd):
    current = {code: dc_point(results, f"code{code}")[0] for code in BIT_CODES + (63,)}
    threshold = dc_point(results, "code32")[1]
    for lower, upper in zip(BIT_CODES, BIT_CODES[1:]):
        if current[upper] <= current[lower]:
            raise BenchError(f"I_SUM does not rise from code {lower} to code {upper}")

    by_temp = {corner_temp: (current[32], threshold)}
    by_supply = {corner_vdd: (current[32], threshold)}
    for temp in TEMP_GRID:
        if temp != corner_temp:
            by_temp[temp] = dc_point(results, grid_name(temp, corner_temp))
    for supply in SUPPLIES:
        if abs(supply - corner_vdd) > 1e-6:
            by_supply[supply] = dc_point(results, f"vdd{supply:g}")

    # Temperature terms about 25 C over the grid
    temps = sorted(by_temp)
    fit = {}
    (fit["I_TC1"], fit["I_TC2"], fit["I_TC3"]), current_residual = fit_cubic(
        temps, [by_temp[temp][0] for temp in temps])
    threshold_fit, threshold_residual = fit_threshold(temps, [by_temp[temp][1] for temp in temps])
    fit.update(threshold_fit)

    # Supply terms about 1.8 V, through the three supplies
    for index, prefix in ((0, "I"), (1, "K")):
        nominal = by_supply[NOM_VDD][index]
        ratios = [(supply - NOM_VDD, by_supply[supply][index] / nominal) for supply in SUPPLIES if supply != NOM_VDD]
        fit[f"{prefix}_VC"], fit[f"{prefix}_VC2"] = quadratic_through(ratios)

    unit = current[0] / FIXED_UNITS
    fit["I_UNIT_A"] = unit / current_terms(fit, corner_temp, corner_vdd)
    for bit in range(6):
        fit[f"SEGMENT_UNITS_{bit}"] = (current[1 << bit] - current[0]) / unit
    superposition = (current[0] + sum(current[1 << bit] - current[0] for bit in range(6))) / current[63] - 1.0
    for name, (residual, temp) in (("current", current_residual), ("threshold", threshold_residual)):
        if residual > GRID_RESIDUAL_LIMIT:
            raise GridOutlier(f"the {name} fit over the temperature grid leaves {100.0 * residual:.3f}% "
                              f"at {temp:g} C, so that point is off the curve", [grid_name(temp, corner_temp)])
    residuals = {"current": current_residual[0], "threshold": threshold_residual[0]}
    return fit, current, threshold, superposition, residuals


def fit_slope(fit, results, corner_temp, corner_vdd):
    """SLOPE_S0 to SLOPE_S2, and the largest residual of the fit in units.

    Codes 0 and 15 lie 15 steps apart, and the step is read in the fitted
    unit current at each temperature, as the model applies it.
    """
    low, high = SLOPE_CODES
    rows, steps = [], []
    for temp in SLOPE_TEMPS:
        names = [grid_name(temp, corner_temp), slope_name(low, temp), slope_name(high, temp)]
        nominal, lower, upper = (dc_point(results, name)[0] for name in names)
        unit = fit["I_UNIT_A"] * current_terms(fit, temp, corner_vdd)
        step = (upper - lower) / (high - low) / unit
        left = (upper + lower - 2.0 * nominal) / unit - step * (high + low - 2 * SLOPE_NOMINAL)
        if abs(left) * unit / nominal > SLOPE_POINT_LIMIT:
            raise GridOutlier(f"slope codes {low} and {high} at {temp:g} C miss the nominal code by "
                              f"{100.0 * left * unit / nominal:.4f}% of I_SUM, so a point there is off", names)
        dt = (temp - NOM_TEMP) / 100.0
        rows.append([1.0, dt, dt * dt])
        steps.append(step)
    coefficients, _ = least_squares(rows, steps)
    fit["SLOPE_S0"] = coefficients[0]
    fit["SLOPE_S1"] = coefficients[1] / 100.0
    fit["SLOPE_S2"] = coefficients[2] / 1e4
    return max(abs(step - sum(c * x for c, x in zip(coefficients, row))) for row, step in zip(rows, steps))


def slope_step(fit, temp):
    dt = temp - NOM_TEMP
    return fit["SLOPE_S0"] + fit["SLOPE_S1"] * dt + fit["SLOPE_S2"] * dt * dt


def hot_to_cold(results, names):
    """Ratio of I_SUM/VTH at the hot end of the range to that at the cold end."""
    (cold_current, cold_threshold), (hot_current, hot_threshold) = (dc_point(results, name) for name in names)
    return (hot_current / hot_threshold) / (cold_current / cold_threshold)


def segment_errors(results, fit):
    """Each segment's weight error against the fitted weights, for one seed."""
    current = {code: dc_point(results, f"code{code}")[0] for code in BIT_CODES}
    unit = current[0] / FIXED_UNITS
    return [(current[1 << bit] - current[0]) / unit / fit[f"SEGMENT_UNITS_{bit}"] - 1.0 for bit in range(6)]


# ----------------------------------------------------------------------------
# Core runs and whole-circuit runs
# ----------------------------------------------------------------------------

def record_length(period, cycles, start=START):
    """Room for the given whole cycles after start, wherever the first edge falls."""
    return start + (cycles + 1.0) * period


def core_runs(points, prefix):
    """One transient for each (current, period guess, temperature, supply, cycles).

    Points with neither temperature nor supply run at the header's, and
    come before the others. The probe current and VTH are averaged over the
    cycles read, because the switching ramps ripple both by about 0.1%, so
    a last sample would depend on where the record ends.
    """
    lines = []
    for index, (current, period, temp, supply, cycles) in enumerate(points):
        if temp is not None:
            lines += [f"alterparam vdd = {supply:g}", "reset", f"option temp = {temp:g}"]
        lines += [f"alter iref dc = {current:.6e}",
                  f"tran {STEP} {record_length(period, cycles):.4e} 0 {TMAX}",
                  f"wrdata {prefix}_{index}.txt v(clk_out)",
                  f"meas tran probe avg vpro1#branch from={START:.4e}",
                  f"meas tran threshold avg v(vth) from={START:.4e}",
                  f'echo "probe {index} $&probe $&threshold"']
    return lines


def clock_of(folder, record, cycles=MIN_CYCLES, start=START):
    clock = clock_measure.measure_file(os.path.join(folder, record), start=start, min_cycles=cycles)
    high = clock.duty / clock.frequency
    return clock.frequency, high, 1.0 / clock.frequency - high


def line_fit(currents, half_periods):
    """K and t_d of half period = K/I + t_d, least squares, and the largest residual."""
    inverse = [1.0 / current for current in currents]
    mean_x = sum(inverse) / len(inverse)
    mean_y = sum(half_periods) / len(half_periods)
    charge = (sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, half_periods))
              / sum((x - mean_x) ** 2 for x in inverse))
    delay = mean_y - charge * mean_x
    if charge <= 0.0 or delay <= 0.0:
        raise BenchError(f"fitted K {charge:.4g} C and t_d {delay:.4g} s, both must be positive")
    residual = max(abs(y - charge * x - delay) / y for x, y in zip(inverse, half_periods))
    return charge, delay, residual


# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

PARAMETER_ORDER = ("T_NOM_C", "V_NOM", "I_UNIT_A", "I_TC1", "I_TC2", "I_TC3", "I_VC", "I_VC2", "FIXED_UNITS",
                   "SEGMENT_UNITS_0", "SEGMENT_UNITS_1", "SEGMENT_UNITS_2", "SEGMENT_UNITS_3",
                   "SEGMENT_UNITS_4", "SEGMENT_UNITS_5", "SLOPE_S0", "SLOPE_S1", "SLOPE_S2",
                   "K_C", "K_TC1", "K_TC2", "K_TC3", "K_VC", "K_VC2",
                   "K_HOT", "T_HOT_C", "K_COLD", "T_COLD_C", "TD_S", "TD_TC1", "TD_VC", "TD_VC2")


def fit_macro(fit):
    overrides = ", ".join(f".{name}({fit[name]:.10e})" for name in PARAMETER_ORDER)
    return ["`timescale 1ns / 1fs", f"`define MODEL_FIT {overrides}", ""]


def period_top(module, fit, points, default_points=()):
    """Icarus top with one model instance for each (name, code, temperature, supply).

    The instances of default_points take the parameter defaults of the
    model file, with no overrides.
    """
    lines = fit_macro(fit) + [
        f"module {module};",
        "    logic en = 1'b0;",
        "    int   finished = 0;",
        ""]
    instances = [(point, "#(`MODEL_FIT) ") for point in points] + [(point, "") for point in default_points]
    for index, ((name, code, temp, supply), overrides) in enumerate(instances):
        lines += [f"    logic clk{index};",
                  f"    real  temp{index} = {temp:.6f};",
                  f"    real  vdda{index} = {supply:.6f};",
                  f"    denro_osc {overrides}osc{index} (.EN(en), .TRIM(6'd{code}), .SLOPE(4'd{SLOPE_NOMINAL}), "
                  f".temp_c(temp{index}), .vdda(vdda{index}), .CLK_OUT(clk{index}));",
                  "",
                  f"    initial begin : measure{index}",
                  "        real first;",
                  f"        repeat (3) @(posedge clk{index});",
                  "        first = $realtime;",
                  f"        repeat (4) @(posedge clk{index});",
                  f'        $display("period {name} %.12e", ($realtime - first) * 0.25e-9);',
                  "        finished = finished + 1;",
                  "    end",
                  ""]
    lines += ["    initial begin",
              "        #10 en = 1'b1;",
              f"        wait (finished == {len(instances)});",
              "        $finish;",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def model_periods(folder, module, fit, points, default_points=()):
    """Period of each point in the model, by name."""
    with open(os.path.join(folder, f"{module}.sv"), "w", encoding="utf-8") as handle:
        handle.write(period_top(module, fit, points, default_points))
    log = icarus(folder, module, [f"{module}.sv", MODEL], "icarus")
    return {name: echoed(log, "period", name)[0] for name, _, _, _ in list(points) + list(default_points)}


def trim_steps(corner_temp, corner_vdd):
    """(temperature, supply, slope search) of each search, all samples at once.

    The first search gives the trim yield at the corner's own point, the one
    point where this bench checks the model against the transistors. The
    production trim follows: the frequency search at 25 C and 1.8 V, whose
    code and count are stored, and the slope search with both from the
    store. At tt the first search is the production one.
    """
    steps = [(NOM_TEMP, NOM_VDD, 0), (SLOPE_TRIM_TEMP, NOM_VDD, 1)]
    if abs(corner_temp - NOM_TEMP) > 1e-6 or abs(corner_vdd - NOM_VDD) > 1e-6:
        steps.insert(0, (corner_temp, corner_vdd, 0))
    return steps


def yield_top(fit, steps, samples):
    """Icarus top with the trim searches around each model sample, and each sample's drift."""
    store_step = len(steps) - 2
    supplies = ", ".join(f"{supply:.6f}" for supply in SUPPLIES)
    lines = fit_macro(fit) + [
        "module model_yield;",
        f"    localparam int  SAMPLES     = {len(samples)};",
        f"    localparam int  STORE_STEP  = {store_step};",
        f"    localparam real NOMINAL_T   = {NOM_TEMP:.6f};",
        f"    localparam real NOMINAL_V   = {NOM_VDD:.6f};",
        "",
        "    logic clk_ref = 1'b0;",
        "    logic rst_n = 1'b0;",
        "    logic en = 1'b0;",
        "    logic start = 1'b0;",
        "    logic slope_search = 1'b0;",
        "    logic evaluate = 1'b0;",
        f"    real  temp_c = {NOM_TEMP:.6f};",
        f"    real  vdda = {NOM_VDD:.6f};",
        "    real  supplies [0:2];",
        "    int   step_index = 0;",
        "    int   finished = 0;",
        "",
        "    // 128 MHz reference",
        f"    always #({REF_PERIOD_NS / 2:.6f}) clk_ref = ~clk_ref;",
        "",
        "    for (genvar i = 0; i < SAMPLES; i++) begin : sample",
        "        logic        clk;",
        "        logic [5:0]  trim;",
        "        logic [3:0]  slope;",
        "        logic [5:0]  code_stored = 6'd0;",
        "        logic [13:0] count_stored = 14'd0;",
        "        logic [5:0]  code_found;",
        "        logic [3:0]  slope_found;",
        "        logic [13:0] count_found;",
        "        logic        busy;",
        "        logic        counting;",
        "        logic        done;",
        "        logic        timed_out;",
        "        logic        out_of_range;",
        "",
        "        denro_osc #(`MODEL_FIT) osc (.EN(en), .TRIM(trim), .SLOPE(slope), .temp_c(temp_c), .vdda(vdda),",
        "                                     .CLK_OUT(clk));",
        "",
        "        // blank slope store, so the slope reads code 8 outside the slope search",
        "        denro_trim search (.clk_ref(clk_ref), .rst_n(rst_n), .osc_clk(clk), .start(start),",
        "                           .slope_search(slope_search), .code_stored(code_stored), .slope_stored(4'd0),",
        "                           .count_stored(count_stored), .trim(trim), .slope(slope),",
        "                           .code_found(code_found), .slope_found(slope_found), .count_found(count_found),",
        "                           .busy(busy), .counting(counting), .done(done), .timed_out(timed_out),",
        "                           .out_of_range(out_of_range));",
        "",
        "        function automatic real frequency(input logic [5:0] code, input logic [3:0] slope_code,",
        "                                          input real t, input real v);",
        "            return 1.0 / (osc.half_period(0, code, slope_code, t, v)",
        "                          + osc.half_period(1, code, slope_code, t, v));",
        "        endfunction",
        "",
        "        // Deviation of largest size over the drift grid from 25 C and 1.8 V",
        "        function automatic real worst_deviation(input logic [5:0] code, input logic [3:0] slope_code);",
        "            real reference;",
        "            real deviation;",
        "            real worst;",
        "            reference = frequency(code, slope_code, NOMINAL_T, NOMINAL_V);",
        "            worst = 0.0;",
        f"            for (int t = {int(DRIFT_TEMPS[0])}; t <= {int(DRIFT_TEMPS[-1])}; "
        f"t += {int(DRIFT_TEMPS[1] - DRIFT_TEMPS[0])})",
        "                for (int s = 0; s < 3; s++) begin",
        "                    deviation = frequency(code, slope_code, real'(t), supplies[s]) / reference - 1.0;",
        "                    if (deviation * deviation > worst * worst) worst = deviation;",
        "                end",
        "            return worst;",
        "        endfunction",
        "",
        "        // Result of each search, read once its outputs have settled. Only",
        "        // the stored search needs the count of its chosen code, so the",
        "        // others end when the count begins.",
        "        always @(posedge start) begin : report",
        "            wait (busy);",
        "            wait (!busy || (counting && step_index != STORE_STEP));",
        "            #1;",
        '            $display("search %0d %0d %0d %0d %0d %0d %0d %.12e", step_index, i, code_found, count_found,',
        "                     slope_found, timed_out, out_of_range, frequency(trim, slope, temp_c, vdda));",
        "            if (step_index == STORE_STEP) begin",
        "                code_stored  = code_found;",
        f"                count_stored = count_found + 14'd{HOT_OFFSET_COUNTS};",
        "            end",
        "            finished = finished + 1;",
        "        end",
        "",
        "        // drift after both insertions, and after the 25 C one alone",
        "        always @(posedge evaluate) begin : drift",
        '            $display("drift %0d %.9e %.9e", i, worst_deviation(code_stored, slope_found),',
        f"                     worst_deviation(code_stored, 4'd{SLOPE_NOMINAL}));",
        "        end",
        "    end",
        "",
        "    // mismatch samples",
        "    initial begin"]
    for index, sample in enumerate(samples):
        for bit, error in enumerate(sample["segments"]):
            lines.append(f"        sample[{index}].osc.segment_error[{bit}] = {error:.8e};")
        for phase, error in enumerate(sample["halves"]):
            lines.append(f"        sample[{index}].osc.half_error[{phase}] = {error:.8e};")
        for bit, error in enumerate(sample["slopes"]):
            lines.append(f"        sample[{index}].osc.slope_error[{bit}] = {error:.8e};")
        lines.append(f"        sample[{index}].osc.tilt_error = {sample['tilt']:.8e};")
    lines += ["    end",
              "",
              "    // One insertion: the part is powered up from its store at the",
              "    // insertion's temperature and supply, and one search runs.",
              "    task automatic insertion(input int index, input real t, input real v, input logic slope_mode);",
              "        rst_n        = 1'b0;",
              "        step_index   = index;",
              "        temp_c       = t;",
              "        vdda         = v;",
              "        slope_search = slope_mode;",
              "        finished     = 0;",
              "        #100 rst_n = 1'b1;",
              "        #1900 start = 1'b1;",
              "        wait (finished == SAMPLES);",
              "        start = 1'b0;",
              "        #100;",
              "    endtask",
              "",
              "    initial begin",
              f"        supplies = '{{{supplies}}};",
              "        #10 en = 1'b1;"]
    for index, (temp, supply, slope_mode) in enumerate(steps):
        lines.append(f"        insertion({index}, {temp:.6f}, {supply:.6f}, 1'b{slope_mode});")
    lines += ["        evaluate = 1'b1;",
              "        #1;",
              "        $finish;",
              "    end",
              "",
              "    initial begin",
              f"        #({SEARCH_LIMIT_US * 1000});",
              '        $display("search_limit reached");',
              "        $finish;",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def trim_results(log, step_count):
    """Each search's outputs by (step, sample), and each sample's drift after one and both insertions."""
    searches, drifts = {}, {}
    for match in re.finditer(r"^search (\d+) (\d+) (\d+) (\d+) (\d+) ([01]) ([01]) (\S+)$", log, re.MULTILINE):
        key = (int(match[1]), int(match[2]))
        if key in searches:
            raise BenchError(f"two results for search {key[0]} of sample {key[1]}")
        searches[key] = {"code": int(match[3]), "count": int(match[4]), "slope": int(match[5]),
                         "timed_out": match[6] == "1", "out_of_range": match[7] == "1",
                         "frequency": float(match[8])}
    for match in re.finditer(r"^drift (\d+) (\S+) (\S+)$", log, re.MULTILINE):
        index = int(match[1])
        if index in drifts:
            raise BenchError(f"two drift results for sample {index}")
        drifts[index] = {"slope": float(match[2]), "single": float(match[3])}
    for step in range(step_count):
        for index in range(SAMPLES):
            if (step, index) not in searches:
                raise BenchError(f"no result of search {step} for sample {index}")
    missing = [index for index in range(SAMPLES) if index not in drifts]
    if missing:
        raise BenchError(f"no drift result for sample {missing[0]}")
    return searches, drifts


def icarus(folder, top, sources, stage):
    binary = f"{top}.vvp"
    run(folder, f"{top}_build", ["iverilog", "-g2012", "-s", top, "-o", binary] + sources, stage)
    return run(folder, top, ["vvp", "-n", binary], stage)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    loads = wire_loads()
    figures = []

    # ------------------------------------------------------------------------
    # 1. Summer and bias at DC: I_UNIT, segment weights, slope, T and V terms
    # ------------------------------------------------------------------------
    mim = ramp_capacitor(netlist)
    points = code_points(corner_temp, corner_vdd, BIT_CODES + (63,))
    extra = supply_points(corner_temp, corner_vdd)
    lines = dc_runs(points, corner_vdd) + CMIM_LINES + dc_runs(extra, corner_vdd)
    results = solve_points(folder, "summer", header, netlist, mim, lines, points + extra, corner_vdd, "summer_dc")
    grid = temperature_points(corner_temp, corner_vdd)
    results.update(solve_points(folder, "summer_temp", header, netlist, mim, dc_runs(grid, corner_vdd), grid,
                                corner_vdd, "summer_dc"))
    by_name = {point[0]: point for point in points + extra + grid}

    # A point that the solver left on a false operating point lies off the
    # curve, and is solved again alone with the next retry setting.
    for attempt in range(len(RETRY_SETTINGS) + 1):
        try:
            fit, isum, vth, superposition, dc_residuals = fit_summer(results, corner_temp, corner_vdd)
            slope_residual = fit_slope(fit, results, corner_temp, corner_vdd)
            break
        except GridOutlier as outlier:
            if attempt == len(RETRY_SETTINGS):
                raise
            print(f"model_bench: {outlier}; solving it again on its own", file=sys.stderr)
            results.update(solve_alone(folder, f"summer_outlier{attempt}", header, netlist, mim,
                                       [by_name[name] for name in outlier.names], corner_vdd, "summer_dc", attempt))
    if "cmim" not in results:
        raise BenchError("no MIM capacitance in the summer run")
    c_mim = results["cmim"][0]
    if not 0.5e-12 < c_mim < 3e-12:
        raise BenchError(f"implausible MIM capacitance {c_mim:.4g} F")
    tilt_names = [grid_name(temp, corner_temp) for temp in (TEMPS[0], TEMPS[-1])]
    nominal_tilt = hot_to_cold(results, tilt_names)

    # ------------------------------------------------------------------------
    # 2. Core on the real bias at the currents of codes 0, 32 and 63
    # ------------------------------------------------------------------------
    # Shorter runs at the mid current, at the temperature farthest from the
    # corner's and at the two other supplies, give the delay's own terms.
    # There K follows the run's own VTH, and what it leaves is put down to
    # the delay.
    targets = [isum[code] for code in CHECK_CODES]
    c_guess = C_GUESS.get(cap, C_GUESS["high"])
    period_guess = [2.0 * (c_guess * vth / current + TD_GUESS) for current in targets]
    points = [(current, period, None, None, MIN_CYCLES) for current, period in zip(targets, period_guess)]
    other_temps = [max(TEMPS, key=lambda temp: abs(temp - corner_temp))]
    other_supplies = [supply for supply in SUPPLIES if abs(supply - corner_vdd) > 1e-6]
    points += [(targets[1], period_guess[1], temp, corner_vdd, SEED_CYCLES) for temp in other_temps]
    points += [(targets[1], period_guess[1], corner_temp, supply, SEED_CYCLES) for supply in other_supplies]
    text = fill("core.sp", HEADER=header, NETLIST=netlist, MID=MID_V, LOADS=loads,
                RUNS="\n".join(core_runs(points, "core")))
    log = spice(folder, "core", text, "core_fit")
    probes = [echoed(log, "probe", str(index)) for index in range(len(points))]
    core_clocks = [clock_of(folder, f"core_{index}.txt", point[4]) for index, point in enumerate(points)]

    currents = [probe[0] for probe in probes[:3]]
    charge, delay, line_residual = line_fit(currents, [0.5 / clock[0] for clock in core_clocks[:3]])

    # Each delay run is read against the same cycles of the mid-current run
    # at the corner, not against the line fit. The fit's own residual there
    # would otherwise pass into the delay's slopes and, over the small supply
    # steps, into its curvature.
    def early_half_period(index):
        frequencies = clock_measure.cycle_frequencies_file(os.path.join(folder, f"core_{index}.txt"),
                                                           start=START, min_cycles=SEED_CYCLES)
        return 0.5 * sum(1.0 / frequency for frequency in frequencies[:SEED_CYCLES]) / SEED_CYCLES

    corner_delay = early_half_period(1) - charge / probes[1][0]

    def delay_changes(first, offsets):
        terms = []
        for index, offset in enumerate(offsets, start=first):
            current, threshold = probes[index]
            charge_at = charge * threshold / probes[1][1]
            terms.append((offset, early_half_period(index) - charge_at / current - corner_delay))
        return terms

    temp_slope = sum(step * change for step, change in delay_changes(3, [temp - corner_temp for temp in other_temps])) \
        / sum((temp - corner_temp) ** 2 for temp in other_temps)
    supply_changes = delay_changes(3 + len(other_temps), [supply - corner_vdd for supply in other_supplies])
    (supply_slope, supply_curve), _ = least_squares([[step, step * step] for step, _ in supply_changes],
                                                    [change for _, change in supply_changes])

    # Delay terms about 25 C and 1.8 V that meet the fitted delay at the corner
    offset = corner_vdd - NOM_VDD
    at_nominal_supply = delay - supply_slope * offset + supply_curve * offset * offset
    fit["TD_TC1"] = temp_slope / (delay + temp_slope * (NOM_TEMP - corner_temp))
    fit["TD_VC"] = (supply_slope - 2.0 * supply_curve * offset) / at_nominal_supply
    fit["TD_VC2"] = supply_curve / at_nominal_supply
    fit["TD_S"] = (delay + temp_slope * (NOM_TEMP - corner_temp)) \
        / (1.0 + fit["TD_VC"] * offset + fit["TD_VC2"] * offset * offset)
    fit["K_C"] = charge / charge_terms(fit, corner_temp, corner_vdd)
    fit["T_NOM_C"] = NOM_TEMP
    fit["V_NOM"] = NOM_VDD
    fit["FIXED_UNITS"] = float(FIXED_UNITS)
    delays = {temp: delay + temp_slope * (temp - corner_temp) for temp in (TEMPS[0], TEMPS[-1])}

    # ------------------------------------------------------------------------
    # 3. Model prediction at codes 0, 32 and 63
    # ------------------------------------------------------------------------
    # The fit of this run, and the defaults of the model file as they ship
    periods = model_periods(folder, "model_check", fit,
                            [(str(code), code, corner_temp, corner_vdd) for code in CHECK_CODES],
                            [(f"default{code}", code, corner_temp, corner_vdd) for code in CHECK_CODES])
    model_period = {code: periods[str(code)] for code in CHECK_CODES}
    default_period = {code: periods[f"default{code}"] for code in CHECK_CODES}

    # ------------------------------------------------------------------------
    # 4. Whole circuit at the same codes
    # ------------------------------------------------------------------------
    # Records have room for a circuit 15% slower than the model, so a wide
    # disagreement is measured and fails the row instead of voiding the run.
    lines = []
    for code in CHECK_CODES:
        length = record_length(1.15 * model_period[code], WHOLE_CYCLES, WHOLE_START)
        lines += [f"alter vcode dc = {code}",
                  f"tran {STEP} {length:.4e} 0 {TMAX}",
                  f"wrdata whole_{code}.txt v(clk_out)"]
    text = fill("whole.sp", HEADER=header, NETLIST=netlist, TOP=TOP, RUNS="\n".join(lines))
    spice(folder, "whole", text, "whole_circuit")
    spice_frequency, settling = {}, {}
    for code in CHECK_CODES:
        record = f"whole_{code}.txt"
        spice_frequency[code] = clock_of(folder, record, WHOLE_CYCLES, WHOLE_START)[0]
        last = clock_measure.cycle_frequencies_file(os.path.join(folder, record), start=WHOLE_START,
                                                    min_cycles=WHOLE_CYCLES)[-1]
        settling[code] = last / spice_frequency[code] - 1.0
    errors = {code: 1.0 / (model_period[code] * spice_frequency[code]) - 1.0 for code in CHECK_CODES}
    default_errors = {code: 1.0 / (default_period[code] * spice_frequency[code]) - 1.0 for code in CHECK_CODES}

    # ------------------------------------------------------------------------
    # 5. Model drift at the trimmed code
    # ------------------------------------------------------------------------
    # The code nearest the target at 25 C and 1.8 V, then every point of the
    # grid against that code's own frequency there
    periods = model_periods(folder, "model_codes", fit, [(str(code), code, NOM_TEMP, NOM_VDD) for code in range(64)])
    trimmed_code = min(range(64), key=lambda code: abs(1.0 / periods[str(code)] - TARGET_HZ))
    grid = [(f"{temp:g}_{supply:g}", trimmed_code, temp, supply) for temp in DRIFT_TEMPS for supply in SUPPLIES]
    periods = model_periods(folder, "model_drift", fit, grid)
    trimmed_period = periods[f"{NOM_TEMP:g}_{NOM_VDD:g}"]
    drift = max(((trimmed_period / periods[name] - 1.0, temp, supply) for name, _, temp, supply in grid),
                key=lambda point: abs(point[0]))

    # ------------------------------------------------------------------------
    # 6. Mismatch spreads from seeded block runs
    # ------------------------------------------------------------------------
    # DAC segments: each segment's spread is taken as a unit's spread over
    # the square root of its unit count, pooled over segments and seeds.
    # Tilt: each seed's hot-to-cold ratio of I_SUM/VTH at code 32 against the
    # nominal one, taken as a linear term of I_SUM over the range. It holds
    # the offsets of the bias loops, the VTH divider, the hinges and the
    # balance of PTAT and CTAT devices in the summer.
    pooled, tilts = [], []
    span = TEMPS[-1] - TEMPS[0]
    for seed in DAC_SEEDS:
        seeded = seeded_header(folder, header, seed)
        points = code_points(corner_temp, corner_vdd, BIT_CODES)
        points += [(f"tilt_temp{temp:g}", 32, SLOPE_NOMINAL, temp, corner_vdd)
                   for temp in (TEMPS[0], TEMPS[-1]) if temp != corner_temp]
        names = ["code32" if temp == corner_temp else f"tilt_temp{temp:g}" for temp in (TEMPS[0], TEMPS[-1])]
        seed_results = solve_points(folder, f"summer_seed{seed}", seeded, netlist, mim, dc_runs(points, corner_vdd),
                                    points, corner_vdd, "dac_mismatch")
        change = hot_to_cold(seed_results, names) / nominal_tilt - 1.0
        if abs(change) > TILT_LIMIT:
            print(f"model_bench: seed {seed}: hot-to-cold ratio {100.0 * change:.2f}% off the nominal one; "
                  "solving its ends again on their own", file=sys.stderr)
            seed_results.update(solve_alone(folder, f"summer_seed{seed}_ends", seeded, netlist, mim,
                                            [point for point in points if point[0] in names], corner_vdd,
                                            "dac_mismatch"))
            change = hot_to_cold(seed_results, names) / nominal_tilt - 1.0
            if abs(change) > TILT_LIMIT:
                raise BenchError(f"seed {seed}: the hot-to-cold ratio of I_SUM/VTH lies {100.0 * change:.2f}% "
                                 "off the nominal one, beyond any mismatch, so an end is on a false state")
        pooled += [error * error * (1 << bit) for bit, error in enumerate(segment_errors(seed_results, fit))]
        tilts.append(change / span)
    unit_sigma = math.sqrt(sum(pooled) / len(pooled))
    tilt_sigma = math.sqrt(sum(tilt * tilt for tilt in tilts) / len(tilts))
    if unit_sigma < 1e-5 or tilt_sigma < 1e-8:
        raise BenchError("the seeded DC runs repeat the nominal weights, so the kit's mismatch is not on")

    # Slope segments: a DAC unit is a PTAT and a CTAT device in parallel, so
    # one 1 um by 8 um device spreads by sqrt(2) times the unit. A slope
    # unit's share is set by its lower 1 um by 16 um device, of twice the
    # area, which spreads as the unit does; the upper device shared by the
    # four segments of a kind moves them together, a gain of the step that
    # the slope search takes up. Segment k holds 2^k slope units of each
    # kind. The PTAT and CTAT halves change by about as much per kelvin, so
    # the step's slope spreads by the mean of their two errors:
    # unit_sigma/(sqrt(2)*sqrt(2^k)). The halves also differ at 25 C, by
    # about 0.01% of I_SUM at 1 sigma, which the model leaves out.
    slope_sigmas = [unit_sigma / math.sqrt(2.0 * (1 << bit)) for bit in range(4)]

    # Half periods: the core at the code-32 current. The bench's charging
    # source is held free of mismatch (benches/model/core.sp), so the spread
    # is the macro's core and bias alone.
    nominal_high, nominal_low = core_clocks[1][1], core_clocks[1][2]
    scale = charge / currents[1]
    common, differential = [], []
    for seed in CORE_SEEDS:
        seeded = seeded_header(folder, header, seed)
        text = fill("core.sp", HEADER=seeded, NETLIST=netlist, MID=MID_V, LOADS=loads,
                    RUNS="\n".join(core_runs([(targets[1], 1.05 / core_clocks[1][0], None, None, SEED_CYCLES)],
                                              f"core_seed{seed}")))
        spice(folder, f"core_seed{seed}", text, "core_mismatch")
        _, high, low = clock_of(folder, f"core_seed{seed}_0.txt", SEED_CYCLES)
        error_high = (high - nominal_high) / scale
        error_low = (low - nominal_low) / scale
        common.append(0.5 * (error_high + error_low))
        differential.append(error_high - error_low)
    common_sigma = math.sqrt(sum(value * value for value in common) / len(common))
    differential_sigma = math.sqrt(sum(value * value for value in differential) / len(differential))
    if common_sigma < 1e-5 or differential_sigma < 1e-5:
        raise BenchError("the seeded core runs repeat the nominal half periods, so the kit's mismatch is not on")

    # ------------------------------------------------------------------------
    # 7. Trim searches over the model samples
    # ------------------------------------------------------------------------
    # The slope errors and tilts come from a generator of their own, so the
    # other draws of each sample stay as they were before the slope trim.
    draw = random.Random(SAMPLE_SEED)
    slope_draw = random.Random(SLOPE_SAMPLE_SEED)
    samples = []
    for _ in range(SAMPLES):
        segments = [draw.gauss(0.0, unit_sigma / math.sqrt(1 << bit)) for bit in range(6)]
        shared = draw.gauss(0.0, common_sigma)
        split = draw.gauss(0.0, differential_sigma)
        samples.append({"segments": segments,
                        "halves": (shared + 0.5 * split, shared - 0.5 * split),
                        "slopes": [slope_draw.gauss(0.0, sigma) for sigma in slope_sigmas],
                        "tilt": slope_draw.gauss(0.0, tilt_sigma)})
    steps = trim_steps(corner_temp, corner_vdd)
    with open(os.path.join(folder, "model_yield.sv"), "w", encoding="utf-8") as handle:
        handle.write(yield_top(fit, steps, samples))
    log = icarus(folder, "model_yield", ["model_yield.sv", MODEL, TRIM_RTL], "icarus")
    if "search_limit reached" in log:
        raise BenchError(f"the trim searches did not end within {SEARCH_LIMIT_US} us")
    searches, drifts = trim_results(log, len(steps))

    # Trim yield at the first search
    trimmed = 0
    codes = []
    worst = 0.0
    for index in range(SAMPLES):
        search = searches[(0, index)]
        if search["timed_out"]:
            continue
        codes.append(search["code"])
        deviation = abs(search["frequency"] / TARGET_HZ - 1.0)
        worst = max(worst, deviation)
        if deviation <= YIELD_BAND:
            trimmed += 1

    # Production trim: a flag on either search is a miss, and a sample whose
    # search ended on a flag has no drift figure.
    store_step, slope_step_index = len(steps) - 2, len(steps) - 1
    flagged = 0
    within = {"single": 0, "slope": 0}
    worst_drift = {"single": 0.0, "slope": 0.0}
    slope_codes = []
    for index in range(SAMPLES):
        first, second = searches[(store_step, index)], searches[(slope_step_index, index)]
        single_clear = not (first["timed_out"] or first["out_of_range"])
        slope_clear = single_clear and not (second["timed_out"] or second["out_of_range"])
        if not slope_clear:
            flagged += 1
        for name, clear in (("single", single_clear), ("slope", slope_clear)):
            if clear:
                deviation = abs(drifts[index][name])
                worst_drift[name] = max(worst_drift[name], deviation)
                if deviation <= SLOPE_TRIM_BAND:
                    within[name] += 1
        if slope_clear:
            slope_codes.append(second["slope"])

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    figures += [("error_pct", 100.0 * max(abs(value) for value in errors.values()), "{:.4f}")]
    for code in CHECK_CODES:
        figures += [(f"f_model_code{code}_mhz", 1e-6 / model_period[code], "{:.6f}"),
                    (f"f_spice_code{code}_mhz", 1e-6 * spice_frequency[code], "{:.6f}"),
                    (f"error_code{code}_pct", 100.0 * errors[code], "{:.4f}"),
                    (f"settle_code{code}_pct", 100.0 * settling[code], "{:.4f}")]
    figures += [("defaults_error_pct", 100.0 * max(abs(value) for value in default_errors.values()), "{:.4f}")]
    for code in CHECK_CODES:
        figures += [(f"f_defaults_code{code}_mhz", 1e-6 / default_period[code], "{:.6f}"),
                    (f"defaults_error_code{code}_pct", 100.0 * default_errors[code], "{:.4f}")]
    figures += [("drift_pct", 100.0 * abs(drift[0]), "{:.4f}"),
                ("drift_temp_c", drift[1], "{:g}"),
                ("drift_vdd_v", drift[2], "{:g}"),
                ("drift_code", trimmed_code, "{}"),
                ("t_hot_c", fit["T_HOT_C"], "{:.1f}"),
                ("k_hot_ppm_per_k", 1e6 * fit["K_HOT"], "{:.2f}"),
                ("t_cold_c", fit["T_COLD_C"], "{:.1f}"),
                ("k_cold_ppm_per_k", 1e6 * fit["K_COLD"], "{:.2f}"),
                ("vth_fit_residual_pct", 100.0 * dc_residuals["threshold"], "{:.5f}"),
                ("isum_fit_residual_pct", 100.0 * dc_residuals["current"], "{:.5f}")]
    figures += [("trim_yield_pct", 100.0 * trimmed / SAMPLES, "{:.2f}"),
                ("trim_error_max_pct", 100.0 * worst, "{:.4f}"),
                ("trim_code_min", min(codes) if codes else -1, "{}"),
                ("trim_code_max", max(codes) if codes else -1, "{}"),
                ("slope_trim_share_pct", 100.0 * within["slope"] / SAMPLES, "{:.2f}"),
                ("single_trim_share_pct", 100.0 * within["single"] / SAMPLES, "{:.2f}"),
                ("slope_trim_worst_pct", 100.0 * worst_drift["slope"], "{:.4f}"),
                ("single_trim_worst_pct", 100.0 * worst_drift["single"], "{:.4f}"),
                ("slope_code_min", min(slope_codes) if slope_codes else -1, "{}"),
                ("slope_code_max", max(slope_codes) if slope_codes else -1, "{}"),
                ("search_flag_count", flagged, "{}"),
                ("slope_tilt_step_pct", 100.0 * (slope_step(fit, TEMPS[-1]) - slope_step(fit, TEMPS[0]))
                 / (FIXED_UNITS + fit["SEGMENT_UNITS_5"]), "{:.4f}"),
                ("slope_fit_residual_pct", 100.0 * slope_residual / (FIXED_UNITS + fit["SEGMENT_UNITS_5"]), "{:.5f}"),
                ("tilt_sigma_pct", 100.0 * tilt_sigma * span, "{:.4f}"),
                ("dc_points_solved_again", len(solved_again), "{}"),
                ("k_pc", 1e12 * charge, "{:.6f}"),
                ("c_eff_ratio", charge / vth / c_mim, "{:.5f}"),
                ("vth_v", vth, "{:.6f}"),
                ("td_ns", 1e9 * delay, "{:.4f}"),
                ("td_cold_ns", 1e9 * delays[TEMPS[0]], "{:.4f}"),
                ("td_hot_ns", 1e9 * delays[TEMPS[-1]], "{:.4f}"),
                ("td_supply_ps_per_v", 1e12 * supply_slope, "{:.2f}"),
                ("fit_residual_pct", 100.0 * line_residual, "{:.4f}"),
                ("i_unit_na", 1e9 * isum[0] / FIXED_UNITS, "{:.5f}"),
                ("isum_code0_ua", 1e6 * isum[0], "{:.5f}"),
                ("isum_code63_ua", 1e6 * isum[63], "{:.5f}"),
                ("dac_superposition_pct", 100.0 * superposition, "{:.4f}"),
                ("probe_offset_pct", 100.0 * (currents[1] / targets[1] - 1.0), "{:.4f}"),
                ("dac_unit_sigma_pct", 100.0 * unit_sigma, "{:.4f}"),
                ("half_common_sigma_pct", 100.0 * common_sigma, "{:.4f}"),
                ("half_split_sigma_pct", 100.0 * differential_sigma, "{:.4f}")]
    for name in PARAMETER_ORDER:
        print(f"model_bench: {name} = {fit[name]:.6e}", file=sys.stderr)
    for stage, seconds in cpu_by_stage.items():
        print(f"model_bench: cpu {stage} = {seconds:.1f} s", file=sys.stderr)
    figures += [("cpu_s", sum(cpu_by_stage.values()), "{:.1f}")]
    return figures


def main():
    try:
        figures = bench()
    except (BenchError, clock_measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
