import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_runs  # noqa: E402


@pytest.fixture(scope="session")
def model_fit_folder(tmp_path_factory):
    """Makes a fit folder with the compiled model, an ideal 9:1 divider and the stand-in card with equal ports."""

    def make(**changes):
        folder = tmp_path_factory.mktemp("fit")
        result = subprocess.run(["openvaf", str(ROOT / "model" / "ina_dda.va"), "-o", str(folder / "ina_dda.osdi")],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        (folder / "header.spice").write_text(".param vdd=1.8\n.temp 27\n")
        (folder / "cells.spice").write_text((CASES / "model_divider.spice").read_text())
        card = model_runs.read_card(CASES / "model_fit_card.model")
        card.update(gm2=card["gm1"], **changes)
        (folder / "ina_dda.model").write_text(model_runs.model_card("ina_dda_fit", card) + "\n")
        return folder, card

    return make
