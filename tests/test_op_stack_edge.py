import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import op_copies  # noqa: E402
BENCH = ROOT / "benches" / "op.sp"
BIAS_BENCH = ROOT / "benches" / "bias.sp"
CASES = ROOT / "tests" / "cases"
EDGE = 0.02 * math.log(100.0)
REFERENCE_EDGE = 0.03 * math.log(100.0)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FIGURE = re.compile(r"^(sink_edge|fold_margin_mv|vcp_margin_mv) = (\S+)\s*$", re.MULTILINE)
REFERENCE_FIGURE = re.compile(r"^(ref_stack_edge|ref_stack_margin_mv|four_ut_mv|casc_right_margin_mv) = (\S+)\s*$",
                              re.MULTILINE)


def section(lines, first, last):
    start = lines.index(first)
    end = lines.index(last, start)
    return lines[start:end + 1]


def read_figures(pattern, log):
    figures = {}
    for name, text in pattern.findall(log):
        value = float(text)
        assert math.isfinite(value), f"{name} is {text}"
        figures[name] = value
    return figures


def run_deck(folder, name, deck, pattern):
    (folder / name).write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    return read_figures(pattern, result.stdout), result.stdout + result.stderr


def run_edge(folder, folda, foldb, vcp):
    # The copies and the edge search of the op bench, around the stand-in stack and fixed node voltages.
    lines = BENCH.read_text().splitlines()
    copies = section(lines, "* SINK STACK COPIES", ".ends copy_stack")
    copies = copies[:copies.index(".subckt copy_stack drain gate bulk")]
    search = section(lines, "* Stack edge from the copies", 'echo "sink_edge = $&sink_edge"')
    deck = ["* stack edge stand-in",
            f".include {CASES / 'stack_standin.spice'}",
            "vgate xdut.xamp.vbn 0 0.8",
            f"vfold xdut.xamp.xcore.folda 0 {folda}",
            *copies,
            ".control",
            "op",
            f"let folda = {folda}",
            f"let foldb = {foldb}",
            f"let vcp = {vcp}",
            "let worst_margin = 1",
            *search,
            'echo "fold_margin_mv = $&fold_margin_mv"',
            'echo "vcp_margin_mv = $&vcp_margin_mv"',
            ".endc",
            ".end"]
    return run_deck(folder, "edge.sp", deck, FIGURE)


def run_reference(folder, bench, left_stack, casc_right_vds=0.15, temperature=27, full="1u"):
    # The reference copies and bias figures of one bench, around the stand-in stack and fixed node voltages.
    lines = bench.read_text().splitlines()
    netlist = section(lines, "* The reference copies below are written by benches/op_copies.py.",
                      "btemperature temperature 0 v = temper")
    stack = section(netlist, ".subckt ref_copy_stack drain gate bulk", ".ends ref_copy_stack")
    netlist = [line for line in netlist if line not in stack]
    marker = lines.index("* The bias figures below are written by benches/op_copies.py.")
    figures = lines[marker + 1:marker + 1 + len(op_copies.reference_figures())]
    deck = ["* reference stack edge stand-in",
            f".temp {temperature}",
            f".include {CASES / 'stack_standin.spice'}",
            f".param ref_full = {full}",
            "vgate xdut.xamp.xbias.rref_top 0 0.9",
            f"vleft xdut.xamp.xbias.left_stack 0 {left_stack}",
            *netlist,
            ".control",
            "op",
            f"let casc_right_vds = {casc_right_vds}",
            *figures,
            'echo "ref_stack_edge = $&ref_stack_edge"',
            'echo "ref_stack_margin_mv = $&ref_stack_margin_mv"',
            'echo "four_ut_mv = $&four_ut_mv"',
            'echo "casc_right_margin_mv = $&casc_right_margin_mv"',
            ".endc",
            ".end"]
    return run_deck(folder, "reference.sp", deck, REFERENCE_FIGURE)


def four_ut_mv(celsius):
    return 4000 * BOLTZMANN * (celsius + 273.15) / CHARGE


# SINK STACK EDGE

def test_edge_of_known_stack(tmp_path):
    figures, log = run_edge(tmp_path, 0.15, 0.16, 0.3)
    assert figures["sink_edge"] == pytest.approx(EDGE, abs=0.001), log
    assert figures["fold_margin_mv"] == pytest.approx((0.15 - EDGE) * 1000, abs=1.0)
    assert figures["vcp_margin_mv"] == pytest.approx((0.3 - EDGE) * 1000, abs=1.0)


def test_lower_fold_node_sets_the_margin_in_both_orders(tmp_path):
    first, log = run_edge(tmp_path, 0.15, 0.14, 0.3)
    assert first["fold_margin_mv"] == pytest.approx((0.14 - EDGE) * 1000, abs=1.0), log
    second, log = run_edge(tmp_path, 0.14, 0.15, 0.3)
    assert second["fold_margin_mv"] == pytest.approx((0.14 - EDGE) * 1000, abs=1.0), log


def test_fold_in_triode_reads_negative(tmp_path):
    figures, log = run_edge(tmp_path, 0.06, 0.06, 0.3)
    assert figures["fold_margin_mv"] == pytest.approx((0.06 - EDGE) * 1000, abs=1.0), log
    assert figures["fold_margin_mv"] < 0


