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
CASES = ROOT / "tests" / "cases"
EDGE = 0.02 * math.log(100.0)
FIGURE = re.compile(r"^(sink_edge|fold_margin_mv|vcp_margin_mv) = (\S+)\s*$", re.MULTILINE)


def section(lines, first, last):
    start = lines.index(first)
    end = lines.index(last, start)
    return lines[start:end + 1]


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
    (folder / "edge.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for name, text in FIGURE.findall(result.stdout):
        value = float(text)
        assert math.isfinite(value), f"{name} is {text}"
        figures[name] = value
    return figures, result.stdout + result.stderr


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


def test_copies_match_their_generator():
    lines = BENCH.read_text().splitlines()
    start = lines.index("* The copies below are written by benches/op_copies.py.") + 1
    written = op_copies.copies()
    assert lines[start:start + len(written)] == written
    assert lines[start + len(written)] == ""
