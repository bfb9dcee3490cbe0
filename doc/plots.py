#!/usr/bin/env python3
import math
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from wrdata import real_vectors  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def simulate(bench, corner, parameter=None):
    command = ["signoff", "sim", "signoff/lunet.toml", bench, "--corner", corner, "--samples", "0"]
    run = corner
    if parameter:
        name, value = parameter
        command += ["--at", f"{name}={value:g}"]
        run = f"{corner}_{name}_{value:g}"
    subprocess.run(command, cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return os.path.join(ROOT, "build", "signoff", f"lunet.sim.{bench}", "spec", bench, run)


# TRANSIMPEDANCE
def transimpedance():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (magnitude,) = real_vectors(os.path.join(simulate("ac", corner), "ac.txt"), 1)
        axis.semilogx(frequency, magnitude, label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("outp - outn over pd current (dBOhm)")
    axis.set_ylim(60, 100)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("Transimpedance, drawn blocks extracted (ac bench)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "transimpedance.png"), dpi=90)


# CALIBRATION AND PULSES
def channel():
    folder = simulate("channel", "tt")
    time, (clock, comp, done, light, difference) = real_vectors(os.path.join(folder, "channel.txt"), 5)
    microseconds = [moment * 1e6 for moment in time]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    upper.plot(microseconds, [value * 1e3 for value in difference], linewidth=0.8)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_ylim(-60, 80)
    upper.grid(True, alpha=0.3)
    upper.set_title("Channel at tt, 2.5 uA ambient, drawn blocks extracted (channel bench)", fontsize=10)
    lower.plot(microseconds, [value * 1e6 for value in light], label="light pulse (uA)")
    lower.plot(microseconds, [value / max(comp) + 1.5 for value in comp], label="comp")
    lower.plot(microseconds, [value / max(done) + 3 for value in done], label="done")
    lower.set_xlabel("Time (us)")
    lower.set_yticks([])
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "channel.png"), dpi=90)


# AMBIENT DRIFT WITH RE-TRIM
def track():
    folder = simulate("track", "tt", ("drift", 0.5e-6))
    time, (clock, comp, done, track, light, difference, code) = real_vectors(os.path.join(folder, "track.txt"), 7)
    microseconds = [moment * 1e6 for moment in time]
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1, 1.2]})
    upper.plot(microseconds, [value * 1e3 for value in difference], linewidth=0.8)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_ylim(-20, 75)
    upper.grid(True, alpha=0.3)
    upper.set_title("Ambient up 0.5 uA over 6 us at tt, drawn blocks extracted (track bench)", fontsize=10)
    middle.step(microseconds, code, where="post", linewidth=0.8)
    middle.set_ylabel("code")
    middle.set_ylim(44, 50)
    middle.grid(True, alpha=0.3)
    lower.plot(microseconds, [value * 1e6 for value in light], label="light pulse (uA)")
    lower.plot(microseconds, [value / max(track) + 1.5 for value in track], label="track")
    lower.plot(microseconds, [value / max(comp) + 3 for value in comp], label="comp")
    lower.set_xlabel("Time (us)")
    lower.set_xlim(1.5, 8.35)
    lower.set_ylim(-0.3, 5.6)
    lower.set_yticks([])
    lower.legend(loc="upper left", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "track.png"), dpi=90)


# SLEEP, WAKE AND SELF-TEST
def modes():
    folder = simulate("modes", "tt")
    time, columns = real_vectors(os.path.join(folder, "modes.txt"), 11)
    clock, comp, done, test, passed, fault, light, difference, code, enable, rounding = columns
    microseconds = [moment * 1e6 for moment in time]
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1, 1.6]})
    upper.plot(microseconds, [value * 1e3 for value in difference], linewidth=0.8)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_ylim(-80, 80)
    upper.grid(True, alpha=0.3)
    upper.set_title("Sleep, wake and self-test at tt, 2.7 uA ambient, drawn blocks extracted (modes bench)",
                    fontsize=9)
    middle.step(microseconds, code, where="post", linewidth=0.8)
    middle.set_ylabel("code")
    middle.set_ylim(-2, 65)
    middle.grid(True, alpha=0.3)
    traces = (("enable", enable), ("done", done), ("test", test), ("pass", passed), ("comp", comp))
    for index, (name, values) in enumerate(traces):
        lower.plot(microseconds, [value / max(clock) + 1.5 * index for value in values], linewidth=0.8, label=name)
    lower.plot(microseconds, [value * 1e6 + 1.5 * len(traces) for value in light], linewidth=0.8,
               label="light pulse (uA)")
    lower.set_xlabel("Time (us)")
    lower.set_ylim(-0.3, 1.5 * len(traces) + 3.0)
    lower.set_yticks([])
    lower.legend(loc="upper center", fontsize=7, ncol=6, handlelength=1.2, columnspacing=1.0)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "modes.png"), dpi=90)


# MODEL AGAINST TRANSISTORS
def response_db(path):
    """|outp - outn| in dB from an ac table of the model bench: frequency, then two complex columns."""
    frequency, magnitude = [], []
    with open(path) as handle:
        next(handle)
        for line in handle:
            fields = [float(field) for field in line.split()]
            if len(fields) != 5:
                raise ValueError(f"{path}: {len(fields)} columns, expected 5")
            frequency.append(fields[0])
            magnitude.append(20 * math.log10(abs(complex(fields[1] - fields[3], fields[2] - fields[4]))))
    return frequency, magnitude


def model_agreement():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        folder = simulate("model", corner)
        colour = f"C{index}"
        frequency, magnitude = response_db(os.path.join(folder, "channel.txt"))
        axis.semilogx(frequency, magnitude, color=colour, label=f"{corner}, transistors")
        frequency, magnitude = response_db(os.path.join(folder, "model.txt"))
        axis.semilogx(frequency, magnitude, color=colour, linestyle="--", linewidth=1.0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Transimpedance (dBOhm)")
    axis.set_xlim(1e6, 1e9)
    axis.set_ylim(60, 100)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Model (dashed) against transistors (model bench)")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "model.png"), dpi=90)


# LAYOUTS
def save_layout(path, picture, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(os.path.join(ROOT, "doc", picture), width, height)


def core_layout():
    save_layout(os.path.join(ROOT, "build", "gds", "lunet_tia.gds"), "lunet_tia.png", 560, 660)


def row_layout(names, picture, width, height):
    """Drawn blocks side by side, 10 um apart."""
    import klayout.db as db

    layout = db.Layout()
    tops = []
    for name in names:
        layout.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
        tops.append(layout.cell(name))
    row = layout.create_cell("row")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0
    path = os.path.join(ROOT, "build", "gds", picture.replace(".png", ".gds"))
    layout.write(path)
    save_layout(path, picture, width, height)


PLOTS = {
    "transimpedance": transimpedance,
    "channel": channel,
    "track": track,
    "modes": modes,
    "model_agreement": model_agreement,
    "core_layout": core_layout,
    "signal_path": lambda: row_layout(("lunet_postamp", "lunet_buffer", "lunet_comparator"), "signal_path.png", 760, 300),
    "calibration_blocks": lambda: row_layout(("lunet_dac", "lunet_bias"), "calibration_blocks.png", 760, 420),
}


if __name__ == "__main__":
    # Every plot, or those named
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]()
