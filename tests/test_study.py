import pytest

from etchloop import study

LINE = "outputs tt: and_x_rise_free=3.4e-10, etchloop_hv__dand2_1_energy_fj=545.67"
SWEPT = "ratio fs temp=125 vdd=3.0: etchloop_hv__dand2_1_margin=2.2768"
CELL = "etchloop_hv__dand2_1"


def test_parse_reads_the_figures_of_one_bench_and_corner():
    text = "\n".join(["outputs ss: and_x_rise_free=5e-10", LINE, "row dand2_partner_load, met"])
    assert study.parse(text, "outputs", "tt") == {"and_x_rise_free": 3.4e-10, "etchloop_hv__dand2_1_energy_fj": 545.67}


def test_parse_reads_a_sweep_point():
    assert study.parse(SWEPT, "ratio", "fs", "temp=125 vdd=3.0") == {"etchloop_hv__dand2_1_margin": 2.2768}


@pytest.mark.parametrize("text", [
    "",
    "outputs ss: and_x_rise_free=5e-10",
    "outputs tt: and_x_rise_free=fast",
    "outputs tt: and_x_rise_free=nan",
    "outputs tt: and_x_rise_free",
])
def test_parse_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(study.StudyError):
        study.parse(text, "outputs", "tt")


def result(tree, margin, delay, energy=500.0):
    values = {"tree": tree, "load": 0.42, (CELL, "margin"): margin}
    for corner in study.CORNERS:
        values[CELL, corner, "delay"] = delay
        values[CELL, corner, "energy"] = energy
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_least_score_in_either_order(order):
    fast, slow = result(0.85, 2.0, 4e-10), result(0.75, 2.0, 5e-10)
    assert study.best([fast, slow][::order], CELL, 7.2) is fast


@pytest.mark.parametrize("margin, kept", [(1.4999, False), (1.5, True)])
def test_best_drops_a_candidate_under_the_ratio_limit(margin, kept):
    fast, slow = result(0.85, margin, 4e-10), result(0.75, 2.0, 5e-10)
    assert (study.best([fast, slow], CELL, 7.2) is fast) == kept


def test_best_fails_when_no_candidate_is_kept():
    with pytest.raises(study.StudyError, match="no candidate"):
        study.best([result(0.85, 1.2, 4e-10)], CELL, 7.2)


def test_score_is_delay_energy_and_area():
    # 400 ps x 500 fJ x 7.2 um x 4.07 um
    assert study.score(result(0.85, 2.0, 4e-10), CELL, 7.2) == pytest.approx(400 * 500 * 7.2 * 4.07)
