#!/usr/bin/env python3
"""Fingers of a cell's devices"""

import argparse
import re
import sys
from pathlib import Path


def statements(text):
    """The netlist's lines with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """The instance lines of the cell's first definition, which is the one ngspice keeps."""
    body = None
    for line in statements(text):
        words = line.lower().split()
        if body is None:
            if words[:2] == [".subckt", cell.lower()]:
                body = []
        elif words[0] == ".ends":
            return body
        else:
            body.append(words)
    raise LookupError(f"no subcircuit {cell}")


def fingers(body, model, gate, drain, source):
    """Names of the instances of model with this gate, drawn either way round."""
    found = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        # Take the model as the last word before the first parameter
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        nodes, name = words[1:end - 1], words[end - 1]
        if name != model or len(nodes) != 4:
            continue
        if nodes[1] == gate and {nodes[0], nodes[2]} == {drain, source}:
            found.append(words[0])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="netlist that holds the cell")
    parser.add_argument("cell", help="subcircuit name")
    parser.add_argument("instance", help="the cell's instance in the deck, such as xtia")
    parser.add_argument("script", type=Path, help="ngspice script to write")
    parser.add_argument("roles", nargs="+", metavar="NAME:MODEL:GATE:DRAIN:SOURCE",
                        help="a device by its model and the cell's nets at its terminals")
    args = parser.parse_args()
    args.script.unlink(missing_ok=True)

    # Find every role's fingers in the cell
    body = subcircuit(args.netlist.read_text(errors="replace"), args.cell)
    lines = ["*ng_script", ".control"]
    for role in args.roles:
        name, model, gate, drain, source = role.lower().split(":")
        found = fingers(body, model, gate, drain, source)
        if not found:
            print(f"Error: no {model} with gate {gate} between {drain} and {source} in {args.cell}")
            return 1
        print(f"{args.cell}: {name} has {len(found)} instances")

        # The kit's device subcircuit holds one PSP instance named after the model
        devices = " ".join(f"n.{args.instance.lower()}.{finger}.n{model}" for finger in found)
        lines.append(f"set {name}_fingers = ( {devices} )")

        # Keep the worst finger's VDS less VDSAT. Start from the first finger rather than from
        # a bound, so that a device that cannot be read leaves the figure without a number.
        lines += [f"set finger = ${name}_fingers[1]",
                  f"let {name}_margin = @{{$finger}}[vds] - @{{$finger}}[vdss]",
                  f"foreach finger ${name}_fingers",
                  "  let margin = @{$finger}[vds] - @{$finger}[vdss]",
                  f"  if margin < {name}_margin",
                  f"    let {name}_margin = margin",
                  "  end",
                  "end"]

    # Write the script for the deck to source after each operating point
    lines.append(".endc")
    args.script.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
