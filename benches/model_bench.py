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
MODEL = os.path.join(ROOT, "model", "denro_osc.sv")
TRIM_RTL = os.path.join(ROOT, "rtl", "denro_trim.sv")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

FIXED_UNITS = 66
CHECK_CODES = (0, 32, 63)
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)
NOM_TEMP = 25.0
NOM_VDD = 1.8
TEMPS = (-40.0, 25.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)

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

# Ramp capacitance for sizing the first records only, by the corner's cap
C_GUESS = {"typ": 1.31e-12, "high": 1.47e-12, "low": 1.16e-12}
TD_GUESS = 10e-9

# Mismatch runs, each with its own kit seed
DAC_SEEDS = (101, 102, 103, 104, 105, 106)
CORE_SEEDS = (201, 202, 203)

# Model samples of the trim search
SAMPLES = 200
SAMPLE_SEED = 4000
TARGET_HZ = 4.0e6
YIELD_BAND = 0.01
REF_PERIOD_NS = 1e3 / 128.0
SEARCH_LIMIT_US = 600


class BenchError(Exception):
    """A simulation or measurement that gave no trustworthy figure."""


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


def spice(folder, name, text, stage):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    log = run(folder, name, ["ngspice", "-b", deck], stage)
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

def op_lines(name):
    return ["op",
            "let i_sum = vis1#branch",
            "let v_th = v(vth)",
            f'echo "point {name} $&i_sum $&v_th"']


def summer_runs(corner_temp, corner_vdd, codes, with_sweeps):
    lines = []
    for code in codes:
        lines += [f"alter vcode dc = {code}"] + op_lines(f"code{code}")
    if not with_sweeps:
        return lines

    # MIM capacitance of one ramp capacitor, from its kit units at 1 MHz
    lines += ["ac lin 1 1meg 1meg",
              "let c_mim = abs(imag(vcm#branch))/(2*pi*1e6)",
              'echo "point cmim $&c_mim"']

    # temperature at the corner's supply, then supply at its temperature
    for temp in TEMPS:
        if temp != corner_temp:
            lines += ["reset", f"option temp = {temp:g}", "alter vcode dc = 32"] + op_lines(f"temp{temp:g}")
    for supply in SUPPLIES:
        if abs(supply - corner_vdd) > 1e-6:
            lines += [f"alterparam vdd = {supply:g}", "reset", f"option temp = {corner_temp:g}",
                      "alter vcode dc = 32"] + op_lines(f"vdd{supply:g}")
    return lines


def dc_point(log, name):
    current, threshold = echoed(log, "point", name)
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


def fit_summer(log, corner_temp, corner_vdd):
    current = {code: dc_point(log, f"code{code}")[0] for code in BIT_CODES + (63,)}
    threshold = dc_point(log, "code32")[1]
    for lower, upper in zip(BIT_CODES, BIT_CODES[1:]):
        if current[upper] <= current[lower]:
            raise BenchError(f"I_SUM does not rise from code {lower} to code {upper}")

    by_temp = {corner_temp: (current[32], threshold)}
    by_supply = {corner_vdd: (current[32], threshold)}
    for temp in TEMPS:
        if temp != corner_temp:
            by_temp[temp] = dc_point(log, f"temp{temp:g}")
    for supply in SUPPLIES:
        if abs(supply - corner_vdd) > 1e-6:
            by_supply[supply] = dc_point(log, f"vdd{supply:g}")

    # Temperature terms about 25 C, supply terms about 1.8 V
    fit = {}
    for index, prefix in ((0, "I"), (1, "K")):
        nominal = by_temp[NOM_TEMP][index]
        ratios = [(temp - NOM_TEMP, by_temp[temp][index] / nominal) for temp in TEMPS if temp != NOM_TEMP]
        fit[f"{prefix}_TC1"], fit[f"{prefix}_TC2"] = quadratic_through(ratios)
        low, high = by_supply[SUPPLIES[0]][index], by_supply[SUPPLIES[-1]][index]
        fit[f"{prefix}_VC"] = (high - low) / ((SUPPLIES[-1] - SUPPLIES[0]) * by_supply[NOM_VDD][index])

    unit = current[0] / FIXED_UNITS
    fit["I_UNIT_A"] = unit / poly(fit, "I", corner_temp, corner_vdd)
    for bit in range(6):
        fit[f"SEGMENT_UNITS_{bit}"] = (current[1 << bit] - current[0]) / unit
    superposition = (current[0] + sum(current[1 << bit] - current[0] for bit in range(6))) / current[63] - 1.0
    return fit, current, threshold, superposition


