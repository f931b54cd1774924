"""Datasheet tables and plots from the folder of one `signoff run signoff/regenslicer.toml`."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model, plot, pulses
from .records import RecordError, read

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "fs_hot"]
README_START = "<!-- results table: written by python3 -m regenslicer.datasheet -->"
README_END = "<!-- end of results table -->"
MODEL_FIGURES = ["pw_error_us", "model_width_us", "transistor_width_us", "noise_mv_rms", "ber", "ber_bits",
                 "ber_margin_sigma", "acquisition_us", "drift_limit_v_per_ms", "drift_errors", "drift_bits"]


def specification(root):
    """Rows of the locked limits, then the project's own, each as its TOML table."""
    rows = []
    for name in ("regenslicer.limits.toml", "regenslicer.toml"):
        rows += tomllib.loads((root / "signoff" / name).read_text()).get("spec", [])
    return rows


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such table of values")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def statuses(run):
    """Status of each row by its description, as signoff wrote it in table.md."""
    found = {}
    for line in (run / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = cells[7]
    return found


def number(value):
    value = float(value)
    if value == 0:
        return "0"
    if abs(value) < 1e-3 or abs(value) >= 1e5:
        return f"{value:.2g}"
    return f"{value:.4g}"


def limit(row):
    if "min" in row and "max" in row and row["min"] == row["max"]:
        return f"exactly {number(row['min'])}"
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    return f"at least {number(row['min'])}" if "min" in row else f"at most {number(row['max'])}"


def by_corner(row, table):
    """Text of each corner's figures for one row: the one value, or least to greatest."""
    cells = []
    for corner in CORNERS:
        found = [float(entry["value"]) for entry in table
                 if entry["row"] == row["name"] and entry["where"].split()[0].rstrip(",") == corner and entry["value"]]
        if not found:
            cells.append("")
        elif number(min(found)) == number(max(found)):
            cells.append(number(found[0]))
        else:
            cells.append(f"{number(min(found))} to {number(max(found))}")
    return cells


BLOCKS = ["envelope_detector", "test_mux", "averaging_filter", "comparator", "beta_reference"]
INSTANCE = re.compile(r"^x\S*\s.*\sregenslicer\s*$", re.IGNORECASE | re.MULTILINE)


def extracted(root):
    """Text naming the blocks that the configuration simulates from their layouts."""
    cells = tomllib.loads((root / "signoff" / "regenslicer.toml").read_text()).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    if not drawn:
        return "schematic"
    if sorted(drawn) == sorted(BLOCKS):
        return "five blocks extracted"
    return ", ".join(name for name in BLOCKS if name in drawn) + " extracted"


def whole_macro_benches(root):
    """Benches whose decks instantiate regenslicer, where the top cell is drawn; empty where it is not."""
    config = tomllib.loads((root / "signoff" / "regenslicer.toml").read_text())
    if not any(cell["name"] == "regenslicer" and cell.get("layout") for cell in config.get("cell", [])):
        return set()
    return {bench["name"] for bench in config.get("bench", [])
            if "deck" in bench and INSTANCE.search((root / bench["deck"]).read_text())}


# benches of the load modulator, which is not drawn, beside the receiver
LOAD_MODULATOR = {
    "uplink": "receiver extracted, load modulator on schematics, logic in Icarus",
    "modulation": "receiver extracted, load switch and slicer on schematics",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}


def source(row, netlist, whole=frozenset()):
    """Netlist of a row: the model, the whole macro extracted, or the transistor benches with the drawn blocks."""
    bench = row["figure"].split(".")[0]
    if bench in LOAD_MODULATOR:
        return LOAD_MODULATOR[bench]
    if bench == "model":
        return "model" if row["name"] == "model_ber" else "model against " + (
            "whole macro extracted" if whole else netlist)
    if bench in whole:
        return "whole macro extracted"
    if whole:
        return "blocks extracted alone"
    return netlist


def characteristics(root, run):
    """(name, limit, unit, five corner cells, source, status) for every row."""
    table, status = values(run), statuses(run)
    netlist, whole = extracted(root), whole_macro_benches(root)
    rows = []
    for row in specification(root):
        cells = by_corner(row, table)
        rows.append((row["name"] + (" (stretch)" if row.get("stretch") else ""), limit(row), row.get("unit", ""),
                     cells, source(row, netlist, whole) if any(cells) else "none", status.get(row.get("about", ""), "not run")))
    return rows


def rst_table(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append("   * - " + (cells[0] or " "))
        lines += [f"     - {cell or ' '}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def markdown_table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines) + "\n"


def flat(rows):
    return [[name, bound, unit, *cells, kind, status] for name, bound, unit, cells, kind, status in rows]


HEADER = ["Row", "Limit", "Unit", *CORNERS, "Netlist", "Status"]


def model_runs(run):
    """{(corner, amp, depth): (folder, printed figures)} of the model bench's runs."""
    found = {}
    for folder in sorted((run / "spec" / "model").glob("*_amp_*_depth_*")):
        match = re.fullmatch(r"(.+)_amp_([0-9.]+)_depth_([0-9.]+)", folder.name)
        log = folder / "command.log"
        if not match or not log.is_file():
            continue
        printed = {}
        for line in log.read_text().splitlines():
            parts = [part.strip() for part in line.split("=")]
            if len(parts) == 2:
                try:
                    printed[parts[0]] = float(parts[1])
                except ValueError:
                    pass
        found[(match.group(1), float(match.group(2)), float(match.group(3)))] = (folder, printed)
    return found


def model_table(runs):
    rows = []
    for corner in CORNERS:
        for amp, depth in ((0.5, 0.3), (0.5, 1.0), (0.7, 0.3), (0.7, 1.0)):
            printed = runs.get((corner, amp, depth), (None, {}))[1]
            rows.append([corner, f"{amp:g} V, {depth:.0%}"] + [number(printed[name]) if name in printed else "not run"
                                                              for name in MODEL_FIGURES])
    return rows


SHORT_CASES = [(amp, depth) for amp in (0.5, 0.6, 0.7) for depth in (0.3, 1.0)]


def conditions(where):
    """(corner, {parameter: value}) of a table entry's place, such as 'tt amp=0.5 depth=0.3 width=2'."""
    corner, *words = where.split()
    try:
        return corner.rstrip(","), {key: float(value) for key, value in (word.split("=") for word in words)}
    except ValueError:
        raise RecordError(f"unreadable place of a figure: {where!r}") from None


def short_notch_table(table, runs):
    """Pulse width of the lone 2 us notch: the transistors' from the short_notch_width row, and the model's."""
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for amp, depth in SHORT_CASES:
            wanted = {"amp": amp, "depth": depth, "width": 2.0}
            found = [entry["value"] for entry in table
                     if entry["row"] == "short_notch_width" and conditions(entry["where"]) == (corner, wanted)]
            if len(found) != 1 or not found[0]:
                raise RecordError(f"the run holds no short_notch_width figure at {corner} amp={amp} depth={depth} width=2")
            printed = runs.get((corner, amp, depth), (None, {}))[1]
            modelled = number(printed["model_short_width_us"]) if "model_short_width_us" in printed else "not run"
            cells.append(f"{number(found[0])} / {modelled}")
        rows.append(cells)
    return rows


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, path, title=None):
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)


def plot_trips(table, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        for axis, row in ((left, "trip_fall"), (right, "hysteresis")):
            points = sorted((float(entry["where"].split("vavg=")[1]), float(entry["value"]))
                            for entry in table if entry["row"] == row and entry["where"].startswith(corner + " "))
            if not points:
                raise RecordError(f"the run holds no {row} figures at {corner}")
            axis.plot(*zip(*points), marker="o", markersize=3, label=corner)
    left.set(xlabel="forced average (V)", ylabel="average less falling trip (mV)", ylim=(40, 100))
    right.set(xlabel="forced average (V)", ylabel="hysteresis (mV)", ylim=(15, 45))
    left.legend(fontsize=7)
    finish(figure, path, "trip points through the test mode, whole macro extracted")


def pattern_widths(record, vdd):
    """(notch width, pulse width) of each notch of a pattern record, in us."""
    data = read(record, ["mod", "dout"])
    found = pulses.pulses(data["time"], data["dout"], vdd)
    pairs = []
    for start, end in pulses.notches(data["time"], data["mod"]):
        inside = [pulse for pulse in found if start <= pulse[0] <= end + pulses.GRACE and pulse[1] is not None]
        if len(inside) == 1:
            pairs.append(((end - start) * 1e6, (inside[0][1] - inside[0][0]) * 1e6))
    return pairs


def plot_pulse_widths(root, run, path):
    plt = pyplot()
    supplies = {corner["name"]: corner["vdd"]
                for corner in tomllib.loads((root / "signoff" / "regenslicer.limits.toml").read_text())["corner"]}
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, (amp, depth) in zip(axes, ((0.5, 0.3), (0.7, 1.0))):
        for corner in CORNERS:
            record = run / "spec" / "pattern" / f"{corner}_amp_{amp}_depth_{depth}" / "pattern.dat"
            pairs = sorted(pattern_widths(record, supplies[corner]))
            if not pairs:
                raise RecordError(f"{record}: no notch with exactly one pulse")
            axis.plot(*zip(*pairs), marker="o", markersize=3, label=corner)
        axis.plot([2, 10], [2, 10], color="0.6", linewidth=0.6, linestyle="--")
        axis.set(xlabel="notch width (us)", title=f"{amp:g} V peak, {depth:.0%} depth")
    axes[0].set_ylabel("dout pulse width (us)")
    axes[0].legend(fontsize=7)
    finish(figure, path, "pulse width against notch width, pattern bench, whole macro extracted")


def plot_envelope(runs, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5, 3.4))
    peaks = np.linspace(0.3, 0.75, 19)
    for corner in CORNERS:
        chosen = [entry for key, entry in runs.items() if key[0] == corner]
        if not chosen:
            raise RecordError(f"the run holds no model bench run at {corner}")
        macro = model.Doubler.from_parameters(model.load(chosen[0][0] / "parameters.json"))
        levels = [macro.steady(peak)[1] * 1e3 for peak in peaks]
        line, = axis.plot(peaks, levels, linewidth=1, label=f"{corner} model")
        for (key_corner, amp, _), (folder, _) in runs.items():
            log = folder / "notch.log"
            text = log.read_text() if log.is_file() else ""
            match = re.search(r"^env_preset_mv\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
            if key_corner == corner and match:
                axis.plot([amp], [float(match.group(1))], marker="o", markersize=4, color=line.get_color())
    axis.set(xlabel="rf peak (V)", ylabel="idle envelope (mV)")
    axis.legend(fontsize=7)
    axis.set_title("envelope level: lines from the model, dots from the transistors' pre-run", fontsize=8)
    finish(figure, path)


def plot_model_notch(runs, path):
    plt = pyplot()
    cases = [("tt", 0.5, 0.3), ("ff_hot", 0.7, 1.0)]
    figure, axes = plt.subplots(2, len(cases), figsize=(7.5, 4.2), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    for column, key in enumerate(cases):
        if key not in runs:
            raise RecordError(f"the run holds no model bench run at {key[0]}, {key[1]:g} V, {key[2]:.0%}")
        folder, printed = runs[key]
        macro = model.Macro(model.load(folder / "parameters.json"))
        time = np.arange(0, 28e-6, model.STEP)
        env, avg, out = macro.run(time, key[1] * model.notch_modulation(time, [20e-6], 3e-6, key[2]))
        record = read(folder / "notch.dat", ["mod", "dout"])
        top, bottom = axes[0][column], axes[1][column]
        micro = time * 1e6
        top.plot(micro, env, label="env, model", color="tab:blue")
        top.plot(micro, avg - macro.comparator.trip_fall, label="falling trip, model", color="tab:red", linestyle="--")
        top.plot(micro, avg - macro.comparator.trip_fall + macro.comparator.hysteresis, label="rising trip, model",
                 color="tab:orange", linestyle="--")
        top.set(xlim=(18, 28), title=f"{key[0]}, {key[1]:g} V, {key[2]:.0%}: pw error {printed.get('pw_error_us', float('nan')):.3f} us")
        top.title.set_fontsize(8)
        supply = max(record["dout"])
        bottom.plot(np.array(record["time"]) * 1e6, np.array(record["dout"]) / supply, color="black", label="transistors")
        bottom.plot(micro, out, color="tab:green", linestyle="--", label="model")
        bottom.set(xlabel="time (us)", ylabel="dout")
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=6)
    axes[1][0].legend(fontsize=6)
    finish(figure, path)


PASSIVES = {"tt": "typical", "ss_cold": "high", "ff_hot": "low", "fs_cold": "typical", "fs_hot": "typical"}


UPLINK_FIGURES = ["bit_errors", "weakest_swing_pct", "clock_start_us", "clock_duty_pct", "modulator_power_uw",
                  "after_answer_errors", "dout_pulses_during_answer"]


def uplink_table(run):
    """The uplink bench's figures at each corner and coil level, from its command logs."""
    rows = []
    for corner in CORNERS:
        for amp in ("0.5", "0.7"):
            log = run / "spec" / "uplink" / f"{corner}_amp_{amp}" / "command.log"
            if not log.is_file():
                raise RecordError(f"{log}: no uplink run at {corner}, {amp} V")
            printed = {}
            for line in log.read_text().splitlines():
                parts = [part.strip() for part in line.split("=")]
                if len(parts) == 2 and parts[0] in UPLINK_FIGURES:
                    printed[parts[0]] = parts[1]
            missing = [name for name in UPLINK_FIGURES if name not in printed]
            if missing:
                raise RecordError(f"{log}: no {', '.join(missing)}")
            rows.append([corner, f"{amp} V", *(number(printed[name]) for name in UPLINK_FIGURES)])
    return rows


def modulation_table(table):
    """Both modulation indices of each corner, the model's from the tank's equations beside the transistors'."""
    rows = []
    for corner in CORNERS:
        c_mod = model.mim_capacitance(model.C_MOD_SIDE, model.C_MOD_SIDE, PASSIVES[corner])
        index, rf_index = model.modulation_indices(c_mod)
        cells = []
        for name in ("mod_index", "rf_index"):
            found = {entry["where"].split("amp=")[1].split()[0]: entry["value"] for entry in table
                     if entry["row"] == name and entry["where"].split()[0] == corner and entry["value"]}
            if set(found) != {"0.5", "0.7"}:
                raise RecordError(f"the run holds no {name} at {corner} for both coil levels")
            cells.append(f"{number(found['0.5'])} / {number(found['0.7'])}")
        rows.append([corner, PASSIVES[corner], f"{c_mod * 1e12:.3f}", f"{index:.2f}", cells[0], f"{rf_index:.3f}",
                     cells[1]])
    return rows


def plot_uplink(run, path):
    """rf, the switch's gate and the decoded baseband against the sent bits, uplink bench at tt and 0.5 V."""
    from . import uplink, uplink_bench
    folder = run / "spec" / "uplink" / "tt_amp_0.5"
    data = read(folder / "uplink.dat", uplink_bench.RECORD)
    vdd = 1.8
    time = np.asarray(data["time"])
    enabled, _ = uplink.clock_start(time, data["clk"], data["tx_en"], vdd)
    start = next(when for when in uplink.crossings(data["time"], data["bit_clock"], vdd / 2, +1) if when > enabled)
    result = uplink.decode(time, data["source_current"], uplink_bench.SENT, start, enabled - 0.1e-6,
                           quiet_start=enabled - 3e-6)
    bit_time = uplink.BIT_PERIODS / uplink.CARRIER
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(7.5, 5.0), sharex=True)
    micro = time * 1e6
    axes[0].plot(micro, data["rf"], linewidth=0.2, color="tab:blue")
    axes[0].set(ylabel="rf (V)")
    axes[1].plot(micro, data["mod_gate"], linewidth=0.4, color="tab:green")
    axes[1].set(ylabel="switch gate (V)")
    axes[2].plot(result["grid"] * 1e6, 100 * result["baseband"], linewidth=0.4, color="black")
    for index, (sent, got) in enumerate(zip(uplink_bench.SENT, result["read"])):
        left = (start + index * bit_time) * 1e6
        axes[2].axvline(left, color="grey", linewidth=0.5)
        axes[2].text(left + 0.5 * bit_time * 1e6, 0, f"{sent}/{got}", ha="center", fontsize=7, color="tab:red")
    axes[2].set(ylabel="baseband (%)", xlabel="time (us)", xlim=(enabled * 1e6 - 2, (start + 8 * bit_time) * 1e6))
    finish(figure, path, "uplink at tt, 0.5 V: sent/decoded bits, current along the modulation axis")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.datasheet", description=__doc__)
    parser.add_argument("run", help="the run's folder, build/signoff/regenslicer")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    root, run = Path(args.root), Path(args.run)
    try:
        rows = flat(characteristics(root, run))
        runs = model_runs(run)
        note = f"Written by python3 -m regenslicer.datasheet from the {args.name}.\n\n"
        (root / "doc" / "characteristics.rst").write_text(note + rst_table(rows, HEADER))
        (root / "doc" / "model_figures.rst").write_text(
            note + rst_table(model_table(runs), ["Corner", "Coil", *MODEL_FIGURES]))
        readme = (root / "README.md").read_text()
        if README_START not in readme or README_END not in readme:
            raise RecordError("README.md has no results table markers")
        head, rest = readme.split(README_START)
        _, tail = rest.split(README_END)
        (root / "README.md").write_text(head + README_START + "\n" + note + markdown_table(rows, HEADER)
                                        + README_END + tail)
        table = values(run)
        (root / "doc" / "short_notch.rst").write_text(
            note + rst_table(short_notch_table(table, runs), ["Corner"] + [f"{amp:g} V, {depth:.0%}" for amp, depth in SHORT_CASES]))
        (root / "doc" / "load_modulator.rst").write_text(note + rst_table(uplink_table(run), [
            "Corner", "Coil", "bit errors", "weakest bit's swing (%)", "clock start (us)", "clock duty (%)",
            "power, no logic (uW)", "errors after the answer", "dout pulses in the answer"]))
        (root / "doc" / "modulation.rst").write_text(note + rst_table(modulation_table(table), [
            "Corner", "Passives", "C_mod (pF)", "mod_index, model (%)", "mod_index, 0.5 / 0.7 V (%)",
            "rf_index, model (%)", "rf_index, 0.5 / 0.7 V (%)"]))
        plot_trips(table, root / "doc" / "trips.png")
        plot_pulse_widths(root, run, root / "doc" / "pulse_width.png")
        plot_envelope(runs, root / "doc" / "envelope.png")
        plot_model_notch(runs, root / "doc" / "model_notch.png")
        plot_uplink(run, root / "doc" / "uplink.png")
        if plot.main([str(run / "spec" / "pattern" / "tt_amp_0.5_depth_0.3"), str(root / "doc" / "pattern_tt.png")]):
            return 1
    except (RecordError, OSError, KeyError, model.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
