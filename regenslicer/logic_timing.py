"""Cost of the routed logic on the kit's SPICE cells in an ngspice transient, and its outputs against the reference."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import bpsk
from .records import RecordError, crossings, read

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "flow" / "bpsk_modulator.spice"
CARRIER = 13.56e6
VDD = 1.8
STOP = 20e-6
ENABLE = 1e-6
BITS = [1, 0, 1]
DATA_CHANGES = [6.5e-6, 16e-6]

SOURCES = """{title}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{include}
.option reltol={reltol}

vsupply vdd 0 {vdd}
vclock drive 0 pulse(0 {vdd} 0 2n 2n {high} {period})
rclock drive clk 100
venable tx_en 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
vdata tx_data 0 pwl({data})
"""

TRANSISTORS = """xlogic clk tx_en tx_data mod bit_clock vdd 0 bpsk_modulator
"""

# the kit's buffer stays on transistors between the Icarus logic and the switch's gate. The bridge
# has one threshold, because a level between two would reach Icarus as x, and 0 to x to 1 counts
# as two rising edges of clk.
COSIM = """.model threshold adc_bridge(in_low={threshold} in_high={threshold})
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model modulator d_cosim simulation="ivlng" sim_args=["{image}"]
asample [clk tx_en tx_data] [clk_digital tx_en_digital tx_data_digital] threshold
alogic [clk_digital tx_en_digital tx_data_digital] [mod_digital bit_clock_digital] modulator
adrive [mod_digital bit_clock_digital] [mod_logic bit_clock] level
xbuffer mod_logic 0 0 vdd vdd mod sky130_fd_sc_hd__buf_2
"""

RUN = """cmod mod 0 20f
cclock bit_clock 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(tx_en) v(mod) v(bit_clock)
tran 2n {stop} 0 2.5n
wrdata {record} v(clk) v(tx_en) v(mod) v(bit_clock)
rusage time
.endc
.end
"""

# d_cosim takes the inputs and the outputs in the order of the top module's ports
WRAPPER = """`timescale 1ns / 1ps
module bpsk_cosim (input clk, input tx_en, input tx_data, output mod, output bit_clock);
    bpsk_modulator modulator (.clk(clk), .tx_en(tx_en), .tx_data(tx_data), .mod(mod), .bit_clock(bit_clock));
endmodule
"""


class TimingError(Exception):
    """A simulation that failed or a record that does not hold the expected outputs."""


def data_source():
    points = [(0.0, BITS[0])]
    for when, bit in zip(DATA_CHANGES, BITS[1:]):
        points += [(when, points[-1][1]), (when + 2e-9, bit)]
    return " ".join(f"{when:.6g} {bit * VDD:g}" for when, bit in points)


def compile_cosim(folder, verilog):
    """The Icarus image that d_cosim loads, from the RTL or from a gate-level netlist on the kit's cell models."""
    wrapper = folder / "bpsk_cosim.v"
    wrapper.write_text(WRAPPER)
    image = folder / "bpsk_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "bpsk_cosim", "-o", str(image), str(wrapper)]
    if verilog.suffix == ".sv":
        command.append(str(verilog))
    else:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
                    str(verilog)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise TimingError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(folder, netlist, reltol, cosim=None):
    name = "logic_cosim" if cosim else "logic_timing"
    deck = folder / f"{name}.sp"
    record = folder / f"{name}.dat"
    period = 1 / CARRIER
    values = dict(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"), vdd=VDD, high=f"{period / 2 - 2e-9:.6g}",
                  period=f"{period:.6g}", enable=ENABLE, enable_end=ENABLE + 2e-9, data=data_source(),
                  stop=STOP, record=record.name, reltol=reltol, threshold=VDD / 2)
    if cosim:
        values.update(title=f"logic timing: {cosim.name} in Icarus through d_cosim at tt", include="",
                      image=compile_cosim(folder, cosim).name)
        body = COSIM
    else:
        values.update(title="logic timing: the routed bpsk_modulator on the kit's cells at tt",
                      include=f".include {netlist.resolve()}")
        body = TRANSISTORS
    deck.write_text((SOURCES + body + "\n" + RUN).format(**values))
    record.unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - start
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not record.is_file():
        raise TimingError(f"ngspice failed (exit {result.returncode}):\n{(result.stdout + result.stderr)[-2000:]}")
    return record, wall, result.stdout


def samples(data):
    """mod and bit_clock at each falling clk edge, one a carrier period from the first rising edge after tx_en."""
    level = VDD / 2
    enabled = crossings(data["time"], data["tx_en"], level, +1)
    if not enabled:
        raise TimingError("tx_en never rises")
    first = next((when for when in crossings(data["time"], data["clk"], level, +1) if when > enabled[0]), None)
    if first is None:
        raise TimingError("no clk edge after tx_en")
    falls = np.array([when for when in crossings(data["time"], data["clk"], level, -1) if when > first])
    time_axis = np.array(data["time"])
    mod = np.interp(falls, time_axis, data["mod"]) > level
    clock = np.interp(falls, time_axis, data["bit_clock"]) > level
    return mod.astype(int), clock.astype(int)


def frequency(data, name, start, end):
    rises = [when for when in crossings(data["time"], data[name], VDD / 2, +1) if start <= when <= end]
    if len(rises) < 2:
        raise TimingError(f"{name} has {len(rises)} rising edges between {start:g} and {end:g} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.logic_timing", description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic_timing")
    parser.add_argument("--reltol", type=float, default=1e-4, help="the project's 1e-4; at 1e-3 the kit's flip-flops miscount")
    parser.add_argument("--cosim", type=Path, help="RTL (.sv) or gate-level netlist to run in Icarus through d_cosim")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        needed = args.cosim or args.netlist
        if not needed.is_file():
            raise TimingError(f"no netlist {needed}")
        record, wall, log = simulate(args.out, args.netlist, args.reltol, args.cosim)
        data = read(record, ["clk", "tx_en", "mod", "bit_clock"])
        mod, clock = samples(data)
        expected_mod, expected_clock = bpsk.sequence(BITS)
        count = min(len(mod), len(expected_mod))
        if count < 250:
            raise TimingError(f"only {count} carrier periods in the record")
        mismatches = int(np.sum(mod[:count] != expected_mod[:count]) + np.sum(clock[:count] != expected_clock[:count]))
        mod_khz = frequency(data, "mod", 1.5e-6, 10e-6) * 1e-3
        clock_khz = frequency(data, "bit_clock", 0, STOP) * 1e-3
    except (TimingError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    analysis = re.search(r"(?:Total analysis time|analysis time)\D*=\s*([0-9.]+)", log)
    print(f"periods compared with the reference: {count}")
    print(f"mismatches = {mismatches}")
    print(f"mod_khz = {mod_khz:.2f}")
    print(f"bit_clock_khz = {clock_khz:.2f}")
    print(f"wall_seconds = {wall:.1f}")
    if analysis:
        seconds = float(analysis.group(1))
        print(f"analysis_seconds = {seconds:.1f}")
        print(f"seconds_per_us = {seconds / (STOP * 1e6):.2f}")
    ok = mismatches == 0 and abs(mod_khz / (CARRIER / 16e3) - 1) < 0.005 and abs(clock_khz / (CARRIER / 128e3) - 1) < 0.005
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
