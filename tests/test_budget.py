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


def runs(tmp_path, posts):
    for sample, text in posts.items():
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
        (folder / "run.log").write_text("Circuit: threshold\nxdut.xamplifier.mirror  -2e-15\ndoAnalyses: TRAN: Timestep too small; time = 4e-05\n")
    return str(tmp_path)


def test_samples_are_read_from_each_run(tmp_path):
    folder = runs(tmp_path, {1: "vfall = 2.90\n", 2: "vfall = 2.94\n", 3: None, 4: "ngspice: no figure\n"})
    values, failures = budget.sample_values(folder, 5)
    assert values == {1: 2.90, 2: 2.94}
    assert sorted(failures) == [3, 4, 5]
    assert "Timestep too small" in failures[3]
    assert failures[5] == "no run"


def test_a_garbled_sample_fails(tmp_path):
    folder = runs(tmp_path, {1: "vfall = 2.90\n", 2: "vfall = 2.9x\n"})
    with pytest.raises(budget.BudgetError):
        budget.sample_values(folder, 2)


def test_too_few_samples_fail(tmp_path):
    folder = runs(tmp_path, {1: "vfall = 2.90\n", 2: None})
    with pytest.raises(budget.BudgetError):
        budget.sample_values(folder, 2)


def test_spread_takes_the_sample_sigma():
    lowest, highest, sigma = budget.spread({1: 2.90, 2: 2.94, 3: 2.92})
    assert (lowest, highest) == (2.90, 2.94)
    assert sigma == pytest.approx(0.02)


def test_table_adds_the_groups_in_quadrature():
    results = {
        budget.WHOLE: ({1: 2.90, 2: 2.94, 3: 2.92}, {}),
        "npn array": ({1: 2.91, 2: 2.93}, {3: "Timestep too small"}),
        "divider": ({1: 2.92, 2: 2.92 + 0.02 * 2 ** 0.5}, {}),
    }
    counts = {"npn array": 10, "divider": 5, "rest": 1}
    text = budget.table(results, counts, 3, "a test")
    assert "whole                     16       3      20.0" in text
    assert text.splitlines()[-2].split()[-1] == "24.5"
    assert text.splitlines()[-1] == "# npn array, sample 3 gave no vfall: Timestep too small"
