import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
VIEWS = "seven drawn cells extracted, bias, mode and status cells from their schematics"
EXTRACTED = [
    "tnr_standby_ota",
    "tnr_standby_pass",
    "tnr_divider",
    "tnr_active_ota",
    "tnr_follower",
    "tnr_active_pass",
    "tnr_limit",
]
TRIMMED_LIMIT_MV = 10.0
YIELD_SAMPLES = 1000


class CurveError(Exception):
    pass


def number(text, place):
    if not NUMBER.match(text):
        raise CurveError(f"{place}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise CurveError(f"{place}: not a finite number: {text!r}")
    return value


class Runs:
    """The run folders of one signoff sim, with its table of values."""

    def __init__(self, root):
        self.root = Path(root)
        self.values = self.read_values(self.root / "spec" / "values.csv")

    @staticmethod
    def read_values(path):
        if not path.is_file():
            raise CurveError(f"no table of values: {path}")
        lines = path.read_text().splitlines()
        if not lines or lines[0] != "row,where,value,unit,netlist":
            raise CurveError(f"{path}: not a table of values")
        values = {}
        for number_of_line, line in enumerate(lines[1:], start=2):
            fields = line.split(",")
            if len(fields) != 5:
                raise CurveError(f"{path}:{number_of_line}: expected 5 fields: {line!r}")
            row, where, text = fields[0], fields[1], fields[2]
            values[(row, where)] = number(text, f"{path}:{number_of_line}")
        return values

    def value(self, row, where):
        if (row, where) not in self.values:
            raise CurveError(f"no value of row {row} at {where}: its run failed or did not run")
        return self.values[(row, where)]

    def folder(self, bench, where):
        folder = self.root / "spec" / bench / where.replace(" ", "_").replace("=", "_")
        if not folder.is_dir():
            raise CurveError(f"no run folder {folder}")
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise CurveError(f"no cells in {folder}")
        text = cells.read_text()
        for cell in EXTRACTED:
            if f"* {cell}, extracted by Magic" not in text:
                raise CurveError(f"{cells}: {cell} is not the extracted one")
        return folder

    def table(self, row, bench, where, name, columns, least=2):
        self.value(row, where)
        return read_table(self.folder(bench, where) / name, columns, least)


def read_table(path, columns, least=2):
    """Reads a file of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise CurveError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")
    header = lines[0].split()
    if header != columns:
        raise CurveError(f"{path}: columns {header}, expected {columns}")
    rows = []
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise CurveError(f"{path}:{number_of_line}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, f"{path}:{number_of_line}") for field in fields])
    if len(rows) < least:
        raise CurveError(f"{path}: {len(rows)} rows, expected at least {least}")
    data = np.array(rows)
    return {column: data[:, index] for index, column in enumerate(columns)}


def expect_steps(path, values, expected, tolerance):
    if len(values) != len(expected) or np.any(np.abs(values - expected) > tolerance):
        found = " ".join(f"{value:g}" for value in values)
        wanted = " ".join(f"{value:g}" for value in expected)
        raise CurveError(f"{path}: the steps are {found}, expected {wanted}")


def expect_span(path, x, first, last):
    if np.any(np.diff(x) < 0):
        raise CurveError(f"{path}: the scale goes backwards")
    if abs(x[0] - first) > 1e-6 * max(abs(first), 1) or abs(x[-1] - last) > 1e-6 * max(abs(last), 1):
        raise CurveError(f"{path}: the scale runs from {x[0]:g} to {x[-1]:g}, expected {first:g} to {last:g}")


def interpolate_log(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def figure(rows=1, columns=1, **options):
    drawing, axes = plt.subplots(rows, columns, figsize=(6.4, 4.0), dpi=100, **options)
    return drawing, axes


def finish(drawing, path, caption):
    drawing.text(0.01, 0.012, caption, fontsize=6.5, color="0.35")
    drawing.tight_layout(rect=(0, 0.035, 1, 1))
    # a palette of 64 colours keeps the grids and text sharp at a third of the size
    buffer = io.BytesIO()
    drawing.savefig(buffer, dpi=100, format="png")
    plt.close(drawing)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")


def caption(corners):
    return f"From make curves at {corners}; {VIEWS}."


def millivolts(vout):
    return 1000 * (vout - 1.8)


# curves of make curves

def load_regulation(runs, out):
    drawing, (standby, active) = figure(1, 2)
    figures = {}
    columns = ["load_a", "vout_v", "cap_na", "drift_uv"]
    modes = [
        (standby, "0", "standby_load_regulation", np.array([0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50]) * 1e-6,
         1e-12, 1e6, "mV/decade", "standby_mv_per_decade"),
        (active, "1.8", "active_load_regulation", np.array([0, 0.1, 0.5, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]) * 1e-3,
         1e-9, 1e3, "mV/mA", "active_mv_per_ma"),
    ]
    for corner in CORNERS:
        for axes, state, row, steps, tolerance, scale, unit, name in modes:
            where = f"{corner} state={state}"
            slope = runs.value(row, where)
            data = runs.table(row, "curve_load", where, "load.txt", columns)
            expect_steps(f"curve_load {where}", data["load_a"], steps, tolerance)
            axes.plot(data["load_a"] * scale, millivolts(data["vout_v"]), "o-", markersize=3,
                      color=COLOURS[corner], label=f"{corner}, {slope:.2f} {unit}")
            figures[f"{name} {corner}"] = slope
    standby.set_xscale("log")
    standby.set_title("Standby, code 16", fontsize=9)
    standby.set_xlabel("Load (uA)")
    standby.set_ylabel("VOUT - 1.8 V (mV)")
    active.set_title("Active, code 16", fontsize=9)
    active.set_xlabel("Load (mA)")
    for axes in (standby, active):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    finish(drawing, out / "curve_load_regulation.png", caption("tt, ss_cold and ff_hot"))
    return figures


def line_regulation(runs, out):
    drawing, axes = figure()
    figures = {}
    columns = ["vin_v", "vout_v", "cap_na", "drift_uv"]
    for state, mode, colour in (("0", "standby at 0.1 uA", "#1f77b4"), ("1.8", "active at 10 mA", "#d62728")):
        where = f"tt state={state}"
        slope = runs.value("line_regulation", where)
        data = runs.table("line_regulation", "curve_line", where, "line.txt", columns)
        if len(data["vin_v"]) != 19 or abs(data["vin_v"][0] - 2.2) > 0.01 or abs(data["vin_v"][-1] - 4.0) > 0.01:
            raise CurveError(f"curve_line {where}: the supply does not step from 2.2 V to 4.0 V in 19 steps")
        axes.plot(data["vin_v"], millivolts(data["vout_v"]), "o-", markersize=3, color=colour,
                  label=f"{mode}, {slope:.2f} mV/V")
        figures[f"line_mv_per_v {mode}"] = slope
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT - 1.8 V (mV)")
    axes.set_title("Line regulation, code 16", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    finish(drawing, out / "curve_line_regulation.png", caption("tt"))
    return figures


def trim(runs, out):
    drawing, axes = figure()
    step = runs.value("trim_step", "tt")
    data = runs.table("trim_step", "curve_trim", "tt", "trim.txt", ["code", "vout_v", "cap_na", "drift_uv"])
    expect_steps("curve_trim tt", data["code"], np.arange(32), 1e-9)
    level = millivolts(data["vout_v"])
    axes.plot(data["code"], level, "o-", markersize=3, label=f"{step:.2f} mV per code on average")
    axes.plot([16], [level[16]], "s", color="#d62728", label=f"code 16, {level[16]:+.1f} mV")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VOUT - 1.8 V (mV)")
    axes.set_title("Standby output against the trim code, 5 uA, 3.0 V", fontsize=9)
    axes.set_xlim(-1, 32)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    finish(drawing, out / "curve_trim.png", caption("tt"))
    return {"trim_step_mv": step, "code16_mv": float(level[16])}


def loop_gain(runs, out):
    drawing, (gain, phase) = figure(2, 1, sharex=True)
    figures = {}
    loops = [("standby_loop", "loop_standby", "standby", ["0.1u", "50u"], ["#9ecae1", "#1f77b4"]),
             ("active_loop", "loop_active", "active", ["10u", "10m"], ["#fc9272", "#d62728"])]
    for row, bench, mode, loads, colours in loops:
        for load, colour in zip(loads, colours):
            where = f"tt iload={load}"
            margin = runs.value(row, where)
            data = runs.table(row, bench, where, "loop_gain.txt", ["frequency", "gain_db", "phase_deg"])
            expect_span(f"{bench} {where}", data["frequency"], 0.01, 100e6)
            label = f"{mode}, {load.replace('u', ' uA').replace('m', ' mA')}, {margin:.0f} deg"
            gain.semilogx(data["frequency"], data["gain_db"], color=colour, label=label)
            phase.semilogx(data["frequency"], data["phase_deg"], color=colour)
            figures[f"pm_deg {mode} {load}"] = margin
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_yticks([-225, -180, -135, -90, -45, 0])
    phase.set_ylim(-235, 10)
    gain.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Loop gain and phase, with the phase margin", fontsize=9)
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=6.5, ncol=2)
    finish(drawing, out / "curve_loop_gain.png", caption("tt"))
    return figures


def psrr(runs, out):
    drawing, axes = figure()
    at_1k = runs.value("standby_psrr", "tt")
    figures = {}
    for load, colour in (("0.1u", "#1f77b4"), ("50u", "#ff7f0e")):
        data = runs.table("standby_psrr", "psrr", "tt", f"psrr_{load}.txt", ["frequency", "psrr_db"])
        expect_span(f"psrr tt {load}", data["frequency"], 1, 1e6)
        at_100 = interpolate_log(data["frequency"], data["psrr_db"], 100)
        at_1000 = interpolate_log(data["frequency"], data["psrr_db"], 1000)
        text = load.replace("u", " uA")
        axes.semilogx(data["frequency"], data["psrr_db"], color=colour,
                      label=f"{text}: {at_100:.0f} dB at 100 Hz, {at_1000:.0f} dB at 1 kHz")
        figures[f"psrr_100_db {text}"] = at_100
        figures[f"psrr_1k_db {text}"] = at_1000
    if abs(min(figures["psrr_1k_db 0.1 uA"], figures["psrr_1k_db 50 uA"]) - at_1k) > 0.05:
        raise CurveError("psrr: the curves disagree with the bench's own figure at 1 kHz")
    axes.axhline(40, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Standby supply rejection, code 16", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    finish(drawing, out / "curve_psrr.png", caption("tt"))
    return figures


def edges(time, level, threshold, rising):
    above = level > threshold
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    return [float(time[index + 1]) for index in crossings if above[index + 1] == rising]


def handover(runs, out):
    drawing, (wake, back) = figure(1, 2)
    drop = runs.value("handover", "tt")
    data = runs.table("handover", "handover", "tt", "handover.txt", ["time", "v(state)", "v(vout)"], 100)
    time, vout = data["time"], data["v(vout)"]
    expect_span("handover tt", time, 0, 130e-6)
    rises = edges(time, data["v(state)"], 0.9, True)
    if len(rises) != 1:
        raise CurveError(f"handover tt: STATE rises {len(rises)} times, expected once")
    step = rises[0] + 20e-6
    before = float(np.interp(step - 0.1e-6, time, vout))
    lowest = float(vout[time >= step].min())
    if abs(1000 * (before - lowest) - drop) > 0.05:
        raise CurveError("handover tt: the curve disagrees with the bench's own drop")
    wake.plot(time * 1e6, millivolts(vout), color="#1f77b4")
    wake.axvline(rises[0] * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    wake.axvline(step * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    bottom, top = wake.get_ylim()
    for moment, text in ((rises[0], "STATE rises"), (step, "load 0.1 uA to 10 mA")):
        wake.text(moment * 1e6 - 1.5, bottom + 0.4 * (top - bottom), text, fontsize=6.5,
                  rotation=90, ha="right", va="center")
    wake.set_title(f"Handover, drop {drop:.1f} mV", fontsize=9)
    wake.set_xlabel("Time (us)")
    wake.set_ylabel("VOUT - 1.8 V (mV)")

    short = runs.value("return_after_short_active", "tt")
    long = runs.value("return_to_standby", "tt")
    data = runs.table("return_to_standby", "wake", "tt", "wake.txt", ["time", "v(state)", "v(vout)"], 100)
    time, vout = data["time"], data["v(vout)"]
    expect_span("wake tt", time, 0, 240e-3)
    falls = edges(time, data["v(state)"], 0.9, False)
    if len(falls) != 2:
        raise CurveError(f"wake tt: STATE falls {len(falls)} times, expected twice")
    for fall, active_time, figure_mv, colour in ((falls[0], "20 us", short, "#1f77b4"),
                                                 (falls[1], "30 ms", long, "#d62728")):
        shown = (time >= fall - 0.2e-3) & (time <= fall + 3e-3)
        back.plot((time[shown] - fall) * 1e3, millivolts(vout[shown]), color=colour,
                  label=f"after {active_time} active, {figure_mv:.1f} mV at 2 ms")
    back.axvline(0, color="0.5", linestyle=":", linewidth=0.8)
    back.axvline(2, color="0.5", linestyle=":", linewidth=0.8)
    back.set_title("Return to standby at 0.1 uA", fontsize=9)
    back.set_xlabel("Time after STATE falls (ms)")
    back.legend(fontsize=6.5)
    for axes in (wake, back):
        axes.grid(True, alpha=0.3)
    finish(drawing, out / "curve_handover.png", caption("tt, code 16"))
    return {"drop_mv": drop, "return_short_mv": short, "return_long_mv": long}


def powerup(runs, out):
    drawing, (supply, status) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    figures = {}
    for connection, text, colour in (("0", "STATE low", "#1f77b4"), ("1", "STATE tied to VOUT", "#d62728")):
        where = f"tt state_connection={connection}"
        error = runs.value("powerup", where)
        peak = runs.value("powerup_peak_supply", where)
        columns = ["time", "v(vin)", "v(vout)", "v(pgood)", "v(ready)"]
        data = runs.table("powerup", "powerup", where, "powerup.txt", columns, 100)
        expect_span(f"powerup {where}", data["time"], 0, 40e-3)
        milliseconds = data["time"] * 1e3
        supply.plot(milliseconds, data["v(vout)"], color=colour,
                    label=f"VOUT, {text}: {error:.1f} mV from 1.8 V at 40 ms, peak after ramp {peak:.2f} mA")
        if connection == "0":
            supply.plot(milliseconds, data["v(vin)"], color="0.4", linestyle="--", label="VIN")
            status.plot(milliseconds, data["v(pgood)"], color=colour, label=f"PGOOD, {text}")
        else:
            status.plot(milliseconds, data["v(pgood)"], color=colour, linestyle="--", label=f"PGOOD, {text}")
            status.plot(milliseconds, data["v(ready)"], color="#2ca02c", label=f"READY, {text}")
        figures[f"error_mv {text}"] = error
        figures[f"peak_after_ramp_ma {text}"] = peak
    supply.set_xlim(0, 15)
    supply.set_ylabel("Voltage (V)")
    supply.set_title("Power-up, VIN from 0 V to 3.0 V in 100 us, 0.1 uA", fontsize=9)
    supply.legend(fontsize=6.5, loc="lower right")
    status.set_xlabel("Time (ms)")
    status.set_ylabel("Voltage (V)")
    status.legend(fontsize=6.5, loc="center right")
    for axes in (supply, status):
        axes.grid(True, alpha=0.3)
    finish(drawing, out / "curve_powerup.png", caption("tt, code 16"))
    return figures


def current_limit(runs, out):
    drawing, axes = figure()
    figures = {}
    for corner in CORNERS:
        current = runs.value("limit", corner)
        data = runs.table("limit", "limit", corner, "limit.txt", ["time", "v(ramp)", "v(vout)", "i(vsense)"], 100)
        time = data["time"]
        expect_span(f"limit {corner}", time, 0, 8.5e-3)
        ramp = (time >= 0.1e-3) & (time <= 5.1e-3)
        setting, vout = data["v(ramp)"][ramp], data["v(vout)"][ramp]
        expect_span(f"limit {corner} ramp", setting, 10e-3, 60e-3)
        # the regulator's own output, the load less what the output capacitor gives
        load = setting * np.clip(vout, 0, 1) + data["i(vsense)"][ramp]
        threshold = data["v(vout)"][(time >= 50e-6) & (time <= 100e-6)].mean() - 0.1
        first = int(np.argmax(vout < threshold))
        if first == 0:
            raise CurveError(f"limit {corner}: VOUT does not fall 100 mV on the ramp")
        crossing = np.interp(threshold, [vout[first], vout[first - 1]], [load[first], load[first - 1]])
        if abs(1000 * crossing - current) > 0.05:
            raise CurveError(f"limit {corner}: the curve disagrees with the bench's own limit")
        axes.plot(load * 1e3, vout, color=COLOURS[corner], label=f"{corner}, limit {current:.1f} mA")
        axes.plot([current], [threshold], "o", markersize=4, color=COLOURS[corner])
        figures[f"limit_ma {corner}"] = current
        axes.set_xlim(10, 40)
    axes.set_xlabel("Output current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Current limit in active mode, code 16, load ramp of 10 mA per ms", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    finish(drawing, out / "curve_limit.png", caption("tt, ss_cold and ff_hot"))
    return figures


# The kit's negative thermal noise of a fully-on switch must stay too small
# to move the total.
def noise_contributions(path, total):
    if not path.is_file():
        raise CurveError(f"no file {path}")
    devices = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^onoise_total([._]\S+)\s*=\s*(\S+)$", line.strip())
        if not found:
            continue
        name = found.group(1)
        if re.search(r"(_thermal|_1overf)$", name) or re.search(r"\.msky130_fd_pr__\w+\.\w+$", name):
            continue
        devices[name] = number(found.group(2), str(path))
    if not devices:
        raise CurveError(f"{path}: no device contributions")
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise CurveError(f"{path}: the contributions do not add up to the total")
    negative = sum(value for value in devices.values() if value < 0)
    if -negative > 1e-3 * total:
        raise CurveError(f"{path}: negative noise of {negative:g} V^2 against {total:g} V^2")
    blocks = {}
    for name, value in devices.items():
        parts = name.lstrip("._").split(".")
        block = parts[2] if len(parts) > 2 and parts[1] == "xdut" else "board"
        blocks[block] = blocks.get(block, 0.0) + value
    return blocks


BLOCK_NAMES = {"xstandby_ota": "standby OTA", "xactive_ota": "active OTA", "xdivider": "divider",
               "xbias": "bias", "xfollower": "follower", "xmode": "mode control", "board": "bench"}


def noise(runs, out):
    drawing, axes = figure()
    figures = {}
    for state, mode, row, colour in (("0", "standby at 0.1 uA", "noise_standby", "#1f77b4"),
                                     ("1.8", "active at 10 mA", "noise_active", "#d62728")):
        where = f"tt state={state}"
        total_uv = runs.value(row, where)
        folder = runs.folder("curve_noise", where)
        data = runs.table(row, "curve_noise", where, "noise.txt", ["frequency", "density"])
        expect_span(f"curve_noise {where}", data["frequency"], 1, 1e6)
        band = (data["frequency"] >= 10) & (data["frequency"] <= 100e3)
        integral_uv = 1e6 * math.sqrt(np.trapezoid(data["density"][band] ** 2, data["frequency"][band]))
        if abs(integral_uv - total_uv) > 0.05 * total_uv:
            raise CurveError(f"curve_noise {where}: the density integrates to {integral_uv:.2f} uV, "
                             f"not the bench's {total_uv:.2f} uV")
        blocks = noise_contributions(folder / "contributions.txt", (total_uv * 1e-6) ** 2)
        largest = max(blocks, key=blocks.get)
        share = 100 * blocks[largest] / (total_uv * 1e-6) ** 2
        axes.loglog(data["frequency"], data["density"] * 1e9, color=colour,
                    label=f"{mode}: {total_uv:.1f} uV rms, {share:.0f} % from the {BLOCK_NAMES.get(largest, largest)}")
        figures[f"{row}_uv"] = total_uv
        for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
            print(f"  {mode}: {BLOCK_NAMES.get(block, block)} {100 * value / (total_uv * 1e-6) ** 2:.1f} %")
    axes.axvspan(10, 100e3, color="0.9", zorder=0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density, integrated over the shaded 10 Hz to 100 kHz", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    finish(drawing, out / "curve_noise.png", caption("tt, code 16, an estimate from .noise"))
    return figures


CURVES = [load_regulation, line_regulation, trim, loop_gain, psrr, handover, powerup, current_limit, noise]


def draw_curves(runs_folder, out):
    runs = Runs(runs_folder)
    figures = {}
    for curve in CURVES:
        figures.update(curve(runs, out))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


# yield histogram of the model bench

def read_yield(path):
    if not path.is_file():
        raise CurveError(f"no log {path}")
    samples = {}
    pattern = re.compile(r"^yield sample ([0-9]+): trimmed error (\S+) mV$")
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.startswith("yield sample"):
            continue
        found = pattern.match(text)
        if not found:
            raise CurveError(f"{path}:{number_of_line}: garbled sample line: {text!r}")
        sample = int(found.group(1))
        if sample in samples:
            raise CurveError(f"{path}:{number_of_line}: sample {sample} again")
        samples[sample] = number(found.group(2), f"{path}:{number_of_line}")
    expected = set(range(1, YIELD_SAMPLES + 1))
    missing = sorted(expected - set(samples))
    if missing:
        raise CurveError(f"{path}: {len(missing)} of {YIELD_SAMPLES} samples missing, the first {missing[0]}")
    extra = sorted(set(samples) - expected)
    if extra:
        raise CurveError(f"{path}: sample {extra[0]} lies outside 1 to {YIELD_SAMPLES}")
    return np.array([samples[sample] for sample in range(1, YIELD_SAMPLES + 1)])


def draw_yield(log, out, corner):
    errors = read_yield(log)
    passed = int(np.sum(np.abs(errors) <= TRIMMED_LIMIT_MV))
    drawing, axes = figure()
    reach = max(TRIMMED_LIMIT_MV * 1.5, float(np.abs(errors).max()) + 0.5)
    bins = np.arange(-math.ceil(reach), math.ceil(reach) + 0.25, 0.5)
    axes.hist(errors, bins=bins, color="#1f77b4", edgecolor="white", linewidth=0.4)
    for limit in (-TRIMMED_LIMIT_MV, TRIMMED_LIMIT_MV):
        axes.axvline(limit, color="#d62728", linestyle="--", linewidth=0.9)
    axes.set_xlabel("Trimmed standby output error, worst verification point (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Trim yield: {passed} of {len(errors)} samples within {TRIMMED_LIMIT_MV:.0f} mV, "
                   f"mean {errors.mean():+.2f} mV, sigma {errors.std(ddof=1):.2f} mV", fontsize=9)
    axes.grid(True, axis="y", alpha=0.3)
    finish(drawing, out / "curve_yield.png",
           f"From the model bench's log at {corner}; the Verilog-A model of the standby loop and divider.")
    print(f"yield = {passed} of {len(errors)}")


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves.")
    commands = parser.add_subparsers(dest="command", required=True)
    curves = commands.add_parser("runs", help="the curves of make curves, from its run folders")
    curves.add_argument("runs", type=Path)
    curves.add_argument("out", type=Path)
    histogram = commands.add_parser("yield", help="the yield histogram, from the model bench's log")
    histogram.add_argument("log", type=Path)
    histogram.add_argument("out", type=Path)
    histogram.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if not arguments.out.is_dir():
        print(f"curves: no folder {arguments.out}", file=sys.stderr)
        return 1
    try:
        if arguments.command == "runs":
            draw_curves(arguments.runs, arguments.out)
        else:
            draw_yield(arguments.log, arguments.out, arguments.corner)
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
