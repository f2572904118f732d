import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extracted.py"
SMALL = ROOT / "tests" / "cases" / "extracted_small.spice"

specification = importlib.util.spec_from_file_location("extracted", SCRIPT)
extracted = importlib.util.module_from_spec(specification)
specification.loader.exec_module(extracted)


def close(value):
    # pytest.approx alone passes anything within 1e-12, which is every capacitance here.
    return pytest.approx(value, rel=1e-6, abs=0)


def run(tmp_path, text=None, source=None):
    if source is None:
        source = tmp_path / "in.spice"
        source.write_text(text)
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], capture_output=True, text=True)
    return result, output


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("C"):
            _, a, b, value = line.split()
            found[tuple(sorted((a, b)))] = found.get(tuple(sorted((a, b))), 0.0) + float(value)
    return found


def test_bodies_split_between_the_ends_of_their_own_unit(tmp_path):
    result, output = run(tmp_path, source=SMALL)
    assert result.returncode == 0, result.stderr
    caps = capacitors(output)
    # body 1 lies between vref and node 1, body 2 between nodes 1 and 2, body 3 between node 2 and vss
    assert caps[("r3_node_001", "vss")] == close(2e-15 + 0.25e-15)
    assert ("r3_node_002", "r3_node_002") not in caps
    assert caps[("vref", "vss")] == close(2e-15)
    assert caps[("r3_node_001", "vdd")] == close(1e-15)
    assert caps[("r3_node_002", "vdd")] == close(1e-15)
    assert caps[("r3_node_002", "vss")] == close(0.25e-15 + 0.3e-15)
    assert caps[("r3_node_001", "r3_node_002")] == close(0.25e-15)
    assert caps[("va", "vref")] == close(3e-16)
    text = output.read_text()
    assert "r3_body" not in text and "Rfloat" not in text


def test_folding_keeps_all_capacitance_but_a_body_to_its_own_end(tmp_path):
    result, output = run(tmp_path, source=SMALL)
    assert result.returncode == 0, result.stderr
    assert sum(capacitors(output).values()) == close(4e-15 + 2e-15 + 0.75e-15 + 0.3e-15 + 0.3e-15)


def test_either_order_of_a_units_terminals(tmp_path):
    text = SMALL.read_text().replace("X1 r3_node_002 r3_node_001", "X1 r3_node_001 r3_node_002")
    result, output = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert capacitors(output)[("r3_node_001", "vdd")] == close(1e-15)


def test_self_heating_off_on_every_npn(tmp_path):
    result, output = run(tmp_path, source=SMALL)
    assert result.returncode == 0, result.stderr
    units = [line for line in output.read_text().splitlines() if "npn13g2" in line]
    assert len(units) == 3
    assert all(line.split().count("selft=0") == 1 for line in units)


def test_other_self_heating_fails(tmp_path):
    result, _ = run(tmp_path, SMALL.read_text().replace("X4 va va vss vss npn13g2 nx=1", "X4 va va vss vss npn13g2 nx=1 selft=1"))
    assert result.returncode == 2
    assert "X4" in result.stderr


def test_unlabelled_floating_net_fails(tmp_path):
    result, _ = run(tmp_path, SMALL.read_text().replace("r3_body_002", "net_12_3_40_5"))
    assert result.returncode == 2
    assert "only capacitors" in result.stderr


def test_body_without_its_unit_fails(tmp_path):
    result, _ = run(tmp_path, SMALL.read_text().replace("X1 r3_node_002 r3_node_001 vss rppd", "X1 r3_node_002 va vss rppd"))
    assert result.returncode == 2
    assert "r3_body_00" in result.stderr


def test_no_npn_fails(tmp_path):
    text = "\n".join(line for line in SMALL.read_text().splitlines() if "npn13g2" not in line and not line.startswith("+"))
    result, _ = run(tmp_path, text)
    assert result.returncode == 2


def test_missing_and_garbled_input_fail(tmp_path):
    result, output = run(tmp_path, source=tmp_path / "absent.spice")
    assert result.returncode == 2 and not output.exists()
    result, output = run(tmp_path, "this is no netlist\n")
    assert result.returncode == 2 and not output.exists()


def test_a_unit_lacking_self_heating_off_is_found(tmp_path):
    lines = extracted.parse(SMALL.read_text())
    assert extracted.lacking_self_heating_off(lines) == ["X3", "X4", "X5"]
    result, output = run(tmp_path, source=SMALL)
    assert result.returncode == 0, result.stderr
    assert extracted.lacking_self_heating_off(extracted.parse(output.read_text())) == []
