import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pytest

import budget

REFAMP = """.subckt refamp vdd vss ib inp inn out
* input pair
xinput_plus fold_plus inp tail tail sg13_hv_pmos w=20u l=20u ng=1 $ 400 um2 for offset
xload_mirror mirror mirror vdd vdd sg13_hv_pmos w=0.7u l=40u ng=1
cwire_out out vss 10f
xzero stage1 compensation vdd rppd w=1u l=4860u b=0 $ 1.25 Mohm
.ends refamp
"""


def test_device_names_only_kit_devices():
    assert budget.device("xinput_plus fold_plus inp tail tail sg13_hv_pmos w=20u l=20u $ sg13_hv_nmos") == "xinput_plus"
    assert budget.device("xamplifier vdd vss ib vb va ampout refamp") is None
    assert budget.device("cwire_out out vss 10f") is None
    assert budget.device("* xload mirror sg13_hv_pmos") is None


def test_only_the_kept_group_keeps_its_mismatch():
    lines = budget.without_mismatch(REFAMP, "refamp.spice", "refamp pair").splitlines()
    assert lines[2].endswith("ng=1 $ 400 um2 for offset")
    assert lines[3].endswith("ng=1 mm_ok=0")
    assert lines[4] == "cwire_out out vss 10f"
    assert lines[5] == "xzero stage1 compensation vdd rppd w=1u l=4860u b=0 mm_ok=0 $ 1.25 Mohm"


def test_the_whole_keeps_every_mismatch():
    assert budget.without_mismatch(REFAMP, "refamp.spice", budget.WHOLE) == REFAMP


@pytest.mark.parametrize("file_name, instance, group", [
    ("bandgap.spice", "xr1", "bandgap resistors"),
    ("bandgap.spice", "xmc", "bandgap mirrors"),
    ("bandgap.spice", "xminj", "rest"),
    ("divider.spice", "xrs", "divider"),
    ("refamp.spice", "xsink_out", "rest"),
    ("refamp.spice", "xsink_minus", "refamp folding"),
])
def test_groups(file_name, instance, group):
    assert budget.group_of(file_name, instance) == group


def test_spread_reads_the_mismatch_line():
    output = ("threshold tt: vfall=2.8999\n"
              "threshold tt mismatch: vfall=2.8041..2.959(sigma 0.0475), release_us=1..2(sigma 0.5)\n")
    assert budget.spread(output) == (2.8041, 2.959, 0.0475)


@pytest.mark.parametrize("output", [
    "threshold tt: vfall=2.8999\n",
    "threshold tt mismatch: 1 of 50 runs failed: ngspice: Error: timestep too small\n",
    "threshold tt mismatch: vfall=2.80..2.9x(sigma 0.04)\n",
    "",
])
def test_spread_fails_without_a_readable_line(output):
    with pytest.raises(budget.BudgetError):
        budget.spread(output)


def test_table_adds_the_groups_in_quadrature():
    results = {budget.WHOLE: (2.8, 3.0, 0.006), "npn array": (2.85, 2.95, 0.003), "divider": (2.88, 2.92, 0.004)}
    counts = {"npn array": 10, "divider": 5, "rest": 1}
    text = budget.table(results, counts, 50, "a test")
    assert "whole                     16       6.0" in text
    assert text.splitlines()[-1].split()[-1] == "5.0"
