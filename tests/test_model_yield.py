import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import model_runs  # noqa: E402
import model_yield  # noqa: E402
from signoff_values import read_values  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPREADS = CASES / "yield_spreads.csv"
LIMITS = model_yield.read_limits(ROOT / "signoff" / "ina.limits.toml")
CORNERS = ["tt", "sf_cold", "ss_cold_lowbias", "fs_hot", "ff_hot_highbias"]


def spreads_of(path, count=4):
    table = read_values([path])
    return model_yield.spreads(table, table, table, ["0.3", "0.75"], count)


def figures(gain, offset_mv, cmrr_db):
    return {"gain": list(gain), "offset_mv": list(offset_mv), "cmrr_db": list(cmrr_db)}


# SPREADS

def test_spreads_known_answer():
    found = spreads_of(SPREADS)
    offset, gm, leak = found["0.3"]
    assert offset == pytest.approx(math.sqrt(4 / 3) * 1e-3, rel=1e-9)
    assert gm == pytest.approx(math.sqrt(4 / 3) * 0.01, rel=1e-9)
    assert leak == pytest.approx(math.sqrt((2e-8 + 2e-6) / 4), rel=1e-9)
    offset, gm, leak = found["0.75"]
    assert offset == pytest.approx(0.2e-3, rel=1e-9)
    assert gm == pytest.approx(math.sqrt(4 / 3) * 0.01 / 10.01, rel=1e-9)
    assert leak == pytest.approx(1e-5, rel=1e-9)


def test_spreads_in_reverse_order(tmp_path):
    header, *lines = SPREADS.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert spreads_of(path) == spreads_of(SPREADS)


def test_missing_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SPREADS.read_text().replace("gain_samples,tt vcm=0.75 sample 2,10.0,V/V,extracted\n", ""))
    with pytest.raises(SystemExit, match=r"missing \[2\]"):
        spreads_of(path)


def test_extra_sample_fails():
    with pytest.raises(SystemExit, match="expected samples 1 to 3"):
        spreads_of(SPREADS, count=3)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(SPREADS.read_text().replace("cmrr,tt vcm=0.3 sample 3,60,", "cmrr,tt vcm=0.3 sample 3,6O,"))
    with pytest.raises(SystemExit, match="'6O' is not a number"):
        spreads_of(path)


# DRAWS

def test_draws_repeat_with_the_seed():
    assert numpy.array_equal(model_yield.draws(17, 5), model_yield.draws(17, 5))
    assert not numpy.array_equal(model_yield.draws(17, 5), model_yield.draws(18, 5))
    assert model_yield.draws(17, 200).shape == (200, 3)


def test_sample_cards_scale_each_draw():
    card = {"gm1": 2e-5, "vos": 1e-4, "kcm": 1e-6, "a0": 1e5}
    sample, = model_yield.sample_cards(card, (1e-3, 0.01, 1e-5), [(1.0, -2.0, 0.5)])
    assert sample["vos"] == pytest.approx(1.1e-3, rel=1e-12)
    assert sample["gm1"] == pytest.approx(1.96e-5, rel=1e-12)
    assert sample["kcm"] == pytest.approx(6e-6, rel=1e-12)
    assert sample["a0"] == 1e5
    assert card["gm1"] == 2e-5


# LIMITS AND COUNT

@pytest.mark.parametrize("gain, offset_mv, cmrr_db, passed", [
    (10.0, 0.0, 100.0, True),
    (9.9001, 0.0, 100.0, True), (9.8999, 0.0, 100.0, False),
    (10.0999, 0.0, 100.0, True), (10.1001, 0.0, 100.0, False),
    (-10.0, 0.0, 100.0, False),
    (10.0, 3.999, 100.0, True), (10.0, 4.001, 100.0, False),
    (10.0, -3.999, 100.0, True), (10.0, -4.001, 100.0, False),
    (10.0, 0.0, 70.01, True), (10.0, 0.0, 69.99, False),
])
def test_limits(gain, offset_mv, cmrr_db, passed):
    assert model_yield.passes(gain, offset_mv, cmrr_db, LIMITS) is passed


def test_limits_are_the_specification_rows():
    assert LIMITS == {"gain": (9.9, 10.1), "offset_mv": (-4.0, 4.0), "cmrr_db": (70.0, None)}


def test_count_and_misses():
    found = figures([10.0, 10.2, 10.0, 9.95, 10.0], [0.1, 0.0, -5.0, 1.0, 0.0], [90.0, 90.0, 90.0, 65.0, 80.0])
    assert model_yield.count_passed(found, LIMITS) == 2
    assert model_yield.misses(found, LIMITS) == {"gain": 1, "offset_mv": 1, "cmrr_db": 1}


def test_unequal_samples_fail():
    with pytest.raises(SystemExit):
        model_yield.count_passed(figures([10.0, 10.0], [0.0], [90.0, 90.0]), LIMITS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    found = figures([9.95, 10.08, 10.0][::order], [-3.0, 2.0, 0.5][::order], [95.0, 72.0, 120.0][::order])
    assert model_yield.worst(found) == (10.08, -3.0, 72.0)
    found = figures([9.91, 10.05][::order], [2.0, -1.0][::order], [80.0, 75.0][::order])
    assert model_yield.worst(found) == (9.91, 2.0, 75.0)


def test_worst_of_nothing_fails():
    with pytest.raises(SystemExit):
        model_yield.worst(figures([], [], []))


# RECORD

def test_record_is_read_by_the_datasheet(tmp_path):
    rows = [[corner, vcm, 200, 200 - index, 1308] for index, corner in enumerate(CORNERS) for vcm in ("0.3", "0.75")]
    model_runs.write_csv(tmp_path / "yield.csv", model_yield.HEADER, rows)
    records = datasheet.read_yield(tmp_path / "yield.csv", CORNERS)
    assert records[0] == ("tt", 0.3, 200, 200, "1308")
    assert records[-1] == ("ff_hot_highbias", 0.75, 200, 196, "1308")


# DECK

@pytest.fixture(scope="module")
def fit(model_fit_folder):
    """A card with equal ports and a 140 dB CMRR."""
    return model_fit_folder(gm1_cm=0.0, vos=0.0, kcm=1e-7)


def test_deck_known_answers(fit, tmp_path):
    folder, card = fit
    cards = model_yield.sample_cards(card, (1e-3, 0.005, 1e-4), [(0, 1, 0), (1, 0, 0), (0, 0, 1), (-2, -4, 0)])
    found = model_yield.yield_job(tmp_path / "run", folder, "set ngbehavior=hsa\n", "tt", 0.75, cards)()
    assert found["gain"] == pytest.approx([10.05, 10.0, 10.0, 9.8], rel=2e-4)
    assert found["offset_mv"] == pytest.approx([0.0, 1.0, 0.0, -1.96], abs=2e-3)
    assert found["cmrr_db"] == pytest.approx([140.0, 140.0, 80.0, 140.0], abs=0.05)
    assert model_yield.count_passed(found, LIMITS) == 3
