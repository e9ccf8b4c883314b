import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include cells/ina.spice"


def read_figures(log, names):
    """The figures a bench prints as 'name = value', each exactly once and finite."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        assert len(values) == 1, f"expected one {name} line, found {len(values)}"
        value = float(values[0])
        assert math.isfinite(value), f"{name} is {value}"
        figures[name] = value
    return figures


def run_bench(folder, bench, standin, parameters):
    """Runs a bench of benches/ with ina replaced by a stand-in of tests/cases/, and returns its log.

    The title line comes first, then the parameters that signoff would supply, then the bench.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    assert lines.count(INCLUDE) == 1
    body = [f".include {CASES / standin}" if line == INCLUDE else line for line in lines[1:]]
    (folder / bench).write_text("\n".join([lines[0], f".param {parameters}", *body]) + "\n")
    result = subprocess.run(["ngspice", "-b", bench], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout
