# ==============================================================================
# test_study.py    Deck copies and figure checks of the startup studies
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def study():
    path = ROOT / "benches" / "startup" / "study.py"
    spec = importlib.util.spec_from_file_location("startup_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def deck():
    return (ROOT / "benches" / "startup" / "startup.spice").read_text()


# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------

def test_finer_copy_changes_the_solver_line_and_step(study, deck):
    text = study.variant(deck, 2.5e-5, "gear", 0.125e-6)
    assert ".option reltol=2.5e-05 method=gear klu\n" in text
    assert "\nlet step   = 1.25e-07\n" in text
    assert len(study.OPTION_LINE.findall(text)) == 1
    assert text.count("let early  = 1") == 1


def test_full_copy_runs_to_the_last_rotation(study, deck):
    text = study.variant(deck, early=False)
    assert "let early  = 0" in text
    assert "let early  = 1" not in text
    assert study.OPTION_LINE.findall(text) == study.OPTION_LINE.findall(deck)


def test_the_deck_runs_a_studied_setting(study, deck):
    reltol, method, step = study.deck_settings(deck)
    assert any(method == other[1] and reltol == pytest.approx(other[0])
               and step == pytest.approx(other[2])
               for other in study.SETTINGS.values())


def test_settings_read_back_from_a_copy(study, deck):
    text = study.variant(deck, 2.5e-4, "trap", 0.125e-6)
    assert study.deck_settings(text) == pytest.approx((2.5e-4, "trap",
                                                       0.125e-6))


def test_garbled_step_is_refused(study, deck):
    text = study.STEP_LINE.sub("let step   = half", deck)
    with pytest.raises(study.StudyError, match="step"):
        study.deck_settings(text)


@pytest.mark.parametrize("broken, settings", [
    ("", {"reltol": 1e-4, "method": "gear"}),
    (".option reltol=1e-4\n", {"reltol": 1e-4, "method": "gear"}),
])
def test_deck_without_one_solver_line_is_refused(study, deck, broken,
                                                 settings):
    text = study.OPTION_LINE.sub("", deck) + broken + broken
    with pytest.raises(study.StudyError, match="option"):
        study.variant(text, **settings)


def test_deck_without_its_step_or_early_line_is_refused(study, deck):
    with pytest.raises(study.StudyError, match="step"):
        study.variant(study.STEP_LINE.sub("", deck), step=1e-6)
    with pytest.raises(study.StudyError, match="early"):
        study.variant(deck.replace("let early  = 1", "let early  = 2"),
                      early=False)


# ------------------------------------------------------------------------------
# Early end against the full run
# ------------------------------------------------------------------------------

def figures(**changes):
    found = {"settle_rotations": 12.0, "rate_khz": 5.1611,
             "supply_ua": 1.1439, "rotations": 42.0, "timepoints": 47584.0}
    found.update(changes)
    return found


def test_same_figures_agree(study):
    assert study.differing(figures(), figures()) == []


def test_counts_of_the_run_are_not_compared(study):
    assert study.differing(figures(rotations=22.0, timepoints=25921.0),
                           figures()) == []


@pytest.mark.parametrize("scale, differ", [(1 + 0.9 * 0.005, []),
                                           (1 + 1.1 * 0.005, ["supply_ua"])])
def test_figure_near_the_limit_in_both_orders(study, scale, differ):
    moved = figures(supply_ua=1.1439 * scale)
    assert study.differing(moved, figures()) == differ
    assert study.differing(figures(), moved) == differ


def test_other_settle_count_differs(study):
    assert study.differing(figures(settle_rotations=13.0), figures()) == \
        ["settle_rotations"]


def test_figure_printed_by_one_run_only_differs(study):
    missing = figures()
    del missing["rate_khz"]
    assert study.differing(missing, figures()) == ["rate_khz"]
    assert study.differing(figures(), missing) == ["rate_khz"]


def test_printed_figures_skip_words(study, tmp_path):
    (tmp_path / "run.log").write_text("rate_khz = 5.16\n"
                                      "note = not a number\n"
                                      "rotations = 22\n")
    (tmp_path / "post.log").write_text("settle_rotations = 12\n")
    assert study.printed(tmp_path) == {"rate_khz": 5.16, "rotations": 22.0,
                                       "settle_rotations": 12.0}


def test_missing_run_folder_fails(study, tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(study.StudyError, match="no run ss_cold"):
        study.run_folder(tmp_path, "ss_cold")
