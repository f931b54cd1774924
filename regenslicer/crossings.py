"""Runs the shortest bench of each block at the crossings outside the lock, and writes runs/crossings.md."""

import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/regenslicer.toml"
LIMITS = "signoff/regenslicer.limits.toml"

# name, process, what the process does, vdd, temp, passives
CROSSINGS = [
    ("ff_1v62_70c", "ff", "fast nfet, fast pfet", 1.62, 70, "typ"),
    ("sf_1v62_0c", "sf", "fast nfet, slow pfet", 1.62, 0, "typ"),
    ("sf_1v62_70c", "sf", "fast nfet, slow pfet", 1.62, 70, "typ"),
    ("ff_1v98_0c", "ff", "fast nfet, fast pfet", 1.98, 0, "typ"),
    ("ss_1v62_0c_rc_low", "ss", "slow nfet, slow pfet", 1.62, 0, "low"),
    ("ff_1v98_70c_rc_high", "ff", "fast nfet, fast pfet", 1.98, 70, "high"),
]

# bench, its conditions, and (block, figure) for every figure it must print
ENVELOPE = ["env_mv", "ripple_mv", "d2_well_na", "fall_v_per_us", "recovery_mv", "rf_peak_mv"]
RAMP = [("comparator", "trip_fall_mv"), ("comparator", "hyst_mv"), ("test multiplexer", "trip_fall_v"),
        ("test multiplexer", "trip_rise_v")]
RUNS = [
    ("envelope", ["amp=0.5"], [("envelope detector", figure) for figure in ENVELOPE]),
    ("envelope", ["amp=0.7"], [("envelope detector", figure) for figure in ENVELOPE]),
    ("averager", [], [("averaging filter", figure) for figure in ("dc_offset_mv", "settle_error_mv", "train_shift_mv")]),
    ("ramp", ["vavg=0.1"], RAMP),
    ("ramp", ["vavg=0.9"], RAMP),
    ("comparator", ["vavg=0.4"], [("comparator", figure) for figure in
                                  ("delay_fall_us", "delay_rise_us", "delay_skew_us", "inp_headroom_mv")]),
    ("startup", [], [("beta reference", "settle_us"), ("beta reference", "iref_na")]),
    ("pattern", ["amp=0.5", "depth=0.3"], [("whole macro", figure) for figure in
                                           ("notches", "missed", "extra", "bit_errors", "rf_peak_mv")]),
    ("notch", ["amp=0.7", "depth=1.0"], [("whole macro", figure) for figure in
                                         ("notch_pulses", "pulse_count", "width_us", "rf_peak_mv")]),
]

BLOCK_ORDER = ["envelope detector", "averaging filter", "comparator", "beta reference", "test multiplexer",
               "whole macro"]


