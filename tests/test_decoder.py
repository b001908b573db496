import re
import subprocess
from pathlib import Path

import pytest

from tresdac import decoder_gates, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BUILD = ROOT / "build/decoder"
KIT_VERILOG = kit.sky130a() / "libs.ref/sky130_fd_sc_hd/verilog"


def run(command, timeout=120, **options):
    result = subprocess.run(command, cwd=options.pop("cwd", ROOT), capture_output=True,
                            text=True, timeout=timeout, **options)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    assert len(values) == 1, f"expected one '{name} = N' line in:\n{text}"
    return int(values[0])


@pytest.fixture(scope="module")
def build():
    run(["make", "decoder", "decoder-gates"], timeout=300)
    return decoder_gates.read_module(BUILD / "decoder_gates.json")


def subckt_lines(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no subcircuit {name} in {path}"
    body = [line.split() for line in match.group(2).splitlines()
            if line.strip() and not line.startswith("*")]
    return match.group(1).split(), body


# logic

def icarus(tmp_path, sources, defines=()):
    binary = tmp_path / "decoder_tb.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources)])
    return run(["vvp", "-n", str(binary)], timeout=60)


def test_rtl_testbench(tmp_path):
    output = icarus(tmp_path, [CASES / "decoder_tb.sv", ROOT / "rtl/decoder.sv"])
    assert figure(output, "failures") == 0, output
    assert figure(output, "vectors") == 1 + 256 + 2 * 32 + 1


def test_gate_netlist_testbench(tmp_path, build):
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
               BUILD / "decoder_gates.v", CASES / "decoder_tb.sv"]
    output = icarus(tmp_path, sources, ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"])
    assert figure(output, "failures") == 0, output


# gate-level view

def test_gates_port_order_matches_decoder(build):
    decoder_ports, _ = subckt_lines(ROOT / "spice/decoder.spice", "decoder")
    gates_ports, _ = subckt_lines(BUILD / "decoder_gates.spice", "decoder_gates")
    assert gates_ports == decoder_ports == decoder_gates.PORTS


def test_gates_instances_use_kit_pin_order(build):
    _, body = subckt_lines(BUILD / "decoder_gates.spice", "decoder_gates")
    cells = {fields[-1] for fields in body}
    kit = decoder_gates.read_kit_ports(decoder_gates.KIT_SPICE, cells)
    connections = {}
    for fields in body:
        pins = kit[fields[-1]]
        assert len(fields) == len(pins) + 2, fields
        for pin, node in zip(pins, fields[1:-1]):
            if pin in ("VPWR", "VPB"):
                assert node == "VDDD"
            elif pin in ("VGND", "VNB"):
                assert node == "VSSD"
            else:
                connections.setdefault(node, []).append(pin)
    assert sum(cell.endswith("dfrtn_1") for cell in (f[-1] for f in body)) == 12
    for node, pins in connections.items():
        if node.startswith("n"):
            assert len(pins) >= 2, f"internal node {node} reaches only {pins}"
    for port in decoder_gates.PORTS[:-2]:
        assert port in connections, f"port {port} is not connected"


# pin loads

def load_instances(path):
    _, body = subckt_lines(path, "decoder")
    counts = {}
    for fields in body:
        if fields[0].lower().startswith("x") and fields[-1] == decoder_gates.LOAD_CELL:
            counts[fields[1]] = counts.get(fields[1], 0) + 1
    return counts


def test_pin_loads_match_synthesis(build):
    expected = decoder_gates.load_counts(build)
    assert load_instances(ROOT / "spice/decoder.spice") == expected


def test_pin_capacitance_of_clock_and_reset(build):
    capacitance = decoder_gates.input_capacitance(build)
    clock_pin = decoder_gates.read_pin_capacitance(
        decoder_gates.LIBERTY, {"sky130_fd_sc_hd__dfrtn_1"})
    assert capacitance["clk"] == pytest.approx(12 * clock_pin[("sky130_fd_sc_hd__dfrtn_1", "CLK_N")])
    assert capacitance["rst_n"] == pytest.approx(12 * clock_pin[("sky130_fd_sc_hd__dfrtn_1", "RESET_B")])


def test_liberty_reader_on_known_cell():
    capacitance = decoder_gates.read_pin_capacitance(CASES / "decoder_liberty_good.lib", {"cell_a"})
    assert capacitance == {("cell_a", "A"): 0.0025, ("cell_a", "B"): 0.004}


@pytest.mark.parametrize("name", ["decoder_liberty_no_unit.lib", "decoder_liberty_no_pins.lib"])
def test_liberty_reader_rejects_garbled_input(name):
    with pytest.raises(ValueError):
        decoder_gates.read_pin_capacitance(CASES / name, {"cell_a"})


def test_netlist_reader_rejects_missing_module(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {}}')
    with pytest.raises(ValueError):
        decoder_gates.read_module(broken)
    broken.write_text("not json")
    with pytest.raises(ValueError):
        decoder_gates.read_module(broken)


# cosimulation

def test_cosim_bit_order(tmp_path, build):
    deck = (CASES / "decoder_cosim.cir").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "decoder_cosim.cir").write_text(deck)
    output = run(["ngspice", "-b", "decoder_cosim.cir"], cwd=tmp_path, timeout=60)
    assert "d_cosim failed" not in output and "Cannot open" not in output, output
    assert figure(output, "failures") == 0, output
    assert figure(output, "vectors") == 4


def test_bench_through_signoff(build):
    output = run(["signoff", "sim", "benches/blocks/decoder.toml", "decoder", "--corner", "tt"],
                 timeout=300)
    summary = re.search(r"^decoder tt: (.*)$", output, re.M)
    assert summary, output
    failures = re.search(r"\bfailures=(\d+)", summary.group(1))
    vectors = re.search(r"\bvectors=(\d+)", summary.group(1))
    assert failures and vectors, output
    assert int(failures.group(1)) == 0, output
    assert int(vectors.group(1)) == 29, output
