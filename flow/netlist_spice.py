"""Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

PORT_ORDER = ["clk_cmp", "clk_upd", "rst_n", "fast", "ld_en", "comp", "gs_fast", "gs_eco", "en"]


def read_cell_ports(path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def net_name(expression):
    """Turn a Verilog net or bit select into a SPICE node name."""
    expression = expression.strip().lstrip("\\").strip()
    match = re.fullmatch(r"(\S+?)\s*\[(\d+)\]", expression)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    return expression


def convert(verilog, cells, module):
    text = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    body = re.search(rf"module\s+{module}\s*\((.*?)\);(.*?)endmodule", text, re.S)
    if not body:
        raise ValueError(f"module {module} not found")

    # Expand the module's ports bit by bit
    widths = {}
    for direction, msb, lsb, name in re.findall(r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", body.group(2)):
        widths[name] = (int(msb), int(lsb)) if msb else None
    missing = [name for name in PORT_ORDER if name not in widths]
    if missing:
        raise ValueError(f"ports missing from the netlist: {missing}")
    nodes = []
    for name in PORT_ORDER:
        if widths[name] is None:
            nodes.append(name)
        else:
            msb, lsb = widths[name]
            nodes.extend(f"{name}{bit}" for bit in range(min(msb, lsb), max(msb, lsb) + 1))

    # Map every cell instance onto the kit's port order
    lines = []
    count = 0
    for cell, instance, connections in re.findall(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body.group(2), re.S):
        if cell not in cells:
            raise ValueError(f"cell {cell} is not in the kit's netlist")
        pins = dict((pin, net_name(net)) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections))
        order = []
        for pin in cells[cell]:
            if pin == "VDD":
                order.append("vin")
            elif pin == "VSS":
                order.append("vss")
            elif pin in pins:
                order.append(pins[pin])
            else:
                raise ValueError(f"{instance}: pin {pin} of {cell} is not connected")
        name = re.sub(r"\W", "_", instance.lstrip("\\"))
        lines.append(f"X{name} {' '.join(order)} {cell}")
        count += 1

    # Nets tied by plain assignments would be lost here
    if re.search(r"\bassign\b", body.group(2)):
        raise ValueError("the netlist has assign statements; insert buffers before writing it")

    header = [f"* {module} from synthesis, {count} kit cells", f".subckt {module}"]
    for index in range(0, len(nodes), 12):
        header.append("+ " + " ".join(nodes[index:index + 12]))
    header.append("+ vin vss")
    return "\n".join(header + lines + [f".ends {module}", ""]), count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--module", default="solver")
    args = parser.parse_args()

    print(f"netlist_spice: reading {args.verilog}")
    with open(args.verilog) as handle:
        spice, count = convert(handle.read(), read_cell_ports(args.cells), args.module)
    with open(args.output, "w") as handle:
        handle.write(spice)
    print(f"netlist_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
