import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "modcheck.py"
CASES = ROOT / "tests" / "cases"
INIT = CASES / "modcheck.spiceinit"


def make_runs(folder, decks):
    runs = folder / "runs"
    for corner, deck in decks.items():
        (runs / f"{corner}_vcm_0.3").mkdir(parents=True)
        shutil.copy(CASES / f"modcheck_{deck}.sp", runs / f"{corner}_vcm_0.3" / "run.sp")
    return runs


def run(folder, runs, corners, init=INIT):
    command = [sys.executable, str(SCRIPT), "--corners", corners, "--vcm", "0.3", "--init", str(init),
               str(runs), str(folder / "copies")]
    return subprocess.run(command, capture_output=True, text=True)


def printed(result):
    lines = {}
    corner = None
    for line in result.stdout.splitlines():
        if not line.startswith(" "):
            corner = line.rstrip(":")
            lines[corner] = []
        else:
            lines[corner].append(line.strip())
    return lines


def test_negative_pclm_is_fatal(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "good", "ss": "bad"}), "tt,ss")
    assert result.returncode != 0
    lines = printed(result)
    assert lines["tt"] == ["model check passed (worst_margin_mv = 1000)"]
    assert "Fatal: Pclm = -0.5 is not positive." in lines["ss"]
    assert "model nmodel of device instance m1" in lines["ss"]


def test_every_corner_passes(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "good", "ff": "good"}), "ff,tt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert list(printed(result)) == ["ff", "tt"]


def test_start_up_file_loses_only_the_skipped_check(tmp_path):
    run(tmp_path, make_runs(tmp_path, {"tt": "good"}), "tt")
    init = (tmp_path / "copies" / "tt_vcm_0.3" / ".spiceinit").read_text()
    assert init == "set num_threads=1\nset numdgt=10\n"


def test_case_passes_under_the_original_start_up_file(tmp_path):
    # The bad case must depend on the start-up file, or the tests above would prove nothing.
    shutil.copy(CASES / "modcheck_bad.sp", tmp_path / "run.sp")
    shutil.copy(INIT, tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert "Fatal" not in result.stdout + result.stderr
    assert "worst_margin_mv = 1000" in result.stdout


def test_missing_figure_fails(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "silent"}), "tt")
    assert result.returncode != 0
    assert "printed worst_margin_mv 0 times" in result.stdout


def test_unreadable_netlist_fails(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "broken"}), "tt")
    assert result.returncode != 0
    assert "ngspice exited with 1" in result.stdout


def test_missing_run_fails(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "good"}), "tt,ss")
    assert result.returncode != 0
    assert "no run deck" in result.stdout


def test_missing_start_up_file_fails(tmp_path):
    result = run(tmp_path, make_runs(tmp_path, {"tt": "good"}), "tt", init=tmp_path / ".spiceinit")
    assert result.returncode != 0
    assert "cannot read the start-up file" in result.stderr
