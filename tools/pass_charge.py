"""C.V/I estimate of a pass node's level some time after its pass device turns on.

The pass device is swept at DC as a source follower (drain and gate at VDD, bulk at VSS, source at the
node's level), and t(V) = integral of C / I(v) dv from 0 gives the time the node needs to reach V.
"""

import argparse
import sys
from pathlib import Path

from flupa import ROOT, netlist
from flupa.char import bench, corners
from flupa.char.session import Session
from flupa.rules import Kit
from flupa.study.curves import read_table
from flupa.study.margins import MODELS


def level_after(volts, amps, capacitance, seconds):
    """The level that a node of the given capacitance reaches, charged from the first swept level by a current I(V)."""
    elapsed = 0.0
    for index in range(len(volts) - 1):
        current = (amps[index] + amps[index + 1]) / 2
        if current <= 0:
            return volts[index]
        step = capacitance * (volts[index + 1] - volts[index]) / current
        if elapsed + step >= seconds:
            return volts[index] + (seconds - elapsed) / step * (volts[index + 1] - volts[index])
        elapsed += step
    raise ValueError(f"the node passes the end of the sweep ({volts[-1]:g} V) within {seconds:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("device", help="instance name of the pass device in the extracted netlist")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--cap", type=float, nargs="+", required=True, help="node capacitance in fF, one or more")
    parser.add_argument("--time", type=float, default=1.0, help="ns after the device turns on (default 1)")
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)

    corner = corners.select(args.corner, corners.load())[0]
    kit = Kit()
    path = Path(args.build) / "extracted" / f"{args.cell}.spice"
    if not path.is_file():
        print(f"pass_charge: no extracted netlist {path}", file=sys.stderr)
        return 2
    cell = netlist.parse(path.read_text(), str(path), name=args.cell, parasitics=True)
    found = [device for device in cell.devices if device.name == args.device]
    if not found:
        print(f"pass_charge: no device {args.device} in {path}", file=sys.stderr)
        return 2
    device = found[0]
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    vdd = corner.vdd
    deck = "\n".join([
        f"* {args.cell} {device.name} as a source follower at {corner.name}",
        *bench.model_lines(corner, kit),
        f"vdd drain 0 {vdd:g}",
        "vnode node 0 0",
        f"xpass drain drain node 0 {MODELS[device.kind]} {parameters}",
        ".end",
    ]) + "\n"
    folder = Path(args.build) / "study" / "pass_charge"
    session = Session(folder, deck, bench.init_lines(kit))
    try:
        session.run([f"dc vnode 0 {vdd:g} 1e-3", "wrdata current.txt -i(vdd)"])
    finally:
        session.close()
    volts, amps = read_table(folder / "current.txt")
    print(f"# {args.cell} {device.name} (W {device.width:g} um) at {corner.name}, {args.time:g} ns after turn-on")
    for capacitance in args.cap:
        level = level_after(volts, amps, capacitance * 1e-15, args.time * 1e-9)
        print(f"level_{capacitance:g}ff = {level:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