def poly(fit, prefix, temp, supply):
    dt = temp - NOM_TEMP
    dv = supply - NOM_VDD
    return (1.0 + fit[f"{prefix}_TC1"] * dt + fit[f"{prefix}_TC2"] * dt * dt) * (1.0 + fit[f"{prefix}_VC"] * dv)


def segment_errors(log, fit):
    """Each segment's weight error against the fitted weights, for one seed."""
    current = {code: dc_point(log, f"code{code}")[0] for code in BIT_CODES}
    unit = current[0] / FIXED_UNITS
    return [(current[1 << bit] - current[0]) / unit / fit[f"SEGMENT_UNITS_{bit}"] - 1.0 for bit in range(6)]


# ----------------------------------------------------------------------------
# Core runs and whole-circuit runs
# ----------------------------------------------------------------------------

def record_length(period, cycles):
    """Room for the given whole cycles after START, wherever the first edge falls."""
    return START + (cycles + 1.0) * period


def core_runs(points, prefix):
    """One transient for each (current, period guess, temperature, supply, cycles).

    Points with neither temperature nor supply run at the header's, and
    come before the others.
    """
    lines = []
    for index, (current, period, temp, supply, cycles) in enumerate(points):
        if temp is not None:
            lines += [f"alterparam vdd = {supply:g}", "reset", f"option temp = {temp:g}"]
        lines += [f"alter iref dc = {current:.6e}",
                  f"tran {STEP} {record_length(period, cycles):.4e} 0 {TMAX}",
                  f"wrdata {prefix}_{index}.txt v(clk_out)",
                  "let probe = vpro1#branch[length(vpro1#branch)-1]",
                  "let threshold = v(vth)[length(v(vth))-1]",
                  f'echo "probe {index} $&probe $&threshold"']
    return lines


def clock_of(folder, record, cycles=MIN_CYCLES):
    clock = clock_measure.measure_file(os.path.join(folder, record), start=START, min_cycles=cycles)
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

PARAMETER_ORDER = ("T_NOM_C", "V_NOM", "I_UNIT_A", "I_TC1", "I_TC2", "I_VC", "FIXED_UNITS",
                   "SEGMENT_UNITS_0", "SEGMENT_UNITS_1", "SEGMENT_UNITS_2", "SEGMENT_UNITS_3",
                   "SEGMENT_UNITS_4", "SEGMENT_UNITS_5", "K_C", "K_TC1", "K_TC2", "K_VC",
                   "TD_S", "TD_TC1", "TD_VC")


def fit_macro(fit):
    overrides = ", ".join(f".{name}({fit[name]:.10e})" for name in PARAMETER_ORDER)
    return ["`timescale 1ns / 1fs", f"`define MODEL_FIT {overrides}", ""]


