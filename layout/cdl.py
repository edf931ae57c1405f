#!/usr/bin/env python3
"""Generates the flat CDL netlist of a cell from cells/*.sp for the kit's KLayout LVS deck.

usage: cdl.py CELL OUT.cdl
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
CAPACITORS = {"cap_cmim"}


def read_subcircuits():
    subcircuits, current = {}, None
    for path in sorted((ROOT / "cells").glob("*.sp")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "body": []}
            elif head == ".ends":
                current = None
            elif current is not None and not head.startswith("."):
                current["body"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix, out):
    cell = subcircuits[name]
    mapping = dict(zip(cell["ports"], nets))

    def net(local):
        return mapping.get(local, f"{prefix}{local}" if prefix else local)

    for words in cell["body"]:
        params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        model, pins = plain[-1], plain[:-1]
        instance = prefix + words[0]
        if model in MOS:
            out.append(f"M{instance} {' '.join(net(p) for p in pins)} {model} {' '.join(params)}")
        elif model in RESISTORS:
            out.append(f"R{instance} {' '.join(net(p) for p in pins)} {model} {' '.join(params)}")
        elif model in CAPACITORS:
            out.append(f"C{instance} {' '.join(net(p) for p in pins)} {model} {' '.join(params)}")
        elif model in subcircuits:
            flatten(subcircuits, model, [net(p) for p in pins], f"{instance}_", out)
        else:
            raise SystemExit(f"{name}: {words[0]} uses {model}, which is neither a kit device nor a subcircuit")


def main():
    cell, target = sys.argv[1], Path(sys.argv[2])
    subcircuits = read_subcircuits()
    body = []
    flatten(subcircuits, cell, subcircuits[cell]["ports"], "", body)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f".SUBCKT {cell} {' '.join(subcircuits[cell]['ports'])}\n" + "\n".join(body) + "\n.ENDS\n")


if __name__ == "__main__":
    main()