def test_edge_outside_the_window_gives_no_figure(tmp_path):
    figures, log = run_edge(tmp_path, 0.4, 0.4, 0.5)
    assert "sink_edge" not in figures, log
    assert "fold_margin_mv" not in figures, log


# REFERENCE STACK AND CASCODE

@pytest.mark.parametrize("bench", [BENCH, BIAS_BENCH], ids=["op", "bias"])
def test_reference_edge_of_known_stack(tmp_path, bench):
    figures, log = run_reference(tmp_path, bench, 0.2)
    assert figures["ref_stack_edge"] == pytest.approx(REFERENCE_EDGE, abs=0.001), log
    assert figures["ref_stack_margin_mv"] == pytest.approx((0.2 - REFERENCE_EDGE) * 1000, abs=1.0)


@pytest.mark.parametrize("bench", [BENCH, BIAS_BENCH], ids=["op", "bias"])
def test_reference_stack_in_triode_reads_negative(tmp_path, bench):
    figures, log = run_reference(tmp_path, bench, 0.1)
    assert figures["ref_stack_margin_mv"] == pytest.approx((0.1 - REFERENCE_EDGE) * 1000, abs=1.0), log
    assert figures["ref_stack_margin_mv"] < 0


@pytest.mark.parametrize("left_stack", [0.05, 0.35])
def test_reference_edge_outside_the_window_gives_no_figure(tmp_path, left_stack):
    figures, log = run_reference(tmp_path, BIAS_BENCH, left_stack)
    assert "ref_stack_edge" not in figures, log
    assert "ref_stack_margin_mv" not in figures, log


def test_reference_stack_without_current_gives_no_figure(tmp_path):
    figures, log = run_reference(tmp_path, BIAS_BENCH, 0.2, full="0")
    assert "ref_stack_margin_mv" not in figures, log
    assert "casc_right_margin_mv" not in figures, log


def test_bias_in_its_zero_current_state_gives_no_margins(tmp_path):
    figures, log = run_reference(tmp_path, BIAS_BENCH, 0.2, full="50n")
    assert figures["ref_stack_edge"] == pytest.approx(REFERENCE_EDGE, abs=0.001), log
    assert "ref_stack_margin_mv" not in figures, log
    assert "casc_right_margin_mv" not in figures, log


@pytest.mark.parametrize("celsius", [-10, 27, 70])
def test_four_ut_follows_the_temperature(tmp_path, celsius):
    figures, log = run_reference(tmp_path, BIAS_BENCH, 0.2, casc_right_vds=0.15, temperature=celsius)
    assert figures["four_ut_mv"] == pytest.approx(four_ut_mv(celsius), abs=0.01), log
    assert figures["casc_right_margin_mv"] == pytest.approx(150 - four_ut_mv(celsius), abs=0.01)


def test_cascode_below_four_ut_reads_negative(tmp_path):
    figures, log = run_reference(tmp_path, BIAS_BENCH, 0.2, casc_right_vds=0.1, temperature=70)
    assert figures["casc_right_margin_mv"] == pytest.approx(100 - four_ut_mv(70), abs=0.01), log
    assert figures["casc_right_margin_mv"] < 0


# GENERATED LINES

def generated_at(lines, marker, written):
    start = lines.index(marker) + 1
    return lines[start:start + len(written)]


def test_copies_match_their_generator():
    lines = BENCH.read_text().splitlines()
    start = lines.index("* The copies below are written by benches/op_copies.py.") + 1
    written = op_copies.copies()
    assert lines[start:start + len(written)] == written
    assert lines[start + len(written)] == ""


def test_sink_search_matches_its_generator():
    lines = BENCH.read_text().splitlines()
    written = op_copies.edge_search("sink_edge", "folda")
    assert generated_at(lines, "* No crossing inside the window leaves sink_edge undefined, and the run fails.",
                        written) == written


@pytest.mark.parametrize("bench", [BENCH, BIAS_BENCH], ids=["op", "bias"])
def test_reference_lines_match_their_generator(bench):
    lines = bench.read_text().splitlines()
    netlist = op_copies.reference_netlist()
    assert generated_at(lines, "* The reference copies below are written by benches/op_copies.py.",
                        netlist) == netlist
    figures = op_copies.reference_figures()
    assert generated_at(lines, "* The bias figures below are written by benches/op_copies.py.", figures) == figures


def test_reference_copies_follow_the_cell(tmp_path):
    cell = tmp_path / "ina_bias.spice"
    cell.write_text(".subckt ina_bias VDD VSS VBP VBPC VBN VBNC\n"
                    "xstack_left1 left_stack rref_top stack_left_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 "
                    "ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top\n"
                    "xstack_left2 stack_left_1 rref_top VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 "
                    "ad=0.87 as=0.87 pd=6.58 ps=6.58\n"
                    ".ends ina_bias\n")
    netlist = op_copies.reference_netlist(cell)
    stack = netlist[netlist.index(".subckt ref_copy_stack drain gate bulk") + 1:netlist.index(".ends ref_copy_stack")]
    assert stack == ["xs1 drain gate s1 bulk sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                     "xs2 s1 gate bulk bulk sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"]


def test_cell_without_reference_stack_fails(tmp_path):
    cell = tmp_path / "ina_bias.spice"
    cell.write_text(".subckt ina_bias VDD VSS VBP VBPC VBN VBNC\n.ends ina_bias\n")
    with pytest.raises(SystemExit):
        op_copies.reference_netlist(cell)