def check_top(fit, temp, supply):
    """Icarus top with one model instance at each checked code."""
    lines = fit_macro(fit) + [
        "module model_check;",
        "    logic en = 1'b0;",
        f"    real  temp_c = {temp:.6f};",
        f"    real  vdda = {supply:.6f};",
        "    int   finished = 0;",
        ""]
    for code in CHECK_CODES:
        lines += [f"    logic clk{code};",
                  f"    denro_osc #(`MODEL_FIT) osc{code} (.EN(en), .TRIM(6'd{code}), .temp_c(temp_c), "
                  f".vdda(vdda), .CLK_OUT(clk{code}));",
                  "",
                  f"    initial begin : measure{code}",
                  "        real first;",
                  f"        repeat (3) @(posedge clk{code});",
                  "        first = $realtime;",
                  f"        repeat (4) @(posedge clk{code});",
                  f'        $display("check {code} %.12e", ($realtime - first) * 0.25e-9);',
                  "        finished = finished + 1;",
                  "    end",
                  ""]
    lines += ["    initial begin",
              "        #10 en = 1'b1;",
              f"        wait (finished == {len(CHECK_CODES)});",
              "        $finish;",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def yield_top(fit, temp, supply, samples):
    """Icarus top with the trim search around each model sample."""
    lines = fit_macro(fit) + [
        "module model_yield;",
        f"    localparam int SAMPLES = {len(samples)};",
        "",
        "    logic clk_ref = 1'b0;",
        "    logic rst_n = 1'b0;",
        "    logic en = 1'b0;",
        "    logic start = 1'b0;",
        f"    real  temp_c = {temp:.6f};",
        f"    real  vdda = {supply:.6f};",
        "    int   finished = 0;",
        "",
        "    // 128 MHz reference",
        f"    always #({REF_PERIOD_NS / 2:.6f}) clk_ref = ~clk_ref;",
        "",
        "    for (genvar i = 0; i < SAMPLES; i++) begin : sample",
        "        logic       clk;",
        "        logic [5:0] trim;",
        "        logic [5:0] code_found;",
        "        logic       busy;",
        "        logic       done;",
        "        logic       timed_out;",
        "        logic       out_of_range;",
        "",
        "        denro_osc #(`MODEL_FIT) osc (.EN(en), .TRIM(trim), .temp_c(temp_c), .vdda(vdda), .CLK_OUT(clk));",
        "        denro_trim search (.clk_ref(clk_ref), .rst_n(rst_n), .osc_clk(clk), .start(start),",
        "                           .code_stored(6'd32), .trim(trim), .code_found(code_found),",
        "                           .busy(busy), .done(done), .timed_out(timed_out),",
        "                           .out_of_range(out_of_range));",
        "",
        "        // trimmed frequency over four cycles, two cycles after the search",
        "        initial begin : measure",
        "            real first;",
        "            wait (start);",
        "            wait (done || timed_out);",
        "            if (timed_out) begin",
        '                $display("sample %0d timed_out", i);',
        "            end else begin",
        "                repeat (3) @(posedge clk);",
        "                first = $realtime;",
        "                repeat (4) @(posedge clk);",
        '                $display("sample %0d %0d %.12e", i, code_found, 4.0e9 / ($realtime - first));',
        "            end",
        "            finished = finished + 1;",
        "        end",
        "    end",
        "",
        "    // mismatch samples",
        "    initial begin"]
    for index, (segments, halves) in enumerate(samples):
        for bit, error in enumerate(segments):
            lines.append(f"        sample[{index}].osc.segment_error[{bit}] = {error:.8e};")
        for phase, error in enumerate(halves):
            lines.append(f"        sample[{index}].osc.half_error[{phase}] = {error:.8e};")
    lines += ["    end",
              "",
              "    // enable, reset and start",
              "    initial begin",
              "        #10 en = 1'b1;",
              "        #90 rst_n = 1'b1;",
              "        #1900 start = 1'b1;",
              "        wait (finished == SAMPLES);",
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
    # 1. Summer and bias at DC: I_UNIT, segment weights, T and V terms
    # ------------------------------------------------------------------------
    mim = ramp_capacitor(netlist)
    text = fill("summer.sp", HEADER=header, NETLIST=netlist, MID=MID_V, MIM=mim,
                RUNS="\n".join(summer_runs(corner_temp, corner_vdd, BIT_CODES + (63,), True)))
    log = spice(folder, "summer", text, "summer_dc")
    fit, isum, vth, superposition = fit_summer(log, corner_temp, corner_vdd)
    c_mim = echoed(log, "point", "cmim")[0]
    if not 0.5e-12 < c_mim < 3e-12:
        raise BenchError(f"implausible MIM capacitance {c_mim:.4g} F")

    # ------------------------------------------------------------------------
    # 2. Core on the real bias at the currents of codes 0, 32 and 63
    # ------------------------------------------------------------------------
    # Two shorter runs at the mid current, at the temperature and then the
    # supply farthest from the corner's, give the delay's own terms. There K
    # follows the run's own VTH, and what it leaves is put down to the delay.
    targets = [isum[code] for code in CHECK_CODES]
    c_guess = C_GUESS.get(cap, C_GUESS["high"])
    period_guess = [2.0 * (c_guess * vth / current + TD_GUESS) for current in targets]
    points = [(current, period, None, None, MIN_CYCLES) for current, period in zip(targets, period_guess)]
    other_temps = [max(TEMPS, key=lambda temp: abs(temp - corner_temp))]
    other_supplies = [max(SUPPLIES, key=lambda supply: abs(supply - corner_vdd))]
    points += [(targets[1], period_guess[1], temp, corner_vdd, SEED_CYCLES) for temp in other_temps]
    points += [(targets[1], period_guess[1], corner_temp, supply, SEED_CYCLES) for supply in other_supplies]
    text = fill("core.sp", HEADER=header, NETLIST=netlist, MID=MID_V, LOADS=loads,
                RUNS="\n".join(core_runs(points, "core")))
    log = spice(folder, "core", text, "core_fit")
    probes = [echoed(log, "probe", str(index)) for index in range(len(points))]
    core_clocks = [clock_of(folder, f"core_{index}.txt", point[4]) for index, point in enumerate(points)]

    currents = [probe[0] for probe in probes[:3]]
    charge, delay, line_residual = line_fit(currents, [0.5 / clock[0] for clock in core_clocks[:3]])

    def delay_slope(first, offsets):
        terms = []
        for index, offset in enumerate(offsets, start=first):
            current, threshold = probes[index]
            charge_at = charge * threshold / probes[1][1]
            terms.append((offset, 0.5 / core_clocks[index][0] - charge_at / current - delay))
        return sum(step * change for step, change in terms) / sum(step * step for step, _ in terms)

    temp_slope = delay_slope(3, [temp - corner_temp for temp in other_temps])
    supply_slope = delay_slope(3 + len(other_temps), [supply - corner_vdd for supply in other_supplies])

    # Delay terms about 25 C and 1.8 V that meet the fitted delay at the corner
    fit["TD_TC1"] = temp_slope / (delay + temp_slope * (NOM_TEMP - corner_temp))
    fit["TD_VC"] = supply_slope / (delay + supply_slope * (NOM_VDD - corner_vdd))
    fit["TD_S"] = (delay + temp_slope * (NOM_TEMP - corner_temp)) / (1.0 + fit["TD_VC"] * (corner_vdd - NOM_VDD))
    fit["K_C"] = charge / poly(fit, "K", corner_temp, corner_vdd)
    fit["T_NOM_C"] = NOM_TEMP
    fit["V_NOM"] = NOM_VDD
    fit["FIXED_UNITS"] = float(FIXED_UNITS)
    delays = {temp: delay + temp_slope * (temp - corner_temp) for temp in (TEMPS[0], TEMPS[-1])}

    # ------------------------------------------------------------------------
    # 3. Model prediction at codes 0, 32 and 63
    # ------------------------------------------------------------------------
    with open(os.path.join(folder, "model_check.sv"), "w", encoding="utf-8") as handle:
        handle.write(check_top(fit, corner_temp, corner_vdd))
    log = icarus(folder, "model_check", ["model_check.sv", MODEL], "icarus")
    model_period = {code: echoed(log, "check", str(code))[0] for code in CHECK_CODES}

    # ------------------------------------------------------------------------
    # 4. Whole circuit at the same codes
    # ------------------------------------------------------------------------
    # Records have room for a circuit 15% slower than the model, so a wide
    # disagreement is measured and fails the row instead of voiding the run.
    lines = []
    for code in CHECK_CODES:
        lines += [f"alter vcode dc = {code}",
                  f"tran {STEP} {record_length(1.15 * model_period[code], MIN_CYCLES):.4e} 0 {TMAX}",
                  f"wrdata whole_{code}.txt v(clk_out)"]
    text = fill("whole.sp", HEADER=header, NETLIST=netlist, TOP=TOP, RUNS="\n".join(lines))
    spice(folder, "whole", text, "whole_circuit")
    spice_frequency = {code: clock_of(folder, f"whole_{code}.txt")[0] for code in CHECK_CODES}
    errors = {code: 1.0 / (model_period[code] * spice_frequency[code]) - 1.0 for code in CHECK_CODES}

    # ------------------------------------------------------------------------
    # 5. Mismatch spreads from seeded block runs
    # ------------------------------------------------------------------------
    # DAC segments: each segment's spread is taken as a unit's spread over
    # the square root of its unit count, pooled over segments and seeds.
    pooled = []
    for seed in DAC_SEEDS:
        seeded = seeded_header(folder, header, seed)
        text = fill("summer.sp", HEADER=seeded, NETLIST=netlist, MID=MID_V, MIM=mim,
                    RUNS="\n".join(summer_runs(corner_temp, corner_vdd, BIT_CODES, False)))
        log = spice(folder, f"summer_seed{seed}", text, "dac_mismatch")
        pooled += [error * error * (1 << bit) for bit, error in enumerate(segment_errors(log, fit))]
    unit_sigma = math.sqrt(sum(pooled) / len(pooled))
    if unit_sigma < 1e-5:
        raise BenchError("the seeded DC runs repeat the nominal weights, so the kit's mismatch is not on")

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
    # 6. Trim search over the model samples
    # ------------------------------------------------------------------------
    # The search runs at the corner's own temperature and supply, the one
    # point where this bench checks the model against the transistors. At tt
    # that is the production trim point of 25 C and 1.8 V.
    draw = random.Random(SAMPLE_SEED)
    samples = []
    for _ in range(SAMPLES):
        segments = [draw.gauss(0.0, unit_sigma / math.sqrt(1 << bit)) for bit in range(6)]
        shared = draw.gauss(0.0, common_sigma)
        split = draw.gauss(0.0, differential_sigma)
        samples.append((segments, (shared + 0.5 * split, shared - 0.5 * split)))
    with open(os.path.join(folder, "model_yield.sv"), "w", encoding="utf-8") as handle:
        handle.write(yield_top(fit, corner_temp, corner_vdd, samples))
    log = icarus(folder, "model_yield", ["model_yield.sv", MODEL, TRIM_RTL], "icarus")
    if "search_limit reached" in log:
        raise BenchError(f"the trim search did not end within {SEARCH_LIMIT_US} us")
    trimmed = 0
    codes = []
    worst = 0.0
    for index in range(SAMPLES):
        found = re.findall(rf"^sample {index} (.+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"sample {index}: expected one result line, found {len(found)}")
        if found[0].strip() == "timed_out":
            continue
        code, frequency = found[0].split()
        codes.append(int(code))
        deviation = abs(float(frequency) / TARGET_HZ - 1.0)
        worst = max(worst, deviation)
        if deviation <= YIELD_BAND:
            trimmed += 1

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    figures += [("error_pct", 100.0 * max(abs(value) for value in errors.values()), "{:.4f}")]
    for code in CHECK_CODES:
        figures += [(f"f_model_code{code}_mhz", 1e-6 / model_period[code], "{:.6f}"),
                    (f"f_spice_code{code}_mhz", 1e-6 * spice_frequency[code], "{:.6f}"),
                    (f"error_code{code}_pct", 100.0 * errors[code], "{:.4f}")]
    figures += [("trim_yield_pct", 100.0 * trimmed / SAMPLES, "{:.2f}"),
                ("trim_error_max_pct", 100.0 * worst, "{:.4f}"),
                ("trim_code_min", min(codes) if codes else -1, "{}"),
                ("trim_code_max", max(codes) if codes else -1, "{}"),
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
