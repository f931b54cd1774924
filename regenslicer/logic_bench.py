"""Icarus bench of the load modulator's logic against the reference sequence, and its reset test."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bpsk

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "bpsk_modulator.sv"
TESTBENCH = ROOT / "logic" / "bpsk_modulator_tb.sv"
DIRECTED = {
    "directed": [1, 1, 0, 1, 1, 0, 0],
    "alternating": [1, 0, 1, 0, 1, 0, 1, 0],
    "first_zero": [0, 0, 1, 1, 0],
    "runs": [1, 1, 1, 0, 0, 0, 1, 1],
}
RANDOM_SEED = 200
RANDOM_BITS = 200
SUMMARY = ["periods_checked", "low_samples", "mismatches", "short_levels", "unknown_outputs"]


class BenchError(Exception):
    """A compilation or simulation that failed or left no summary."""


def compile_bench(folder, sources, defines):
    image = folder / "bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-portbind", "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(TESTBENCH), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, reference, reset=False):
    """The testbench's summary counts, with its own failure lines echoed."""
    command = ["vvp", "-n", str(image), f"+reference={reference}"] + (["+reset"] if reset else [])
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        if line.startswith("failure"):
            print(f"  {line}")
    if result.returncode != 0 or "bench complete" not in output:
        raise BenchError(f"vvp failed on {reference.name} (exit {result.returncode}):\n{output[-2000:]}")
    summary = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in SUMMARY and words[1].isdigit():
            summary[words[0]] = int(words[1])
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise BenchError(f"the run on {reference.name} printed no {', '.join(missing)}")
    return summary


def run(folder, sources, defines=()):
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder, sources, defines)
    cases = dict(DIRECTED)
    cases["random"] = [int(bit) for bit in np.random.default_rng(RANDOM_SEED).integers(0, 2, RANDOM_BITS)]

    failures = 0
    unknown = 0
    for name, bits in cases.items():
        reference = folder / f"{name}.txt"
        bpsk.write(reference, bits)
        summary = simulate(image, reference)
        periods = bpsk.HELD + bpsk.BIT * len(bits)
        if summary["periods_checked"] != periods:
            raise BenchError(f"{name}: {summary['periods_checked']} periods checked of {periods}")
        failures += summary["mismatches"] + summary["short_levels"]
        unknown += summary["unknown_outputs"]
        print(f"{name} ({len(bits)} bits): {summary['mismatches']} mismatches, {summary['short_levels']} short levels, "
              f"{summary['unknown_outputs']} unknown outputs in {periods} periods")

    summary = simulate(image, folder / "directed.txt", reset=True)
    if summary["periods_checked"] == 0 or summary["low_samples"] == 0:
        raise BenchError("the reset test checked nothing")
    failures += summary["mismatches"] + summary["short_levels"]
    unknown += summary["unknown_outputs"]
    print(f"reset test: {summary['mismatches']} mismatches, {summary['short_levels']} short levels, "
          f"{summary['unknown_outputs']} unknown outputs in {summary['periods_checked']} periods "
          f"and {summary['low_samples']} samples with tx_en low")
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.logic_bench", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, help="gate-level netlist to run in place of the RTL")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    sources, defines = [RTL], []
    if args.netlist:
        # the kit's functional cell models, with a unit delay so that clk-to-q races cannot hide
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", args.netlist]
        defines = ["FUNCTIONAL", "UNIT_DELAY=#1"]
    try:
        failures, unknown = run(folder, sources, defines)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
