import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = (CASES / "seq_small.v").read_text()


def convert(source, output, *options):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "verilog_spice.py"), str(source),
                           "-o", str(output), *options], capture_output=True, text=True, cwd=ROOT)


def expect_failure(source, output, *words, options=()):
    result = convert(source, output, *options)
    assert result.returncode != 0
    assert not output.exists()
    for word in words:
        assert word in result.stderr
    return result.stderr


# KNOWN ANSWER
# Pins follow the kit's .subckt lines (outputs first, supplies last), not the
# order in which the netlist names them.
def test_known_netlist(tmp_path):
    output = tmp_path / "toggle.spice"
    result = convert(CASES / "seq_small.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "seq_small.spice").read_text()


# The routed netlist lists its ports alphabetically, carries escaped names
# and has fillers, which have supply pins only.
def test_routed_netlist_in_port_order(tmp_path):
    output = tmp_path / "routed.spice"
    result = convert(CASES / "seq_routed.v", output, "--ports", "clk", "rst_n", "q")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "seq_routed.spice").read_text()


def test_routed_netlist_in_own_order(tmp_path):
    output = tmp_path / "routed.spice"
    result = convert(CASES / "seq_routed.v", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[0] == ".subckt toggle clk q rst_n dvdd vss"


@pytest.mark.parametrize("ports", [
    ["clk", "rst_n"],
    ["clk", "rst_n", "q", "en"],
    ["clk", "rst_n", "rst_n"],
    ["clk", "reset", "q"],
])
def test_port_order_must_name_every_port(tmp_path, ports):
    expect_failure(CASES / "seq_routed.v", tmp_path / "out.spice",
                   "does not name exactly the ports of toggle", options=("--ports", *ports))


# FAILURES
def test_cell_missing_from_kit(tmp_path):
    expect_failure(CASES / "seq_unknown_cell.v", tmp_path / "out.spice",
                   "line 22", "the kit has no cell sg13g2_nand2_7")


def test_garbled_line(tmp_path):
    expect_failure(CASES / "seq_garbled.v", tmp_path / "out.spice", "line 14", "expected ')'")


@pytest.mark.parametrize("old, new, words", [
    (".B(rst_n), .A(q)", ".B(rst_n), .C(q)", ["sg13g2_nand2_1 has no signal pin C"]),
    (".B(rst_n), .A(q)", ".A(q)", ["pin B of sg13g2_nand2_1 is unconnected"]),
    (".B(rst_n), .A(q)", ".B(), .A(q)", ["pin B of _3_", "is unconnected"]),
    (".B(rst_n), .A(q)", ".B(1'b1), .A(q)", ["needs a tie cell"]),
    (".B(rst_n), .A(q)", ".B(rst), .A(q)", ["net rst is not declared"]),
    (".B(rst_n), .A(q)", ".B(rst_n), .VDD(q), .A(q)", ["has no signal pin VDD"]),
    ("  wire _0_;", "  wire _0_;\n  assign q = _0_;", ["assign is not supported"]),
])
def test_bad_connection(tmp_path, old, new, words):
    source = tmp_path / "bad.v"
    assert old in SMALL
    source.write_text(SMALL.replace(old, new))
    expect_failure(source, tmp_path / "out.spice", *words)
