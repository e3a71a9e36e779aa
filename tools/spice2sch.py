#!/usr/bin/env python3
"""Types out an xschem schematic from a leaf cell's SPICE subcircuit.

Each device is placed on a grid with a net label on every pin, and the text
after ';' on its line is written beside it. The output says that it was
generated, and from what.
"""
import argparse
import os
import re
import sys
from pathlib import Path

PR = "sg13g2_pr"
DEVICES = {
    # model: (symbol, pin names in SPICE order)
    "sg13_hv_nmos": (f"{PR}/sg13_hv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_hv_pmos": (f"{PR}/sg13_hv_pmos.sym", ["D", "G", "S", "B"]),
    "rppd": (f"{PR}/rppd.sym", ["P", "M"]),
    "cap_cmim": (f"{PR}/cap_cmim.sym", ["c0", "c1"]),
    "cparasitic": (f"{PR}/cap_cpara.sym", ["c0", "c1"]),
}
COLUMN, ROW, PER_ROW = 340, 220, 6


def symbol_pins(symbol):
    """Pin name -> (x, y) centre, read from the kit's symbol."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
    pins = {}
    for line in (root / symbol).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match[5].rstrip("}")] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def parse(text):
    """The subcircuit's name, ports and devices (name, nets, model, params, note)."""
    lines, name, ports, devices = [], None, [], []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + raw[1:], lines[-1][1])
            continue
        code, _, note = raw.partition(";")
        lines.append((code.strip(), note.strip()))
    for code, note in lines:
        if not code or code.startswith("*"):
            continue
        words = code.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], [w for w in words[2:] if "=" not in w]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append((words[0], plain[:-1], plain[-1], params, note))
        else:
            raise SystemExit(f"unsupported line in a leaf cell: {code}")
    if not name:
        raise SystemExit("no .subckt found")
    return name, ports, devices


def label(x, y, net, index, left):
    flip = "0 1" if left else "0 0"
    return f"C {{lab_pin.sym}} {x:g} {y:g} {flip} {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic(text, source):
    name, ports, devices = parse(text)
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{typed out by tools/spice2sch.py from {source}; edit the source and run it again}} 0 -200 0 0 0.3 0.3 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-300:g} {index * 30:g} 0 0 {{name=p{index} lab={port}}}")
    count = 0
    for index, (inst, nets, model, params, note) in enumerate(devices):
        if model not in DEVICES:
            raise SystemExit(f"{inst}: {model} is not a device this script places")
        symbol, order = DEVICES[model]
        pins = symbol_pins(symbol)
        if model == "rppd":
            if len(nets) != 3:
                raise SystemExit(f"{inst}: rppd takes three nets (P M body)")
            params = {"body": nets[2], **params}
            nets = nets[:2]
        if len(nets) != len(order):
            raise SystemExit(f"{inst}: {model} takes {len(order)} nets")
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        attrs = {"name": inst[1:] if inst[0] in "Xx" and model.startswith("sg13") is False else inst, **params,
                 "model": model, "spiceprefix": "X"}
        attrs["name"] = inst[1:]
        text_attrs = " ".join(f"{k}={v}" for k, v in attrs.items())
        out.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{text_attrs}}}")
        for pin, net in zip(order, nets):
            px, py = pins[pin]
            count += 1
            out.append(label(x + px, y + py, net, count, px < 0))
        if note:
            out.append(f"T {{{note}}} {x + 40:g} {y + 40:g} 0 0 0.15 0.15 {{}}")
    return name, "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    name, text = schematic(Path(args.source).read_text(), args.source)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
