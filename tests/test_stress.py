from pathlib import Path

import pytest

import measure
import stress

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "stress_small.spice"


def small():
    return stress.devices(stress.read_circuits(SMALL.read_text()))


def table(tmp_path, rail_ok_at_2us=3.3):
    # Four time points, 1 us apart. mid is booted above the rail, and rst_n undershoots at 2 us.
    columns = {
        "time": [0.0, 1e-6, 2e-6, 3e-6],
        "v(vdd)": [3.6, 3.6, 3.6, 3.6],
        "v(rail_ok)": [0.0, 3.6, rail_ok_at_2us, 0.0],
        "v(xdut.inner)": [3.6, 0.0, 0.0, 3.6],
        "v(rst_n)": [0.0, 3.6, -0.5, 0.2],
        "v(xdut.mid)": [0.0, 3.9, 3.0, 4.5],
    }
    path = tmp_path / "stress.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return measure.read_table(str(path))


# Netlist

def test_devices_of_the_small_netlist():
    found = small()
    assert [path for path, _, _ in found] == ["xdut.xfirst.xp", "xdut.xfirst.xn", "xdut.xsecond.xp", "xdut.xsecond.xn", "xdut.xfollow"]
    terminals = {path: nodes for path, _, nodes in found}
    assert terminals["xdut.xfirst.xn"] == ["xdut.inner", "rail_ok", "0", "0"]
    assert terminals["xdut.xsecond.xp"] == ["rst_n", "xdut.inner", "vdd", "vdd"]
    assert terminals["xdut.xfollow"] == ["rail_ok", "xdut.mid", "rst_n", "0"]
    assert stress.nodes_of(found) == ["rail_ok", "rst_n", "vdd", "xdut.inner", "xdut.mid"]


def test_every_device_of_the_schematics():
    # each subcircuit is placed once, so every sg13_hv line of circuit/ is one device of the macro
    circuits, lines = {}, 0
    for path in sorted((ROOT / "circuit").glob("*.spice")):
        text = path.read_text()
        stress.read_circuits(text, circuits)
        lines += sum(1 for line in text.lower().splitlines() if line.startswith("x") and " sg13_hv_" in line)
    found = stress.devices(circuits)
    assert len(found) == lines > 100
    assert len({path for path, _, _ in found}) == len(found)
    terminals = {path: nodes for path, _, nodes in found}
    assert terminals["xdut.xtimer.xreqn2"] == ["xdut.xtimer.reqn1", "xdut.xtimer.qual", "xdut.xtimer.reqn2", "0"]
    assert terminals["xdut.xreference.xamplifier.xsecond"] == ["xdut.pgate", "xdut.xreference.xamplifier.stage1", "vdd", "vdd"]


def test_the_deck_saves_every_node():
    vectors = stress.nodes_of(small())
    text = stress.deck("header.spice", "cells.spice", vectors)
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    assert saved.split()[1:] == [f"v({node})" for node in vectors]


GARBLED = [
    ("xn out in vss vss sg13_hv_nmos", "xn out in vss sg13_hv_nmos"),
    (".ends inverter\n", ""),
    ("xfirst vdd vss rail_ok inner inverter", "xfirst vdd vss rail_ok inner buffer"),
    ("xsecond vdd vss inner rst_n inverter", "xsecond vdd vss inner inverter"),
    ("xload out vss vss rppd", "xload out vss vss sg13_lv_nmos"),
    (".subckt chrono_warden", ".ends\n.subckt chrono_warden"),
    ("+ as=0.17p", "as=0.17p"),
]


@pytest.mark.parametrize("old, new", GARBLED)
def test_garbled_netlist_fails(old, new):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(stress.StressError):
        stress.devices(stress.read_circuits(text.replace(old, new)))


def test_netlist_without_the_top_fails():
    with pytest.raises(stress.StressError):
        stress.devices(stress.read_circuits(SMALL.read_text().split(".subckt chrono_warden")[0]))


# Figures

def test_worst_of_the_small_netlist(tmp_path):
    figures, places = stress.worst(small(), table(tmp_path))
    assert figures == pytest.approx({"vgs_max_v": 4.3, "vds_max_v": 4.1, "vgd_max_v": 4.5, "vbs_max_v": 3.6})
    assert places["vgs_max_v"] == ("xdut.xfollow", pytest.approx(3e-6))
    assert places["vds_max_v"] == ("xdut.xsecond.xp", pytest.approx(2e-6))
    assert places["vgd_max_v"] == ("xdut.xfollow", pytest.approx(3e-6))
    assert places["vbs_max_v"] == ("xdut.xfollow", pytest.approx(1e-6))


@pytest.mark.parametrize("rail_ok, value, device", [(3.3, 4.1, "xdut.xsecond.xp"), (4.0, 4.5, "xdut.xfollow")])
def test_worst_drain_source_in_both_orders(tmp_path, rail_ok, value, device):
    figures, places = stress.worst(small(), table(tmp_path, rail_ok))
    assert figures["vds_max_v"] == pytest.approx(value)
    assert places["vds_max_v"] == (device, pytest.approx(2e-6))


def test_a_missing_node_fails(tmp_path):
    waves = table(tmp_path)
    del waves["v(xdut.mid)"]
    with pytest.raises(stress.StressError):
        stress.worst(small(), waves)


def test_the_scenario_needs_a_release(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "STOP", 3e-6)
    waves = table(tmp_path)
    stress.released(waves, [1e-6])
    with pytest.raises(stress.StressError):
        stress.released(waves, [3e-6])


def test_a_run_that_stopped_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stress, "STOP", 4e-6)
    with pytest.raises(stress.StressError):
        stress.released(table(tmp_path), [1e-6])


def test_report_names_each_device(tmp_path):
    text = stress.report(*stress.worst(small(), table(tmp_path)))
    assert "vds_max_v: 4.1000 V on xdut.xsecond.xp at 2.000 us" in text.splitlines()
    assert "=" not in text


def test_command_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert stress.main() == 2
