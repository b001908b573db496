"""Gate-level SPICE view of the synthesised decoder, and its input pin loads."""

import argparse
import json
import re
import sys
from pathlib import Path

from tresdac import kit

KIT_HD = kit.sky130a() / "libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT_HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = KIT_HD / "spice/sky130_fd_sc_hd.spice"

LOAD_CELL = "sky130_fd_sc_hd__inv_1"
LOAD_PIN = "A"

# port order of the decoder subcircuit
INPUTS = ["clk", "rst_n", "walk"] + [f"widx[{i}]" for i in range(5)] + [f"code[{i}]" for i in range(8)]
OUTPUTS = [f"sel[{i}]" for i in range(19)]
SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}


def spice_name(port_bit: str) -> str:
    return re.sub(r"\[(\d+)\]", r"\1", port_bit).upper()


PORTS = [spice_name(bit) for bit in INPUTS + OUTPUTS] + ["VDDD", "VSSD"]


def read_module(path: Path, top: str = "decoder") -> dict:
    try:
        design = json.loads(Path(path).read_text())
        return design["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{path}: no module {top} in the Yosys JSON ({error})") from error


def port_bits(module: dict) -> dict:
    """Map each Yosys bit id of a port to its port bit name, e.g. code[3]."""
    bits = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            label = name if width == 1 else f"{name}[{index}]"
            if not isinstance(bit, int):
                raise ValueError(f"port bit {label} is tied to constant {bit}")
            if bit in bits:
                raise ValueError(f"port bits {bits[bit]} and {label} share one net")
            bits[bit] = label
    expected = set(INPUTS + OUTPUTS)
    if set(bits.values()) != expected:
        raise ValueError(f"decoder ports differ: {sorted(set(bits.values()) ^ expected)}")
    return bits


def read_pin_capacitance(path: Path, cells: set) -> dict:
    """Return {(cell, pin): capacitance in pF} for the input pins of the given cells."""
    text = Path(path).read_text()
    if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', text):
        raise ValueError(f"{path}: capacitive load unit is not 1 pF")
    capacitance = {}
    depth = 0
    cell = pin = None
    cell_depth = pin_depth = -1
    for line in text.splitlines():
        header = re.match(r'\s*(cell|pin)\s*\(\s*"?([^")]+)"?\s*\)\s*\{', line)
        if header and header.group(1) == "cell":
            cell, cell_depth = header.group(2), depth
        elif header and header.group(1) == "pin" and cell in cells and depth == cell_depth + 1:
            pin, pin_depth = header.group(2), depth
        elif pin is not None and depth == pin_depth + 1:
            value = re.match(r"\s*capacitance\s*:\s*([-+0-9.eE]+)\s*;", line)
            if value:
                capacitance[(cell, pin)] = float(value.group(1))
        depth += line.count("{") - line.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if cell is not None and depth <= cell_depth:
            cell = None
    missing = {name for name in cells if not any(key[0] == name for key in capacitance)}
    if missing:
        raise ValueError(f"{path}: no input pins found for {sorted(missing)}")
    return capacitance


def input_capacitance(module: dict, liberty: Path = LIBERTY) -> dict:
    """Return {input port bit: total Liberty pin capacitance in pF} of the netlist."""
    bits = port_bits(module)
    cells = module["cells"].values()
    capacitance = read_pin_capacitance(liberty, {cell["type"] for cell in cells} | {LOAD_CELL})
    totals = {bits[bit]: 0.0 for bit in bits if bits[bit] in INPUTS}
    for cell in cells:
        for pin, nets in cell["connections"].items():
            if cell["port_directions"].get(pin) != "input":
                continue
            for bit in nets:
                if isinstance(bit, int) and bits.get(bit) in totals:
                    if (cell["type"], pin) not in capacitance:
                        raise ValueError(f"no capacitance for {cell['type']} pin {pin}")
                    totals[bits[bit]] += capacitance[(cell["type"], pin)]
    return totals


def load_counts(module: dict, liberty: Path = LIBERTY) -> dict:
    """Number of load cell inputs that stand for each decoder input pin."""
    unit = read_pin_capacitance(liberty, {LOAD_CELL})[(LOAD_CELL, LOAD_PIN)]
    return {spice_name(bit): max(1, round(cap / unit))
            for bit, cap in input_capacitance(module, liberty).items()}


def read_kit_ports(path: Path, cells: set) -> dict:
    ports = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cells:
            ports[fields[1]] = fields[2:]
    missing = cells - ports.keys()
    if missing:
        raise ValueError(f"{path}: no subcircuit for {sorted(missing)}")
    return ports


def gates_spice(module: dict, kit_spice: Path = KIT_SPICE, source: str = "") -> str:
    bits = port_bits(module)
    cells = module["cells"]
    kit_ports = read_kit_ports(kit_spice, {cell["type"] for cell in cells.values()})

    def node(bit) -> str:
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit} left in the netlist")
        return spice_name(bits[bit]) if bit in bits else f"n{bit}"

    lines = [f"* generated by tresdac.decoder_gates from {source or 'the Yosys netlist'}, do not edit",
             f".subckt decoder_gates {' '.join(PORTS)}"]
    for index, (name, cell) in enumerate(sorted(cells.items())):
        nodes = []
        for pin in kit_ports[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                connected = cell["connections"][pin]
                if len(connected) != 1:
                    raise ValueError(f"{name} pin {pin} is {len(connected)} bits wide")
                nodes.append(node(connected[0]))
            else:
                nodes.append(f"nc_{index}_{pin.lower()}")
        lines.append(f"xg{index} {' '.join(nodes)} {cell['type']}")
    lines.append(".ends decoder_gates")
    return "\n".join(lines) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON of the synthesised decoder")
    parser.add_argument("-o", "--output", type=Path, help="gate-level SPICE to write")
    parser.add_argument("--loads", action="store_true", help="print pin capacitance and load counts")
    arguments = parser.parse_args()
    try:
        module = read_module(arguments.netlist)
        if arguments.output:
            text = gates_spice(module, source=arguments.netlist.name)
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text(text)
        if arguments.loads:
            capacitance = input_capacitance(module)
            counts = load_counts(module)
            for bit in INPUTS:
                print(f"{spice_name(bit):8s} {capacitance[bit] * 1000:7.2f} fF  {counts[spice_name(bit)]:3d}")
    except (OSError, ValueError) as error:
        sys.exit(f"decoder_gates: {error}")


if __name__ == "__main__":
    main()
