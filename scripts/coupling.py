#!/usr/bin/env python3
# Coupling onto the virtual ground from the nets at VDD or VBP in held phi2

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
QUIET = ("VG", "tp")
BUDGET_FF = 0.3


def progress(message):
    print(f"coupling: {message}", flush=True)


def read_operating_point(path):
    """Node voltages of an ASCII raw file written after an op, keyed by lower-case node name."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise SystemExit(f"coupling: error: {path} is not an ASCII raw file of one point") from None
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) != 3:
            raise SystemExit(f"coupling: error: unread variable line in {path}: {line!r}")
        names.append(fields[1])
    values = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if fields:
            values.append(float(fields[-1]))
    if len(values) != len(names):
        raise SystemExit(f"coupling: error: {path} has {len(values)} values for {len(names)} variables")
    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match[1].lower()] = value
    return voltages


def instance_line(path, prefix):
    """The fields of the first instance line of a deck or subcircuit file that starts with prefix."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == prefix.lower():
            return fields
    raise SystemExit(f"coupling: error: no {prefix} in {path}")


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return fields[2:]
    raise SystemExit(f"coupling: error: no subcircuit {name} in {path}")


def port_nodes(bench, modulator, integrator_ports):
    """The bench's node name of each integrator port, through the modulator's XINT line."""
    rig = instance_line(bench, "XRIG")
    rig_nets = rig[1:-1]
    open_ports = [port.lower() for port in subckt_ports(modulator, "modulator_open")]
    if len(rig_nets) != len(open_ports):
        raise SystemExit("coupling: error: XRIG and modulator_open differ in their ports")
    xint = instance_line(modulator, "XINT")[1:-1]
    if len(xint) != len(integrator_ports):
        raise SystemExit("coupling: error: XINT and the integrator differ in their ports")
    nodes = {}
    for port, net in zip(integrator_ports, xint):
        if net.lower() in open_ports:
            nodes[port] = rig_nets[open_ports.index(net.lower())].lower()
        else:
            nodes[port] = f"xrig.{net.lower()}"
    return nodes


def read_couplings(netlist):
    """Capacitors between two nets of the extracted netlist, in fF, summed for each pair."""
    pairs = {}
    ports = None
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            value = float(fields[3].rstrip("Ff"))
            key = tuple(sorted((fields[1], fields[2])))
            pairs[key] = pairs.get(key, 0.0) + value * 1e15
    if ports is None:
        raise SystemExit(f"coupling: error: no .subckt line in {netlist}")
    return ports, pairs


def voltage_of(net, nodes, voltages):
    """The held-phi2 voltage of an extracted net, or None where the bench has no such node."""
    if net in nodes:
        name = nodes[net]
        return 0.0 if name == "0" else voltages.get(name)
    for name in (f"xrig.xint.{net.lower()}", "xrig.xint." + re.sub(r"^(x[a-z0-9]+)_", r"\1.", net.lower())):
        if name in voltages:
            return voltages[name]
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("op", help="psrr_nodes.raw of a psrr run")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "integrator.spice"))
    arguments = parser.parse_args()

    voltages = read_operating_point(arguments.op)
    ports, pairs = read_couplings(arguments.netlist)
    nodes = port_nodes(ROOT / "benches" / "psrr.sp", ROOT / "spice" / "modulator.spice", ports)
    vdd = voltages.get("vdd")
    vbp = voltages.get("xrig.xint.xota.vbp", voltages.get("xrig.xint.xota_vbp"))
    if vdd is None or vbp is None:
        raise SystemExit("coupling: error: the operating point holds no vdd or no OTA vbp")
    progress(f"held phi2: VDD {vdd:.4f} V, VBP {vbp:.4f} V, {len(voltages)} nodes, {len(pairs)} capacitor pairs")

    # Count every net at VDD or VBP, and every net with no voltage, which cannot be ruled out
    rows, total = [], 0.0
    for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1]):
        quiet = [net for net in (first, second) if net in QUIET]
        if not quiet or (first in QUIET and second in QUIET):
            continue
        other = second if first in quiet else first
        level = voltage_of(other, nodes, voltages)
        if level is None:
            counted, reason = True, "no operating point"
        elif level >= 0.9 * vdd:
            counted, reason = True, "at VDD"
        elif abs(level - vbp) <= 0.02:
            counted, reason = True, "at VBP"
        else:
            counted, reason = False, "not at VDD or VBP"
        if counted:
            total += value
        rows.append((quiet[0], other, value, level, reason, counted))

    print("| Quiet net | Other net | Coupling (fF) | Held phi2 (V) | Counted |")
    print("|---|---|---|---|---|")
    for quiet, other, value, level, reason, counted in rows:
        shown = "-" if level is None else f"{level:.3f}"
        print(f"| {quiet} | {other} | {value:.4f} | {shown} | {'yes' if counted else 'no'}, {reason} |")
    verdict = "within" if total <= BUDGET_FF else "over"
    print(f"coupling sum onto {' and '.join(QUIET)} from nets at VDD or VBP: {total:.4f} fF, {verdict} {BUDGET_FF} fF")
    return 0 if total <= BUDGET_FF else 1


if __name__ == "__main__":
    sys.exit(main())
