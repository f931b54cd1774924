#!/usr/bin/env python3
"""Builds the routed logic for ngspice's d_cosim: an Icarus image and the subcircuit that loads it."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
ROUTED = PROJECT / "build/flow/results/sky130hd/bpsk_modulator/base/6_final.v"
OUTPUT = PROJECT / "build/flow"

# d_cosim takes the inputs and the outputs in the order of the top module's ports
WRAPPER = """`timescale 1ns / 1ps
module bpsk_cosim (input clk, input tx_en, input tx_data, output mod, output bit_clock);
    bpsk_modulator modulator (.clk(clk), .tx_en(tx_en), .tx_data(tx_data), .mod(mod), .bit_clock(bit_clock));
endmodule
"""

# the bridge has one threshold, because a level between two reaches Icarus as x, and 0 to x to 1
# counts as two rising edges of clk. the outputs reach the analog side through the kit's buffers
# on transistors, so the switch's gate and bit_clock see real edges and a real drive.
SUBCIRCUIT = """* {verilog}, run in Icarus through d_cosim; written by flow/cosim.py
.subckt bpsk_modulator_cosim clk tx_en tx_data mod bit_clock vdd vss
asample [clk tx_en tx_data] [clk_digital tx_en_digital tx_data_digital] bpsk_threshold
alogic [clk_digital tx_en_digital tx_data_digital] [mod_digital bit_clock_digital] bpsk_logic
adrive [mod_digital bit_clock_digital] [mod_logic bit_clock_logic] bpsk_level
xmodbuffer mod_logic vss vss vdd vdd mod sky130_fd_sc_hd__buf_2
xclockbuffer bit_clock_logic vss vss vdd vdd bit_clock sky130_fd_sc_hd__buf_2
.model bpsk_threshold adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
.model bpsk_level dac_bridge(out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n)
.model bpsk_logic d_cosim simulation="ivlng" sim_args=["{image}"]
.ends bpsk_modulator_cosim
"""


class CosimError(Exception):
    """A netlist that Icarus does not compile."""


def build(verilog, folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "bpsk_cosim.v"
    wrapper.write_text(WRAPPER)
    image = folder / "bpsk_cosim.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "bpsk_cosim", "-o", str(image), "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
               str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(wrapper), str(verilog)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    subcircuit = folder / "bpsk_modulator_cosim.spice"
    subcircuit.write_text(SUBCIRCUIT.format(verilog=verilog.name, image=image.resolve()))
    return subcircuit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, default=ROUTED)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    if not args.verilog.is_file():
        print(f"error: {args.verilog}: no routed netlist; run flow/run.sh first", file=sys.stderr)
        return 1
    try:
        subcircuit = build(args.verilog, args.output)
    except CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{subcircuit}: the routed logic in Icarus")
    return 0


if __name__ == "__main__":
    sys.exit(main())