def locked_rows(clone):
    """{bench.figure: [(row, its conditions)]} from the configuration and the limits file that it includes."""
    rows = {}
    for name in (CONFIG, LIMITS):
        with open(clone / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows.setdefault(row.get("figure", ""), []).append((row["name"], row.get("at", {})))
    return rows


def rows_of(rows, bench, figure, conditions):
    """The rows on this figure whose conditions include the run's."""
    given = dict(condition.split("=", 1) for condition in conditions)

    def holds(wanted, value):
        wanted = wanted if isinstance(wanted, list) else [wanted]
        return any(number(one) == number(value) if number(value) is not None else str(one) == value for one in wanted)

    return [name for name, at in rows.get(f"{bench}.{figure}", [])
            if all(key not in at or holds(at[key], value) for key, value in given.items())]


def corner_entries():
    lines = []
    for name, process, _, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "typ":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def command(bench, conditions, crossing):
    tag = "_".join([bench, *(condition.replace("=", "_") for condition in conditions)])
    words = ["signoff", "sim", CONFIG, bench, "--corner", crossing]
    for condition in conditions:
        words += ["--at", condition]
    return words + ["-j", "1", "--out", f"build/crossings/{crossing}/{tag}"]


def simulate(clone, logs, bench, conditions, crossing):
    words = command(bench, conditions, crossing)
    log = logs / f"{crossing}_{Path(words[-1]).name}.log"
    start = time.monotonic()
    done = subprocess.run(words, cwd=clone, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    logs_of_run = (clone / words[-1]).rglob("run.log")
    fallback = any("Transient op finished" in run.read_text(errors="replace") for run in logs_of_run)
    netlists = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", done.stdout)
    return done.stdout, done.returncode, time.monotonic() - start, fallback, netlists[1] if netlists else ""


def read_run(text, returncode, bench, crossing):
    """(values, fault, row verdicts) from what signoff sim printed for one run."""
    summary = re.search(rf"(?m)^{bench} {crossing}(?: \S+=\S+)*: (.*)$", text)
    if not summary:
        last = text.strip().split("\n")[-1] if text.strip() else "no output"
        return {}, f"signoff sim exited {returncode} without a summary: {last[:160]}", {}

    # signoff prints either name=value pairs or the reason the run failed
    parts = summary[1].split(", ")
    if not all(re.fullmatch(r"\w+=\S+", part) for part in parts):
        return {}, summary[1][:240], {}
    values = dict(part.split("=", 1) for part in parts)
    verdicts = {}
    for name, status, rest in re.findall(r"(?m)^row (\w+), (met|missed|not measured)[^:]*:(.*)$", text):
        limits = re.search(r"\((at (?:least|most)[^)]*)\)", rest)
        verdicts[name] = status + (f" ({limits[1]})" if limits else "")
    return values, "", verdicts


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def write_record(path, commit, results, total, netlists, drawn):
    lines = [
        "# Crossings",
        "",
        "The locked corners (tt, ss_cold, ff_hot, fs_cold and fs_hot) leave out some combinations of process, supply,"
        " temperature and passives that the specification's ranges allow. Each block's shortest bench was run once at"
        " each of them. The runs below are of commit " + f"`{commit}`, made by `make crossings`, which"
        " clones that commit into a temporary folder, adds the crossings to the clone's copy of"
        f" {LIMITS} and runs every command there with at most two simulations at once. The changed limits"
        " file is never committed.",
        "",
        "The netlists, as signoff sim reported them: " + "; ".join(netlists) + ". A cell that these lists leave out"
        " and that has a layout in the configuration (" + ", ".join(drawn) + ") was simulated from its extracted"
        " netlist.",
        "",
        "The ramp bench reaches the comparator through the test multiplexer (tin to env_sel, tavg to avg), so its trip"
        " levels in volts stand for the multiplexer. The pattern and notch benches instantiate the whole macro, so where"
        " regenslicer has a layout in the configuration they simulate its flat extraction with the wiring between the"
        " blocks. A figure that a bench could not produce reads FAILED, with the reason.",
        "",
        "| Crossing | Process | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for name, process, kind, vdd, temp, passives in CROSSINGS:
        lines.append(f"| {name} | {process} | {kind} | {vdd} | {temp} | {passives} |")
    lines += ["", "| Block | Bench | Crossing | Conditions | Figure | Value | Rows on the figure | Run (s) | Command |",
              "|---|---|---|---|---|---|---|---|---|"]
    failed, missed = [], []
    names = [crossing[0] for crossing in CROSSINGS]
    ordered = sorted(results, key=lambda item: (BLOCK_ORDER.index(item["block"]), names.index(item["crossing"]),
                                                item["order"]))
    for item in ordered:
        value = item["value"]
        if item["fault"] or number(value) is None:
            shown = "FAILED: " + (item["fault"] or ("not printed" if value is None else f"printed {value}"))
            failed.append(item)
        else:
            shown = value + " (transient op)" * item["fallback"]
        verdicts = [(row, item["verdicts"].get(row, "not judged")) for row in item["rows"]]
        row = "; ".join(f"{name}: {verdict}" for name, verdict in verdicts) or "none"
        if any(verdict.startswith(("missed", "not")) for _, verdict in verdicts):
            missed.append(item)
        conditions = ", ".join(item["conditions"]) or "bench's own"
        lines.append(f"| {item['block']} | {item['bench']} | {item['crossing']} | {conditions} | {item['figure']} |"
                     f" {shown.replace('|', '/')} | {row} | {item['seconds']:.0f} | `{' '.join(item['command'])}` |")
    doubtful = [item for item in results if item["fallback"] and item not in failed]
    lines += ["", f"{len(results)} figures were asked for, {len(failed)} could not be produced and {len(missed)} missed or had no"
              f" verdict on their locked row. The {len(CROSSINGS) * len(RUNS)} runs took {total / 60:.1f} minutes of wall time."]
    if doubtful:
        lines += ["", f"{len(doubtful)} figures are marked (transient op): an operating point of their run converged only through"
                  " ngspice's transient fallback, which can leave a slow node far from its dc value, so those figures must be"
                  " checked in the run's log before they are trusted."]
    path.write_text("\n".join(lines) + "\n")
    return failed, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.crossings", description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most two")
    parser.add_argument("--keep", action="store_true", help="keep the scratch clone and its logs")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))

    git = {"cwd": ROOT, "capture_output": True, "text": True, "check": True}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], **git).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "circuit", "benches", "signoff"], **git).stdout.strip():
        print(f"note: uncommitted changes in circuit, benches or signoff are left out; the crossings run commit {commit}",
              file=sys.stderr)

    # scratch clone with the crossings in its limits copy
    scratch = Path(tempfile.mkdtemp(prefix="regenslicer_crossings_"))
    clone, logs = scratch / "clone", scratch / "logs"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    subprocess.run(["git", "checkout", "-q", commit], cwd=clone, check=True)
    logs.mkdir()

    # drawn blocks are simulated extracted, as in the sign-off
    subprocess.run(["make", "layout"], cwd=clone, check=True, stdout=subprocess.DEVNULL)
    with open(clone / LIMITS, "a") as limits:
        limits.write(corner_entries())
    rows = locked_rows(clone)
    with open(clone / CONFIG, "rb") as stream:
        drawn = [cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout")] or ["none"]

    # every bench at every crossing
    start = time.monotonic()
    results, netlists = [], set()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        plan = [(name, *run) for name, *_ in CROSSINGS for run in RUNS]
        futures = {pool.submit(simulate, clone, logs, bench, conditions, name): index
                   for index, (name, bench, conditions, _) in enumerate(plan)}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            name, bench, conditions, figures = plan[index]
            text, returncode, seconds, fallback, netlist = future.result()
            netlists.add(netlist or "not reported")
            values, fault, verdicts = read_run(text, returncode, bench, name)
            print(f"{bench} {name} {' '.join(conditions)}: {fault or 'ran'} ({seconds:.0f} s)", flush=True)
            for position, (block, figure) in enumerate(figures):
                results.append({
                    "order": (index, position), "block": block, "bench": bench, "crossing": name, "conditions": conditions,
                    "figure": figure, "value": values.get(figure), "fault": fault, "fallback": fallback,
                    "rows": rows_of(rows, bench, figure, conditions), "verdicts": verdicts, "seconds": seconds,
                    "command": command(bench, conditions, name)})
    total = time.monotonic() - start

    failed, missed = write_record(ROOT / "runs" / "crossings.md", commit, results, total, sorted(netlists), drawn)
    print(f"{len(failed)} figures failed, {len(missed)} missed their row; wrote runs/crossings.md")
    if args.keep or failed:
        print(f"scratch clone and logs kept in {scratch}")
    else:
        shutil.rmtree(scratch)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
