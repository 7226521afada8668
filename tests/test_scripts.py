# =============================================================================
# test_scripts.py   extracted-netlist reduction and the results table
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "reduce_extracted.py"
CASE = ROOT / "tests" / "cases" / "extracted_units.spice"

sys.path.insert(0, str(ROOT / "scripts"))
from reduce_extracted import NetlistError, reduce  # noqa: E402


def _mos(lines):
    return [line for line in lines if "fet_" in line]


def test_parallel_units_merge_with_their_count():
    lines = reduce(CASE.read_text().splitlines())
    mos = _mos(lines)
    assert len(mos) == 2
    merged = mos[0].split()
    assert merged[1:6] == ["a", "g", "t", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "m=3" in merged and "mult=3" in merged
    # the swapped unit's drain area belongs to node t, so ad stays with a
    assert "ad=0.2" in merged and "as=0.4" in merged
    assert "pd=1.5" in merged and "ps=3" in merged
    assert "w=1.2" in merged and "l=1.2" in merged


def test_lone_device_keeps_no_multiplier_and_dummy_goes():
    lines = reduce(CASE.read_text().splitlines())
    lone = _mos(lines)[1]
    assert "m=" not in lone and "pfet_01v8_lvt" in lone
    assert not any(line.startswith("X3 ") for line in lines)


def test_other_lines_are_kept_in_order():
    lines = reduce(CASE.read_text().splitlines())
    assert "X5 t vss vss sky130_fd_pr__res_high_po_1p41 l=17.87" in lines
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5" in lines
    assert "Cw0 a vss 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_unequal_widths_stay_apart():
    text = CASE.read_text().replace("X2 a g t vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 "
                                    "as=0.4 ps=3 w=1.2", "X2 a g t vss sky130_fd_pr__nfet_01v8 "
                                    "ad=0.2 pd=1.5 as=0.4 ps=3 w=2.4")
    mos = _mos(reduce(text.splitlines()))
    assert len(mos) == 3
    assert any("m=2" in line for line in mos)


@pytest.mark.parametrize("line", [
    "X9 a g t vss sky130_fd_pr__nfet_01v8 ad=0.2 l=1.2",
    "X9 a g sky130_fd_pr__nfet_01v8 w=1 l=1",
    "X9 a g t vss sky130_fd_pr__nfet_01v8 w=1x l=1",
    "X9 a g t vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",
])
def test_garbled_mos_line_fails(line):
    with pytest.raises(NetlistError):
        reduce([line])


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 MOS units into 2 instances" in result.stdout
    assert "m=3 mult=3" in target.read_text()


@pytest.mark.parametrize("text", [None, "* cut\n.subckt cell a b\nCw0 a b 1f\n"])
def test_missing_or_cut_netlist_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "o")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "o").exists()


# ---- results table --------------------------------------------------------------

from results_table import read_values, table  # noqa: E402


def test_results_table_puts_schematic_before_extracted(tmp_path):
    schematic = tmp_path / "schematic.csv"
    extracted = tmp_path / "extracted.csv"
    schematic.write_text("row,where,value,unit,netlist\ngain,tt,91.62,dB,schematic\n"
                         "gain,ss_hot_lorc,86.7,dB,schematic\n")
    extracted.write_text("row,where,value,unit,netlist\ngain,tt,88.41,dB,extracted\n")
    text = table(read_values(schematic), read_values(extracted))
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    cells = [cell.strip() for cell in gain.split("|")[4:-1]]
    assert cells[0] == "91.6 / 88.4"
    assert cells[1] == "86.7 / -"
    assert cells[2] == ""


@pytest.mark.parametrize("text", ["", "row,where,value\ngain,tt,abc\n"])
def test_results_table_refuses_empty_or_garbled_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_values(path)


def test_results_table_takes_the_worst_sample_and_skips_repeated_headers(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt sample 1,0.26,dB,schematic\n"
                    "row,where,value,unit,netlist\noffset,tt sample 2,-0.79,dB,schematic\n"
                    "offset,tt sample 3,0.45,dB,schematic\n")
    assert read_values(path)[("offset", "tt")] == -0.79


# ---- figures as CSV ---------------------------------------------------------------

FIGURES = ROOT / "scripts" / "figures_csv.py"


def _figures_csv(path):
    return subprocess.run([sys.executable, str(FIGURES), str(path), "--run", "a test run"],
                          capture_output=True, text=True, timeout=60)


def test_figures_of_a_post_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("lift_m70_db = 0.25\npair_sigma_m70_db = 0.0412\n")
    result = _figures_csv(log)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "# written by scripts/figures_csv.py from a test run"
    assert lines[1:] == ["figure,value", "lift_m70_db,0.25", "pair_sigma_m70_db,0.0412"]


@pytest.mark.parametrize("text", ["", "lift_m70_db = 0.25\npost noisy_draws: failed\n",
                                  "lift_m70_db = high\n"])
def test_figures_of_a_garbled_post_log_fail(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    result = _figures_csv(log)
    assert result.returncode != 0 and "figure," not in result.stdout


def test_figures_of_a_missing_post_log_fail(tmp_path):
    result = _figures_csv(tmp_path / "post.log")
    assert result.returncode != 0


# ---- tap and gate node capacitance -------------------------------------------------

from node_caps import NetlistError as CapsError, node_table, read_caps  # noqa: E402

PAIR = [("t1", "t1p", "t1n", ("inp", "inn"))]


def test_node_caps_sum_each_side_and_the_coupling():
    lines = ["X1 s1p t1p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5", "Cw0 t1p vss 3e-14",
             "Cw1 t1p vss 3e-14", "Cw2 t1n vss 1e-14", "Cw3 t1n t1p 5e-15", "Cw4 vb t1n 2e-15",
             "Cw5 inp t1p 4e-14", "Cw6 t1n inn 2e-14", "Cw7 inn t1p 1e-15"]
    (row,) = node_table(read_caps(lines), PAIR)
    name, p, n, ground_p, ground_n, coupling, drive = row
    assert name == "t1"
    # the cross coupling inn to t1p loads t1p; each side's own driver does not
    assert p == pytest.approx(66.0) and n == pytest.approx(17.0)
    assert ground_p == pytest.approx(60.0) and ground_n == pytest.approx(10.0)
    assert coupling == pytest.approx(5.0)
    assert drive == pytest.approx(30.0)


@pytest.mark.parametrize("lines", [[], ["Cw0 t1p vss 3e-14"], ["Cw0 t1p vss big"]])
def test_node_caps_refuse_a_missing_node_or_garbled_line(lines):
    with pytest.raises(CapsError):
        node_table(read_caps(lines + ["* end"]), PAIR)
