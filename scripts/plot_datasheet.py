#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Main curves of the datasheet from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clock_measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = ["1.62", "1.8", "1.98"]
TEMPERATURES = [-40, 25, 125]
DPI = 100


class PlotError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a bench log."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def need(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no line '{name} = number'")
    return values[name]


# ----------------------------------------------------------------------------
# Frequency against temperature
# ----------------------------------------------------------------------------

def plot_temperature(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True, dpi=DPI)
    for axis, corner in zip(axes, CORNERS):
        path = os.path.join(run, "spec", "drift", corner, "post.log")
        values = figures(path)
        trimmed = need(values, "f_trim_mhz", path)
        for supply in SUPPLIES:
            points = []
            for temp in TEMPERATURES:
                if temp == 25 and supply == "1.8":
                    points.append(0.0)
                    continue
                name = f"dev_{str(temp).replace('-', 'm')}c_{supply.replace('.', 'v')}_pct"
                points.append(need(values, name, path))
            axis.plot(TEMPERATURES, points, marker="o", label=f"{supply} V")
        axis.axhline(2.0, color="grey", linewidth=0.8, linestyle="--")
        axis.axhline(-2.0, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, {trimmed:.3f} MHz at 25 C, 1.8 V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("f from trimmed value (%)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Start-up after enable
# ----------------------------------------------------------------------------

def plot_startup(run, out):
    figure, axis = plt.subplots(figsize=(6, 3), dpi=DPI)
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "startup", corner)
        values = figures(os.path.join(folder, "post.log"))
        settled = need(values, "f_settled_mhz", os.path.join(folder, "post.log"))
        times, voltages = clock_measure.read_wrdata(os.path.join(folder, "startup_enable.txt"))
        rises = [time for time, rising in clock_measure.crossings(times, voltages, max(voltages) / 2) if rising]
        if len(rises) < 10:
            raise PlotError(f"{folder}: {len(rises)} rising edges")
        centres = [0.5 * (a + b) * 1e6 for a, b in zip(rises, rises[1:])]
        errors = [100.0 * (1e-6 / (b - a) / settled - 1.0) for a, b in zip(rises, rises[1:])]
        axis.plot(centres, errors, linewidth=0.9, label=corner)
    axis.axhline(1.0, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-1.0, color="grey", linewidth=0.8, linestyle="--")
    axis.axvline(20.5, color="grey", linewidth=0.8, linestyle=":")
    axis.set_ylim(-5, 5)
    axis.set_xlabel("time (us), EN rises at 0.5 us")
    axis.set_ylabel("cycle frequency from settled (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Frequency against code
# ----------------------------------------------------------------------------

SWEEP_TOP = """`timescale 1ns / 1fs
`define MODEL_FIT {fit}

module code_sweep;
    logic       en = 1'b0;
    logic [5:0] code = 6'd0;
    logic       clk;
    real        temp_c = {temp};
    real        vdda = {vdd};

    denro_osc #(`MODEL_FIT) oscillator (.EN(en), .TRIM(code), .temp_c(temp_c), .vdda(vdda), .CLK_OUT(clk));

    initial begin
        realtime first;
        #1 en = 1'b1;
        for (int value = 0; value < 64; value++) begin
            code = value;
            repeat (2) @(posedge clk);
            first = $realtime;
            repeat (4) @(posedge clk);
            $display("code %0d %.9e", value, 4.0e9 / ($realtime - first));
        end
        $finish;
    end
endmodule
"""


def corner_conditions(folder):
    """Temperature and supply from the header of a sign-off run."""
    path = os.path.join(folder, "header.spice")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    temp = re.search(r"^\.temp ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    vdd = re.search(r"^\.param vdd=([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not temp or not vdd:
        raise PlotError(f"{path}: no .temp or vdd line")
    return float(temp.group(1)), float(vdd.group(1))


def model_sweep(folder, root):
    """Model frequency at every code, with the fit of one model bench run."""
    path = os.path.join(folder, "model_check.sv")
    try:
        with open(path, encoding="utf-8") as handle:
            found = re.search(r"^`define MODEL_FIT (.+)$", handle.read(), re.MULTILINE)
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not found:
        raise PlotError(f"{path}: no MODEL_FIT line")
    temp, vdd = corner_conditions(folder)
    with tempfile.TemporaryDirectory() as work:
        top = os.path.join(work, "code_sweep.sv")
        with open(top, "w", encoding="utf-8") as handle:
            handle.write(SWEEP_TOP.format(fit=found.group(1), temp=temp, vdd=vdd))
        binary = os.path.join(work, "code_sweep.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "code_sweep", top,
                        os.path.join(root, "model", "denro_osc.sv")], check=True)
        result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    rows = re.findall(r"^code (\d+) ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)
    if len(rows) != 64:
        raise PlotError(f"{folder}: model sweep gave {len(rows)} codes")
    return [int(code) for code, _ in rows], [float(value) / 1e6 for _, value in rows]


def plot_code(run, root, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=DPI)
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "model", corner)
        codes, frequencies = model_sweep(folder, root)
        line, = axis.plot(codes, frequencies, linewidth=1.0, label=f"{corner}, model")
        values = figures(os.path.join(folder, "command.log"))
        points = [need(values, f"f_spice_code{code}_mhz", folder) for code in (0, 32, 63)]
        axis.plot([0, 32, 63], points, linestyle="none", marker="o", color=line.get_color(),
                  label=f"{corner}, transistors")
    axis.axhline(4.0, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of 'signoff run signoff/denro.toml'")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    try:
        plot_temperature(args.run, os.path.join(args.out, "frequency_temperature.png"))
        plot_startup(args.run, os.path.join(args.out, "startup_enable.png"))
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        plot_code(args.run, root, os.path.join(args.out, "frequency_code.png"))
    except (PlotError, clock_measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
